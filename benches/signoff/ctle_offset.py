#!/usr/bin/env python3
"""CTLE input high-pass: recovery from a 200 mV DC shift at the input, and its wander under PRBS7."""

import argparse
import os
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
import ctle_eye
from rxbench import offset_measure as measure
from rxbench import prbs, spice, tx

ROOT = spice.ROOT
UI = tx.UI
PARALLEL_RUNS = spice.RUNS_AT_ONCE

# Step run: the TX leaves its common mode for the -1 level and holds it, as data resume after a
# held idle with the module's capacitors charged. The pads then see about -200 mV, which the
# capacitors let go with their own 10 us. The output has recovered once its DC shift stays
# within 10 % of its first value, taken when the channel and CTLE have answered the edge.
STEP_BIT = 32
STEP_LEVEL = -1
STEP_RECORD = 500e-9
STEP_SETTLE = 2e-9
BEFORE_STEP = 1e-9
RESIDUAL_SPAN = 50e-9

# PRBS7 run: two periods after a lead-in that lets the channel's ISI settle
PRBS_LEAD_BITS = 24
PRBS_PERIODS = 2

# The channel's T line stops the step run with "timestep too small" at some largest steps and not
# at others, so a step that stops so is run again at the next (doc/failures/ctle-offset-step-solver.md).
STEP_SOLVER = (("gear", 100e-12), ("gear", 200e-12), ("gear", 50e-12))
PRBS_SOLVER = (("trap", 2e-12), ("trap", 1e-12))

STEP_SAVED = "v(padp) v(padn) v(outp) v(outn)"
# The high-pass's correction is the charge on the CTLE's input capacitors, seen at its gates.
PRBS_SAVED = "v(padp) v(padn) v(xctle.gatep) v(xctle.gaten)"


def read_pairs(path):
    """Time and the differences of two pairs of vectors in a wrdata file."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise measure.MeasureError(f"{path}: no waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: unreadable waveform ({error})") from None
    if data.shape[1] != 8 or data.shape[0] < 2:
        raise measure.MeasureError(f"{path}: expected time and four vectors, found shape {data.shape}")
    return data[:, 0], data[:, 1] - data[:, 3], data[:, 5] - data[:, 7]


def run(folder, name, header, netlist, link, front, stop, saved, solver):
    """One transient behind the link lines and the front of ctle_eye.front_parts, run again with the
    next solver setting if it stops on a tiny step."""
    parts, params = front
    link = spice.write_part(folder, f"{name}_link", link)
    for method, max_step in solver:
        try:
            spice.run_deck("ctle_offset.sp", folder, name, header, netlist,
                           params={**params, "stop": f"{stop:.6e}", "max_step": f"{max_step:.3e}"},
                           variables={"method": method, "saved": f"( {saved} )"},
                           parts=[link, *parts], end_time=stop)
            return read_pairs(folder / f"{name}.dat")
        except spice.SimError:
            log = folder / f"{name}.log"
            if (method, max_step) == solver[-1] or not log.is_file() or "Timestep too small" not in log.read_text():
                raise
            print(f"ctle_offset: {name} stopped on a tiny step at {max_step * 1e12:g} ps, run again", file=sys.stderr)


def step_time():
    """Centre of the step's edge at the transmitter pins."""
    return tx.START + STEP_BIT * UI


def step_run(folder, header, netlist, sampler_farads=None):
    """Time, and the pads' and the output's differential shifts from their level before the step.

    sampler_farads stands for the held samplers as in ctle_eye.front_parts.
    """
    stop = step_time() + STEP_RECORD
    levels = [0.0] * STEP_BIT + [float(STEP_LEVEL)]
    front = ctle_eye.front_parts(sampler_farads=sampler_farads)
    time, pads, output = run(folder, "step", header, netlist, tx.b_link(levels, UI, stop), front, stop,
                             STEP_SAVED, STEP_SOLVER)
    _, pads_shift = measure.shift(time, pads, step_time(), BEFORE_STEP)
    _, output_shift = measure.shift(time, output, step_time(), BEFORE_STEP)
    return time, pads_shift, output_shift


def measure_step(folder, header, netlist):
    time, pads_shift, output_shift = step_run(folder, header, netlist)
    start, stop = step_time(), time[-1]
    recovery, first = measure.recovery_time(time, output_shift, start, STEP_SETTLE, STEP_LEVEL)
    return {
        "recovery_ns": recovery * 1e9,
        "input_step_mv": float(np.interp(start + STEP_SETTLE, time, pads_shift)) * 1e3,
        "first_shift_mv": first * 1e3,
        "residual_mv": measure.mean(time, output_shift, stop - RESIDUAL_SPAN, stop) * 1e3,
    }


def measure_prbs(folder, header, netlist):
    """Swing and mean of the high-pass's correction over two PRBS7 periods from the start of the data.

    The high-pass starts from rest, so the swing also holds its first approach to the pattern's DC.
    """
    bits = prbs.prbs7(PRBS_LEAD_BITS + PRBS_PERIODS * prbs.PERIOD)
    stop = tx.START + len(bits) * UI
    levels = [1.0 if bit else -1.0 for bit in bits]
    time, pads, gates = run(folder, "prbs", header, netlist, tx.b_link(levels, UI, stop), ctle_eye.front_parts(),
                            stop, PRBS_SAVED, PRBS_SOLVER)
    start = tx.START + PRBS_LEAD_BITS * UI
    correction = measure.correction(time, pads, gates, start, stop)
    return {
        "prbs_wander_mv": measure.swing(time, correction, start, stop) * 1e3,
        "prbs_correction_mv": measure.mean(time, correction, start, stop) * 1e3,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    values = spice.corner_values(args.corner)
    corner = values["corner"]
    folder = spice.prepare(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctle_offset" / corner)
    header = spice.header_path(folder, corner)
    netlist = spice.netlist_path(folder)
    started = clock.process_time()

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        parts = list(pool.map(lambda part: part(folder, header, netlist), (measure_step, measure_prbs)))
    figures = {name: value for part in parts for name, value in part.items()}

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = clock.process_time() - started + children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError, OSError) as error:
        print(f"ctle_offset: {error}", file=sys.stderr)
        sys.exit(1)
