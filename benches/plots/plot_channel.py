#!/usr/bin/env python3
"""Generates doc/plots/channel_loss.png from an AC run of the channel bench at tt."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
import channel
from rxbench import channel_measure as measure
from rxbench import spice

OUT = spice.ROOT / "doc" / "plots" / "channel_loss.png"


def main():
    folder = spice.prepare(spice.ROOT / "build" / "channel" / "plot")
    header = spice.header_path(folder, "tt")
    netlist = spice.netlist_path(folder)
    frequency, output, source = channel.transfer(folder, header, netlist)
    loss = -measure.s21_db(output, source)
    at_8ghz = measure.value_at(frequency, loss, channel.LOSS_FREQUENCY)
    shown = frequency <= 20e9

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(frequency[shown] / 1e9, loss[shown], color="tab:blue")
    axes.axvline(8, color="gray", linestyle="--", linewidth=0.8)
    axes.plot([8], [at_8ghz], "o", color="tab:red")
    axes.annotate(f"{at_8ghz:.2f} dB at 8 GHz", (8, at_8ghz), textcoords="offset points", xytext=(8, -14))
    axes.set_xlim(0, 20)
    axes.set_ylim(0, np.ceil(loss[shown].max()))
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential insertion loss (dB)")
    axes.set_title("RLGC channel model alone, 100 ohm ports (channel bench, tt)", fontsize=10)
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUT)


if __name__ == "__main__":
    main()
