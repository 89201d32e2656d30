#!/usr/bin/env python3
"""Link model at a corner: the blocks characterised on transistors, then the C++ model on them."""

import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
import lane
import sigdet_mismatch
from rxbench import link_params, model_build, spice

MODEL = spice.ROOT / "build" / "model" / "cdr_model"
PARAMETER_FILE = "model.params"
# parts of the characterisation, each in the run folder's subfolder of its name
PARTS = ("pulse", "offsets", "sampler", "ring", "vi", "filter", "pd", "sigdet")

# model runs by tag: the run, its options, and the figures we print from it under our own names
MODEL_RUNS = (
    ("lock", "lock", (), {"cold_lock_us": "cold_lock_us", "band": "lock_band", "vcap_v": "lock_vcap_v",
                          "noisy_margin_mv": "noisy_margin_mv"}),
    ("relock", "relock", (), {"relock_common_us": "relock_common_us", "relock_held_us": "relock_held_us",
                              "relock_us": "relock_us", "relock_worst_idle_us": "relock_worst_idle_us"}),
    ("jtol", "jtol", (), {"jtol_10mhz_uipp": "jtol_10mhz_uipp", "ber_log10": "ber_log10",
                          "rj_ps": "assumed_tx_rj_ps", "ring_jitter_ps": "assumed_ring_jitter_ps",
                          "noise_mv": "assumed_sampler_noise_mv"}),
    ("lock_prbs31", "lock", ("--pattern", "prbs31"), {"cold_lock_us": "cold_lock_prbs31_us"}),
    ("relock_prbs31", "relock", ("--pattern", "prbs31"),
     {"relock_us": "relock_prbs31_us", "relock_worst_idle_us": "relock_prbs31_worst_idle_us"}),
)

# The host's traffic is scrambled, so the loop must hold lock on PRBS31 at both ends of the ppm range.
HOLD_LENGTH = 1e-3
HOLD_RUNS = tuple((f"hold_prbs31_{name}", "hold", ("--pattern", "prbs31", "--ppm", ppm, "--hold-for", HOLD_LENGTH))
                  for name, ppm in (("plus", 200), ("minus", -200)))
HOLD_FIGURES = ("hold_bits_compared", "hold_bit_errors", "hold_lock_drops", "hold_fail")
# model runs at once, each a single thread
MODEL_JOBS = 3


class ModelError(RuntimeError):
    pass


class WrongWayError(RuntimeError):
    """V/I units that pump against their input, so that no lock can come."""

    def __init__(self, units):
        super().__init__(f"the V/I units {', '.join(units)} pump vctrl against their inputs")
        self.units = units


def figure(name, value):
    print(f"{name} = {value:.6g}")


def characterise(folder, corner_name):
    """Every block at the corner; returns the parameters, the ring table, and each part's CPU and wall seconds.

    The parts run side by side, each in its own folder, and spice caps the ngspice runs at once.
    Offsets and sampler wait for the CTLE output's common mode from the pulse runs.
    """
    corner = link_params.Corner(folder, corner_name)
    values = {"corner": corner.name, "vdd": corner.vdd, "ui": link_params.UI, "ref_hz": link_params.REFERENCE_HZ}
    wall = {}

    def part(name, run, *args):
        started = time.monotonic()
        result = run(corner, *args)
        wall[name] = time.monotonic() - started
        return result

    def after_pulse():
        pulse, common_mode = part("pulse", link_params.run_pulse)
        with ThreadPoolExecutor(max_workers=2) as pool:
            offsets = pool.submit(part, "offsets", link_params.run_offsets, common_mode)
            sampler = pool.submit(part, "sampler", link_params.run_sampler, common_mode)
            timing, window = sampler.result()
            return {**pulse, **offsets.result(), **timing}, common_mode, window

    started = time.monotonic()

    # The V/I goes first, in a few CPU seconds: a unit that pumps the wrong way turns the loop's
    # feedback around, and then no lock can come and nothing else is worth characterising.
    values.update(part("vi", link_params.run_vi))
    wrong = link_params.wrong_way_units(values)
    if wrong:
        raise WrongWayError(wrong)

    # spice hands out its runs roughly in the order asked, so the pulse runs that offsets and sampler wait
    # for go first and the longest parts next
    with ThreadPoolExecutor(max_workers=6) as pool:
        front = pool.submit(after_pulse)
        ring = pool.submit(part, "ring", link_params.run_ring)
        sigdet = pool.submit(part, "sigdet", link_params.run_sigdet)
        others = [pool.submit(part, name, run) for name, run in (
            ("pd", link_params.run_pd), ("filter", link_params.run_filter))]
        found, common_mode, window = front.result()
        ring_values, table = ring.result()
        values.update(found)
        values.update(ring_values)
        values.update(sigdet.result())
        for other in others:
            values.update(other.result())
    wall["characterisation"] = time.monotonic() - started

    print(f"corner {corner.name}: CTLE output common mode {common_mode:.4f} V, sampler aperture "
          f"{window * 1e12:.2f} ps", file=sys.stderr)
    spent = {name: (spice.cpu_spent(corner.folder / name), wall[name]) for name in PARTS}
    spent["characterisation"] = (sum(cpu for cpu, _wall in spent.values()), wall["characterisation"])
    return values, table, spent


