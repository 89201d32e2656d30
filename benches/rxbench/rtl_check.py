"""Yosys check of the logic: it must read, elaborate and synthesise with no latch."""

import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOP = "cdr_logic"


class RtlCheckError(RuntimeError):
    pass


def design_sources():
    return sorted((ROOT / "rtl").glob("*.sv"))


def script(design, top, statistics):
    files = " ".join(str(path) for path in design)
    # Latches are looked for twice: as processes become cells, and after technology mapping.
    return "\n".join([
        f"read_slang {files}",
        f"hierarchy -check -top {top}",
        "proc",
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr",
        f"synth -top {top}",
        "select -assert-none t:$_DLATCH* t:$_SR_*",
        "check -assert",
        f"tee -q -o {statistics} stat -json",
        "",
    ])


def cell_counts(statistics, top):
    try:
        report = json.loads(Path(statistics).read_text())
        cells = report["modules"][f"\\{top}"]["num_cells_by_type"]
    except (OSError, ValueError, KeyError) as error:
        raise RtlCheckError(f"no cell statistics for {top}: {error}") from None
    flops = sum(count for kind, count in cells.items() if "DFF" in kind)
    return {"cells": sum(cells.values()), "flip_flops": flops}


def check(folder, design=None, top=TOP):
    """Run the check in folder; return the cell and flip-flop counts, or raise."""
    if shutil.which("yosys") is None:
        raise RtlCheckError("yosys is not installed")
    design = design_sources() if design is None else [Path(path) for path in design]
    if not design:
        raise RtlCheckError("no design sources")
    missing = [str(path) for path in design if not path.is_file()]
    if missing:
        raise RtlCheckError(f"missing sources: {', '.join(missing)}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    statistics = folder / "stat.json"
    statistics.unlink(missing_ok=True)
    commands = folder / "check.ys"
    commands.write_text(script(design, top, statistics))
    log = folder / "yosys.log"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(commands)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
        raise RtlCheckError(f"yosys check failed (log {log}):\n{tail}")
    return cell_counts(statistics, top)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "rtl_check"))
    args = parser.parse_args()
    try:
        counts = check(args.folder)
    except RtlCheckError as error:
        print(f"rtl check: {error}", file=sys.stderr)
        return 1
    print("latches = 0")
    for name, value in counts.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
