#!/usr/bin/env python3
"""CTLE and bias design figures at each corner: gain, peaking, common mode, output time constant, power."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
from rxbench import spice

ROOT = spice.ROOT
PEAK_FREQUENCY = 8e9

# Kickback: the differential output is compared with its median just before each clock edge.
PHASE = 31.25e-12
FIRST_EDGE = 100e-12
KICK_SETTLED = 0.6e-9
KICK_STOP = 1.1e-9
PRINTED = re.compile(r"^(\S+) = ([-+0-9.eE]+)$", re.MULTILINE)


def ac_run(folder, header, netlist, name, input_ac, output_ac):
    return spice.run_deck("ctle_design.sp", folder, name, header, netlist,
                          params={"input_ac": input_ac, "output_ac": output_ac})


def clock_delays():
    """Each kickback clock's delay, its 10 ps rise centred a phase after the last."""
    return {f"clock_delay{n}": f"{(FIRST_EDGE + n * PHASE - 5e-12) * 1e12:.3f}p" for n in range(8)}


def response(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 3:
        raise spice.SimError(f"{path}: no AC response")
    return data[:, 0], np.abs(data[:, 1] + 1j * data[:, 2])


def figures(corner, folder):
    folder = spice.prepare(folder)
    header = spice.header_path(folder, corner)
    netlist = spice.netlist_path(folder)
    vdd = spice.corner_values(corner)["vdd"]

    text = ac_run(folder, header, netlist, "gain", 0.5, 0)
    op = {name.lower(): float(value) for name, value in PRINTED.findall(text)}
    frequency, gain = response(folder / "gain.dat")
    ac_run(folder, header, netlist, "impedance", 0, 0.5)
    frequency_z, impedance = response(folder / "impedance.dat")

    spice.run_deck("ctle_design_kickback.sp", folder, "kick", header, netlist,
                   params={**clock_delays(), "stop": KICK_STOP}, end_time=KICK_STOP)
    data = np.loadtxt(folder / "kick.dat", ndmin=2)
    time, difference = data[:, 0], data[:, 1] - data[:, 3]
    settled = time > KICK_SETTLED
    steady = np.median(difference[settled])
    edges = FIRST_EDGE + PHASE * np.arange(int(KICK_STOP / PHASE))
    edges = edges[(edges > KICK_SETTLED) & (edges < KICK_STOP)]
    before_edges = np.interp(edges - 1e-12, time, difference) - steady

    # output pole from the -3 dB point of the differential output impedance
    corner_frequency = np.interp(-impedance[0] / np.sqrt(2), -impedance, frequency_z)
    dc_gain = 20 * np.log10(gain[0])
    return {
        "dc_gain_db": dc_gain,
        "peaking_8ghz_db": 20 * np.log10(np.interp(PEAK_FREQUENCY, frequency, gain)) - dc_gain,
        "peak_ghz": frequency[np.argmax(gain)] / 1e9,
        "output_cm_v": (op["v(outp)"] + op["v(outn)"]) / 2,
        "source_v": op["v(xctle.sourcep)"],
        "tau_ps": 1e12 / (2 * np.pi * corner_frequency),
        "kickback_mv": np.abs(difference[settled] - steady).max() * 1e3,
        "kick_at_edge_mv": np.abs(before_edges).max() * 1e3,
        "ctle_mw": -op["i(vctle_supply)"] * vdd * 1e3,
        "bias_uw": (-op["i(vbias_supply)"] + 20e-6) * vdd * 1e6,
        "nbias_copy_ua": -op["i(vnsense)"] * 1e6,
        "pbias_copy_ua": op["i(vpsense)"] * 1e6,
        "vcm_v": op["v(vcm)"],
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt,ss,ff")
    args = parser.parse_args()
    rows = {corner: figures(corner, ROOT / "build" / "ctle" / "design" / corner)
            for corner in args.corners.split(",")}
    names = next(iter(rows.values())).keys()
    print("figure".ljust(16) + "".join(corner.rjust(10) for corner in rows))
    for name in names:
        print(name.ljust(16) + "".join(f"{rows[corner][name]:10.3f}" for corner in rows))


if __name__ == "__main__":
    main()
