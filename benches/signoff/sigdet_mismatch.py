#!/usr/bin/env python3
"""Signal detector over seeded delvtrand samples: silent asserts, threshold spread and release."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
import sigdet
from rxbench import mismatch, spice, tx
from rxbench import sigdet_measure as measure
from rxbench.sampler_measure import subcircuit
from rxbench.waveform import MeasureError, checked, crossings

SEEDS = range(1, 21)
SIGMA_ONE_FIN = 15e-3
# each die's noise has its own seed, clear of the mismatch seeds
NOISE_SEED_OFFSET = 1000
PARALLEL_RUNS = spice.RUNS_AT_ONCE

# stimulus
# The held operating point is let go at t = 0, and the slowest node, each input's 5.3 ns coupling,
# has settled within the lead.
LEAD = 25e-9
# A die that asserts at the ramp's first plateau shows 25 mV, below the row's 30, and one that has
# not asserted at 115 mV is a missed assert.
RAMP_LOW = 25e-3
RAMP_HIGH = 115e-3
# The detector needs a few ns near its threshold, so a fast ramp reads high. On a draft of the cell
# at tt the ramp asserted at 65.0 mV at 0.5 mV/ns, 66.6 at 1 and 69.3 at 2, against 63.5 mV from
# the bisection of benches/signoff/sigdet.py; on the cell as it stands, at 67.9 mV against 64.5 at tt.
RAMP_RATE = 0.5e6
RAMP_HALF_PERIODS = round((RAMP_HIGH - RAMP_LOW) / RAMP_RATE / sigdet.CLOCK_HALF_PERIOD)
TAIL = 25e-9
RELEASE_WINDOW = 20e-9

# 1010 at the die with the highest 1100 threshold
# A 1010 reaches the detector through the channel as a near sine at 8 GHz, so this ramp is a sine.
# It runs at twice the 1100 ramp's rate to keep the run short, so it reads a little high (see
# RAMP_RATE), and it ends on a zero crossing. At 15 ps the nominal cell before the wider replica
# pair read 108.0 mV at ff against 105.4 mV at 5 ps, so it runs at 5 ps.
SINE_FREQUENCY = 1 / (2 * sigdet.UI)
SINE_LOW = 50e-3
SINE_HIGH = 200e-3
SINE_RATE = 1e6
SINE_STEPS = (5e-12, 2e-12)
# On the rectifier detector before this one, 15 ps moved no threshold by more than 0.2 mV against
# 5 ps on seeds 1 to 20 at tt, and took 0.36 of its CPU. A die that stops on "Timestep too small"
# runs again at 5 ps (doc/failures/sigdet-output-nan.md).
STEPS = (15e-12, 5e-12, 2e-12)

# Operating point runs, tried in turn: the plain point, optran, and a start from the silent output
# stage. Each has failed at some corner where another converged (doc/failures/sigdet-mismatch-operating-point.md).
OPERATING_POINTS = ((0, ""), (1, ""), (0, sigdet.SILENT_STATE.replace(".ic ", ".nodeset ", 1)))

# the die's cell in benches/decks/sigdet_die.sp
CELL = "sigdet_die"

# nodes of the bench held with the detector's own while a die's operating point is found
HELD_NODES = ("ibias", "nbias", "pbias", "vcm", "sd", "sd_load")
DETECTOR_NODES = "xsigdet."


@dataclass(frozen=True)
class Ramp:
    """The clock's peak differential, low at start and rising linearly to high at the cut."""
    start: float
    cut: float
    low: float
    high: float

    def amplitude(self, instant):
        return self.low + (self.high - self.low) * (instant - self.start) / (self.cut - self.start)


@dataclass(frozen=True)
class Die:
    silent_assert: bool
    threshold: float | None
    missed_assert: bool
    missed_release: bool
    release: float | None


def stimulus_ramp(pattern="1100"):
    if pattern == "1010":
        periods = round((SINE_HIGH - SINE_LOW) / SINE_RATE * SINE_FREQUENCY)
        return Ramp(LEAD, LEAD + periods / SINE_FREQUENCY, SINE_LOW, SINE_HIGH)
    return Ramp(LEAD, LEAD + RAMP_HALF_PERIODS * sigdet.CLOCK_HALF_PERIOD, RAMP_LOW, RAMP_HIGH)


