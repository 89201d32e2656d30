# Generates doc/plots/bathtub.png: the link model's BER estimate at tt against the data samplers' phase offset.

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
RUN = ROOT / "build" / "plots" / "bathtub"
OUTPUT = ROOT / "doc" / "plots" / "bathtub.png"
MODEL = ROOT / "build" / "model" / "cdr_model"
WINDOW = 5e-6
FLOOR = -40


def read_curve(path):
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "phase_ui,ber_log10" or len(lines) < 4:
        raise SystemExit(f"plot_bathtub: {path} is not a bathtub curve")
    rows = np.array([[float(cell) for cell in line.split(",")] for line in lines[1:]])
    return rows[:, 0], rows[:, 1]


def main():
    try:
        model_build.make_model()
    except model_build.ModelBuildError as error:
        sys.exit(f"plot_bathtub: {error}")
    if not PARAMETERS.is_file():
        sys.exit(f"plot_bathtub: {PARAMETERS} is missing; run `make model-params` first")
    RUN.mkdir(parents=True, exist_ok=True)
    path = RUN / "curve.csv"
    result = subprocess.run([str(MODEL), "bathtub", "--params", str(PARAMETERS), "--ber-window", str(WINDOW),
                             "--curve", str(path)], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"plot_bathtub: the model failed:\n{result.stderr[-2000:]}")
    values = measure.figures(result.stdout)
    phase, ber = read_curve(path)

    fig, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(phase, np.maximum(ber, FLOOR), marker=".", color="tab:blue")
    axes.axhline(-12, color="tab:red", linewidth=0.8, linestyle="--")
    axes.text(-0.48, -11.5, "1e-12", color="tab:red", fontsize=8)
    axes.set_ylim(FLOOR, 0.5)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("data sampling phase offset from the loop's lock point (UI)")
    axes.set_ylabel(f"log10 BER estimate (floor {FLOOR})")
    axes.set_title(f"Link model at tt, PRBS7 at +200 ppm over {WINDOW * 1e6:.0f} us, {values['noise_mv']:.2f} mV noise "
                   f"and {values['rj_ps']:.1f} ps rj\n{values['bathtub_open_ui']:.2f} UI open at 1e-12", fontsize=9)
    axes.grid(alpha=0.3)
    fig.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUTPUT)


if __name__ == "__main__":
    main()
