from collections import Counter
from pathlib import Path

import pytest

import deser

CELLS = Path(__file__).resolve().parents[1] / "cells"

# (model, nfin): devices, as the blocks stood when every flop and pump unit was written out by hand
DESER_DEVICES = {
    ("nmos_lvt", 1): 238, ("pmos_lvt", 1): 238, ("nmos_lvt", 2): 29, ("pmos_lvt", 2): 29,
    ("nmos_lvt", 3): 4, ("pmos_lvt", 3): 4, ("nmos_lvt", 4): 3, ("pmos_lvt", 4): 3,
}
VI_DEVICES = {
    ("nmos_lvt", 1): 21, ("pmos_lvt", 1): 21, ("nmos_lvt", 2): 10, ("pmos_lvt", 2): 10,
    ("nmos_lvt", 8): 6, ("pmos_lvt", 8): 6, ("nmos_lvt", 24): 20, ("pmos_lvt", 24): 20,
    ("nmos_lvt", 25): 4, ("pmos_lvt", 25): 4, ("nmos_lvt", 48): 4, ("pmos_lvt", 48): 4,
}


def subcircuits(text):
    found, inside = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = found[words[1]] = {"params": dict(w.split("=") for w in words[2:] if "=" in w), "lines": []}
        elif words[0].lower() == ".ends":
            inside = None
        elif inside is not None:
            inside["lines"].append(words)
    return found


def flat(found, name, given=None):
    """Flat (model, l, nfin) of every device, and the number of wire loads."""
    scope = found[name]["params"] | (given or {})
    devices, wires = Counter(), 0
    for words in found[name]["lines"]:
        if words[0][0] in "Xx":
            child = [w for w in words[1:] if "=" not in w][-1]
            more, more_wires = flat(found, child, dict(w.split("=") for w in words[1:] if "=" in w))
            devices += more
            wires += more_wires
        elif words[0][0] in "Nn":
            values = {key: scope.get(value.strip("{}"), value) for key, value in (w.split("=") for w in words[6:])}
            devices[(words[5], values["l"], int(values["nfin"]))] += 1
        elif words[0].startswith("Cw_"):
            assert words[3] == "{0.15f*wire_scale}"
            wires += 1
    return devices, wires


@pytest.mark.parametrize("cell, devices, wires", [
    ("cdr_deser", DESER_DEVICES, 257),
    ("cdr_vi", VI_DEVICES, 83),
])
def test_blocks_keep_their_flat_devices(cell, devices, wires):
    found, found_wires = flat(subcircuits((CELLS / f"{cell}.sp").read_text()), cell)
    assert {key[0::2]: count for key, count in found.items()} == devices
    assert {key[1] for key in found} == {"21n"}
    assert found_wires == wires


def test_deser_counts_transistors_through_its_subcircuits():
    text = "".join((CELLS / f"{cell}.sp").read_text() for cell in ("cdr_deser", "cdr_vi"))
    assert deser.transistors(text, "cdr_deser") == 548
    assert deser.transistors(text, "cdr_vi") == 130
    with pytest.raises(deser.WordError):
        deser.transistors(text.replace(".subckt cdr_deser_flop", ".subckt other_flop"), "cdr_deser")