def report(values, table, spent):
    """The loop's figures that come straight from the characterisation, and the CPU and wall time spent."""
    loop = link_params.loop_figures(table, values)
    print(f"4.0 GHz in band {loop['band']} at vctrl {loop['vctrl_v']:.4f} V, I_unit {loop['i_unit_ua']:.3f} uA",
          file=sys.stderr)
    for name in ("kvco_ghz_per_v", "kvco_iunit_r_mhz", "rc_over_tring"):
        figure(name, loop[name])
    for name, (cpu, wall) in spent.items():
        print(f"CPU {cpu:.0f} s, wall {wall:.0f} s in {name}", file=sys.stderr)
    figure("characterisation_cpu_s", spent["characterisation"][0])


def run_model(parameters, folder):
    """The model's cold lock, relock, jitter tolerance and PRBS31 runs on the parameters; prints their figures."""
    runs = [(tag, run, options) for tag, run, options, _names in MODEL_RUNS] + list(HOLD_RUNS)
    with ThreadPoolExecutor(max_workers=MODEL_JOBS) as pool:
        found = dict(zip([tag for tag, _run, _options in runs],
                         pool.map(lambda job: model_figures(parameters, folder, job[1], *job[2], tag=job[0]), runs)))
    for tag, run, _options, names in MODEL_RUNS:
        for name, shown in names.items():
            figure(shown, wanted(found[tag], tag, name)[0])

    # both ppm ends added up, each 1 ms after its own lock
    holds = [wanted(found[tag], tag, *HOLD_FIGURES) for tag, _run, _options in HOLD_RUNS]
    bits, errors, drops, fails = (sum(values) for values in zip(*holds))
    figure("hold_prbs31_bits", bits)
    figure("hold_prbs31_bit_errors", errors)
    figure("hold_prbs31_lock_drops", drops)
    figure("hold_prbs31_fails", fails)


def build_model():
    try:
        model_build.make_model()
    except model_build.ModelBuildError as error:
        raise ModelError(str(error)) from error


def model_figures(parameters, folder, run, *options, tag=None):
    """One model run on the parameters; its printed figures, with its log kept in the folder under its tag."""
    if not MODEL.is_file():
        raise ModelError(f"{MODEL} is missing; `make model` builds it")
    log = folder / f"model_{tag or run}.log"
    command = [str(MODEL), run, "--params", str(parameters), *[str(option) for option in options]]
    with spice.slot():
        result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the model's {tag or run} run exited {result.returncode}, see {log}")
    return spice.measures(result.stdout)


def wanted(found, run, *names):
    for name in names:
        if name not in found:
            raise ModelError(f"the model's {run} run printed no {name}")
    return [found[name] for name in names]


