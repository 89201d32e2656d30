# Generates doc/plots/training_trace.png: one cold lock of the link model at tt (model/tt.params), from its trace.

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
from rxbench import logic_measure as measure
from rxbench import model_build

ROOT = Path(__file__).resolve().parents[2]
PARAMETERS = ROOT / "model" / "tt.params"
RUN = ROOT / "build" / "plots" / "training"
OUTPUT = ROOT / "doc" / "plots" / "training_trace.png"
MODEL = ROOT / "build" / "model" / "cdr_model"
PPM = 200
SEED = 1
STATES = ["RESET", "BIAS", "SEARCH", "FLL", "TRACK", "LOCKED", "IDLE", "FAIL"]


def main():
    try:
        model_build.make_model()
    except model_build.ModelBuildError as error:
        sys.exit(f"plot_training: {error}")
    if not PARAMETERS.is_file():
        sys.exit(f"plot_training: {PARAMETERS} is missing; run `make model-params` first")
    RUN.mkdir(parents=True, exist_ok=True)
    path = RUN / "trace.csv"
    result = subprocess.run([str(MODEL), "lock", "--params", str(PARAMETERS), "--ppm", str(PPM), "--seed", str(SEED),
                             "--hold", "2e-6", "--trace", str(path)], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"plot_training: the model failed:\n{result.stderr[-2000:]}")
    values = measure.figures(result.stdout)
    trace = measure.load_trace(path)
    time = trace.time * 1e6

    fig, axes = plt.subplots(4, 1, figsize=(6, 6), dpi=100, sharex=True,
                             gridspec_kw={"height_ratios": [1, 1.4, 1.4, 0.8]})
    axes[0].step(time, trace["band"], where="post", color="tab:blue")
    axes[0].set_ylabel("band")
    axes[0].set_ylim(-0.5, 7.5)
    axes[0].set_yticks(range(0, 8, 2))

    axes[1].plot(time, trace["count_error"], color="tab:orange")
    axes[1].set_yscale("symlog", linthresh=2)
    axes[1].axhline(0, color="black", linewidth=0.5)
    axes[1].set_ylabel("count error")

    axes[2].plot(time, trace["vctrl"], color="tab:green", linewidth=0.6, label="vctrl")
    axes[2].plot(time, trace["vcap"], color="tab:red", linewidth=1.0, label="vcap")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper right", fontsize=8)

    axes[3].step(time, trace["lock"], where="post", color="tab:purple", label="lock")
    axes[3].step(time, trace["pd_en"] * 0.5, where="post", color="tab:gray", label="pd_en (half)")
    axes[3].set_ylim(-0.1, 1.1)
    axes[3].set_yticks([0, 1])
    axes[3].legend(loc="center right", fontsize=8)
    axes[3].set_xlabel("time (us)")

    # sequencer states along the top
    state = trace["state"].astype(int)
    changes = np.flatnonzero(np.diff(state)) + 1
    for row in [0, *changes]:
        axes[0].axvline(time[row], color="gray", linewidth=0.4, alpha=0.6)
        axes[0].text(time[row], 7.6, STATES[state[row]], fontsize=6, rotation=45, va="bottom")
    for axis in axes:
        axis.grid(alpha=0.3)
    fig.suptitle(f"Link model cold lock at tt, {PPM:+d} ppm, seed {SEED}: lock at "
                 f"{values['cold_lock_us']:.2f} us, band {values['band']:.0f}", fontsize=10)
    fig.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUTPUT)


if __name__ == "__main__":
    main()
