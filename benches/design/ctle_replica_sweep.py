#!/usr/bin/env python3
"""Replica density sweep: output common mode of the CTLE implied by each replica diode at ss, tt and ff."""

import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
from rxbench import spice

CORNERS = ("ss", "tt", "ff")
TARGET_CM = 0.525

# (device, fins, replica resistor), as benches/decks/ctle_replica.sp has them
CASES = [("nmos", 12, "5k"), ("nmos", 4, "5k"), ("nmos", 1, "5k"),
         ("pmos", 2, "3k"), ("pmos", 1, "5k"), ("pmos", 1, "4k"), ("pmos", 1, "3k")]


def replica_drops(corner, folder):
    """Voltage across each case's replica resistor."""
    folder = spice.prepare(folder)
    header = spice.header_path(folder, corner)
    netlist = spice.netlist_path(folder)
    text = spice.run_deck("ctle_replica.sp", folder, "replica", header, netlist)
    nodes = {int(i): float(v) for i, v in re.findall(r"^v\(node(\d+)\) = (\S+)$", text, re.MULTILINE)}
    if len(nodes) != len(CASES):
        raise spice.SimError(f"replica sweep at {corner}: {len(nodes)} of {len(CASES)} nodes printed")
    vdd = spice.corner_values(corner)["vdd"]
    return [vdd - nodes[i] if kind == "nmos" else nodes[i] for i, (kind, _, _) in enumerate(CASES)]


def main():
    root = spice.ROOT / "build" / "ctle" / "replica"
    drops = {corner: replica_drops(corner, root / corner) for corner in CORNERS}
    vdd = {corner: spice.corner_values(corner)["vdd"] for corner in CORNERS}
    print("case              replica drop ss/tt/ff (V)   gain   output cm ss/tt/ff (V)")
    for i, (kind, fins, r) in enumerate(CASES):
        # load drop scaled to give the target common mode at tt
        gain = (vdd["tt"] - TARGET_CM) / drops["tt"][i]
        cm = [vdd[c] - gain * drops[c][i] for c in CORNERS]
        replica = " ".join(f"{drops[c][i]:.4f}" for c in CORNERS)
        print(f"{kind} {fins:2d} fins {r:>3}   {replica}   {gain:5.2f}   " + " ".join(f"{v:.4f}" for v in cm))


if __name__ == "__main__":
    main()