def sine_lines(ramp, common_mode):
    """Both legs of the ramped 1010 sine, silent outside the ramp."""
    slope = (ramp.high - ramp.low) / (ramp.cut - ramp.start)
    lines = ["* 1010 sine, ramped"]
    for leg, sign in (("p", 1), ("n", -1)):
        lines.append(f"Bclock{leg} clock{leg} 0 V = {common_mode} + (time > {ramp.start:.6e} ? (time < {ramp.cut:.6e} ? "
                     f"{sign * 0.5} * ({ramp.low} + {slope:.6e} * (time - {ramp.start:.6e})) * "
                     f"sin({2 * np.pi * SINE_FREQUENCY:.9e} * (time - {ramp.start:.6e})) : 0) : 0)")
    return lines


def clock_points(ramp, common_mode, sign, stop, half_periods=RAMP_HALF_PERIODS):
    """PWL corners of one leg: silent, the ramped 1100 clock, then the common mode until stop.

    Each plateau follows the ramp, and the last edge, at the cut, goes to the common mode.
    """
    half_edge = sigdet.CLOCK_EDGE / 2
    points = [(0.0, common_mode)]
    level = 0
    for k in range(half_periods + 1):
        edge = ramp.start + k * sigdet.CLOCK_HALF_PERIOD
        points.append((edge - half_edge, common_mode + sign * level * ramp.amplitude(edge - half_edge) / 2))
        level = 0 if k == half_periods else (1 if k % 2 == 0 else -1)
        points.append((edge + half_edge, common_mode + sign * level * ramp.amplitude(edge + half_edge) / 2))
    return points + [(stop, common_mode)]


def die_lines(copy, noise_rms, noise_seed, held, pattern="1100"):
    """The lines of one die's run of benches/decks/sigdet_mismatch.sp, with its stop time and ramp: the
    die's cell, its clock and noise, and the held state it starts from.

    The clock is a B source, because a PWL source's corners, two a half period, are breakpoints that
    cut the step, and cost up to twice the CPU.
    """
    ramp = stimulus_ramp(pattern)
    stop = ramp.cut + TAIL
    count = int(np.ceil(stop / sigdet.NOISE_SPACING)) + 1
    noise = measure.noise_points(noise_rms, count, noise_seed)
    noise_time = np.arange(count) * sigdet.NOISE_SPACING
    if pattern == "1010":
        lines = sine_lines(ramp, sigdet.COMMON_MODE)
    else:
        lines = ["* 1100 clock, ramped"]
        for leg, sign in (("p", 1), ("n", -1)):
            lines += tx.b_pwl(f"clock{leg}", f"clock{leg} 0", clock_points(ramp, sigdet.COMMON_MODE, sign, stop))
    lines += ["* CTLE output noise, seeded"]
    for leg, sign in (("p", 1), ("n", -1)):
        lines += tx.b_pwl(f"noise{leg}", f"source{leg} clock{leg}", zip(noise_time, sign * noise / 2))
    lines += [".ic " + " ".join(f"v({node})={value:.6e}" for node, value in held.items())]
    return copy + "\n".join(lines) + "\n", stop, ramp


def silent_state(folder, header, netlist, cell_text):
    """Node voltages of the nominal detector and its bias on the silent input, held in each die's operating point.

    Left to itself, the operating point of some dies ended in NaN from the models in gmin and
    source stepping (the rectifier detector's seed 9 at tt, seed 7 at ss and seed 16 at ff); with
    every node held it is found at once. Each die then settles to its own state in the lead, so one without a low
    state asserts there and one with both holds the low one until the ramp.
    """
    copy = mismatch.mismatch_copy(cell_text, CELL, np.random.default_rng(0), 0.0)
    sources = "\n".join(f"Vsource{leg} source{leg} 0 {sigdet.COMMON_MODE}" for leg in ("p", "n")) + "\n"
    for optran, setup in OPERATING_POINTS:
        try:
            log = spice.run_deck("sigdet_silent_state.sp", folder, "silent_state", header, netlist,
                                 variables={"optran": optran}, generated=copy + sources + setup)
            break
        except spice.SimError:
            if (optran, setup) == OPERATING_POINTS[-1]:
                raise
    found = spice.measures(log)
    held = {node: value for node, value in found.items() if node in HELD_NODES or node.startswith(DETECTOR_NODES)}
    missing = [node for node in HELD_NODES if node not in held]
    if missing or len(held) == len(HELD_NODES):
        raise MeasureError(f"the silent state printed no {', '.join(missing) or 'detector node'}")
    return held


# Per-die findings

