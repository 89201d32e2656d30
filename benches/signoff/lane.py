#!/usr/bin/env python3
"""Whole-lane run: PRBS7 from the bench transmitter through channel and pads to the deserialised word."""

import argparse
import json
import os
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
from rxbench import lane_measure, prbs, ring, spice, tx

ROOT = spice.ROOT
BEHAVIOURAL = ROOT / "benches" / "behavioural"
LEAVES = ["cdr_bias", "cdr_term", "cdr_ctle", "cdr_sigdet", "cdr_sampler", "cdr_ring", "cdr_clkbuf",
          "cdr_pd", "cdr_vi", "cdr_filter", "cdr_div", "cdr_deser"]

PPM = 200

# The loop starts from an arbitrary phase and takes up to 10 ns to acquire, so we compare words only
# after eight (doc/failures/lane-settle-acquisition.md).
SETTLE_WORDS = 8
COMPARE_WORDS = 16
WORD = 1e-9

# The first word edge after RELEASE comes within a word of it, so the last compared edge comes by
# RELEASE + (SETTLE_WORDS + words) words, later only by the ring's slips while the loop acquires
# (under 40 ps at tt, ss and ff). The tail covers those with room; a run too short fails its measure.
TAIL = 0.15e-9
SLICE = 3e-9

# pd_en stays low until the ring runs, as the sequencer holds it. The ring settles from p = n within
# about 1.2 ns, so we release at 1.5 ns, where the ring characterisation's first window opens.
RELEASE = 1.5e-9
RELEASE_EDGE = 20e-12

# ring_error_at_enable_pct: ring cycles timed from the first clk0 rise after pd_en. The PD's
# proportional steps act on them at once, so we also time as many cycles just before pd_en.
ENABLE_CYCLES = 3

COLUMNS = ["outp", "outn", "clk0", "clk2", "clk4", "clk6", "clk1g", "vctrl", "sig_det", "i_supply", "i_bias"] + [
    f"q{i}" for i in range(16)]


def netlist_for(folder, behavioural):
    """The sign-off cells, with the named blocks taken from their behavioural versions."""
    if not behavioural:
        return spice.netlist_path(folder)
    text = []
    for name in LEAVES:
        source = BEHAVIOURAL if name in behavioural else ROOT / "cells"
        text.append((source / f"{name}.sp").read_text())
    text.append((BEHAVIOURAL / "dff.sp").read_text())
    path = Path(folder).resolve() / "cells_mixed.spice"
    path.write_text("".join(text))
    return path


def lane_stop(words):
    """End of a run that compares words after settling."""
    return RELEASE + (SETTLE_WORDS + words) * WORD + TAIL


def lane_params(vdd, band, vcap, stop):
    """Parameters of benches/decks/lane.sp."""
    if not 0 <= band < ring.BANDS:
        raise ValueError(f"no band {band}")
    if not 0 < vcap < vdd:
        raise ValueError(f"vcap {vcap} V lies outside the supply")
    return {"band0": band & 1, "band1": band >> 1 & 1, "band2": band >> 2 & 1,
            "release_begin": f"{RELEASE - RELEASE_EDGE / 2:.6e}", "release_end": f"{RELEASE + RELEASE_EDGE / 2:.6e}",
            "vcap": vcap, "stop": f"{stop:.6e}"}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, values, header, netlist, band, vcap, ppm=PPM, stop=None, words=COMPARE_WORDS):
    """Run the lane deck to stop; returns the bits sent, the UI, the stop time and the CPU seconds taken."""
    ui = tx.unit_interval(ppm)
    stop = lane_stop(words) if stop is None else stop
    sent = prbs.prbs7(int(stop / ui) + 8)
    before = children_cpu()
    spice.run_deck("lane.sp", folder, "lane", header, netlist, lane_params(values["vdd"], band, vcap, stop),
                   generated=tx.b_link([1.0 if bit else -1.0 for bit in sent], ui), end_time=stop,
                   progress=True)
    return sent, ui, stop, children_cpu() - before


def read_lane(path):
    """Time and named columns of the lane's wrdata file; a time point written twice keeps its later row."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) + 1 or data.shape[0] < 2:
        raise spice.SimError(f"{path}: unexpected shape {np.shape(data)}")
    data = data[np.append(np.diff(data[:, 0]) != 0, True)]
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(COLUMNS)}


def recovered(time, column, half):
    outputs = np.column_stack([column[f"q{i}"] for i in range(16)])
    return lane_measure.recovered_words(time, outputs, column["clk1g"], half)


def compared_window(bits, edges, settle, words):
    """The bits of the words taken after settle words from pd_en, the edge before them and the last one's."""
    first = int(np.count_nonzero(edges <= RELEASE)) + settle
    if first < 1:
        raise lane_measure.MeasureError("no word edge before the first compared word")
    if len(edges) < first + words:
        raise lane_measure.MeasureError(f"only {len(edges)} words recovered, {first + words} needed")
    return bits[first:first + words].reshape(-1), edges[first - 1], edges[first + words - 1]


