# Generates doc/plots/jtol.png: the link model's jitter tolerance against sinusoidal jitter frequency at tt, ss and ff.

import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
from rxbench import logic_measure as measure
from rxbench import model_build, spice

ROOT = Path(__file__).resolve().parents[2]
PARAMETERS = model_build.CORNER_PARAMETERS
RUN = ROOT / "build" / "plots" / "jtol"
OUTPUT = ROOT / "doc" / "plots" / "jtol.png"
MODEL = model_build.MODEL
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
SEED = 1
JOBS = 2

# five points a decade from 1 MHz, 10 MHz among them, and the top of the range
FREQUENCIES = [float(hertz) for hertz in np.round(10 ** (6 + np.arange(13) / 5), -3)] + [400e6]

# The model's default ceiling of 16 UIpp clipped ff at 10 MHz in sign-off, and the lock monitor
# lets more through below it, so we search up to 128 UIpp.
MOST = 128


def limit():
    """Frequency and least UIpp of the specification's jitter tolerance row."""
    with open(spice.LIMITS, "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row.get("figure") == "model.jtol_10mhz_uipp"]
    if len(rows) != 1 or "min" not in rows[0]:
        sys.exit("plot_jtol: signoff/cdr.limits.toml has no single jitter tolerance row with a min")
    return 10e6, rows[0]["min"]


def tolerance(corner, hertz):
    """Largest passing UIpp at one frequency, and the model's figures."""
    log = RUN / f"{corner}_{hertz:.0f}.log"
    command = [str(MODEL), "jtol", "--params", str(PARAMETERS[corner]), "--sj-hz", f"{hertz:.0f}",
               "--seed", str(SEED), "--jtol-most", str(MOST)]
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"the model's jtol run failed at {corner}, {hertz:.0f} Hz; see {log}")
    values = measure.figures(result.stdout)
    passed = values.get("jtol_10mhz_uipp", values.get("jtol_uipp"))
    if passed is None or not values.get("locked"):
        raise RuntimeError(f"no jitter tolerance at {corner}, {hertz:.0f} Hz; see {log}")
    if values["jtol_failed_uipp"] < 0:
        raise RuntimeError(f"{MOST} UIpp passed at {corner}, {hertz:.0f} Hz, so the curve would be clipped")
    return passed, values


def main():
    try:
        model_build.make_model()
    except model_build.ModelBuildError as error:
        sys.exit(f"plot_jtol: {error}")
    missing = [str(path) for path in PARAMETERS.values() if not path.is_file()]
    if missing:
        sys.exit(f"plot_jtol: {', '.join(missing)} missing; `make plots` makes them")
    at, least = limit()
    RUN.mkdir(parents=True, exist_ok=True)

    jobs = [(corner, hertz) for corner in PARAMETERS for hertz in FREQUENCIES]
    try:
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            found = dict(zip(jobs, pool.map(lambda job: tolerance(*job), jobs)))
    except (RuntimeError, measure.LogicMeasureError) as error:
        sys.exit(f"plot_jtol: {error}")

    fig, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in PARAMETERS:
        uipp = [found[(corner, hertz)][0] for hertz in FREQUENCIES]
        axes.plot(np.array(FREQUENCIES) / 1e6, uipp, marker=".", color=COLOURS[corner], label=corner)
    axes.plot([at / 1e6], [least], "v", color="tab:red", markersize=8)
    axes.annotate(f"specification: {least:g} UIpp at {at / 1e6:g} MHz", (at / 1e6, least), xytext=(6, -4),
                  textcoords="offset points", color="tab:red", fontsize=8)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("sinusoidal jitter frequency (MHz)")
    axes.set_ylabel("jitter tolerance at 1e-12 (UIpp)")
    rj, ring, noise = (found[("tt", FREQUENCIES[0])][1][name] for name in ("rj_ps", "ring_jitter_ps", "noise_mv"))
    axes.set_title(f"Link model, PRBS7 at +200 ppm, seed {SEED}: {ring:.2f} ps ring jitter simulated,\n"
                   f"{rj:.1f} ps TX rj and the sampler noise ({noise:.2f} mV rms at tt) in the BER estimate",
                   fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    fig.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUTPUT)


if __name__ == "__main__":
    main()
