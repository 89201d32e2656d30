#!/usr/bin/env python3
"""Replica density sweep: output common mode of the CTLE implied by each replica diode at ss, tt and ff."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rxbench import spice

CORNERS = ("ss", "tt", "ff")
TARGET_CM = 0.525

# (device, fins, replica resistor)
CASES = [("nmos", 12, "5k"), ("nmos", 4, "5k"), ("nmos", 1, "5k"),
         ("pmos", 2, "3k"), ("pmos", 1, "5k"), ("pmos", 1, "4k"), ("pmos", 1, "3k")]

NMOS = "Rcase{i} vdd node{i} {{{r}*rspread}}\nNcase{i} node{i} node{i} 0 0 nmos_lvt l=21n nfin={fins}\n"
PMOS = "Ncase{i} node{i} node{i} vdd vdd pmos_lvt l=21n nfin={fins}\nRcase{i} node{i} 0 {{{r}*rspread}}\n"


def replica_drops(corner, folder):
    """Voltage across each case's replica resistor."""
    folder = spice.prepare(folder)
    header = spice.header_path(folder, corner)
    lines = [f"* replica sweep at {corner}", f".include {header}", "Vsupply vdd 0 {vdd}"]
    for i, (kind, fins, r) in enumerate(CASES):
        lines.append((NMOS if kind == "nmos" else PMOS).format(i=i, r=r, fins=fins))
    lines += [".control", "op", "print " + " ".join(f"v(node{i})" for i in range(len(CASES))), ".endc", ".end"]
    text = spice.run("\n".join(lines) + "\n", folder, "replica")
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
