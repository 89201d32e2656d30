"""Icarus reset test of the logic: output bits left unknown after reset."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
RESULT = re.compile(r"^reset_unknown_outputs = (\d+)\s*$", re.MULTILINE)


class ResetTestError(RuntimeError):
    pass


def design_sources():
    return sorted((ROOT / "rtl").glob("*.sv"))


def parse(text):
    """The count from the bench's output, which must print it exactly once."""
    found = RESULT.findall(text or "")
    if len(found) != 1:
        raise ResetTestError(f"expected one 'reset_unknown_outputs = N' line, found {len(found)}")
    return int(found[0])


def run(folder, design=None):
    """Build and run the reset bench in folder and return the unknown output bits."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not installed")
    design = design_sources() if design is None else [Path(path) for path in design]
    if not design:
        raise ResetTestError("no design sources")
    missing = [str(path) for path in [BENCH, *design] if not Path(path).is_file()]
    if missing:
        raise ResetTestError(f"missing sources: {', '.join(missing)}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder.resolve() / "reset_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), str(BENCH), *map(str, design)],
        capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog failed:\n{build.stderr.strip()}")

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetTestError(f"vvp exited with {result.returncode}:\n{result.stderr.strip()}")
    return parse(result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "reset_test"))
    args = parser.parse_args()
    try:
        count = run(args.folder)
    except ResetTestError as error:
        print(f"reset test: {error}", file=sys.stderr)
        return 2
    print(f"reset_unknown_outputs = {count}")
    return 0 if count == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
