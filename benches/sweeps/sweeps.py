#!/usr/bin/env python3
"""Sweeps outside CI: the crossed corners, and every margin with the wire loads doubled."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/cdr.toml"

# name, corner, changes from it
CROSSINGS = [
    ("ss_cold", "ss", {"temp": -40}),
    ("ff_hot_low_supply", "ff", {"temp": 105, "vdd": 0.665}),
    ("ff_passives_high", "ff", {"rspread": 1.2, "cspread": 1.2}),
    ("ss_passives_low", "ss", {"rspread": 0.8, "cspread": 0.8}),
]

# benches of the sign-off set-up, and the design benches of the blocks that have no row of their own
SIGNOFF_BENCHES = ["ctle_eye", "ctle_offset", "sigdet", "sigdet_mismatch", "sampler", "sampler_offset", "ring_bands",
                   "clock_phases"]
DESIGN_BENCHES = {
    "loop_blocks": "benches/design/loop_blocks.py",
    "deser": "benches/design/deser.py",
}


def signoff_command(bench, corner, changes, folder):
    # wire_scale = 1 folds each doubled-wire row into the run at the crossing
    command = ["signoff", "sim", CONFIG, bench, "-j", "1", "--corner", corner, "--out", str(folder),
               "--at", "wire_scale=1"]
    for name, value in changes.items():
        command += ["--at", f"{name}={value:g}"]
    return command


def design_command(script, corner, changes):
    command = [sys.executable, script, "--corner", corner]
    for name, value in changes.items():
        command += [f"--{name}", f"{value:g}"]
    return command


def run(job):
    name, bench, command, log = job
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    return name, bench, result.returncode, log


def crossed_jobs(base, crossings, benches):
    """Each block's shortest bench at the crossings that the specification's ranges allow."""
    jobs = []
    for name, corner, changes in CROSSINGS:
        if crossings and name not in crossings:
            continue
        for bench in SIGNOFF_BENCHES:
            if not benches or bench in benches:
                folder = base / name / bench
                jobs.append((name, bench, signoff_command(bench, corner, changes, folder), base / name / f"{bench}.log"))
        for bench, script in DESIGN_BENCHES.items():
            if not benches or bench in benches:
                jobs.append((name, bench, design_command(script, corner, changes), base / name / f"{bench}.log"))
    return jobs


def wire_jobs(base, corners, benches):
    """Every bench that holds a margin, at wire_scale 1 and 2, one corner and one scale a run."""
    jobs = []
    for corner in corners or ["tt", "ss", "ff"]:
        # the lanes first, since they take longest
        for bench in ["lane"] + SIGNOFF_BENCHES:
            if benches and bench not in benches:
                continue
            for scale in (1, 2):
                folder = base / corner / f"{bench}_wire{scale}"
                command = ["signoff", "sim", CONFIG, bench, "-j", "1", "--corner", corner, "--out", str(folder),
                           "--at", f"wire_scale={scale}"]
                jobs.append((f"{corner} wire_scale={scale}", bench, command, base / corner / f"{bench}_wire{scale}.log"))
    jobs.sort(key=lambda job: job[1] != "lane")
    return jobs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["crossed", "wires"])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*", help="crossings (crossed) or corners (wires) to run, by name")
    parser.add_argument("--bench", nargs="*", help="benches to run, by name")
    args = parser.parse_args()

    if args.sweep == "crossed":
        base = ROOT / "build" / "crossed_corners"
        jobs = crossed_jobs(base, args.only, args.bench)
    else:
        base = ROOT / "build" / "wire_loads"
        jobs = wire_jobs(base, args.only, args.bench)
    if not jobs:
        print("sweeps: no run matches the names given", file=sys.stderr)
        return 1

    # Every run goes to the end and is listed, failures too, so one bench that stops costs no other.
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run, jobs))
    failed = 0
    for name, bench, code, log in results:
        print(f"{name} {bench}: exit {code}, {log.relative_to(ROOT)}")
        failed += code != 0
    print(f"sweep_runs = {len(results)}")
    print(f"sweep_runs_failed = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
