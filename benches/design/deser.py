#!/usr/bin/env python3
"""Design bench of the divider and the 4:16 deserialiser."""

import argparse
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
from rxbench import lane_measure, prbs, spice

ROOT = Path(__file__).resolve().parents[2]

WIDTH = 16
SAMPLERS = 4
EDGE = 10e-12
NOMINAL_GHZ = 4.0
SETTLED = 0.1


class WordError(ValueError):
    pass


# measurement

def sample_words(time, outputs, word_clock, vdd):
    """Words taken at the rising edges of the word clock, as the logic takes them.

    Returns a (count, width) array of bits, q0 first, the edge times, and a mask of
    the words in which some output sat more than 10 % of the supply from a rail.
    """
    if vdd <= 0:
        raise WordError("the supply must be positive")
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 2 or outputs.shape[1] != WIDTH or outputs.shape[0] != np.size(time):
        raise WordError(f"outputs must be {WIDTH} columns on the time axis")
    try:
        edges = lane_measure.crossings(time, word_clock, vdd / 2)
        values = np.column_stack([lane_measure.sample_at(time, outputs[:, i], edges)
                                  for i in range(WIDTH)])
    except lane_measure.MeasureError as error:
        raise WordError(str(error)) from error
    if edges.size == 0:
        raise WordError("the word clock never rises")
    unsettled = np.any((values > SETTLED * vdd) & (values < (1 - SETTLED) * vdd), axis=1)
    return (values > vdd / 2).astype(int), edges, unsettled


