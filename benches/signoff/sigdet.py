#!/usr/bin/env python3
"""Signal detector on the CTLE output: assert and release delays, threshold and hysteresis."""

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
from rxbench import prbs, spice, tx
from rxbench import sigdet_measure as measure
from rxbench.sampler_measure import subcircuit
from rxbench.waveform import MeasureError

ROOT = spice.ROOT
UI = tx.UI
PARALLEL_RUNS = spice.RUNS_AT_ONCE

# real path
LEAD_BITS = 32
DATA_BITS = prbs.PERIOD
# Clock patterns whose period divides the ring's, sent from silence; the detector is not clocked,
# so no ring phase enters its decision.
PATTERNS = {"1010": [1.0, -1.0], "1100": [1.0, 1.0, -1.0, -1.0]}
# A pattern runs for the rows' 20 ns and 2 ns more, and its run stops once sd is up. With 64 bits
# the 1010 run at ss with -40 C ended 3.5 ns after the first edge with sd still low.
PATTERN_BITS = 352
# The release window is the 20 ns requirement and 2 ns more, so a late release is measured.
TAIL = 22e-9
# A data edge at the CTLE input is where the pad differential passes half the TX's level
# into a matched load.
EDGE_LEVEL = tx.LEG_AMPLITUDE / 2
# 3 ps took 0.56 of the CPU of 2 ps at ff, and 5 ps moved no figure against 2 ps at tt. At ff
# 4 and 5 ps stopped with "timestep too small" at the channel's far end within 40 ps, and with
# clocked samplers 2 and 3 ps did, so a run that stops so runs again with a shorter step.
STEPS = (3e-12, 2e-12, 1e-12)
NOISE_SEED = 7
NOISE_SPACING = 10e-12

# threshold search
# CTLE output common mode at every corner; the detector's input is AC coupled
COMMON_MODE = 0.525
# 1100: the transition density of PRBS7, with linear edges of the TX's 20-80 % time
CLOCK_HALF_PERIOD = 2 * UI
CLOCK_EDGE = tx.EDGE_20_80 / 0.6
THRESHOLD_LEAD = 2e-9
WINDOW = 20e-9
# The release runs assert at the top of the range first.
ASSERT_TIME = 4e-9
SEARCH_LOW = 0.0
SEARCH_HIGH = 0.128
RESOLUTION = 1e-3
# At ff a run stopped with "Timestep too small" as sd released, with NaN from the models, so such
# a run runs again with a shorter step.
THRESHOLD_STEPS = (5e-12, 2e-12, 1e-12)

FRONT = "sigdet_front.sp"


def front_parts(clocked=False, sampler_farads=None):
    """ctle_eye's front-end parts and their parameters, with sigdet_front.sp in place of its front.

    The samplers' clocks are held low, as in ctle_eye's pulse runs, because clocked samplers force
    steps of 1 to 2 ps through the silent tails; clocked runs them at the lane's eight phases.
    """
    parts, params = ctle_eye.front_parts(tx.START + UI / 2 if clocked else None, sampler_farads)
    if parts[0] != ctle_eye.FRONT:
        raise MeasureError(f"ctle_eye's front-end parts begin with {parts[0]}, not the front this bench replaces")
    return [FRONT, *parts[1:]], params


# The detector's operating point failed at a few seeds and corners with NaN from the models in gmin
# and source stepping. Transients hold its output stage in the silent state while the point is found.
SILENT_OUTPUT = (("y", True), ("present", False), ("sdb", True))


def silent_state(instance, output, high):
    """The .ic line that holds a detector instance's output stage and output net as when silent."""
    held = [f"v({instance}.{node})={high if level else 0}" for node, level in SILENT_OUTPUT]
    return ".ic " + " ".join(held + [f"v({output})=0"]) + "\n"


SILENT_STATE = silent_state("xsigdet", "sd", "{vdd}")


HELD_NODES = {"vsig", "vrep"}