def findings(time, sd, vdd, ramp, window=RELEASE_WINDOW):
    """Silent assert, threshold, missed assert and missed release of one die's run.

    The threshold is the ramp's amplitude where sd last rises past vdd/2 before the cut, and a die
    whose sd is low at the cut has missed its assert. A die with sd high anywhere in the lead has
    no threshold of its own. The release runs to sd's last fall after the cut, and is missed if sd
    is high anywhere from window after the cut to the end of the run.
    """
    time, (sd,) = checked(time, sd)
    half = vdd / 2
    if not (time[0] <= ramp.start < ramp.cut and time[-1] >= ramp.cut + window):
        raise MeasureError("the ramp and the release window lie outside the run")

    def high(instant):
        return float(np.interp(instant, time, sd)) > half

    silent = bool(np.any(sd[time <= ramp.start] > half)) or high(ramp.start)
    asserted = high(ramp.cut)
    threshold = None
    if asserted and not silent:
        rising = crossings(time, sd, half, rising=True)
        rising = rising[(rising > ramp.start) & (rising <= ramp.cut)]
        if rising.size == 0:
            raise MeasureError("sd is high at the cut but never rose during the ramp")
        threshold = ramp.amplitude(float(rising[-1]))

    settled = ramp.cut + window
    late = bool(np.any(sd[time >= settled] > half)) or high(settled)
    release = None
    if asserted and not late:
        falling = crossings(time, sd, half, rising=False)
        falling = falling[falling > ramp.cut]
        if falling.size == 0:
            raise MeasureError("sd is high at the cut and low after the window, with no fall between")
        release = float(falling[-1] - ramp.cut)
    return Die(silent, threshold, not asserted, late, release)


def summary(dies):
    """The bench's figures over the dies; the threshold statistics take the dies with a threshold."""
    thresholds = np.array([die.threshold for die in dies if die.threshold is not None], dtype=float)
    if thresholds.size < 2:
        raise MeasureError(f"{thresholds.size} of {len(dies)} dies have a threshold, and a sigma needs two")
    mean = float(thresholds.mean())
    sigma = float(thresholds.std(ddof=1))
    return {
        "seeds": len(dies),
        "sigma_one_fin_mv": SIGMA_ONE_FIN * 1e3,
        "silent_asserts": sum(die.silent_assert for die in dies),
        "missed_asserts": sum(die.missed_assert for die in dies),
        "missed_releases": sum(die.missed_release for die in dies),
        "threshold_mean_mv": mean * 1e3,
        "threshold_sigma_mv": sigma * 1e3,
        "threshold_low3_mv": (mean - 3 * sigma) * 1e3,
        "threshold_high3_mv": (mean + 3 * sigma) * 1e3,
    }


def describe(die):
    words = []
    if die.silent_assert:
        words.append("silent assert")
    if die.threshold is not None:
        words.append(f"threshold {die.threshold * 1e3:.1f} mV")
    if die.missed_assert:
        words.append("missed assert")
    if die.release is not None:
        words.append(f"release {die.release * 1e9:.2f} ns")
    if die.missed_release:
        words.append("missed release")
    return ", ".join(words)


# Runs

def run_die(folder, header, netlist, cell_text, vdd, name, sigma, seed, noise_rms, held, pattern="1100"):
    """One die's findings, from a run in its own folder under folder."""
    folder = spice.prepare(Path(folder) / name)
    copy = mismatch.mismatch_copy(cell_text, CELL, np.random.default_rng(seed), sigma)
    lines, stop, ramp = die_lines(copy, noise_rms, NOISE_SEED_OFFSET + seed, held, pattern)
    path = spice.generated_lines(folder, name, lines)
    params = {"stop": f"{stop:.6e}"}
    spice.run_with_steps(
        folder, name, SINE_STEPS if pattern == "1010" else STEPS,
        lambda step: (spice.deck_call("sigdet_mismatch.sp", header, netlist, {**params, "step": f"{step:.1e}"},
                                      {"name": name}, path), stop))
    time, sd = sigdet.read_sd(folder / f"{name}.dat")
    return findings(time, sd, vdd, ramp)


