import argparse

import pytest

from rxbench import spice


def test_prepare_writes_the_spiceinit_once_and_mends_a_wrong_one(tmp_path):
    spice.prepare(tmp_path)
    init = tmp_path / ".spiceinit"
    assert init.read_text() == spice.SPICEINIT
    assert "osdi" in spice.SPICEINIT and "num_threads=1" in spice.SPICEINIT
    before = init.stat().st_mtime_ns
    spice.prepare(tmp_path)
    assert init.stat().st_mtime_ns == before

    init.write_text("")
    spice.prepare(tmp_path)
    assert init.read_text() == spice.SPICEINIT
    assert sorted(p.name for p in tmp_path.iterdir()) == [".spiceinit"]


def test_crossed_header_moves_temperature_supply_and_spreads(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ff")
    spice.add_crossing_options(parser)
    given, tag = spice.crossing(parser.parse_args(["--temp", "105", "--vdd", "0.665"]))
    assert given == {"temp": 105.0, "vdd": 0.665}
    assert tag == "ff_temp105_vdd0.665"
    text = spice.crossed_header(tmp_path, "ff", given).read_text()
    assert ".temp 105.0" in text
    assert ".param vdd=0.665" in text
    assert ".param rspread=0.8" in text
    assert "7nm_FF.pm" in text


def test_crossing_refused_under_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere/header.spice")
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss")
    spice.add_crossing_options(parser)
    with pytest.raises(spice.SimError):
        spice.crossing(parser.parse_args(["--temp", "-40"]))


def test_no_crossing_keeps_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss")
    spice.add_crossing_options(parser)
    assert spice.crossing(parser.parse_args([])) == ({}, "ss")