def input_stages(netlist):
    """The detector up to its held nodes, as cdr_sigdet_input, for the small-signal runs.

    Its comparator and output stages form a latch whose operating point ngspice failed to find in
    .noise and .ac at some corners, where no .ic can hold it. They load nothing the CTLE sees. We
    drop every device whose gate is a held node, and all that those devices reach, over and over.
    The hysteresis switch goes with them, open, and a switch between two resistor nodes carries
    the cut no further. The sign-off netlist has no comments, so the cut goes by nets.
    """
    cell = subcircuit(Path(netlist).read_text(), "cdr_sigdet")
    lines = cell.splitlines()
    ports = set(lines[0].lower().split()[2:])
    elements = [line.lower().split() for line in lines[1:] if line.split() and line.split()[0][0].lower() in "nrc"]
    resistor_nets = {node for words in elements if words[0][0] == "r" for node in words[1:3]}
    cut, dropped = set(), set()
    changed = True
    while changed:
        changed = False
        for words in elements:
            if words[0] in dropped:
                continue
            device = words[0][0] == "n"
            nodes = words[1:5] if device else words[1:3]
            if (device and nodes[1] in HELD_NODES) or any(node in cut for node in nodes):
                dropped.add(words[0])
                changed = True
                if not (device and nodes[0] in resistor_nets and nodes[2] in resistor_nets):
                    cut |= set(nodes) - ports - HELD_NODES
    if not dropped or not all(any(node in line.lower().split() for line in lines) for node in HELD_NODES):
        raise MeasureError("cdr_sigdet no longer has the held nodes vsig and vrep this bench cuts at")
    kept = [line for line in lines[1:-1] if not (line.split() and line.lower().split()[0] in dropped)]
    head = lines[0].replace(" cdr_sigdet ", " cdr_sigdet_input ", 1)
    return "\n".join([head] + kept + [".ends cdr_sigdet_input"]) + "\n"


# Real path

def path_levels(case):
    """TX levels of a run: silent, PRBS7, then silent at the common mode or held at the last bit.

    A clock pattern's run is silent and then the pattern alone, for its assert.
    """
    if case in PATTERNS:
        pattern = PATTERNS[case]
        return [0.0] * LEAD_BITS + [pattern[k % len(pattern)] for k in range(PATTERN_BITS)]
    bits = prbs.prbs7(DATA_BITS)
    data = [1.0 if bit else -1.0 for bit in bits]
    tail_bits = int(np.ceil(TAIL / UI))
    if case == "common_mode":
        tail = [0.0] * tail_bits
    elif case == "held":
        tail = [data[-1]] * tail_bits
    else:
        raise ValueError(f"no run case {case!r}")
    return [0.0] * LEAD_BITS + data + tail


def path_deck(folder, header, netlist, vdd, case, noise_rms, step, clocked=False, sampler_farads=None):
    """The text that runs benches/decks/sigdet_path.sp for a case, and its end time.

    The case's link part and seeded noise lines are written into folder beside the run.
    """
    levels = path_levels(case)
    stop = tx.START + len(levels) * UI
    count = int(np.ceil(stop / NOISE_SPACING)) + 1
    noise = measure.noise_points(noise_rms, count, NOISE_SEED)
    noise_time = np.arange(count) * NOISE_SPACING
    lines = ["* CTLE output noise, seeded"]
    lines += tx.b_pwl("noisep", "outp ctlep", zip(noise_time, noise / 2))
    lines += tx.b_pwl("noisen", "outn ctlen", zip(noise_time, -noise / 2))
    link = spice.write_part(folder, f"{case}_link", tx.b_link(levels, UI, stop))
    generated = spice.generated_lines(folder, case, "\n".join(lines))

    parts, params = front_parts(clocked, sampler_farads)
    params = {**params, "stop": f"{stop:.4e}", "step": f"{step:.1e}"}
    variables = {"name": case, "assert_stop": int(case in PATTERNS), "assert_level": f"{0.9 * vdd:.6g}"}
    return spice.deck_call("sigdet_path.sp", header, netlist, params, variables, generated, [link, *parts]), stop