def words_to_bits(words):
    """One bit stream from successive words, q0 of each word first."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != WIDTH or words.shape[0] == 0:
        raise WordError(f"words must be a non-empty array of {WIDTH} columns")
    if not np.all((words == 0) | (words == 1)):
        raise WordError("a word holds a value other than 0 or 1")
    return words.astype(int).reshape(-1)


def align(bits, sent, step=SAMPLERS):
    """Offset into sent at which bits fit best, on ring-cycle boundaries, and the errors there."""
    bits = np.asarray(bits)
    sent = np.asarray(sent)
    if bits.ndim != 1 or sent.ndim != 1 or bits.size == 0:
        raise WordError("bits and sent must be non-empty streams")
    if sent.size < bits.size:
        raise WordError("fewer bits sent than received")
    for stream in (bits, sent):
        if not np.all((stream == 0) | (stream == 1)):
            raise WordError("a stream holds a value other than 0 or 1")
    best = None
    for offset in range(0, sent.size - bits.size + 1, step):
        errors = int(np.count_nonzero(sent[offset:offset + bits.size] != bits))
        if best is None or errors < best[1]:
            best = (offset, errors)
    if best is None:
        raise WordError("no offset on a ring-cycle boundary fits")
    return best


def output_timing(time, outputs, word_clock, vdd, start):
    """Least time from a q change to the next rising word clock, and from that edge to the next change."""
    edges = lane_measure.crossings(time, word_clock, vdd / 2)
    edges = edges[edges > start]
    changes = []
    for i in range(np.shape(outputs)[1]):
        for rising in (True, False):
            found = lane_measure.crossings(time, outputs[:, i], vdd / 2, rising=rising)
            changes.extend(found[found > start])
    changes = np.sort(np.array(changes))
    if edges.size < 2 or changes.size == 0:
        raise WordError("too few word clock edges or output changes to time")
    setup = []
    hold = []
    for edge in edges:
        before = changes[changes < edge]
        after = changes[changes > edge]
        if before.size:
            setup.append(edge - before[-1])
        if after.size:
            hold.append(after[0] - edge)
    return min(setup), min(hold)


def transistors(netlist_text, name):
    """Devices of one subcircuit and of the subcircuits it instantiates, counted by their N instance lines."""
    cells = {}
    inside = None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1:2]
            devices, children = 0, []
        elif words[0].lower() == ".ends":
            if inside:
                cells[inside[0]] = (devices, children)
            inside = None
        elif inside and words[0][0] in "Nn":
            devices += 1
        elif inside and words[0][0] in "Xx":
            children.append([word for word in words[1:] if "=" not in word][-1])

    def count(cell, above):
        if cell not in cells or cell in above:
            raise WordError(f"no whole subcircuit {cell} in the netlist")
        devices, children = cells[cell]
        return devices + sum(count(child, above + (cell,)) for child in children)

    return count(name, ())


# decks

def phase_params(delay, period):
    """Timing of a ring phase source that rises at delay, to four digits."""
    return {"delay": f"{delay - EDGE / 2:.4e}", "edge": f"{EDGE:.1e}", "high": f"{period / 2 - EDGE:.4e}",
            "period": f"{period:.4e}"}


def data_pwl(bits, changes):
    """PWL points of a full-swing source that takes bits[i] at changes[i] with a 10 ps edge."""
    points = [(0.0, bits[0])]
    for value, previous, at in zip(bits[1:], bits[:-1], changes[1:]):
        if value != previous:
            points.append((at - EDGE / 2, previous))
            points.append((at + EDGE / 2, value))
    return " ".join(f"{t:.4e} {{{v}*vdd}}" for t, v in points)


def deser_run(frequency, delays, words, seed=0x7F):
    """Parameters, control variables and data sources of benches/decks/deser.sp, with the bits sent,
    the stop time and the first ring cycle."""
    period = 1 / frequency
    # late enough that a negative sampler delay in the margin search stays after time zero
    start = 300e-12
    cycles = SAMPLERS * words
    stop = float(f"{start + cycles * period:.4e}")
    sent = np.array(prbs.prbs7(SAMPLERS * (cycles + 1), seed))
    params = {"stop": f"{stop:.4e}"}
    for k in range(8):
        timing = phase_params(start + k * period / 8, period)
        params[f"delay{k}"] = timing.pop("delay")
        params.update(timing)
    lines = [f"* sampler outputs at {frequency / 1e9:.3f} GHz"]
    for k in range(SAMPLERS):
        cycle_bits = [0] + list(sent[k::SAMPLERS][:cycles + 1])
        changes = [0.0] + [start + n * period + k * period / 4 + delays[k] for n in range(cycles + 1)]
        lines.append(f"Vd{k} d{k}_src 0 pwl({data_pwl(cycle_bits, changes)})")
    warm = start + 2 * SAMPLERS * period
    variables = {"warm": f"{warm:.4e}", "stop": f"{stop:.4e}"}
    return params, variables, "\n".join(lines) + "\n", sent, stop, start


def run_deser(header, netlist, folder, frequency, delays, words, vdd, skip_words=2):
    """One transient; returns errors, words compared, capture and output timing, and powers."""
    params, variables, sources, sent, stop, start = deser_run(frequency, delays, words)
    text = spice.run_deck("deser.sp", folder, "deser", header, netlist, params, variables, sources, end_time=stop,
                           progress=f"deser {Path(folder).name}")
    found = spice.measures(text)
    time, values = spice.read_wrdata(Path(folder) / "deser.txt")
    outputs, word_clock, c1g0 = values[:, :WIDTH], values[:, WIDTH], values[:, WIDTH + 1]
    period = 1 / frequency
    settle = start + skip_words * SAMPLERS * period
    bits, edges, unsettled = sample_words(time, outputs, word_clock, vdd)
    keep = edges > settle
    if np.count_nonzero(keep) < 2:
        raise WordError("fewer than two words after start-up")
    offset, errors = align(words_to_bits(bits[keep]), sent)
    errors += int(np.count_nonzero(unsettled[keep]))
    setup, hold = output_timing(time, outputs, word_clock, vdd, settle)

    # first ring cycle of the first compared word, against the c1g0 edge that took it
    first_cycle = offset // SAMPLERS
    cycle_edge = start + first_cycle * period
    c1g0_edges = lane_measure.crossings(time, c1g0, vdd / 2)
    taken = c1g0_edges[c1g0_edges > cycle_edge]
    capture = taken[0] - cycle_edge if taken.size else float("nan")
    return {
        "errors": errors,
        "words": int(np.count_nonzero(keep)),
        "capture_ps": capture * 1e12,
        "latency_ps": (edges[keep][0] - cycle_edge) * 1e12,
        "q_setup_ps": setup * 1e12,
        "q_hold_ps": hold * 1e12,
        "deser_uw": -found["deser_current"] * vdd * 1e6,
        "div_uw": -found["div_current"] * vdd * 1e6,
    }


def check_divider(time, outputs, frequency, vdd, start):
    """Failed checks of four divided phases, and the worst phase-spacing error.

    Each output must swing rail to rail, rise every four input cycles, and
    c1g(j+1) must rise one input cycle after c1g(j).
    """
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 2 or outputs.shape[1] != 4 or outputs.shape[0] != np.size(time):
        raise WordError("the divider has four outputs on the time axis")
    period = 1 / frequency
    time = np.asarray(time, dtype=float)
    late = time > start
    if np.count_nonzero(late) < 2:
        raise WordError("no waveform after start-up")
    failures = 0
    rising = []
    for j in range(4):
        trace = outputs[late, j]
        if trace.min() > SETTLED * vdd or trace.max() < (1 - SETTLED) * vdd:
            failures += 1
        edges = lane_measure.crossings(time, outputs[:, j], vdd / 2)
        edges = edges[edges > start]
        if edges.size < 3:
            failures += 1
            rising.append(edges)
            continue
        if np.any(np.abs(np.diff(edges) - 4 * period) > 0.05 * period):
            failures += 1
        rising.append(edges)
    worst = 0.0
    for j in range(4):
        following = rising[(j + 1) % 4]
        for edge in rising[j][:-1]:
            later = following[following > edge]
            if later.size == 0:
                continue
            error = abs(later[0] - edge - period)
            worst = max(worst, error)
            if error > 0.25 * period:
                failures += 1
    return failures, worst


# Every node of both flops is forced, the keeper stacks included: the tap starts high, so the slaves
# are open, and with fewer nodes forced a start state failed at its first time point
# (doc/failures/deser-operating-point.md).
START_NODES = ("m1", "mb1", "mn1", "mp1", "s1", "sb1", "sn1", "sp1", "m2", "mb2", "mn2", "mp2", "s2", "sb2", "sn2",
               "sp2", "fb")


def start_state(state):
    """The .ic line that starts the divider's two flops in state (q1, q2)."""
    q1, q2 = state
    values = {"m1": q1, "mb1": 1 - q1, "mn1": q1, "mp1": q1, "s1": 1 - q1, "sb1": q1, "sn1": 0, "sp1": 1,
              "m2": q2, "mb2": 1 - q2, "mn2": q2, "mp2": q2, "s2": 1 - q2, "sb2": q2, "sn2": 0, "sp2": 1,
              "fb": 1 - q2}
    return ".ic " + " ".join(f"v(xdiv.{node})={{{values[node]}*vdd}}" for node in START_NODES) + "\n"


