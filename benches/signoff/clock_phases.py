#!/usr/bin/env python3
"""Clock phase spacing at the sampler clock pins over seeded delvtrand samples."""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
from rxbench import phases_measure as measure
from rxbench import ring, spice
from rxbench.mismatch import mismatch_copy
from rxbench.sampler_measure import subcircuit

SEEDS = 12
FIRST_SEED = 1
SIGMA_ONE_FIN = 15e-3
PHASES = measure.PHASES
TARGET = 4.0e9
PARALLEL_RUNS = spice.RUNS_AT_ONCE

# transient timing
STEP = 1e-12
EDGE = 20e-12
# Every run starts from a travelling wave rather than from p = n (benches/decks/clock_phases.sp), so
# the ring runs at its final period from its first cycle (doc/failures/phases-run-time.md).
START = 0.2e-9
CYCLES = 2
# The nominal run's first vctrl comes from the probe lines, so its run is long enough for a ring
# 15 % slow. A retuned seed runs within TOLERANCE of the nominal ring without the samplers, which
# move its period by about 0.003 %, so its run is long enough for a ring 2 % slower than it ran there.
SLOWEST = 1.15
RETUNED_SLOWEST = 1.02

# band and vctrl search
FIRST_BAND = 3
BANDS = 8
PROBE_FRACTIONS = (0.35, 0.65)
PROBE_WINDOW = 0.45e-9
VCTRL_LOW = 0.2
VCTRL_HIGH = 0.8
TOLERANCE = 0.005
REFINEMENTS = 2

SAMPLERS = spice.DECKS / "clock_phases_samplers.sp"


def off_grid(time):
    """Half a step off the time grid: a breakpoint a rounding error past a grid point stops ngspice."""
    return (np.floor(time / STEP) + 0.5) * STEP


def renamed(cell, name):
    """A copy of a subcircuit under another name."""
    head, rest = cell.split("\n", 1)
    words = head.split()
    return " ".join(words[:1] + [name] + words[2:]) + "\n" + rest


def cell_copies(netlist_text, seed=None):
    """The ring, each buffer and each sampler under the names that benches/decks/clock_phases.sp uses.

    With a seed, each copy has its own draws, taken in a fixed order from one generator: the ring,
    the eight clock buffers, the eight tap buffers, then the clock devices of the eight samplers.
    """
    ring_cell = subcircuit(netlist_text, "cdr_ring")
    buffer_cell = subcircuit(netlist_text, "cdr_clkbuf")
    sampler_cell = subcircuit(netlist_text, "cdr_sampler")
    cells = [(ring_cell, "phases_ring", None)]
    cells += [(buffer_cell, f"phases_{role}{k}", None) for role in ("clock", "tap") for k in range(PHASES)]
    cells += [(sampler_cell, f"phases_sampler{k}", ("clk",)) for k in range(PHASES)]
    if seed is None:
        return "".join(renamed(cell, name) for cell, name, _gates in cells)
    generator = np.random.default_rng(seed)
    return "".join(mismatch_copy(cell, name, generator, SIGMA_ONE_FIN, gates=gates) for cell, name, gates in cells)


def vctrl_source(levels):
    """A DC vctrl, or steps given as (time, volts) with a ramp of EDGE ending at each time."""
    if np.isscalar(levels):
        return f"Vctrl vctrl 0 {levels:.6f}"
    points = [(0.0, levels[0][1])]
    for time, volts in levels[1:]:
        points += [(off_grid(time - EDGE), points[-1][1]), (off_grid(time), volts)]
    return "Vctrl vctrl 0 pwl(" + " ".join(f"{t:.5e} {v:.6f}" for t, v in points) + ")"


def run_lines(netlist, vctrl, seed=None, samplers=True):
    """The lines of a run of benches/decks/clock_phases.sp: the cells, vctrl and the samplers if any."""
    title = "nominal" if seed is None else f"seed {seed}"
    lines = [f"* {title}", cell_copies(Path(netlist).read_text(), seed), vctrl_source(vctrl)]
    if samplers:
        lines.append(f".include {SAMPLERS}")
    return "\n".join(lines) + "\n"


