#!/usr/bin/env python3
"""Channel bench: loss at 8 GHz and the pulse response against one from an FFT of S21."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
from rxbench import channel_measure as measure
from rxbench import spice, tx

ROOT = spice.ROOT

# 8000 samples of 1 ps: a 125 MHz grid to 500 GHz, with 8 GHz on it
STEP = 1e-12
SAMPLES = 8000
LOSS_FREQUENCY = 8e9


def transfer(folder, header, netlist):
    """Frequency grid and V(out)/V(source) of the channel between matched ports."""
    spice.run_deck("channel_ac.sp", folder, "ac", header, netlist,
                   variables={"points": SAMPLES // 2 + 1, "stop": 1 / (2 * STEP)})
    frequency, (output, source) = measure.read_ac(folder / "ac.dat", 2)
    return frequency, output, source


def pulse(ui):
    """The bench's one-UI pulse, open-circuit differential volts, as PWL corners."""
    corners = tx.points([1.0, 0.0], ui)
    return [(t, 2 * tx.LEG_AMPLITUDE * level) for t, level in corners], corners


def main():
    folder = spice.prepare(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "channel")
    header = spice.header_path(folder, "tt")
    netlist = spice.netlist_path(folder)

    frequency, output, source = transfer(folder, header, netlist)
    loss = -measure.value_at(frequency, measure.s21_db(output, source), LOSS_FREQUENCY)

    ui = tx.unit_interval()
    differential, corners = pulse(ui)
    stop = SAMPLES * STEP
    transmitter = spice.write_part(folder, "pulse_transmitter", tx.source(corners))
    spice.run_deck("channel_pulse.sp", folder, "pulse", header, netlist, parts=[transmitter],
                   variables={"step": f"{STEP * 1e12:g}p", "stop": f"{stop * 1e12:g}p"}, end_time=stop)
    time, values = spice.read_wrdata(folder / "pulse.dat")

    grid = np.arange(SAMPLES) * STEP
    drive = np.interp(grid, *zip(*differential))
    reference = measure.fft_pulse_response(frequency, output / source, drive, STEP)
    simulated = np.interp(grid, time, values[:, 0])
    error = measure.largest_error_pct(reference, simulated)

    centre = tx.START + ui / 2
    peak = np.argmax(simulated)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"channel: pulse peak {simulated[peak] * 1e3:.1f} mV, {(grid[peak] - centre) * 1e12:.1f} ps after the "
          f"pulse centre; ngspice CPU {children.ru_utime + children.ru_stime:.1f} s", file=sys.stderr)

    print(f"loss_db_8ghz = {loss:.4f}")
    print(f"pulse_fft_error_pct = {error:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
