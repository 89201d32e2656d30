#!/usr/bin/env python3
"""Untrimmed sampler input offset over seeded delvtrand samples."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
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

# A real supply ramps over microseconds or longer, while the sampler's nodes settle in picoseconds, so we
# keep the ramp short: at tt, ramps of 1, 2 and 5 ns gave the same offset on every die.
RAMP = 2e-9
SETTLE = 0.5e-9
CLOCK_DELAY = RAMP + SETTLE
FIRST_EDGE = CLOCK_DELAY + 30e-12
DECK = "sampler_offset.sp"
DIE = "cdr_sampler_die"


def search_params(common_mode=COMMON_MODE):
    """The deck's .param values, the same for every die."""
    search_start = FIRST_EDGE + WARMUP_EDGES * PERIOD
    stop = FIRST_EDGE + (WARMUP_EDGES + SEARCH_DECISIONS - 1) * PERIOD + 0.75 * PERIOD
    return {
        "ramp": f"{RAMP:.6e}", "clock_delay": f"{CLOCK_DELAY:.6e}", "period": f"{PERIOD:.6e}",
        "first_edge": f"{FIRST_EDGE:.6e}", "search_start": f"{search_start:.6e}",
        "first_step": f"{FIRST_STEP:.6e}", "gate_start": GATE_START, "gate_width": GATE_WIDTH,
        "common_mode": common_mode, "source_resistance": SOURCE_RESISTANCE, "stop": f"{stop:.6e}",
    }


def write_die(folder, name, netlist, cell, seed):
    """The cells and a copy of the sampler with the seed's delvtrand draw, in one file for the wrapper."""
    copy = mismatch.mismatch_copy(cell, DIE, np.random.default_rng(seed), SIGMA_ONE_FIN)
    path = spice.prepare(folder) / f"{name}_die.sp"
    path.write_text(f"* {DIE}, seed {seed}\n.include {Path(netlist).resolve()}\n{copy}")
    return path


def sample_offset(folder, header, netlist, cell, seed, common_mode=COMMON_MODE):
    """Input offset of one die, from its own run in folder."""
    name = f"seed{seed}"
    die = write_die(folder, name, netlist, cell, seed)
    params = search_params(common_mode)
    spice.run_deck(DECK, folder, name, header, die, params, end_time=float(params["stop"]))
    time, values = spice.read_wrdata(folder / f"{name}.data")
    clk, outp, outn, level, vdd = values.T
    swing = float(vdd[-1])

    # The warmup decision must resolve too: it is the die's first after the ramp.
    edges = measure.clock_edges(time, clk, swing / 2)
    if edges.size != WARMUP_EDGES + SEARCH_DECISIONS:
        raise measure.MeasureError(f"{edges.size} clock edges, {WARMUP_EDGES + SEARCH_DECISIONS} expected")
    if edges[0] < CLOCK_DELAY:
        raise measure.MeasureError(f"the clock rose at {edges[0]:.3e} s, before the supply settled")
    decisions = [measure.settled_decision(time, outp, outn, edge + DECISION_AT * PERIOD, swing)
                 for edge in edges]
    levels = measure.sample_at(time, level, edges[WARMUP_EDGES:])
    return measure.offset_from_decisions(levels, decisions[WARMUP_EDGES:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--netlist", type=Path, help="cells to use instead of every cell under cells/")
    parser.add_argument("--out", type=Path, help="run folder instead of build/<bench>/<corner>/")
    parser.add_argument("--runs", type=int, default=spice.RUNS_AT_ONCE,
                        help=f"ngspice runs at once, at most (default {spice.RUNS_AT_ONCE})")
    args = parser.parse_args()
    spice.limit_runs(args.runs)

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    else:
        corner = args.corner
        folder = args.out.resolve() if args.out else spice.ROOT / "build" / "sampler_offset" / corner
    folder = spice.prepare(folder)
    header = spice.header_path(folder, corner)
    netlist = args.netlist.resolve() if args.netlist and not os.environ.get("SIGNOFF_NETLIST") \
        else spice.netlist_path(folder)
    cell = measure.subcircuit(Path(netlist).read_text(), "cdr_sampler")

    seeds = range(FIRST_SEED, FIRST_SEED + args.samples)

    # A die that fails to start or to resolve fails the bench, never drops out of the statistic.
    def one(seed):
        try:
            return sample_offset(folder, header, netlist, cell, seed)
        except (spice.SimError, measure.MeasureError) as error:
            return error

    with ThreadPoolExecutor(max_workers=args.runs) as pool:
        found = list(pool.map(one, seeds))
    failed = [seed for seed, offset in zip(seeds, found) if isinstance(offset, Exception)]
    for seed, offset in zip(seeds, found):
        text = f"failed, {offset}" if seed in failed else f"{offset * 1e3:+.3f} mV"
        print(f"seed {seed}: {text}", file=sys.stderr)
    if failed:
        raise measure.MeasureError(f"{len(failed)} of {len(found)} dies failed (seeds {', '.join(map(str, failed))})")

    mean, sigma, figure = measure.offset_statistics(found)
    print(f"offset_3sigma_mv = {figure * 1e3:.3f}")
    print(f"offset_sigma_mv = {sigma * 1e3:.3f}")
    print(f"offset_mean_mv = {mean * 1e3:.3f}")
    print(f"offset_samples = {len(found)}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, OSError) as error:
        print(f"sampler_offset: {error}", file=sys.stderr)
        sys.exit(1)
