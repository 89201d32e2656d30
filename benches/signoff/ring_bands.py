#!/usr/bin/env python3
"""Ring band coverage at one corner: reach of 4.0 GHz and the top band's ceiling."""

import argparse
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
from rxbench import ring
from rxbench import spice

TOP = ring.BANDS - 1
POOL = 4
PARTS = 4
HELD_PARTS = 2
# The main table runs at 1 ps. At 2 ps its frequencies moved by 0.03 % at most, but the clock
# edges and phase spacing read off the same waveforms moved by 17 to 24 % (tt). The held tables
# and start-ups give frequencies and start times alone; they run at 2 ps, and again at 1 ps
# if they stop with "Timestep too small".
MAIN_STEPS = (ring.STEP,)
STEPS = (2e-12, ring.STEP)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def centre_steps(table):
    """Percent step between neighbouring band centres (vctrl at mid-range)."""
    middle = (ring.VCTRL_LOW + ring.VCTRL_HIGH) / 2 * table.vdd
    centres = [table.frequency(band, middle) for band in sorted(table.points)]
    return [100 * (upper / lower - 1) for lower, upper in zip(centres, centres[1:])]


def spans_in_steps(table, steps):
    """Each band's range over vctrl 0.2 to 0.8 vdd, counted in the larger centre step beside it."""
    ranges = ring.band_ranges(table)
    spans = []
    for index, band in enumerate(sorted(ranges)):
        beside = steps[max(index - 1, 0):index + 1]
        low, high = ranges[band]
        spans.append(math.log(high / low) / math.log(1 + max(beside) / 100))
    return spans


def report(table, path):
    """The table on stderr, and as CSV beside the decks."""
    rows = ["band,vctrl_v,frequency_ghz,power_mw"]
    for band in sorted(table.points):
        ordered = sorted(table.points[band], key=lambda p: p.vctrl)
        cells = "  ".join(f"{p.vctrl:.3f} V {p.frequency / 1e9:.3f} GHz {p.power * 1e3:.2f} mW" for p in ordered)
        print(f"band {band}: {cells}", file=sys.stderr)
        rows += [f"{band},{p.vctrl:.4f},{p.frequency / 1e9:.4f},{p.power * 1e3:.4f}" for p in ordered]
    path.write_text("\n".join(rows) + "\n")