def measure(time, column, vdd, sent, ui, words=COMPARE_WORDS):
    """Figures of a lane run, and where its compared bits and its ring lie for a replay."""
    half = vdd / 2

    # words after settling
    bits, edges = recovered(time, column, half)
    compared, start, stop = compared_window(bits, edges, SETTLE_WORDS, words)
    errors, _phase = prbs.count_errors(compared.tolist())
    first_bit, last_bit = lane_measure.sent_window(compared, sent, ui, tx.START, stop)

    # margin, energy and the ring at enable
    clocks = [column[f"clk{k}"] for k in (0, 2, 4, 6)]
    margin = lane_measure.sampling_margin(time, column["outp"] - column["outn"], clocks, half, start, stop)
    power = -vdd * (column["i_supply"] + column["i_bias"])
    energy = lane_measure.energy_per_bit(time, power, start, stop, compared.size)
    data_rate = 1 / (4 * ui)
    at_enable = lane_measure.frequency_error_pct(time, column["clk0"], half, RELEASE, ENABLE_CYCLES, data_rate)
    before_enable = lane_measure.frequency_error_pct(time, column["clk0"], half, RELEASE - RELEASE_EDGE / 2,
                                                     ENABLE_CYCLES, data_rate, before=True)
    settled = ring.startup_time(time, clocks, half, RELEASE - RELEASE_EDGE / 2)
    detected, detector_low = lane_measure.held_high(time, column["sig_det"], half, start, stop)
    rises = lane_measure.crossings(time, column["clk0"], half)

    figures = {
        "prbs_errors": errors,
        "bits_compared": int(compared.size),
        "energy_pj_per_bit": energy * 1e12,
        "sampling_margin_mv": margin * 1e3,
        "final_vctrl_v": float(column["vctrl"][-1]),
        "ring_error_at_enable_pct": at_enable,
        "ring_error_before_enable_pct": before_enable,
        "ring_settled_ns": settled * 1e9,
        "sig_det_held": int(detected),
        "sig_det_low_v": detector_low,
        "sig_det_rise_ns": lane_measure.first_rise(time, column["sig_det"], half) * 1e9,
    }
    margin_first, margin_count = lane_measure.sample_window(time, clocks, half, rises[0], start, stop)
    window = {
        "margin_first_sample": margin_first,
        "margin_samples": margin_count,
        "clk0_first_rise_s": float(rises[0]),
        "clk0_rise_after_release_s": float(rises[rises >= RELEASE][0]),
        "compared_first_bit": first_bit,
        "compared_last_bit": last_bit,
    }
    return figures, window


def window_table(time, column, vdd, ui, words=COMPARE_WORDS):
    """Errors, margin, energy and sampling phase of the compared window after every settle the run holds.

    The phase is that of the data instants in the margin window against the transmitter's bit grid,
    as its mean and its range, in UI.
    """
    half = vdd / 2
    bits, edges = recovered(time, column, half)
    clocks = [column[f"clk{k}"] for k in (0, 2, 4, 6)]
    difference = column["outp"] - column["outn"]
    power = -vdd * (column["i_supply"] + column["i_bias"])
    instants = np.sort(np.concatenate([lane_measure.crossings(time, clock, half) for clock in clocks]))
    phase = lane_measure.grid_phase(instants, ui, tx.START)

    rows = []
    before = int(np.count_nonzero(edges <= RELEASE))
    for settle in range(max(0, 1 - before), len(edges) - before - words + 1):
        compared, start, stop = compared_window(bits, edges, settle, words)
        inside = (instants > start - lane_measure.WORD_LATENCY) & (instants <= stop - lane_measure.WORD_LATENCY)

        # words taken before the ring ran may match no PRBS7 phase at all
        try:
            errors = prbs.count_errors(compared.tolist())[0]
        except prbs.PrbsError:
            errors = None

        rows.append({
            "settle_words": settle,
            "start_ns": start * 1e9,
            "prbs_errors": errors,
            "sampling_margin_mv": lane_measure.sampling_margin(time, difference, clocks, half, start, stop) * 1e3,
            "energy_pj_per_bit": lane_measure.energy_per_bit(time, power, start, stop, compared.size) * 1e12,
            "phase_ui": float(phase[inside].mean()),
            "phase_range_ui": float(np.ptp(phase[inside])),
        })
    return rows