def simulate(folder, header, netlist, name, band, lines, stop):
    """Clock pin waveforms of one run.

    An operating point that fails with KLU is tried once with Sparse, as the ring
    characterisation does; each solver has failed cases that the other solved.
    """
    params = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    for solver in ("klu", "sparse"):
        try:
            spice.run_deck("clock_phases.sp", folder, name, header, netlist, params, ring.transient(STEP, stop),
                           f".option {solver}\n" + lines, end_time=stop)
        except spice.SimError:
            log = folder / f"{name}.log"
            if solver == "sparse" or not log.is_file() or not any(s in log.read_text() for s in ring.OP_FAILURES):
                raise
            continue
        time, values = spice.read_wrdata(folder / f"{name}.txt")
        if values.shape[1] != PHASES:
            raise measure.MeasureError(f"{name}.txt has {values.shape[1]} waveforms, {PHASES} expected")
        # ngspice can write a time point twice at a breakpoint; the later row stands
        keep = np.append(np.diff(time) > 0, True)
        return time[keep], [values[keep, k] for k in range(PHASES)]


# Band and vctrl

def probe(folder, header, netlist, band, vdd):
    """Frequency at the two probe levels of vctrl in one band, samplers left off: ((volts, hertz), ...)."""
    low, high = (fraction * vdd for fraction in PROBE_FRACTIONS)
    second = START + PROBE_WINDOW + START
    stop = off_grid(second + PROBE_WINDOW + STEP)
    lines = run_lines(netlist, [(0.0, low), (second - START + EDGE, high)], samplers=False)
    time, waves = simulate(folder, header, netlist, f"probe{band}", band, lines, stop)
    edges = measure.rising_edges(time, waves, vdd / 2)
    return ((low, measure.frequency(edges, START, START + PROBE_WINDOW)),
            (high, measure.frequency(edges, second, second + PROBE_WINDOW)))


def frequency_at(folder, header, netlist, band, vctrl, vdd, seed=None, name=None):
    """Ring frequency at one band and vctrl, with the buffers but without the samplers."""
    if name is None:
        name = "nominal_probe" if seed is None else f"seed{seed}_probe"
    stop = off_grid(START + PROBE_WINDOW + STEP)
    lines = run_lines(netlist, vctrl, seed, samplers=False)
    time, waves = simulate(folder, header, netlist, name, band, lines, stop)
    return measure.frequency(measure.rising_edges(time, waves, vdd / 2), START, START + PROBE_WINDOW)


def vctrl_for(points, target):
    """vctrl for target on the line through two (volts, hertz) points."""
    (v0, f0), (v1, f1) = points
    if not f1 > f0 > 0:
        raise measure.MeasureError(f"frequency does not rise with vctrl: {f0:.4g} Hz, then {f1:.4g} Hz")
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def band_line(lines, band):
    """Probe points of a band; one not probed is scaled from the nearest probed band by the mean band step."""
    if band in lines:
        return lines[band]
    probed = sorted(lines)
    if len(probed) < 2:
        raise measure.MeasureError("one probed band gives no band step")
    first, last = probed[0], probed[-1]
    step = np.mean([(b / a) ** (1 / (last - first)) for (_v, a), (_w, b) in zip(lines[first], lines[last])])
    nearest = min(probed, key=lambda b: abs(b - band))
    return tuple((volts, hertz * step ** (band - nearest)) for volts, hertz in lines[nearest])


def settings_for(lines, target, vdd):
    """Band and vctrl for target on the probe lines: the band whose vctrl lies nearest mid-range, as
    ring.choose picks, with vctrl inside VCTRL_LOW to VCTRL_HIGH of vdd."""
    middle = (VCTRL_LOW + VCTRL_HIGH) / 2 * vdd
    best = None
    for band in range(BANDS):
        vctrl = vctrl_for(band_line(lines, band), target)
        inside = VCTRL_LOW * vdd <= vctrl <= VCTRL_HIGH * vdd
        if inside and (best is None or abs(vctrl - middle) < abs(best[1] - middle)):
            best = (band, vctrl)
    if best is None:
        raise measure.MeasureError(f"no band reaches {target / 1e9:.3f} GHz with vctrl in "
                                   f"{VCTRL_LOW} to {VCTRL_HIGH} vdd")
    return best


