#!/usr/bin/env python3
"""CTLE and bias design figures at each corner: gain, peaking, common mode, output time constant, power."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rxbench import spice

ROOT = spice.ROOT
PEAK_FREQUENCY = 8e9

# The samplers with their clock high sit at their balanced point in the operating point,
# which loads the CTLE like a sampler in evaluation; the other four are in reset.
DECK = """* CTLE design at {corner}
.include {header}
.include {netlist}

* supplies and bias
Vsupply vdd 0 {{vdd}}
Vctle_supply vctle 0 {{vdd}}
Vbias_supply vbias 0 {{vdd}}
Vsampler_supply vsampler 0 {{vdd}}
Ibias vdd ibias 20u
Xbias ibias vbias 0 nbias pbias vcm cdr_bias

* input at vcm, and a differential current into the outputs
Vinp inp vcm dc 0 ac {input_ac}
Vinn inn vcm dc 0 ac {input_ac} 180
Xctle inp inn outp outn nbias vctle 0 cdr_ctle
Ioutp 0 outp dc 0 ac {output_ac}
Ioutn 0 outn dc 0 ac {output_ac} 180

* eight samplers, half of them clocked
{samplers}
* one-to-one copies of the bias mirrors
Vnsense nsense 0 {{vdd/2}}
Nncopy nsense nbias 0 0 nmos_lvt l=21n nfin=5
Vpsense psense 0 {{vdd/2}}
Npcopy psense pbias vdd vdd pmos_lvt l=21n nfin=5

* wire loads
Cw_inp inp 0 {{0.15f*wire_scale}}
Cw_inn inn 0 {{0.15f*wire_scale}}
Cw_outp outp 0 {{0.15f*wire_scale}}
Cw_outn outn 0 {{0.15f*wire_scale}}
Cw_vcm vcm 0 {{0.15f*wire_scale}}
Cw_nbias nbias 0 {{0.15f*wire_scale}}
Cw_pbias pbias 0 {{0.15f*wire_scale}}
.control
op
print v(outp) v(outn) v(vcm) v(xctle.sourcep) v(xctle.tailbias)
print i(vctle_supply) i(vbias_supply) i(vnsense) i(vpsense)
ac dec 40 10meg 100g
wrdata {name}.dat v(outp)-v(outn)
.endc
.end
"""

SAMPLER = "Xsampler{n} outp outn {clock} q{n} qb{n} vsampler 0 cdr_sampler\n"

# Kickback: a steady 10 mV input and the eight samplers clocked 31.25 ps apart; the
# differential output is compared with its median just before each clock edge.
KICK_DECK = """* CTLE kickback at {corner}
.include {header}
.include {netlist}

* supplies and bias
Vsupply vdd 0 {{vdd}}
Ibias vdd ibias 20u
Xbias ibias vdd 0 nbias pbias vcm cdr_bias

* steady input
Vinp inp vcm 10m
Vinn inn vcm 0
Xctle inp inn outp outn nbias vdd 0 cdr_ctle

* clocked samplers
{samplers}
* wire loads
Cw_outp outp 0 {{0.15f*wire_scale}}
Cw_outn outn 0 {{0.15f*wire_scale}}
Cw_vcm vcm 0 {{0.15f*wire_scale}}
.tran 0.25p {stop} 0 0.5p
.control
run
wrdata kick.dat v(outp) v(outn)
let tran_end = time[length(time)-1]
print tran_end
.endc
.end
"""

CLOCKED_SAMPLER = ("Vclock{n} source{n} 0 PULSE(0 {{vdd}} {delay:.3f}p 10p 10p 115p 250p)\n"
                   "Rclock{n} source{n} clk{n} 100\n"
                   "Xsampler{n} outp outn clk{n} q{n} qb{n} vdd 0 cdr_sampler\n")
PHASE = 31.25e-12
FIRST_EDGE = 100e-12
KICK_SETTLED = 0.6e-9
KICK_STOP = 1.1e-9
PRINTED = re.compile(r"^(\S+) = ([-+0-9.eE]+)$", re.MULTILINE)


def deck(corner, header, netlist, name, input_ac, output_ac):
    samplers = "".join(SAMPLER.format(n=n, clock="vsampler" if n < 4 else "0") for n in range(8))
    return DECK.format(corner=corner, header=header, netlist=netlist, name=name,
                       input_ac=input_ac, output_ac=output_ac, samplers=samplers)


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

    text = spice.run(deck(corner, header, netlist, "gain", 0.5, 0), folder, "gain")
    op = {name.lower(): float(value) for name, value in PRINTED.findall(text)}
    frequency, gain = response(folder / "gain.dat")
    spice.run(deck(corner, header, netlist, "impedance", 0, 0.5), folder, "impedance")
    frequency_z, impedance = response(folder / "impedance.dat")

    samplers = "".join(CLOCKED_SAMPLER.format(n=n, delay=(FIRST_EDGE + n * PHASE - 5e-12) * 1e12)
                       for n in range(8))
    spice.run(KICK_DECK.format(corner=corner, header=header, netlist=netlist, samplers=samplers,
                               stop=KICK_STOP), folder, "kick", end_time=KICK_STOP)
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