def run_lane(folder, values, header, netlist, band, vcap, words=COMPARE_WORDS, ppm=PPM, stop=None):
    """The lane from band and vcap (vctrl equal to it), with pd_en held low until RELEASE.

    values are the corner's, as spice.corner_values gives them. A stop past lane_stop(words)
    runs on after the compared words. Returns the figures and the record that a model replay
    needs, both as dicts; a run that fails or can't be measured raises.
    """
    folder = spice.prepare(folder)
    sent, ui, stop, cpu = simulate(folder, values, header, netlist, band, vcap, ppm, stop=stop, words=words)
    time, column = read_lane(folder / "lane.dat")
    figures, window = measure(time, column, values["vdd"], sent, ui, words)
    figures = {"start_band": band, "start_vcap_v": vcap, **figures,
               "lane_cpu_s": cpu, "cpu_s_per_bit": cpu * ui / stop}
    record = {
        "corner": values["corner"],
        "band": band,
        "vcap_v": vcap,
        "ppm": ppm,
        "ui_s": ui,
        "bits": [int(bit) for bit in sent],
        "tx_start_s": tx.START,
        "pd_en_release_s": RELEASE,
        "pd_en_edge_s": RELEASE_EDGE,
        **window,
        "stop_s": stop,
    }
    return figures, record


FORMATS = {
    "start_band": "{:d}", "start_vcap_v": "{:.4f}", "prbs_errors": "{:d}", "bits_compared": "{:d}",
    "energy_pj_per_bit": "{:.4f}", "sampling_margin_mv": "{:.2f}", "final_vctrl_v": "{:.4f}",
    "ring_error_at_enable_pct": "{:.3f}", "ring_error_before_enable_pct": "{:.3f}",
    "ring_settled_ns": "{:.3f}", "lane_cpu_s": "{:.0f}",
    "cpu_s_per_bit": "{:.2f}", "sig_det_held": "{:d}", "sig_det_low_v": "{:.4f}", "sig_det_rise_ns": "{:.3f}",
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to run behavioural")
    parser.add_argument("--words", type=int, default=COMPARE_WORDS, help="words compared after settling")
    parser.add_argument("--start", nargs=2, type=float, metavar=("BAND", "VCAP"),
                        help="start band and vcap instead of the ring characterisation")
    parser.add_argument("--slice", action="store_true",
                        help=f"run only the first {SLICE * 1e9:g} ns and print its CPU cost")
    parser.add_argument("--out", type=Path, help="run folder instead of build/lane/CORNER")
    parser.add_argument("--windows", type=int, metavar="WORDS",
                        help="run WORDS words longer and print the compared window's figures after every settle")
    args = parser.parse_args()

    behavioural = [b for b in args.behavioural.split(",") if b]
    if behavioural == ["all"]:
        behavioural = list(LEAVES)
    for name in behavioural:
        if name not in LEAVES:
            sys.exit(f"lane: unknown block {name}")

    values = spice.corner_values(args.corner)
    folder = spice.prepare(os.environ.get("SIGNOFF_DIR") or args.out or ROOT / "build" / "lane" / values["corner"])
    header = spice.header_path(folder, values["corner"])
    netlist = netlist_for(folder, behavioural)
    started = clock.process_time()

    # band and vcap for 4.0 GHz, from the ring alone when not given
    if args.start:
        band, vcap = int(args.start[0]), args.start[1]
        if band != args.start[0]:
            sys.exit(f"lane: band {args.start[0]} is not a whole number")
    else:
        table = ring.characterise(folder / "ring", corner=values["corner"], header=header, netlist=netlist)
        band, vcap = ring.choose(table, target=4.0e9)

    if args.slice:
        _sent, ui, stop, cpu = simulate(folder, values, header, netlist, band, vcap, stop=SLICE)
        print(f"slice_ns = {stop * 1e9:g}")
        print(f"lane_cpu_s = {cpu:.1f}")
        print(f"cpu_s_per_bit = {cpu * ui / stop:.2f}")
        return

    stop = lane_stop(args.words + args.windows) if args.windows else None
    figures, record = run_lane(folder, values, header, netlist, band, vcap, words=args.words, stop=stop)
    print(f"start_vctrl_v = {vcap:.4f}")
    for name, value in figures.items():
        print(f"{name} = {FORMATS[name].format(value)}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {clock.process_time() - started + children.ru_utime + children.ru_stime:.0f}")
    (folder / "lane_replay.json").write_text(json.dumps(record, indent=1) + "\n")
    if args.windows is not None:
        time, column = read_lane(folder / "lane.dat")
        print("settle_words start_ns errors margin_mv energy_pj_per_bit phase_ui phase_range_ui")
        for row in window_table(time, column, values["vdd"], record["ui_s"], args.words):
            errors = "garbled" if row["prbs_errors"] is None else row["prbs_errors"]
            print(f"{row['settle_words']:12d} {row['start_ns']:8.3f} {errors:>7} {row['sampling_margin_mv']:9.2f} "
                  f"{row['energy_pj_per_bit']:17.4f} {row['phase_ui']:+8.4f} {row['phase_range_ui']:14.4f}")


if __name__ == "__main__":
    main()