def choose(folder, header, netlist, vdd):
    """Probe lines of the bands that we walked through, and the band and vctrl for TARGET.

    We probe FIRST_BAND and its neighbour towards mid-range, then each band that the lines
    choose until they choose a probed one.
    """
    middle = (VCTRL_LOW + VCTRL_HIGH) / 2 * vdd
    lines = {}

    def add(band):
        lines[band] = probe(folder, header, netlist, band, vdd)
        (v0, f0), (v1, f1) = lines[band]
        print(f"band {band}: {f0 / 1e9:.4f} GHz at {v0:.4f} V, {f1 / 1e9:.4f} GHz at {v1:.4f} V", file=sys.stderr)

    add(FIRST_BAND)
    add(FIRST_BAND + (1 if vctrl_for(lines[FIRST_BAND], TARGET) > middle else -1))
    for _attempt in range(BANDS):
        band, vctrl = settings_for(lines, TARGET, vdd)
        if band in lines:
            return lines, band, vctrl
        add(band)
    raise measure.MeasureError(f"the band search did not settle on a probed band: {sorted(lines)}")


# Spacing runs

def stop_time(period, slowest=SLOWEST):
    """ph0 starts high, so its first rising edge comes about a period in, after START."""
    return off_grid((CYCLES + 1.1) * slowest * period)


def run_phases(folder, header, netlist, band, vctrl, vdd, period, seed=None, slowest=SLOWEST):
    """Spacing errors (s) and period (s) at the sampler clock pins for one run, which is long enough
    for a ring slowest times period."""
    name = "nominal" if seed is None else f"seed{seed}"
    stop = stop_time(period, slowest)
    time, waves = simulate(folder, header, netlist, name, band, run_lines(netlist, vctrl, seed), stop)
    return measure.spacing_errors(measure.rising_edges(time, waves, vdd / 2), START, CYCLES)


def nominal(folder, header, netlist, band, points, vctrl, vdd):
    """Nominal run, with vctrl moved along the probe line until the ring is within TOLERANCE of TARGET."""
    slope = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
    for attempt in range(REFINEMENTS + 1):
        errors, period = run_phases(folder, header, netlist, band, vctrl, vdd, 1 / TARGET)
        if abs(1 / period / TARGET - 1) <= TOLERANCE:
            return vctrl, errors, period
        print(f"nominal at {vctrl:.4f} V runs at {1 / period / 1e9:.4f} GHz", file=sys.stderr)
        if attempt < REFINEMENTS:
            vctrl += (TARGET - 1 / period) / slope
    raise measure.MeasureError(f"band {band} is not within {TOLERANCE:.1%} of {TARGET / 1e9:.1f} GHz "
                               f"after {REFINEMENTS} steps of vctrl")


def retune(folder, header, netlist, lines, band, vctrl, reference, vdd, seed):
    """vctrl moved along the seed's band until it runs within TOLERANCE of reference without samplers,
    and the seed's frequency there.

    The seed's mismatch can differ from band to band, since each band switches in mirrors of its
    own, so the frequency that the nominal band gave does not always carry over to the chosen one.
    """
    (v0, f0), (v1, f1) = band_line(lines, band)
    previous = None
    for attempt in range(REFINEMENTS + 1):
        hertz = frequency_at(folder, header, netlist, band, vctrl, vdd, seed, f"seed{seed}_retune{attempt}")
        if abs(hertz / reference - 1) <= TOLERANCE:
            return vctrl, hertz
        if attempt < REFINEMENTS:
            # band line's slope scaled to the seed first, then the secant through the seed's own runs
            if previous is None or previous[0] == vctrl:
                slope = (f1 - f0) / (v1 - v0) * hertz / (f0 + (vctrl - v0) * (f1 - f0) / (v1 - v0))
            else:
                slope = (hertz - previous[1]) / (vctrl - previous[0])
            if not slope > 0:
                raise measure.MeasureError(f"seed {seed}: frequency does not rise with vctrl in band {band}")
            previous = (vctrl, hertz)
            vctrl += (reference - hertz) / slope
            print(f"seed {seed}: band {band} ran at {hertz / 1e9:.4f} GHz, vctrl now {vctrl:.4f} V", file=sys.stderr)
    raise measure.MeasureError(f"seed {seed} is not within {TOLERANCE:.1%} of the nominal frequency in band {band} "
                               f"after {REFINEMENTS} steps of vctrl")


