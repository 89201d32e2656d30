# Generates doc/plots/band_map.png: ring frequency against vctrl in every band at tt, ss and ff, from the link characterisation.

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
import lane
from rxbench import link_params, model_build, ring
from rxbench import logic_measure as measure
from rxbench.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[2]
PARAMETERS = model_build.CORNER_PARAMETERS
OUTPUT = ROOT / "doc" / "plots" / "band_map.png"
MODEL = model_build.MODEL
SEED = 1


def ring_table(values):
    """A RingTable from a parameter file's ring curves, at the points the characterisation ran."""
    table = ring.RingTable(values["corner"], values["vdd"])
    for band in range(ring.BANDS):
        hertz = values[f"ring_f{band}"]
        if len(hertz) != len(values["ring_vctrl"]):
            raise MeasureError(f"ring_f{band} and ring_vctrl differ in length")
        table.points[band] = [ring.Point(volts, frequency, 0.0, 0.0)
                              for volts, frequency in zip(values["ring_vctrl"], hertz)]
    return table


def lane_start(path):
    """Band and vcap that the logic leaves on the model, which the transistor lane starts from."""
    result = subprocess.run([str(MODEL), "lock", "--params", str(path), "--ppm", str(lane.PPM), "--seed", str(SEED)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"plot_band_map: the model's lock run on {path} failed:\n{result.stderr[-2000:]}")
    values = measure.figures(result.stdout)
    if not values.get("locked"):
        sys.exit(f"plot_band_map: the logic did not lock on {path}, so the lane holds no band")
    return int(values["band"]), values["vcap_v"]


def draw(axes, corner, table, band, vcap):
    low, high = ring.VCTRL_LOW * table.vdd, ring.VCTRL_HIGH * table.vdd
    axes.axvspan(low, high, color="tab:green", alpha=0.08, linewidth=0)
    axes.axhline(ring.TARGET / 1e9, color="tab:red", linewidth=0.8, linestyle="--")
    colours = plt.cm.viridis(np.linspace(0, 0.9, ring.BANDS))
    for each in range(ring.BANDS):
        volts, hertz = table.curve(each)
        held = each == band
        axes.plot(volts, hertz / 1e9, color=colours[each], marker=".", markersize=3,
                  linewidth=2.0 if held else 0.9)
        axes.text(volts[-1] + 0.008, hertz[-1] / 1e9, str(each), fontsize=6, va="center",
                  fontweight="bold" if held else "normal")
    axes.plot([vcap], [table.frequency(band, vcap) / 1e9], "o", color="tab:red", markersize=5)
    axes.set_title(f"{corner}, {table.vdd:g} V: lane holds band {band}\nfrom vcap {vcap:.3f} V", fontsize=8)
    axes.set_xlim(0, table.vdd)
    axes.set_xlabel("vctrl (V)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3)


def main():
    try:
        model_build.make_model()
    except model_build.ModelBuildError as error:
        sys.exit(f"plot_band_map: {error}")
    missing = [str(path) for path in PARAMETERS.values() if not path.is_file()]
    if missing:
        sys.exit(f"plot_band_map: {', '.join(missing)} missing; `make plots` makes them")

    fig, axes = plt.subplots(1, 3, figsize=(7.5, 4), dpi=100, sharey=True)
    for place, (corner, path) in zip(axes, PARAMETERS.items()):
        try:
            values = link_params.read_parameters(path)
            if values["corner"] != corner:
                sys.exit(f"plot_band_map: {path} holds corner {values['corner']}, not {corner}")
            table = ring_table(values)
            band, vcap = lane_start(path)
            draw(place, corner, table, band, vcap)
        except (MeasureError, measure.LogicMeasureError, ring.RingError) as error:
            sys.exit(f"plot_band_map: {path}: {error}")
    axes[0].set_ylabel("ring frequency (GHz)", fontsize=8)
    axes[0].text(0.01, ring.TARGET / 1e9 + 0.05, "4.0 GHz", color="tab:red", fontsize=7, va="bottom")
    fig.suptitle(f"Ring bands 0 to {ring.BANDS - 1} with the lane's loads (link characterisation); "
                 f"shaded: vctrl {ring.VCTRL_LOW:g} to {ring.VCTRL_HIGH:g} vdd", fontsize=9)
    fig.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUTPUT)


if __name__ == "__main__":
    main()
