"""`make model` for the benches that run the link model."""

import fcntl
import subprocess

from .spice import ROOT

DEFAULT_BUILD = "build/model"
MODEL = ROOT / DEFAULT_BUILD / "cdr_model"

# the committed tt parameters, and the ss and ff ones that `make plots` characterises
CORNER_PARAMETERS = {"tt": ROOT / "model" / "tt.params",
                     "ss": ROOT / "build" / "plots" / "ss.params",
                     "ff": ROOT / "build" / "plots" / "ff.params"}


class ModelBuildError(RuntimeError):
    pass


def make_model(build=None):
    """Build the model if its sources changed and return the binary's path.

    Sign-off runs several benches at once, and a fault's copy may need the model rebuilt, so
    we hold a lock around make: two makes writing the same objects would corrupt them.
    """
    folder = ROOT / (build or DEFAULT_BUILD)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["make", "--no-print-directory", "-s", "model"]
    if build:
        command.append(f"MODEL_BUILD={build}")
    with open(folder / ".make.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelBuildError(f"make model failed:\n{(result.stdout + result.stderr)[-3000:]}")
    return folder / "cdr_model"