def figure(name, value):
    print(f"{name} = {value:.6g}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--netlist", type=Path, help="cells to use instead of every cell under cells/")
    parser.add_argument("--wire-scale", type=float, help="wire_scale in the corner header, when run alone")
    parser.add_argument("--out", type=Path, help="run folder instead of build/clock_phases/<corner>/")
    args = parser.parse_args()
    if args.seeds < 2:
        parser.error("at least two seeds are needed for a sigma")

    if os.environ.get("SIGNOFF_DIR"):
        if args.wire_scale is not None:
            parser.error("--wire-scale is for runs outside signoff, whose header sets wire_scale")
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    else:
        corner = args.corner
        suffix = "" if args.wire_scale is None else f"_wire{args.wire_scale:g}x"
        folder = args.out.resolve() if args.out else spice.ROOT / "build" / "clock_phases" / f"{corner}{suffix}"
    folder = spice.prepare(folder)
    overrides = {} if args.wire_scale is None else {"wire_scale": args.wire_scale}
    header = spice.header_path(folder, corner, **overrides)
    netlist = args.netlist.resolve() if args.netlist and not os.environ.get("SIGNOFF_NETLIST") \
        else spice.netlist_path(folder)
    vdd = spice.corner_values(corner)["vdd"]

    lines, band, vctrl = choose(folder, header, netlist, vdd)
    vctrl, errors, period = nominal(folder, header, netlist, band, lines[band], vctrl, vdd)
    reference = frequency_at(folder, header, netlist, band, vctrl, vdd)
    print(f"nominal: band {band}, {vctrl:.4f} V, {1 / period / 1e9:.4f} GHz, errors (ps) "
          f"{' '.join(f'{e * 1e12:+.3f}' for e in errors)}", file=sys.stderr)
    searched = cpu_seconds()

    # We retune each seed before its spacing run, because the mismatch of the ring's control
    # mirrors moves its frequency by up to 26 % at the nominal band and vctrl, which the lane's
    # loop would take out. A short run without the samplers gives the seed's frequency, and the
    # probe lines scaled by it give the band and vctrl.
    def one(seed):
        hertz = frequency_at(folder, header, netlist, band, vctrl, vdd, seed)
        seed_band, seed_vctrl = settings_for(lines, TARGET * reference / hertz, vdd)
        seed_vctrl, tuned = retune(folder, header, netlist, lines, seed_band, seed_vctrl, reference, vdd, seed)
        seed_errors, seed_period = run_phases(folder, header, netlist, seed_band, seed_vctrl, vdd, 1 / tuned,
                                              seed, RETUNED_SLOWEST)
        return hertz, seed_band, seed_vctrl, seed_errors, seed_period

    seeds = range(FIRST_SEED, FIRST_SEED + args.seeds)
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = list(pool.map(one, seeds))
    worst = []
    for seed, (hertz, seed_band, seed_vctrl, seed_errors, seed_period) in zip(seeds, results):
        worst.append(measure.worst(seed_errors))
        print(f"seed {seed}: {hertz / 1e9:.4f} GHz at the nominal setting, band {seed_band} at {seed_vctrl:.4f} V "
              f"runs at {1 / seed_period / 1e9:.4f} GHz, errors (ps) "
              f"{' '.join(f'{e * 1e12:+.3f}' for e in seed_errors)}, worst {worst[-1] * 1e12:.3f} ps",
              file=sys.stderr)

    mean, sigma, spread = measure.statistics(worst)
    figure("spacing_error_3sigma_ps", spread * 1e12)
    figure("spacing_error_sigma_ps", sigma * 1e12)
    figure("spacing_error_mean_ps", mean * 1e12)
    figure("seeds", len(worst))
    figure("nominal_spacing_error_ps", measure.worst(errors) * 1e12)
    figure("band", band)
    figure("vctrl_v", vctrl)
    figure("frequency_ghz", 1 / period / 1e9)
    figure("seed_frequency_min_ghz", min(1 / r[4] for r in results) / 1e9)
    figure("seed_frequency_max_ghz", max(1 / r[4] for r in results) / 1e9)
    figure("untuned_frequency_min_ghz", min(r[0] for r in results) / 1e9)
    figure("untuned_frequency_max_ghz", max(r[0] for r in results) / 1e9)
    total = cpu_seconds()
    print(f"CPU {searched:.0f} s for band, vctrl and nominal, {total:.0f} s in all", file=sys.stderr)
    figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, OSError) as error:
        print(f"clock_phases: {error}", file=sys.stderr)
        sys.exit(1)
