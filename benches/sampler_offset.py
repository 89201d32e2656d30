#!/usr/bin/env python3
"""Untrimmed sampler input offset over seeded delvtrand samples."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rxbench import mismatch
from rxbench import sampler_measure as measure
from rxbench import spice

SAMPLES = 30
FIRST_SEED = 1
SIGMA_ONE_FIN = 15e-3
# The top of the CTLE's output range, where the latch's share of the offset is largest.
COMMON_MODE = 0.55
SOURCE_RESISTANCE = 300
PERIOD = 250e-12
WARMUP_EDGES = 1
SEARCH_DECISIONS = 11
FIRST_STEP = 32e-3
GATE_START = 0.45
GATE_WIDTH = 0.2
DECISION_AT = 0.55
PARALLEL_RUNS = spice.RUNS_AT_ONCE

DECK = """* sampler offset search, seed {seed}
.include {header}
.include {netlist}
{copy}
.subckt bench_inverter a y vdd vss n=2 p=2
Nn y a vss vss nmos_lvt l=21n nfin={{n}}
Np y a vdd vdd pmos_lvt l=21n nfin={{p}}
.ends bench_inverter

* supplies
Vdd vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}

* clock: bench source through two inverters sized as the clock buffer
Vclock clock_source 0 pulse(0 {{vdd}} {clock_delay} 20p 20p {clock_high} {period})
Rclock clock_source clock_in 100
Xclock1 clock_in clock_mid vbench 0 bench_inverter n=4 p=6
Xclock2 clock_mid clk vbench 0 bench_inverter n=6 p=8
Cw_clock_mid clock_mid 0 {{0.15f*wire_scale}}
Cw_clk clk 0 {{0.15f*wire_scale}}

* Binary search in one transient: after each decision a gated current moves the
* input level against the decision by the step of that cycle.
Vstep step 0 pwl({step_points})
Vgate gate 0 pulse(0 1 {gate_delay} 5p 5p {gate_width} {period})
Bsearch 0 level I = -v(step)*v(gate)*(v(outp)-v(outn))/v(vdd)*1p/{gate_area}
Csearch level 0 1p
Rsearch level 0 1e12

* input: common mode plus level through the source resistance
Bplus plus 0 V = {common_mode} + 0.5*v(level)
Bminus minus 0 V = {common_mode} - 0.5*v(level)
Rplus plus inp {{{resistance}*rspread}}
Rminus minus inn {{{resistance}*rspread}}
Cw_inp inp 0 {{0.15f*wire_scale}}
Cw_inn inn 0 {{0.15f*wire_scale}}

Xsampler inp inn clk outp outn vdd 0 {name}

* next stage
Xloadp outp loadp vbench 0 bench_inverter n=2 p=2
Xloadn outn loadn vbench 0 bench_inverter n=2 p=2
Cw_outp outp 0 {{0.15f*wire_scale}}
Cw_outn outn 0 {{0.15f*wire_scale}}

.tran 0.5p {stop} 0 1p
.control
save time v(clk) v(outp) v(outn) v(level) v(vdd)
run
wrdata search.dat v(clk) v(outp) v(outn) v(level) v(vdd)
let tran_end = time[length(time)-1]
print tran_end
.endc
.end
"""


def step_points(steps, first_edge):
    """Piecewise-constant step sizes, each set between two gate windows."""
    points = ["0 0"]
    for k, step in enumerate(steps):
        change = first_edge + (WARMUP_EDGES + k) * PERIOD + 0.2 * PERIOD
        points.append(f"{change:.6e} {points[-1].split()[1]}")
        points.append(f"{change + 1e-12:.6e} {step:.6e}")
    return " ".join(points)


def sample_deck(header, netlist, cell, seed, common_mode=COMMON_MODE):
    name = f"cdr_sampler_seed{seed}"
    copy = mismatch.mismatch_copy(cell, name, np.random.default_rng(seed), SIGMA_ONE_FIN)
    clock_delay = 100e-12
    first_edge = clock_delay + 30e-12
    edges = WARMUP_EDGES + SEARCH_DECISIONS
    steps = measure.search_steps(FIRST_STEP, SEARCH_DECISIONS)
    stop = first_edge + (edges - 1) * PERIOD + 0.75 * PERIOD
    deck = DECK.format(
        seed=seed, header=header, netlist=netlist, copy=copy, name=name,
        period=f"{PERIOD:.6e}", clock_delay=f"{clock_delay:.6e}", clock_high=f"{PERIOD / 2 - 20e-12:.6e}",
        step_points=step_points(steps, first_edge),
        gate_delay=f"{first_edge + GATE_START * PERIOD:.6e}", gate_width=f"{GATE_WIDTH * PERIOD:.6e}",
        gate_area=f"{GATE_WIDTH * PERIOD + 5e-12:.6e}",
        common_mode=common_mode, resistance=SOURCE_RESISTANCE, stop=f"{stop:.6e}")
    return deck, stop


def sample_offset(folder, deck, stop):
    spice.run(deck, folder, "search", end_time=stop)
    time, values = spice.read_wrdata(folder / "search.dat")
    clk, outp, outn, level, vdd = values.T
    swing = float(np.median(vdd))
    edges = measure.clock_edges(time, clk, swing / 2)
    edges = edges[WARMUP_EDGES:]
    if edges.size != SEARCH_DECISIONS:
        raise measure.MeasureError(f"{edges.size} search edges, {SEARCH_DECISIONS} expected")
    levels = measure.sample_at(time, level, edges)
    decisions = [measure.settled_decision(time, outp, outn, edge + DECISION_AT * PERIOD, swing)
                 for edge in edges]
    return measure.offset_from_decisions(levels, decisions)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--netlist", type=Path, help="cells to use instead of every cell under cells/")
    parser.add_argument("--out", type=Path, help="run folder instead of build/<bench>/<corner>/")
    args = parser.parse_args()

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    else:
        corner = args.corner
        folder = args.out.resolve() if args.out else spice.ROOT / "build" / "sampler_offset" / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = spice.header_path(folder, corner)
    netlist = args.netlist.resolve() if args.netlist and not os.environ.get("SIGNOFF_NETLIST") \
        else spice.netlist_path(folder)
    cell = measure.subcircuit(Path(netlist).read_text(), "cdr_sampler")

    seeds = range(FIRST_SEED, FIRST_SEED + args.samples)

    def one(seed):
        deck, stop = sample_deck(header, netlist, cell, seed)
        return sample_offset(folder / f"seed{seed}", deck, stop)

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        offsets = list(pool.map(one, seeds))
    for seed, offset in zip(seeds, offsets):
        print(f"seed {seed}: {offset * 1e3:+.3f} mV", file=sys.stderr)

    mean, sigma, figure = measure.offset_statistics(offsets)
    print(f"offset_3sigma_mv = {figure * 1e3:.3f}")
    print(f"offset_sigma_mv = {sigma * 1e3:.3f}")
    print(f"offset_mean_mv = {mean * 1e3:.3f}")
    print(f"offset_samples = {len(offsets)}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, OSError) as error:
        print(f"sampler_offset: {error}", file=sys.stderr)
        sys.exit(1)
