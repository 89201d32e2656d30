#!/usr/bin/env python3
"""Whole-lane run: PRBS7 from the bench transmitter through channel and pads to the deserialised word."""

import argparse
import os
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rxbench import lane_measure, prbs, ring, spice, tx

ROOT = spice.ROOT
BEHAVIOURAL = ROOT / "benches" / "behavioural"
LEAVES = ["cdr_bias", "cdr_term", "cdr_ctle", "cdr_sampler", "cdr_ring", "cdr_clkbuf",
          "cdr_pd", "cdr_vi", "cdr_filter", "cdr_div", "cdr_deser"]

PPM = 200
SETTLE_WORDS = 6
COMPARE_WORDS = 16
BIAS_CURRENT = 20e-6

LANE_DECK = """* lane at {corner}
.include {header}
.include {netlist}
.include {lane}

* supplies and bias
Vsupply vdd 0 {{vdd}}
Vbias_supply vbias 0 {{vdd}}
Ibias vbias ibias {bias_current}

* controls held by the bench until the logic exists
Vband0 band0 0 {band0}
Vband1 band1 0 {band1}
Vband2 band2 0 {band2}
Vpd_en pd_en 0 {{vdd}}
Vfll_up fll_up 0 0
Vfll_dn fll_dn 0 0
Vrst vctrl_rst 0 0

{link}
Cw_padp padp 0 {{0.15f*wire_scale}}
Cw_padn padn 0 {{0.15f*wire_scale}}

Xlane padp padn ibias band0 band1 band2 fll_up fll_dn pd_en vctrl_rst vctrl {words} clk1g vdd 0 cdr_lane

* logic inputs as load
{loads}
.ic v(vctrl)={vctrl} v(xlane.xfilter.vcap)={vctrl}

* The operating point at ff (-40 C) does not converge without a shunt on every node. At 1 GOhm
* it draws under 0.4 nA from vctrl, a few microvolts over the run.
.options rshunt=1e9

* KLU: 15 % less CPU than the default solver on 0.4 ns of the lane at tt
.options klu
.tran 0.5p {stop} 0 1p
.control
save time v(xlane.outp) v(xlane.outn) v(xlane.clk0) v(xlane.clk2) v(xlane.clk4) v(xlane.clk6) v(clk1g) v(vctrl) i(vsupply) i(vbias_supply) {saved}
run
wrdata lane.dat v(xlane.outp) v(xlane.outn) v(xlane.clk0) v(xlane.clk2) v(xlane.clk4) v(xlane.clk6) v(clk1g) v(vctrl) i(vsupply) i(vbias_supply) {saved}
let tran_end = time[length(time)-1]
print tran_end
.endc
.end
"""

LOAD = "Xload{i} q{i} qb{i} vdd 0 logic_input\n"
LOGIC_INPUT = """.subckt logic_input a y vdd vss
Nn y a vss vss nmos_lvt l=21n nfin=2
Np y a vdd vdd pmos_lvt l=21n nfin=2
.ends logic_input
"""


def netlist_for(folder, behavioural):
    """The sign-off cells, with the named blocks taken from their behavioural versions."""
    if not behavioural:
        return spice.netlist_path(folder)
    text = []
    for name in LEAVES:
        source = BEHAVIOURAL if name in behavioural else ROOT / "cells"
        text.append((source / f"{name}.sp").read_text())
    text.append((BEHAVIOURAL / "dff.sp").read_text())
    path = Path(folder).resolve() / "cells_mixed.spice"
    path.write_text("".join(text))
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to run behavioural")
    parser.add_argument("--words", type=int, default=COMPARE_WORDS, help="words compared after settling")
    parser.add_argument("--start", nargs=2, type=float, metavar=("BAND", "VCTRL"),
                        help="start band and vctrl instead of the ring characterisation")
    args = parser.parse_args()

    behavioural = [b for b in args.behavioural.split(",") if b]
    if behavioural == ["all"]:
        behavioural = list(LEAVES)
    for name in behavioural:
        if name not in LEAVES:
            sys.exit(f"lane: unknown block {name}")

    values = spice.corner_values(args.corner)
    folder = spice.prepare(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lane" / values["corner"])
    header = spice.header_path(folder, values["corner"])
    netlist = netlist_for(folder, behavioural)
    started = clock.process_time()

    # band and control voltage for 4.0 GHz, from the ring alone
    if args.start:
        band, vctrl = int(args.start[0]), args.start[1]
    else:
        table = ring.characterise(folder / "ring", corner=values["corner"], header=header, netlist=netlist)
        band, vctrl = ring.choose(table, target=4.0e9)

    ui = tx.unit_interval(PPM)
    stop = (SETTLE_WORDS + args.words + 1) * 1e-9 + 0.6e-9
    count = int(stop / ui) + 8
    sent = prbs.prbs7(count)
    words = " ".join(f"q{i}" for i in range(16))
    lane_deck = LANE_DECK.format(
        corner=values["corner"], header=header, netlist=netlist, lane=ROOT / "cells" / "cdr_lane.sp",
        bias_current=BIAS_CURRENT,
        band0=values["vdd"] * (band & 1), band1=values["vdd"] * (band >> 1 & 1), band2=values["vdd"] * (band >> 2 & 1),
        link=tx.link(sent, ui), words=words,
        loads=LOGIC_INPUT + "".join(LOAD.format(i=i) for i in range(16)),
        vctrl=vctrl, stop=stop, saved=" ".join(f"v(q{i})" for i in range(16)))
    spice.run(lane_deck, folder, "lane", end_time=stop)

    data = np.loadtxt(folder / "lane.dat")
    time = data[:, 0]
    column = {name: data[:, 2 * i + 1] for i, name in enumerate(
        ["outp", "outn", "clk0", "clk2", "clk4", "clk6", "clk1g", "vctrl", "i_supply", "i_bias"]
        + [f"q{i}" for i in range(16)])}
    half = values["vdd"] / 2
    outputs = np.column_stack([column[f"q{i}"] for i in range(16)])
    bits, edges = lane_measure.recovered_words(time, outputs, column["clk1g"], half)
    if len(edges) < SETTLE_WORDS + args.words:
        raise SystemExit(f"lane: only {len(edges)} words recovered")
    compared = bits[SETTLE_WORDS:SETTLE_WORDS + args.words].reshape(-1)
    errors, offset = prbs.count_errors(compared.tolist())

    start, stop_window = edges[SETTLE_WORDS - 1], edges[SETTLE_WORDS + args.words - 1]
    instants = np.concatenate([lane_measure.crossings(time, column[f"clk{k}"], half) for k in (0, 2, 4, 6)])
    instants = instants[(instants > start - 1e-9) & (instants <= stop_window - 1e-9)]
    margin = lane_measure.smallest_margin(time, column["outp"] - column["outn"], instants)
    power = -values["vdd"] * (column["i_supply"] + column["i_bias"])
    energy = lane_measure.energy_per_bit(time, power, start, stop_window, compared.size)

    print(f"start_band = {band}")
    print(f"start_vctrl_v = {vctrl:.4f}")
    print(f"prbs_errors = {errors}")
    print(f"bits_compared = {compared.size}")
    print(f"energy_pj_per_bit = {energy * 1e12:.4f}")
    print(f"sampling_margin_mv = {margin * 1e3:.2f}")
    print(f"final_vctrl_v = {column['vctrl'][-1]:.4f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {clock.process_time() - started + children.ru_utime + children.ru_stime:.0f}")


if __name__ == "__main__":
    main()