def run_lane(parameters, folder, corner):
    """The transistor lane from the band and vcap that the logic left on the model, and the model's
    replay of the same bits for the margin comparison."""
    found = model_figures(parameters, folder, "lock", "--ppm", lane.PPM)
    locked, band, vcap = wanted(found, "lock", "locked", "band", "vcap_v")
    if not locked:
        raise ModelError("the logic did not lock on the model, so there are no codes to start the lane from")
    band = int(band)
    figure("start_band", band)
    figure("start_vcap_v", vcap)

    values = spice.corner_values(corner)
    header = spice.header_path(folder, corner)
    netlist = spice.netlist_path(folder)
    figures, record = lane.run_lane(folder / "lane", values, header, netlist, band, vcap)
    (folder / "lane_replay.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        if name not in ("start_band", "start_vcap_v"):
            figure(name, value)

    # same bits, ppm and start, with offsets, noise and random jitter off
    found = model_figures(
        parameters, folder, "replay", "--ppm", record["ppm"], "--band", band, "--vcap", vcap,
        "--tx-start", record["tx_start_s"], "--pd-enable-at", record["pd_en_release_s"],
        "--first-phase0", record["clk0_first_rise_s"],
        "--margin-bits", record["margin_first_sample"], record["margin_samples"],
        "--stop", record["stop_s"])
    model_margin, = wanted(found, "replay", "sampling_margin_mv")
    lane_margin = figures["sampling_margin_mv"]
    if not lane_margin > 0:
        raise ModelError(f"the lane's sampling margin is {lane_margin} mV, so no agreement can be taken")
    figure("model_sampling_margin_mv", model_margin)
    figure("margin_agreement_pct", 100 * abs(model_margin - lane_margin) / lane_margin)


def detector_spread(folder, corner):
    """The detector's threshold at mean -/+ 3 sigma over the mismatch bench's seeds, for the logic bench."""
    found = sigdet_mismatch.statistics(folder / "sigdet_mismatch", corner, spice.header_path(folder, corner),
                                       spice.netlist_path(folder))
    return {"sigdet_threshold_low3": found["threshold_low3_mv"] * 1e-3,
            "sigdet_threshold_high3": found["threshold_high3_mv"] * 1e-3}


def run_folder(corner):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return spice.ROOT / "build" / "link" / corner


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=["model", "lane", "params"],
                        help="model: characterise, write the parameters into the run folder and run the model; "
                             "lane: the same parameters, then the transistor lane from the logic's codes; "
                             "params: characterise and write the parameters to --out")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, help="parameter file of the params command")
    parser.add_argument("--origin", help="what the parameter file's first line names as its generator")
    parser.add_argument("--folder", type=Path, help="run folder of a run alone, in place of build/link/<corner>")
    parser.add_argument("--runs", type=int, default=spice.RUNS_AT_ONCE,
                        help=f"ngspice runs at once, at most (default {spice.RUNS_AT_ONCE})")
    args = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    if args.folder and os.environ.get("SIGNOFF_DIR"):
        parser.error("--folder is for a run alone, not under the sign-off command")
    spice.limit_runs(args.runs)
    folder = spice.prepare(args.folder or run_folder(corner))
    if args.command == "params":
        if args.out is None:
            parser.error("params needs --out")
        path = args.out.resolve()
    else:
        path = folder / PARAMETER_FILE
    origin = args.origin or f"benches/signoff/link.py {args.command} --corner {corner}"

    if args.command != "params":
        build_model()
    try:
        values, table, spent = characterise(folder, corner)
    except WrongWayError as error:
        figure("vi_wrong_way_units", len(error.units))
        print(f"link: {error}, so the loop can't lock; we stop before the other blocks and the model",
              file=sys.stderr)
        return 0 if args.command != "params" else 1
    figure("vi_wrong_way_units", 0)
    if args.command == "params":
        values.update(detector_spread(folder, corner))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(link_params.parameter_text(values, origin))
    print(f"parameters written to {path}", file=sys.stderr)
    report(values, table, spent)
    if args.command == "model":
        run_model(path, folder)
    elif args.command == "lane":
        run_lane(path, folder, corner)

    # every ngspice and model run of the bench, with our own
    figure("cpu_s", spice.cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, ModelError, ValueError, KeyError, OSError, subprocess.SubprocessError) as error:
        print(f"link: {error}", file=sys.stderr)
        sys.exit(1)
