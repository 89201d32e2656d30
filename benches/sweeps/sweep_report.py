#!/usr/bin/env python3
"""Markdown tables of the sweeps' figures, from what each bench printed in its run folder."""

import argparse
import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
import sweeps

ROOT = sweeps.ROOT

FIGURES = {
    "lane": ["prbs_errors", "bits_compared", "sampling_margin_mv", "margin_agreement_pct", "energy_pj_per_bit",
             "sig_det_held"],
    "ctle_eye": ["eye_height_mv"],
    "ctle_offset": ["recovery_ns", "prbs_wander_mv"],
    "sigdet": ["assert_ns", "release_ns", "threshold_mv", "hysteresis_mv", "assert_1010_ns", "amplitude_1010_mv"],
    "sigdet_mismatch": ["silent_asserts", "missed_asserts", "missed_releases", "threshold_low3_mv",
                        "threshold_high3_mv", "highest_die_1010_threshold_mv"],
    "sampler": ["resolve_ps"],
    "sampler_offset": ["offset_3sigma_mv"],
    "ring_bands": ["band_error_pct", "f_max_ghz", "held_band_error_pct"],
    "clock_phases": ["spacing_error_3sigma_ps"],
    "loop_blocks": ["pd_truth_failures", "vi_q62_up_ratio", "vi_q62_dn_ratio", "filter_leak_na"],
    "deser": ["div_errors", "div_fmax_ghz", "deser_errors", "deser_margin_ps"],
}

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ReportError(RuntimeError):
    pass


def printed(path):
    """The name = value lines that a bench printed, the last value of each name."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line)
        if match:
            values[match.group(1)] = match.group(2)
    return values


def bench_output(log, folder):
    """A sign-off run's command log in its folder, or the design bench's own log."""
    if folder is not None and folder.is_dir():
        logs = sorted(folder.glob("spec/*/*/command.log"))
        if len(logs) != 1:
            raise ReportError(f"{folder}: {len(logs)} command logs, one expected")
        return printed(logs[0])
    if not log.is_file():
        raise ReportError(f"{log}: missing")
    return printed(log)


def cell(values, name):
    return values.get(name, "not printed")


def wire_table(base):
    columns = [(corner, scale) for corner in ("tt", "ss", "ff") for scale in (1, 2)]
    outputs = {}
    for corner, scale in columns:
        for bench in FIGURES:
            folder = base / corner / f"{bench}_wire{scale}"
            log = base / corner / f"{bench}_wire{scale}.log"
            if bench in sweeps.DESIGN_BENCHES:
                continue
            try:
                outputs[corner, scale, bench] = bench_output(log, folder)
            except ReportError as error:
                outputs[corner, scale, bench] = {"error": str(error)}
    header = "| Bench | Figure | " + " | ".join(f"{c} ×{s}" for c, s in columns) + " |"
    lines = [header, "|" + "---|" * (2 + len(columns))]
    for bench, names in FIGURES.items():
        if bench in sweeps.DESIGN_BENCHES:
            continue
        for name in names:
            row = [cell(outputs[c, s, bench], name) if "error" not in outputs[c, s, bench] else "no run"
                   for c, s in columns]
            lines.append(f"| {bench} | {name} | " + " | ".join(row) + " |")
    return "\n".join(lines)


def crossed_table(base):
    crossings = [name for name, _corner, _changes in sweeps.CROSSINGS]
    lines = ["| Bench | Figure | " + " | ".join(crossings) + " |", "|" + "---|" * (2 + len(crossings))]
    for bench, names in FIGURES.items():
        if bench == "lane":
            continue
        outputs = {}
        for crossing in crossings:
            folder = None if bench in sweeps.DESIGN_BENCHES else base / crossing / bench
            try:
                outputs[crossing] = bench_output(base / crossing / f"{bench}.log", folder)
            except ReportError:
                outputs[crossing] = None
        for name in names:
            row = [cell(outputs[c], name) if outputs[c] is not None else "no run" for c in crossings]
            lines.append(f"| {bench} | {name} | " + " | ".join(row) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["crossed", "wires"])
    args = parser.parse_args()
    if args.sweep == "wires":
        print(wire_table(ROOT / "build" / "wire_loads"))
    else:
        print(crossed_table(ROOT / "build" / "crossed_corners"))


if __name__ == "__main__":
    main()