def dies(folder, corner, header, netlist, seeds=SEEDS, highest_1010=False, vdd=None):
    """Each seed's findings at the corner, with the path noise they ran with.

    With highest_1010, the die with the highest 1100 threshold also runs the 1010 ramp, and the
    third value is its seed and findings. vdd is the corner's unless a crossing gives its own.
    """
    vdd = vdd or spice.corner_values(corner)["vdd"]
    folder = spice.prepare(folder)
    cell_text = subcircuit(Path(netlist).read_text(), "cdr_sigdet")
    noise_rms = sigdet.path_noise(folder, header, netlist)
    held = silent_state(folder, header, netlist, cell_text)
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        found = list(pool.map(
            lambda seed: run_die(folder, header, netlist, cell_text, vdd, f"seed{seed}", SIGMA_ONE_FIN, seed,
                                 noise_rms, held), seeds))
    if not highest_1010:
        return found, noise_rms, None

    measured = [(die.threshold, seed) for seed, die in zip(seeds, found) if die.threshold is not None]
    if not measured:
        raise MeasureError("no die has a 1100 threshold to choose the 1010 die by")
    seed = max(measured)[1]
    die = run_die(folder, header, netlist, cell_text, vdd, f"seed{seed}_1010", SIGMA_ONE_FIN, seed, noise_rms,
                  held, "1010")
    return found, noise_rms, (seed, die)


def statistics(folder, corner, header, netlist, seeds=SEEDS):
    """The bench's figures at a corner, less its CPU."""
    return summary(dies(folder, corner, header, netlist, seeds)[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, help=f"outside sign-off: seeds 1 to N in place of 1 to {len(SEEDS)}")
    parser.add_argument("--nominal", action="store_true",
                        help="outside sign-off: one run of the cell without delvtrand, to set the ramp against "
                             "the bisection of benches/signoff/sigdet.py")
    parser.add_argument("--netlist", type=Path, help="outside sign-off: cells to use instead of every cell under cells/")
    parser.add_argument("--out", type=Path, help="run folder instead of build/sigdet_mismatch/<corner and crossing>/")
    parser.add_argument("--runs", type=int, default=spice.RUNS_AT_ONCE,
                        help=f"ngspice runs at once, at most (default {spice.RUNS_AT_ONCE})")
    spice.add_crossing_options(parser)
    args = parser.parse_args()
    given, tag = spice.crossing(args)

    signoff = bool(os.environ.get("SIGNOFF_DIR"))
    if signoff and (args.samples or args.nominal or args.netlist or args.out):
        parser.error("--samples, --nominal, --netlist and --out are for a run alone, not under the sign-off command")
    if args.samples is not None and args.samples < 2:
        parser.error("--samples needs two seeds or more")
    spice.limit_runs(args.runs)
    corner = spice.corner_values(args.corner)["corner"]
    if signoff:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = args.out.resolve() if args.out else spice.ROOT / "build" / "sigdet_mismatch" / tag
    folder = spice.prepare(folder)
    header = spice.crossed_header(folder, corner, given)
    vdd = given.get("vdd", spice.corner_values(corner)["vdd"])
    netlist = args.netlist.resolve() if args.netlist else spice.netlist_path(folder)
    seeds = range(1, args.samples + 1) if args.samples else SEEDS

    if args.nominal:
        cell_text = subcircuit(Path(netlist).read_text(), "cdr_sigdet")
        noise_rms = sigdet.path_noise(folder, header, netlist)
        held = silent_state(folder, header, netlist, cell_text)
        for pattern, name in (("1100", "nominal"), ("1010", "nominal_1010")):
            die = run_die(folder, header, netlist, cell_text, vdd, name, 0.0, seeds[0], noise_rms, held, pattern)
            print(f"{name}: {describe(die)}, cpu {spice.cpu_spent(folder / name):.1f} s", file=sys.stderr)
            if die.threshold is None:
                raise MeasureError(f"the nominal cell has no {pattern} threshold")
            print(f"threshold_{pattern}_mv = {die.threshold * 1e3:.2f}")
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        return 0

    found, noise_rms, (highest, pattern) = dies(folder, corner, header, netlist, seeds, highest_1010=True, vdd=vdd)
    for seed, die in zip(seeds, found):
        print(f"seed {seed}: {describe(die)}, cpu {spice.cpu_spent(folder / f'seed{seed}'):.1f} s", file=sys.stderr)
    print(f"seed {highest} on 1010: {describe(pattern)}, cpu {spice.cpu_spent(folder / f'seed{highest}_1010'):.1f} s",
          file=sys.stderr)
    for name, value in summary(found).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}")
    # A die that misses its 1010 assert within the ramp prints no threshold, and the bench says so.
    print(f"highest_die_1010_seed = {highest}")
    print(f"highest_die_1010_asserts = {int(pattern.threshold is not None)}")
    if pattern.threshold is not None:
        print(f"highest_die_1010_threshold_mv = {pattern.threshold * 1e3:.2f}")
    print(f"noise_rms_mv = {noise_rms * 1e3:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, MeasureError, OSError) as error:
        print(f"sigdet_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