def held_tables(pool, part, table, places, headers, loads, fractions):
    """Tables at each end of the temperature range, on the bands that can hold 4.0 GHz there.

    We start from the bands that ring.held_bands picks on the table at the corner's own
    temperature and take in each band that ring.missing_bands asks for, at both temperatures,
    until neither table asks for one.
    """
    done = {temperature: [] for temperature in places}
    new = list(ring.held_bands(table))
    while new:
        runs = {temperature: [pool.submit(part, places[temperature], headers[temperature], loads[temperature],
                                          bands, fractions) for bands in ring.parts(new, HELD_PARTS)]
                for temperature in places}
        for temperature, futures in runs.items():
            done[temperature] += [future.result() for future in futures]
        tables = {temperature: ring.merge(parts) for temperature, parts in done.items()}
        new = sorted({band for held in tables.values() for band in ring.missing_bands(held)})
    return tables


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = spice.ROOT / "build" / "ring_bands" / corner
    folder = spice.prepare(folder)
    header = spice.header_path(folder, corner)
    netlist = spice.netlist_path(folder)
    began = time.time()

    # the corner's temperature, then each end of the range
    places = {None: folder}
    places.update({t: spice.prepare(folder / f"held_{t:g}c") for t in spice.temperature_range()})
    headers = {None: header}
    headers.update({t: spice.header_at_temperature(header, places[t], t) for t in places if t is not None})

    def part(place, header, loads, bands, points, steps=STEPS):
        return ring.characterise(place / f"bands{bands[0]}to{bands[-1]}", corner, header, netlist, bands=bands,
                                 vctrl_points=points, loads=loads, steps=steps, lead=True)

    with ThreadPoolExecutor(max_workers=POOL) as pool:
        pins = {t: pool.submit(ring.pin_capacitance, places[t] / "pins", corner, headers[t], netlist)
                for t in places}
        farads = {t: future.result()["sampler"] for t, future in pins.items()}
        loads = {t: ring.clock_loads(farads[t]) for t in places}

        # bands with vctrl points, and the top band at vdd; start-up from p = n at both ends of
        # the control range
        points = {band: ring.VCTRL_POINTS for band in range(ring.BANDS)}
        points[TOP] = ring.VCTRL_POINTS + (1.0,)
        main_parts = [pool.submit(part, folder, header, loads[None], bands, points, MAIN_STEPS)
                      for bands in ring.parts(range(ring.BANDS), PARTS)]
        starts = [pool.submit(ring.startup, folder / f"startup{band}", corner, header, netlist, band=band,
                              fraction=fraction, loads=loads[None], steps=STEPS)
                  for band, fraction in ((0, 0.0), (TOP, 1.0))]
        table = ring.merge([future.result() for future in main_parts])

        # held band: chosen at one end of the temperature range, run at the other
        fractions = (ring.COMPLIANCE / table.vdd, 0.5, 1 - ring.COMPLIANCE / table.vdd)
        held = {t: places[t] for t in places if t is not None}
        tables = held_tables(pool, part, table, held, headers, loads, fractions)
        startups = [table.startup[0]] + [future.result() for future in starts]

    for t in places:
        name = "corner" if t is None else f"{t:g} C"
        print(f"sampler clock pin {farads[t] * 1e15:.4f} fF at {name}", file=sys.stderr)
    report(table, folder / "ring_table.csv")
    for t, held_table in tables.items():
        again = sorted(band for band, step in held_table.steps.items() if step != STEPS[0])
        print(f"held at {t:g} C, bands {sorted(held_table.points)}, of which {again} ran again at "
              f"{STEPS[-1] * 1e12:g} ps", file=sys.stderr)
        report(held_table, places[t] / "ring_table.csv")

    figure("band_error_pct", ring.band_error_pct(ring.band_ranges(table)))
    figure("f_max_ghz", table.frequency(TOP, table.vdd) / 1e9)
    steps = centre_steps(table)
    figure("band_step_min_pct", min(steps))
    figure("band_step_max_pct", max(steps))
    figure("band_span_min_steps", min(spans_in_steps(table, steps)))
    figure("startup_max_ns", max(startups) * 1e9)
    try:
        band, vctrl = ring.choose(table)
    except ring.RingError as error:
        print(error, file=sys.stderr)
    else:
        figure("band", band)
        figure("vctrl_v", vctrl)
        figure("kvco_ghz_per_v", ring.kvco(table, band, vctrl) / 1e9)
        figure("power_mw", table.power(band, vctrl) * 1e3)
        figure("spacing_error_ps", table.spacing_error(band) * 1e12)
        figure("clock_rise_ps", sum(p.rise for p in table.points[band]) / len(table.points[band]) * 1e12)
        figure("clock_fall_ps", sum(p.fall for p in table.points[band]) / len(table.points[band]) * 1e12)

    cold, hot = (tables[t] for t in sorted(tables))
    try:
        errors = ring.held_band_error_pct(cold, hot), ring.held_band_error_pct(hot, cold)
    except ring.RingError as error:
        print(f"held band: {error}", file=sys.stderr)
    else:
        figure("held_cold_to_hot_error_pct", errors[0])
        figure("held_hot_to_cold_error_pct", errors[1])
        figure("held_band_error_pct", max(errors))
        # over the held bands only
        figure("held_drift_pct", ring.drift_pct(cold, hot))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU {used.ru_utime + used.ru_stime:.0f} s, wall {time.time() - began:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