def run_divider(header, netlist, folder, frequency, vdd, state=None, cycles=48):
    period = 1 / frequency
    start = 100e-12
    stop = float(f"{start + cycles * period:.4e}")
    params = {**phase_params(start, period), "stop": f"{stop:.4e}"}
    variables = {"warm": f"{start + 8 * period:.4e}", "stop": f"{stop:.4e}"}
    generated = None if state is None else start_state(state)
    spice.run_deck("deser_divider.sp", folder, "div", header, netlist, params, variables, generated, end_time=stop)
    time, values = spice.read_wrdata(Path(folder) / "div.txt")
    # two output cycles to leave any start state
    return check_divider(time, values, frequency, vdd, start + 8 / frequency)


# bench

def search_edge(probe, passing, failing, resolution):
    """Bisect between a passing and a failing sampler delay; returns the last passing one."""
    while abs(failing - passing) > resolution:
        middle = (passing + failing) / 2
        if probe(middle):
            passing = middle
        else:
            failing = middle
    return passing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--words", type=int, default=7, help="words simulated in each checked run")
    parser.add_argument("--probe-words", type=int, default=4, help="words simulated in each margin probe")
    parser.add_argument("--resolution", type=float, default=8.0, help="margin search resolution, ps")
    parser.add_argument("--divider-ghz", type=float, default=8.8, help="divider-alone input frequency")
    parser.add_argument("--divider-only", action="store_true")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    spice.add_crossing_options(parser)
    args = parser.parse_args()
    given, tag = spice.crossing(args)

    base = ROOT / "build" / "deser" / tag
    spice.prepare(base)
    header = spice.crossed_header(base, args.corner, given)
    netlist = spice.netlist_path(base)
    vdd = given.get("vdd", spice.corner_values(args.corner)["vdd"])
    started = clock.process_time()
    pool = ThreadPoolExecutor(max_workers=args.jobs)

    # divider alone: every start state, then upward in frequency
    states = [None, (0, 0), (1, 0), (1, 1), (0, 1)]
    frequency = args.divider_ghz * 1e9
    results = list(pool.map(
        lambda s: run_divider(header, netlist, base / f"div_{'op' if s is None else '%d%d' % s}",
                              frequency, vdd, s), states))
    divider_errors = sum(r[0] for r in results)
    divider_spacing = max(r[1] for r in results)
    fmax = 0.0
    if divider_errors == 0:
        fmax = args.divider_ghz
        for scale in (1.25, 1.5, 1.75, 2.0):
            failures, _ = run_divider(header, netlist, base / f"div_x{scale}", frequency * scale, vdd)
            if failures:
                break
            fmax = args.divider_ghz * scale
    text = Path(netlist).read_text()
    print(f"div_transistors = {transistors(text, 'cdr_div')}")
    print(f"div_errors = {divider_errors}")
    print(f"div_spacing_error_ps = {divider_spacing * 1e12:.2f}")
    print(f"div_fmax_ghz = {fmax:.2f}")
    if args.divider_only:
        print(f"# ngspice CPU {clock_children():.0f} s")
        return

    # checked runs: three frequencies, earliest and latest sampler
    cases = [(f, d) for f in (0.85 * NOMINAL_GHZ, NOMINAL_GHZ, 1.15 * NOMINAL_GHZ) for d in (20, 50)]

    def checked(case):
        ghz, delay = case
        folder = base / f"run_{ghz:.2f}ghz_{delay}ps"
        return run_deser(header, netlist, folder, ghz * 1e9, [delay * 1e-12] * SAMPLERS, args.words, vdd)

    runs = list(pool.map(checked, cases))
    for (ghz, delay), result in zip(cases, runs):
        print(f"# {ghz:.2f} GHz, sampler delay {delay} ps: {result['errors']} errors in {result['words']} words, "
              f"c1g0 {result['capture_ps']:.1f} ps after its ring cycle, q setup {result['q_setup_ps']:.0f} ps, "
              f"hold {result['q_hold_ps']:.0f} ps")
    nominal = runs[cases.index((NOMINAL_GHZ, 20))]

    # margin: one sampler delay for all four, bisected on each side at 4 GHz
    period_ps = 1e3 / NOMINAL_GHZ

    def probe(delay):
        folder = base / f"probe_{delay:+.1f}ps"
        result = run_deser(header, netlist, folder, NOMINAL_GHZ * 1e9, [delay * 1e-12] * SAMPLERS,
                           args.probe_words, vdd, skip_words=2)
        return result["errors"] == 0

    bounds = [(20.0, 20.0 - period_ps / 2), (50.0, 50.0 + period_ps / 2)]
    ends = list(pool.map(lambda b: probe(b[1]), bounds))
    edges = list(pool.map(
        lambda b: b[0][1] if b[1] else search_edge(probe, b[0][0], b[0][1], args.resolution), zip(bounds, ends)))
    if any(ends):
        print("# a margin search reached its bracket end; that end is printed")

    print(f"deser_transistors = {transistors(text, 'cdr_deser')}")
    print(f"deser_errors = {sum(r['errors'] for r in runs)}")
    print(f"deser_words = {sum(r['words'] for r in runs)}")
    print(f"deser_margin_low_ps = {edges[0]:.1f}")
    print(f"deser_margin_high_ps = {edges[1]:.1f}")
    print(f"deser_margin_ps = {edges[1] - edges[0]:.1f}")
    print(f"deser_capture_ps = {nominal['capture_ps']:.1f}")
    print(f"deser_latency_ps = {nominal['latency_ps']:.1f}")
    print(f"deser_q_setup_ps = {min(r['q_setup_ps'] for r in runs):.1f}")
    print(f"deser_q_hold_ps = {min(r['q_hold_ps'] for r in runs):.1f}")
    print(f"deser_power_uw = {nominal['deser_uw']:.2f}")
    print(f"div_power_uw = {nominal['div_uw']:.2f}")
    print(f"# ngspice CPU {clock_children():.0f} s, bench {clock.process_time() - started:.0f} s")


def clock_children():
    import resource
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


if __name__ == "__main__":
    main()
