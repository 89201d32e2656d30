#!/usr/bin/env python3
"""Ring band coverage at one corner: reach of 4.0 GHz and the top band's ceiling."""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rxbench import ring
from rxbench import spice

TOP = ring.BANDS - 1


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

    # bands with vctrl points, and the top band at vdd
    points = {band: ring.VCTRL_POINTS for band in range(ring.BANDS)}
    points[TOP] = ring.VCTRL_POINTS + (1.0,)
    table = ring.characterise(folder, corner, header, netlist, vctrl_points=points)
    report(table, folder / "ring_table.csv")

    # start-up from p = n at both ends of the control range
    startups = list(table.startup.values())
    startups.append(ring.startup(folder, corner, header, netlist, band=0, fraction=0.0))
    startups.append(ring.startup(folder, corner, header, netlist, band=TOP, fraction=1.0))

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

    # held band: chosen at one end of the temperature range, run at the other
    fractions = (ring.COMPLIANCE / table.vdd, 0.5, 1 - ring.COMPLIANCE / table.vdd)
    tables = {}
    for temperature in spice.temperature_range():
        place = spice.prepare(folder / f"held_{temperature:g}c")
        tables[temperature] = ring.characterise(
            place, corner, spice.header_at_temperature(header, place, temperature), netlist,
            vctrl_points=fractions)
        report(tables[temperature], place / "ring_table.csv")
    cold, hot = (tables[t] for t in sorted(tables))
    try:
        errors = ring.held_band_error_pct(cold, hot), ring.held_band_error_pct(hot, cold)
    except ring.RingError as error:
        print(f"held band: {error}", file=sys.stderr)
    else:
        figure("held_cold_to_hot_error_pct", errors[0])
        figure("held_hot_to_cold_error_pct", errors[1])
        figure("held_band_error_pct", max(errors))
        figure("held_drift_pct", ring.drift_pct(cold, hot))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU {table.cpu_seconds:.0f} s in characterisation, {used.ru_utime + used.ru_stime:.0f} s in all",
          file=sys.stderr)


if __name__ == "__main__":
    main()
