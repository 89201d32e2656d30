import re

import ctle_design
import ctle_replica_sweep
from rxbench import spice


def test_replica_deck_holds_the_cases_in_order():
    deck = (spice.DECKS / "ctle_replica.sp").read_text()
    for i, (kind, fins, resistor) in enumerate(ctle_replica_sweep.CASES):
        device = re.search(rf"^Ncase{i} node{i} node{i} (\S+) \S+ (\w+)_lvt l=21n nfin=(\d+)$", deck, re.MULTILINE)
        assert device and device.group(2) == kind and int(device.group(3)) == fins
        assert device.group(1) == ("0" if kind == "nmos" else "vdd")
        load = f"Rcase{i} vdd node{i}" if kind == "nmos" else f"Rcase{i} node{i} 0"
        assert f"{load} {{{resistor}*rspread}}" in deck
    assert f"Ncase{len(ctle_replica_sweep.CASES)} " not in deck
    assert "print " + " ".join(f"v(node{i})" for i in range(len(ctle_replica_sweep.CASES))) in deck


def test_kickback_clocks_each_sampler_a_phase_after_the_last():
    params = ctle_design.clock_delays()
    delays = [float(params[f"clock_delay{n}"].rstrip("p")) * 1e-12 for n in range(8)]
    assert abs(delays[0] - (ctle_design.FIRST_EDGE - 5e-12)) < 1e-18
    assert all(abs(b - a - ctle_design.PHASE) < 1e-18 for a, b in zip(delays, delays[1:]))
    text = (spice.DECKS / "ctle_design_kickback.sp").read_text()
    assert all(f"Vclock{n} source{n} 0 PULSE(0 {{vdd}} {{clock_delay{n}}} 10p " in text for n in range(8))
    assert ".tran 0.25p {stop} 0 0.5p" in text and "wrdata {$name}.dat v(outp) v(outn)" in text


def test_ac_runs_drive_the_input_or_the_outputs():
    deck = (spice.DECKS / "ctle_design.sp").read_text()
    assert "Vinp inp vcm dc 0 ac {input_ac}" in deck and "Ioutp 0 outp dc 0 ac {output_ac}" in deck
    assert "wrdata {$name}.dat v(outp)-v(outn)" in deck
