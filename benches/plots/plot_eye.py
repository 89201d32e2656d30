# Generates doc/plots/ctle_eye_tt.png from the tt run of benches/signoff/ctle_eye.py (build/ctle_eye/tt).

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
import ctle_eye

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "ctle_eye" / "tt"
OUTPUT = ROOT / "doc" / "plots" / "ctle_eye_tt.png"


def main():
    summary = RUN / "eye.json"
    if not summary.is_file():
        sys.exit(f"plot_eye: {summary} is missing; run `python3 benches/signoff/ctle_eye.py --corner tt` first")
    run = json.loads(summary.read_text())
    (time, difference), _ = ctle_eye.load_waveform(RUN / "eye.dat")
    ui = run["ui"]
    centers = np.asarray(run["centers"])
    best = run["best_delay"]

    # one trace a bit, one UI either side of its sampling instant
    offsets = np.linspace(-ui, ui, 401)
    fig, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for center in centers:
        instants = center + best + offsets
        if instants[0] >= time[0] and instants[-1] <= time[-1]:
            axes.plot(offsets * 1e12, np.interp(instants, time, difference) * 1e3, color="tab:blue",
                      linewidth=0.5, alpha=0.5)
    half = run["height"] / 2 * 1e3
    middle = np.interp(centers + best, time, difference)
    level = (middle[np.asarray(run["bits"]) == 1].min() + middle[np.asarray(run["bits"]) == 0].max()) / 2 * 1e3
    axes.annotate("", xy=(0, level + half), xytext=(0, level - half),
                  arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    axes.text(2, level, f"{run['height'] * 1e3:.0f} mV", color="tab:red", va="center")
    axes.set_xlabel("time from the best sampling instant (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"CTLE output, ctle_eye bench at tt, transistors, {len(centers)} bits", fontsize=10)
    axes.set_xlim(-ui * 1e12, ui * 1e12)
    axes.grid(alpha=0.3)
    fig.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUTPUT)


if __name__ == "__main__":
    main()