def load(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable waveform ({error})") from None


def read_path(path):
    """Time, sd, the pads' differential, the detector's supply current and its differential input."""
    data = load(path)
    if data.shape[1] != 12 or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected time and six vectors, found shape {data.shape}")
    if not all(np.array_equal(data[:, 0], data[:, k]) for k in (2, 4, 6, 8, 10)):
        raise MeasureError(f"{path}: the vectors have different time axes")
    time = data[:, 0]
    return time, data[:, 1], data[:, 3] - data[:, 5], -data[:, 7], data[:, 9] - data[:, 11]


def path_run(folder, header, netlist, vdd, case, noise_rms, clocked=False, sampler_farads=None):
    spice.run_with_steps(folder, case, STEPS, lambda step: path_deck(folder, header, netlist, vdd, case, noise_rms, step,
                                                                     clocked, sampler_farads),
                         stops=case in PATTERNS)
    time, sd, pads, current, detector_input = read_path(folder / f"{case}.dat")
    first = measure.first_edge(time, pads, EDGE_LEVEL)
    if case in PATTERNS:
        # 1010 at 8 GHz passes the edge level at the pads only at its first edge at ff, so the
        # pattern counts to the end of the run. Its amplitude is read over the run's second half.
        period = len(PATTERNS[case]) * UI
        middle = (first + time[-1]) / 2
        return {"assert": measure.assert_delay(time, sd, vdd, first, time[-1]),
                "amplitude": measure.pattern_amplitude(time, detector_input, middle,
                                                       middle + np.floor((time[-1] - middle) / period) * period, period)}
    last = measure.last_edge(time, pads, EDGE_LEVEL)
    return {
        "assert": measure.assert_delay(time, sd, vdd, first, last),
        "release": measure.release_delay(time, sd, vdd, last),
        "power_data": measure.mean_power(time, current, vdd, first, last),
        "power_idle": measure.mean_power(time, current, vdd, time[0], first),
    }


# Input capacitance

def capacitances(folder, header, netlist):
    """Input capacitance of the detector and of a sampler in precharge, a leg of a differential drive at
    the top of the data's band."""
    log = spice.run_deck("sigdet_capacitance.sp", folder, "capacitance", header, netlist,
                         generated=input_stages(netlist))
    found = spice.measures(log)
    values = [found.get(f"{name}_cap") for name in ("detector", "sampler")]
    if any(value is None or not value > 0 for value in values):
        raise MeasureError(f"the capacitance run gave {values}")
    return values


# Threshold search at the detector's input

def clock_points(segments, common_mode, sign):
    """PWL corners of one leg of a 1100 clock; segments are (peak differential, half periods)."""
    points = [(0.0, common_mode)]
    t = THRESHOLD_LEAD
    polarity = 1
    for amplitude, count in segments:
        for _ in range(count):
            points += [(t - CLOCK_EDGE / 2, points[-1][1]),
                       (t + CLOCK_EDGE / 2, common_mode + sign * polarity * amplitude / 2)]
            polarity = -polarity
            t += CLOCK_HALF_PERIOD
    return points, t


def clock_sources(segments):
    """The two legs of a 1100 clock of the segments' amplitudes, and the clock's end."""
    lines = []
    for leg, sign in (("p", 1), ("n", -1)):
        points, stop = clock_points(segments, COMMON_MODE, sign)
        values = " ".join(f"{t * 1e12:.3f}p {v:.6f}" for t, v in points)
        lines.append(f"Vclock{leg} source{leg} 0 PWL({values})")
    return "\n".join(lines) + "\n", stop


def threshold_deck(header, netlist, lines, name, stop, until, step=THRESHOLD_STEPS[0]):
    """The text that runs benches/decks/sigdet_threshold.sp on the clock in the file lines.

    until is (relation, level, after): the run ends once v(sd) passes level that way after time after.
    """
    relation, level, after = until
    variables = {"name": name, "relation": spice.quoted([relation]), "level": f"{level:.6g}", "after": f"{after:.6e}"}
    params = {"stop": f"{stop:.4e}", "step": f"{step:.1e}"}
    return spice.deck_call("sigdet_threshold.sp", header, netlist, params, variables, generated=lines)


def half_periods(duration):
    """Half periods that cover duration, and one more so the window ends inside the run."""
    return int(np.ceil(duration / CLOCK_HALF_PERIOD)) + 1


def read_sd(path):
    data = load(path)
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise MeasureError(f"{path}: expected time and sd, found shape {data.shape}")
    return data[:, 0], data[:, 1]


def threshold_run(folder, header, netlist, segments, name, until):
    """A threshold run with the step ladder; time and sd."""
    sources, stop = clock_sources(segments)
    lines = spice.generated_lines(folder, name, sources)
    spice.run_with_steps(folder, name, THRESHOLD_STEPS,
                         lambda step: (threshold_deck(header, netlist, lines, name, stop, until, step), stop),
                         stops=True)
    return read_sd(folder / f"{name}.txt")


def asserts(folder, header, netlist, vdd, amplitude):
    """Whether a clock of this peak differential asserts sd within the window; the run ends once it has."""
    name = f"assert_{amplitude * 1e6:.0f}uv"
    until = (">", vdd / 2, THRESHOLD_LEAD)
    time, sd = threshold_run(folder, header, netlist, [(amplitude, half_periods(WINDOW))], name, until)
    return measure.crossed_within(time, sd, vdd, THRESHOLD_LEAD, WINDOW, rising=True)


def holds(folder, header, netlist, vdd, amplitude):
    """Whether sd, asserted at the top of the range, stays up for the window once the clock drops to this;
    the run ends once sd has fallen."""
    name = f"hold_{amplitude * 1e6:.0f}uv"
    first = half_periods(ASSERT_TIME)
    step = THRESHOLD_LEAD + first * CLOCK_HALF_PERIOD - CLOCK_EDGE / 2
    until = ("<", vdd / 2, step)
    time, sd = threshold_run(folder, header, netlist, [(SEARCH_HIGH, first), (amplitude, half_periods(WINDOW))],
                             name, until)
    return not measure.crossed_within(time, sd, vdd, step, WINDOW, rising=False)


def search(test, folder, header, netlist, vdd):
    """The bracket of the amplitude at which test turns true."""
    return measure.bisect(lambda a: test(folder, header, netlist, vdd, a), SEARCH_LOW, SEARCH_HIGH, RESOLUTION)


def thresholds(folder, header, netlist, vdd, pool):
    assert_bracket, hold_bracket = pool.map(lambda test: search(test, folder, header, netlist, vdd), (asserts, holds))
    return float(np.mean(assert_bracket)), float(np.mean(hold_bracket))


# Bench

def path_noise(folder, header, netlist):
    """RMS noise of the silent path at the detector's input, the detector's input stages as load."""
    link = spice.write_part(folder, "noise_link", tx.link_levels([0.0], UI, "padp", "padn", ac=1.0))
    parts, params = front_parts()
    log = spice.run_deck("sigdet_noise.sp", folder, "noise", header, netlist, params,
                         generated=input_stages(netlist), parts=[link, *parts])
    return measure.noise_total(spice.measures(log))


def path_runs(pool, folder, corner, header, netlist, noise_rms, clocked=False, sampler_farads=None):
    """The TX silent at its common mode and held at its last bit after the data, side by side."""
    vdd = spice.corner_values(corner)["vdd"]
    return pool.map(
        lambda case: path_run(folder, header, netlist, vdd, case, noise_rms, clocked, sampler_farads),
        ("common_mode", "held"))


def measure_corner(folder, corner, header, netlist, clocked=False):
    vdd = spice.corner_values(corner)["vdd"]
    folder = spice.prepare(folder)
    noise_rms = path_noise(folder, header, netlist)
    detector_cap, sampler_cap = capacitances(folder, header, netlist)

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        common_mode, held = path_runs(pool, folder, corner, header, netlist, noise_rms, clocked)
        patterns = dict(zip(PATTERNS, pool.map(
            lambda case: path_run(folder, header, netlist, vdd, case, noise_rms, clocked), PATTERNS)))
        assert_threshold, release_threshold = thresholds(folder, header, netlist, vdd, pool)

    return {
        "assert_ns": measure.worse(common_mode["assert"], held["assert"]) * 1e9,
        "release_ns": measure.worse(common_mode["release"], held["release"]) * 1e9,
        "release_common_mode_ns": common_mode["release"] * 1e9,
        "release_held_ns": held["release"] * 1e9,
        "assert_1010_ns": patterns["1010"]["assert"] * 1e9,
        "assert_1100_ns": patterns["1100"]["assert"] * 1e9,
        "amplitude_1010_mv": patterns["1010"]["amplitude"] * 1e3,
        "amplitude_1100_mv": patterns["1100"]["amplitude"] * 1e3,
        "threshold_mv": assert_threshold * 1e3,
        "release_threshold_mv": release_threshold * 1e3,
        "hysteresis_mv": (assert_threshold - release_threshold) * 1e3,
        "power_uw": common_mode["power_data"] * 1e6,
        "power_idle_uw": common_mode["power_idle"] * 1e6,
        "noise_rms_mv": noise_rms * 1e3,
        "input_cap_ff": detector_cap * 1e15,
        "sampler_cap_ff": sampler_cap * 1e15,
    }


def characterise(folder, corner, header, netlist, sampler_farads=None):
    """The model's sigdet_threshold (V, the assert threshold), sigdet_assert and sigdet_release (s).

    The model takes no hold threshold or capacitance, so we run only the noise, the two path runs
    and the assert search, the search beside the others. sampler_farads stands for the held
    samplers in the path runs; the noise run keeps them.
    """
    vdd = spice.corner_values(corner)["vdd"]
    folder = spice.prepare(folder)
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS + 1) as pool:
        threshold = pool.submit(search, asserts, folder, header, netlist, vdd)
        noise_rms = path_noise(folder, header, netlist)
        common_mode, held = path_runs(pool, folder, corner, header, netlist, noise_rms,
                                      sampler_farads=sampler_farads)
        assert_bracket = threshold.result()
    return {
        "sigdet_threshold": float(np.mean(assert_bracket)),
        "sigdet_assert": measure.worse(common_mode["assert"], held["assert"]),
        "sigdet_release": measure.worse(common_mode["release"], held["release"]),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--clocked-samplers", action="store_true",
                        help="outside sign-off: clock the samplers in the path runs, at several times the CPU")
    args = parser.parse_args()

    values = spice.corner_values(args.corner)
    corner = values["corner"]
    run_name = f"{corner}_clocked" if args.clocked_samplers else corner
    folder = spice.prepare(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sigdet" / run_name)
    header = spice.header_path(folder, corner)
    netlist = spice.netlist_path(folder)
    started = clock.process_time()

    figures = measure_corner(folder, corner, header, netlist, args.clocked_samplers)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = clock.process_time() - started + children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
