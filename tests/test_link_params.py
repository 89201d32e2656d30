import math
import os
import sys
import threading

import numpy as np
import pytest

from rxbench import link_params as lp
from rxbench import ring, spice, tx
from rxbench.waveform import MeasureError


# pulse response

def bump(time, centre, height, width=20e-12):
    return height * np.exp(-0.5 * ((time - centre) / width) ** 2)


def runs(pulse, baseline=0.0, even=None):
    time = np.arange(0, 3e-9, 0.7e-12)
    shape = pulse(time)
    extra = even(time) if even else 0.0
    return (time, baseline + shape + extra), (time, baseline - shape + extra)


def test_pulse_response_of_known_bump():
    start, centre = 0.4e-9, 0.9e-9
    plus, minus = runs(lambda t: bump(t, centre, 0.2), baseline=0.03, even=lambda t: bump(t, centre, 0.01))
    offset, samples = lp.pulse_response(plus, minus, start)
    assert offset == pytest.approx(centre - lp.BEFORE_CURSOR - start, abs=1e-12)
    assert samples.size == round((lp.BEFORE_CURSOR + lp.AFTER_CURSOR) / lp.PULSE_STEP) + 1
    assert samples.max() == pytest.approx(0.2, rel=1e-3)
    grid = start + offset + lp.PULSE_STEP * np.arange(samples.size)
    assert np.allclose(samples, bump(grid, centre, 0.2), atol=1e-4)


def test_pulse_response_is_half_the_difference():
    # a -1 run that stays at the baseline halves the pulse
    (time, plus), _ = runs(lambda t: bump(t, 0.9e-9, 0.2))
    _offset, samples = lp.pulse_response((time, plus), (time, np.zeros_like(time)), 0.4e-9)
    assert samples.max() == pytest.approx(0.1, rel=1e-3)


def test_pulse_response_of_an_inverted_path_raises():
    plus, minus = runs(lambda t: -bump(t, 0.9e-9, 0.2))
    with pytest.raises(MeasureError):
        lp.pulse_response(plus, minus, 0.4e-9)


@pytest.mark.parametrize("first, second", [(0.15, 0.2), (0.2, 0.15)])
def test_pulse_response_takes_the_larger_of_two_bumps(first, second):
    plus, minus = runs(lambda t: bump(t, 0.6e-9, first) + bump(t, 0.9e-9, second))
    offset, samples = lp.pulse_response(plus, minus, 0.4e-9)
    centre = 0.6e-9 if first > second else 0.9e-9
    assert offset == pytest.approx(centre - lp.BEFORE_CURSOR - 0.4e-9, abs=1e-12)
    assert samples.max() == pytest.approx(max(first, second), rel=1e-3)


def test_pulse_response_needs_the_whole_tail():
    plus, minus = runs(lambda t: bump(t, 0.9e-9, 0.2))
    short = [(t[t < 2e-9], v[t < 2e-9]) for t, v in (plus, minus)]
    with pytest.raises(MeasureError):
        lp.pulse_response(*short, 0.4e-9)


def test_pulse_response_of_a_garbled_run_raises():
    plus, (time, minus) = runs(lambda t: bump(t, 0.9e-9, 0.2))
    minus = minus.copy()
    minus[100] = np.nan
    with pytest.raises(MeasureError):
        lp.pulse_response(plus, (time, minus), 0.4e-9)


def test_pulse_levels_are_one_isolated_bit():
    assert lp.pulse_levels(-1) == [0.0] * lp.PULSE_BIT + [-1.0, 0.0]
    corners = tx.points(lp.pulse_levels(1), lp.UI)
    assert corners[-1][1] == 0.0
    assert max(level for _t, level in corners) == 1.0


# dc gain and coupling

def step_shift(amplitude, tau, gain, coupling=10e-6, delay=0.5e-9):
    """The CTLE output's shift behind the step run's TX step, one pole and the coupling's decay."""
    from rxbench import offset_measure
    import ctle_offset
    time = np.linspace(0, ctle_offset.step_time() + 500e-9, 20001)
    elapsed = time - ctle_offset.step_time() - delay
    shifted = np.where(elapsed > 0, offset_measure.highpass_response(np.maximum(elapsed, 0), amplitude, tau, gain,
                                                                 coupling), 0.0)
    return time, shifted


def test_offset_loop_gives_the_gain_per_tx_level():
    time, shifted = step_shift(-0.21, 41e-9, 1.0)
    found = lp.offset_loop(time, shifted, 10e-6)
    assert found["dc_gain"] == pytest.approx(0.21, rel=0.01)
    assert found["offset_tau"] == pytest.approx(41e-9, rel=0.01)
    assert found["offset_gain"] == pytest.approx(1.0, abs=0.01)


def test_offset_loop_of_an_inverted_path_raises():
    time, shifted = step_shift(0.21, 41e-9, 1.0)
    with pytest.raises(MeasureError):
        lp.offset_loop(time, shifted, 10e-6)


def test_component_values():
    assert lp.component_value("100n", {}) == pytest.approx(1e-7)
    assert lp.component_value("2meg", {}) == pytest.approx(2e6)
    assert lp.component_value("1m", {}) == pytest.approx(1e-3)
    assert lp.component_value("{2p*cspread}", {"cspread": 1.2}) == pytest.approx(2.4e-12)
    with pytest.raises(MeasureError):
        lp.component_value("{50*unknown}", {"rspread": 1})
    with pytest.raises(MeasureError):
        lp.component_value("fifty", {})


def test_coupling_tau_of_the_channel_deck():
    channel = tx.CHANNEL.read_text()
    term = (spice.ROOT / "cells" / "cdr_term.sp").read_text()
    # (2 x 50 ohm legs + 2 x 50 ohm termination) with two 100 nF in series
    assert lp.coupling_tau(channel, term, {"rspread": 1.0}) == pytest.approx(10e-6)
    assert lp.coupling_tau(channel, term, {"rspread": 1.2}) == pytest.approx(11e-6)


def test_coupling_tau_without_its_elements_raises():
    channel = tx.CHANNEL.read_text()
    with pytest.raises(MeasureError):
        lp.coupling_tau(channel, ".subckt other a b\nR1 a b 1\n.ends\n", {"rspread": 1.0})
    term = ".subckt cdr_term padp padn vcm vss\nRp padp vcm 50\n.ends\n"
    with pytest.raises(MeasureError):
        lp.coupling_tau(channel, term, {"rspread": 1.0})


# samplers

def decisions(tau, inputs, offsets=(30e-12, 31e-12)):
    found = []
    for sign, start in zip((1, -1), offsets):
        for value in inputs:
            found.append((sign, start + tau * math.log(1 / value), sign * value))
    return found


def test_regeneration_tau_of_known_latch():
    small, larger = decisions(2e-12, [4e-3, 4.1e-3]), decisions(2e-12, [16e-3, 15.9e-3])
    assert lp.regeneration_tau(small, larger) == pytest.approx(2e-12, rel=1e-9)
    assert lp.regeneration_tau(larger, small) == pytest.approx(2e-12, rel=1e-9)


def test_regeneration_tau_rejects_a_faster_small_input():
    small, larger = decisions(2e-12, [4e-3]), decisions(-2e-12, [16e-3])
    with pytest.raises(MeasureError):
        lp.regeneration_tau(small, decisions(2e-12, [16e-3], offsets=(40e-12, 41e-12)))
    with pytest.raises(MeasureError):
        lp.regeneration_tau(small, decisions(2e-12, [4.2e-3]))
    with pytest.raises(MeasureError):
        lp.regeneration_tau([d for d in small if d[0] > 0], larger)


def test_mean_delay_needs_both_signs():
    assert lp.mean_delay([(1, 30e-12), (-1, 32e-12)]) == pytest.approx(31e-12)
    with pytest.raises(MeasureError):
        lp.mean_delay([(1, 30e-12), (1, 32e-12)])
    with pytest.raises(MeasureError):
        lp.mean_delay([(1, 30e-12), (-1, float("nan"))])


def test_integration_window_of_known_edges():
    time = np.arange(0, 200e-12, 0.5e-12)
    vdd = 0.7
    clock = np.clip((time - 90e-12) / 20e-12, 0, 1) * vdd
    common = vdd * (1 - np.clip((time - 105e-12) / 20e-12, 0, 1))
    # the clock crosses vdd/2 at 100 ps, the latch nodes 0.9 vdd at 107 ps
    assert lp.integration_window(time, clock, common + 0.01, common - 0.01, vdd) == pytest.approx(7e-12)
    with pytest.raises(MeasureError):
        lp.integration_window(time, clock, np.full_like(time, vdd), np.full_like(time, vdd), vdd)


def test_aperture_rms_of_white_noise():
    frequency = np.logspace(6, 13, 7 * lp.NOISE_POINTS_PER_DECADE + 1)
    density = np.full_like(frequency, 4e-9)
    assert lp.aperture_rms(frequency, density, 10e-12) == pytest.approx(4e-9 / math.sqrt(2 * 10e-12), rel=0.01)
    assert lp.aperture_rms(frequency, density, 20e-12) == pytest.approx(4e-9 / math.sqrt(2 * 20e-12), rel=0.01)


def test_aperture_rms_rejects_short_or_garbled_spectra():
    frequency = np.logspace(6, 10, 200)
    with pytest.raises(MeasureError):
        lp.aperture_rms(frequency, np.full_like(frequency, 4e-9), 10e-12)
    frequency = np.logspace(6, 13, 200)
    density = np.full_like(frequency, 4e-9)
    density[3] = -1e-9
    with pytest.raises(MeasureError):
        lp.aperture_rms(frequency, density, 10e-12)


def test_read_spectrum(tmp_path):
    path = tmp_path / "noise.dat"
    with pytest.raises(MeasureError):
        lp.read_spectrum(path)
    path.write_text("1e6 4e-9 5e-9\n" * 20)
    with pytest.raises(MeasureError):
        lp.read_spectrum(path)
    path.write_text("1e6 4e-9\nnot a number\n")
    with pytest.raises(MeasureError):
        lp.read_spectrum(path)
    path.write_text("".join(f"{f:e} 4e-9\n" for f in np.logspace(6, 12, 20)))
    frequency, density = lp.read_spectrum(path)
    assert frequency.size == 20 and density[0] == 4e-9


def test_noise_deck_holds_sampler_zero_and_avoids_klu():
    text = (spice.DECKS / "link_params_noise.sp").read_text()
    assert "Vclock0 clk0 0 {vdd}" in text
    assert "Xsampler0 noise_inp outn clk0" in text
    assert "Vnoise noise_inp outp dc 0 ac 1" in text
    assert ".options sparse" in text and "klu" not in text.lower().replace("klu breaks", "")
    assert text.count("Vclock1 clk1 0 0") == 1
    assert "\nop\n" not in text


# ring

def test_ring_fractions_cover_the_compliance_range():
    fractions = lp.ring_fractions(0.7)
    assert len(fractions) == lp.RING_POINTS
    assert fractions[0] * 0.7 == pytest.approx(0.1) and fractions[-1] * 0.7 == pytest.approx(0.6)


def test_lane_loads_tap_the_divider_and_deserialiser():
    pins = {"sampler": 0.78e-15, "divider": 0.24e-15}
    for phase in range(8):
        text = "\n".join(lp.lane_loads(phase, pins))
        assert f"Xclock{phase} ph{phase} clk{phase}a " in text
        assert f"Csampler{phase} clk{phase}a 0 7.8e-16" in text
        assert f"Xtap{phase} ph{phase} tap{phase} " in text
        assert ("0 2.4e-16" in text) == (phase in (1, 5))
        assert "cdr_sampler" not in text and "cdr_div" not in text


def table_of(curves, vdd=0.7):
    table = ring.RingTable("tt", vdd)
    for band, points in curves.items():
        table.points[band] = [ring.Point(v, f, 0.0, 0.0) for v, f in points]
    return table


def linear_bands(axis=(0.1, 0.35, 0.6)):
    return {band: [(v, 3e9 * 1.1 ** band + 2e9 * v) for v in axis] for band in range(ring.BANDS)}


def test_ring_curves_share_one_axis():
    axis, curves = lp.ring_curves(table_of(linear_bands()))
    assert list(axis) == [0.1, 0.35, 0.6]
    assert curves[2][1] == pytest.approx(3e9 * 1.21 + 0.7e9)
    bands = linear_bands()
    bands[5] = [(v, f) for v, f in linear_bands((0.1, 0.3, 0.6))[5]]
    with pytest.raises(MeasureError):
        lp.ring_curves(table_of(bands))
    bands = linear_bands()
    del bands[7]
    with pytest.raises(MeasureError):
        lp.ring_curves(table_of(bands))


# V/I

def vi_rows(up=4e-6, dn=-4e-6, idle=1e-10, count=3):
    rows = {}
    for n in range(count):
        rows[("idle", n)] = [idle, -1e-5]
        for k in range(4):
            rows[(f"up{k}", n)] = [idle + up, -1e-5]
            rows[(f"dn{k}", n)] = [idle + dn, -1e-5]
        rows[("fll_up", n)] = [idle + up, -1e-5]
        rows[("fll_dn", n)] = [idle + dn, -1e-5]
    return rows


def test_vi_table_keeps_signs_and_removes_idle():
    table = lp.vi_table(vi_rows(), 3)
    assert table["vi_leak"] == [1e-10] * 3
    assert table["vi_up2"] == pytest.approx([4e-6] * 3)
    assert table["vi_dn0"] == pytest.approx([-4e-6] * 3)


def test_vi_table_reports_swapped_units_reversed():
    table = lp.vi_table(vi_rows(up=-4e-6, dn=4e-6), 3)
    assert table["vi_up0"] == pytest.approx([-4e-6] * 3)
    assert table["vi_dn3"] == pytest.approx([4e-6] * 3)


def test_vi_table_with_a_missing_point_raises():
    rows = vi_rows()
    del rows[("dn1", 2)]
    with pytest.raises(MeasureError):
        lp.vi_table(rows, 3)


# filter

def filter_step(resistance=1e3, capacitance=3.2e-12, ripple=0.16e-12, current=4e-6, step=1e-9):
    time = np.arange(0, 7e-9, 1e-12)
    total = capacitance + ripple
    lag = resistance * capacitance * ripple / total
    after = np.clip(time - step, 0, None)
    rise = current * after / total + current * resistance * (capacitance / total) ** 2 * (1 - np.exp(-after / lag))
    return time, 0.35 + rise


@pytest.mark.parametrize("resistance, capacitance, ripple", [(1e3, 3.2e-12, 0.16e-12), (2e3, 3.2e-12, 0.16e-12),
                                                             (1e3, 6.4e-12, 0.16e-12), (1e3, 3.2e-12, 0.32e-12)])
def test_filter_from_known_step(resistance, capacitance, ripple):
    time, vctrl = filter_step(resistance, capacitance, ripple)
    found = lp.filter_from_step(time, vctrl, 1e-9, 4e-6, 0.1e-9, 2e-9, 3e-9)
    assert found == pytest.approx((resistance, capacitance, ripple), rel=0.01)


def test_filter_from_a_falling_step_raises():
    time, vctrl = filter_step()
    with pytest.raises(MeasureError):
        lp.filter_from_step(time, 0.7 - vctrl, 1e-9, 4e-6, 0.1e-9, 2e-9, 3e-9)


@pytest.mark.parametrize("start", [0.1, 0.6])
def test_park_time_constant_of_an_exponential(start):
    time = np.arange(0, 250e-9, 10e-12)
    vcap = np.where(time < 1e-9, start, 0.35 + (start - 0.35) * np.exp(-(time - 1e-9) / 20e-9))
    level, tau = lp.park_time_constant(time, vcap, 1e-9)
    assert level == pytest.approx(0.35, abs=1e-6)
    assert tau == pytest.approx(20e-9, rel=0.005)


def test_park_that_has_not_settled_raises():
    time = np.arange(0, 250e-9, 10e-12)
    vcap = 0.35 - 0.25 * np.exp(-time / 200e-9)
    with pytest.raises(MeasureError):
        lp.park_time_constant(time, vcap, 1e-9)


@pytest.mark.parametrize("taus", [(20e-9, 30e-9), (30e-9, 20e-9)])
def test_slowest_park(taus):
    assert lp.slowest(taus) == 30e-9
    with pytest.raises(MeasureError):
        lp.slowest([])


# loop figures

def test_loop_figures_of_linear_bands():
    table = table_of(linear_bands((0.05, 0.35, 0.65)))
    values = {"vi_vctrl": [0.05, 0.35, 0.65], "filter_r": 1e3, "filter_c": 3.2e-12}
    values.update({key: [4e-6] * 3 for key in lp.VI_KEYS[:4]})
    values.update({key: [-4e-6] * 3 for key in lp.VI_KEYS[4:8]})
    loop = lp.loop_figures(table, values)
    assert loop["kvco_ghz_per_v"] == pytest.approx(2.0)
    assert loop["kvco_iunit_r_mhz"] == pytest.approx(2e9 * 4e-6 * 1e3 / 1e6)
    assert loop["rc_over_tring"] == pytest.approx(1e3 * 3.2e-12 * 4e9)


# parameter file

def complete_values():
    values = {key: 1e-12 for key in lp.SCALARS}
    values.update(corner="tt", vdd=0.7, pulse=[0.0, 0.19, 0.01], sampler_offset=list(np.linspace(-5e-3, 5e-3, 8)),
                  ring_vctrl=[0.1, 0.35, 0.6], vi_vctrl=[0.05, 0.35, 0.65], vi_leak=[1e-10, -2e-10, 3e-10])
    values.update({key: [3e9, 3.5e9, 4e9] for key in lp.RING_KEYS})
    values.update({key: [4e-6, 4.1e-6, 3.9e-6] for key in lp.VI_KEYS})
    return values


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "tt.params"
    path.write_text(lp.parameter_text(complete_values(), "`make model-params`"))
    first = path.read_text().splitlines()[0]
    assert first.startswith("# Generated by `make model-params`") and "do not edit" in first
    found = lp.read_parameters(path)
    assert set(found) == set(lp.ORDER)
    assert found["vi_up1"] == pytest.approx([4e-6, 4.1e-6, 3.9e-6])
    assert found["vdd"] == 0.7 and found["corner"] == "tt"


def test_parameter_file_round_trip_with_the_detector_spread(tmp_path):
    values = complete_values()
    values.update(sigdet_threshold_low3=0.03, sigdet_threshold_high3=0.05)
    path = tmp_path / "tt.params"
    path.write_text(lp.parameter_text(values, "test"))
    found = lp.read_parameters(path)
    assert found["sigdet_threshold_low3"] == 0.03 and found["sigdet_threshold_high3"] == 0.05


@pytest.mark.parametrize("change", [
    lambda v: v.pop("filter_c"),
    lambda v: v.update(extra=1.0),
    lambda v: v.update(sampler_offset=[0.0] * 7),
    lambda v: v.update(vi_dn2=[1e-6, 2e-6]),
    lambda v: v.update(ring_vctrl=[0.1, 0.6, 0.35]),
    lambda v: v.update(pd_delay=float("nan")),
    lambda v: v.update(corner="t t"),
])
def test_parameter_file_refuses_incomplete_values(change):
    values = complete_values()
    change(values)
    with pytest.raises(MeasureError):
        lp.parameter_text(values, "test")


@pytest.mark.parametrize("line", ["vdd 0.7", "vdd = seven", "vdd =", "vdd = 0.7"])
def test_reading_a_garbled_parameter_file_raises(tmp_path, line):
    text = lp.parameter_text(complete_values(), "test")
    path = tmp_path / "bad.params"
    path.write_text(text + line + "\n")
    with pytest.raises(MeasureError):
        lp.read_parameters(path)
    with pytest.raises(MeasureError):
        lp.read_parameters(tmp_path / "missing.params")


# ring runs

class StubCorner:
    name = "tt"
    header = "header.spice"
    netlist = "cells.spice"
    vdd = 0.7

    def __init__(self, folder):
        self.folder = folder

    def place(self, name):
        path = self.folder / name
        path.mkdir(parents=True, exist_ok=True)
        return path


def stub_characterise(calls):
    def characterise(place, corner, header, netlist, bands, vctrl_points, loads, steps, floor, lead):
        assert lead
        calls.append((place.name, bands, steps, "\n".join(loads(1))))
        table = ring.RingTable(corner, 0.7)
        curves = linear_bands(tuple(f * 0.7 for f in vctrl_points))
        table.points = {band: table_of(curves).points[band] for band in bands}
        return table
    return characterise


def test_ring_runs_in_parts_with_the_measured_pins(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(ring, "pin_capacitance", lambda *args, pins: {"sampler": 0.78e-15, "divider": 0.24e-15})
    monkeypatch.setattr(ring, "characterise", stub_characterise(calls))
    params, table = lp.run_ring(StubCorner(tmp_path))
    assert sorted(name for name, *_ in calls) == ["bands0to1", "bands2to3", "bands4to5", "bands6to7"]
    assert all(steps == lp.RING_STEPS for _name, _bands, steps, _loads in calls)
    assert all("Csampler1 clk1a 0 7.8e-16" in loads and "Cdiv tap1 0 2.4e-16" in loads
               for _name, _bands, _steps, loads in calls)
    assert params["ring_vctrl"] == pytest.approx([0.1, 0.225, 0.35, 0.475, 0.6])
    assert sorted(table.points) == list(range(ring.BANDS))


def test_ring_part_that_fails_fails_the_table(tmp_path, monkeypatch):
    def characterise(place, *args, **kwargs):
        raise spice.SimError("ngspice stopped")
    monkeypatch.setattr(ring, "pin_capacitance", lambda *args, pins: {"sampler": 0.78e-15, "divider": 0.24e-15})
    monkeypatch.setattr(ring, "characterise", characterise)
    with pytest.raises(spice.SimError):
        lp.run_ring(StubCorner(tmp_path))


# model runs

def fake_model(tmp_path, monkeypatch, body):
    import link
    script = tmp_path / "cdr_model"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setattr(link, "MODEL", script)
    return link


# The PRBS31 runs give other figures than PRBS7's, and the two hold runs unequal ones.
FIGURES = """case "$*" in
"lock "*prbs31*) echo "cold_lock_us = 4.5"; echo "band = 3"; echo "vcap_v = 0.378"; echo "noisy_margin_mv = 140" ;;
"lock "*) echo "cold_lock_us = 3.5"; echo "band = 3"; echo "vcap_v = 0.378"; echo "noisy_margin_mv = 150" ;;
"relock "*prbs31*) echo "relock_us = 0.4"; echo "relock_worst_idle_us = 1.0" ;;
"relock "*) echo "relock_common_us = 0.2"; echo "relock_held_us = 0.3"; echo "relock_us = 0.3"
      echo "relock_worst_idle_us = 0.02" ;;
"jtol "*) echo "jtol_10mhz_uipp = 1.5"; echo "ber_log10 = -20"; echo "rj_ps = 0.5"; echo "ring_jitter_ps = 0.2"
      echo "noise_mv = 1.5" ;;
"hold "*"--ppm 200 "*) echo "hold_bits_compared = 16003200"; echo "hold_bit_errors = 0"; echo "hold_lock_drops = 1"
      echo "hold_fail = 0" ;;
"hold "*"--ppm -200 "*) echo "hold_bits_compared = 15996800"; echo "hold_bit_errors = 7"; echo "hold_lock_drops = 0"
      echo "hold_fail = 1" ;;
esac
"""


def test_model_figures_are_printed(tmp_path, monkeypatch, capsys):
    link = fake_model(tmp_path, monkeypatch, FIGURES)
    link.run_model(tmp_path / "model.params", tmp_path)
    printed = spice.measures(capsys.readouterr().out)
    assert printed["cold_lock_us"] == 3.5 and printed["lock_band"] == 3 and printed["relock_us"] == 0.3
    assert printed["jtol_10mhz_uipp"] == 1.5 and printed["ber_log10"] == -20
    assert printed["assumed_tx_rj_ps"] == 0.5 and printed["assumed_sampler_noise_mv"] == 1.5
    assert printed["cold_lock_prbs31_us"] == 4.5 and printed["relock_prbs31_us"] == 0.4
    assert printed["relock_worst_idle_us"] == 0.02 and printed["relock_prbs31_worst_idle_us"] == 1.0
    # the two hold runs added up
    assert printed["hold_prbs31_bits"] == 32000000 and printed["hold_prbs31_bit_errors"] == 7
    assert printed["hold_prbs31_lock_drops"] == 1 and printed["hold_prbs31_fails"] == 1


@pytest.mark.parametrize("body", [FIGURES.replace('echo "relock_us = 0.3"', "true"),
                                  FIGURES.replace('echo "hold_bit_errors = 7"; ', ""),
                                  FIGURES.replace('echo "ber_log10 = -20"', 'echo "ber_log10 = garbled"'),
                                  FIGURES + "exit 3\n"])
def test_model_run_that_fails_or_prints_too_little_raises(tmp_path, monkeypatch, body):
    link = fake_model(tmp_path, monkeypatch, body)
    with pytest.raises(link.ModelError):
        link.run_model(tmp_path / "model.params", tmp_path)


def test_missing_model_raises(tmp_path, monkeypatch):
    import link
    monkeypatch.setattr(link, "MODEL", tmp_path / "nothing")
    with pytest.raises(link.ModelError):
        link.run_model(tmp_path / "model.params", tmp_path)


# characterisation

FAKE_NGSPICE = f"""#!{sys.executable}
import time
while time.process_time() < 0.05:
    pass
print("tran_end = 1e-9")
"""


def forward_vi(corner):
    """A V/I table whose units all pump their own way."""
    return {key: ([1e-6] if "_up" in key else [-1e-6]) for key in lp.VI_KEYS}


def test_characterise_runs_the_parts_side_by_side(tmp_path, monkeypatch):
    import link
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")

    pd_started = threading.Event()
    given = {}

    def spend(corner, *places):
        for place in places:
            spice.run("* deck\n", corner.place(place), "one")

    def pulse(corner):
        spend(corner, "pulse", "pulse/offset_step")
        return {"pulse_dt": 1e-12}, 0.52

    def offsets(corner, common_mode):
        given["offsets"] = common_mode
        spend(corner, "offsets/seed1")
        return {"sampler_offset": [1e-3]}

    def sampler(corner, common_mode):
        given["sampler"] = common_mode
        spend(corner, "sampler")
        return {"sampler_tau": 5e-12}, 7e-12

    def ring_part(corner):
        assert pd_started.wait(10), "the ring ran alone"
        spend(corner, "ring/bands0to3")
        return {"ring_vctrl": [0.1, 0.6]}, "table"

    def pd(corner):
        pd_started.set()
        spend(corner, "pd")
        return {"pd_delay": 2e-11}

    def single(key, place):
        def run(corner):
            spend(corner, place)
            return {key: 1.0}
        return run

    def vi(corner):
        spend(corner, "vi")
        return forward_vi(corner)

    for name, run in (("run_pulse", pulse), ("run_offsets", offsets), ("run_sampler", sampler),
                      ("run_ring", ring_part), ("run_pd", pd), ("run_vi", vi),
                      ("run_filter", single("filter_r", "filter")), ("run_sigdet", single("sigdet_assert", "sigdet"))):
        monkeypatch.setattr(lp, name, run)

    values, table, spent = link.characterise(tmp_path / "run", "tt")
    assert given == {"offsets": 0.52, "sampler": 0.52}
    assert table == "table"
    assert values["pd_delay"] == 2e-11 and values["sigdet_assert"] == 1.0 and values["corner"] == "tt"
    assert set(spent) == set(link.PARTS) | {"characterisation"}
    assert spent["pulse"][0] >= 0.1
    assert all(0.05 <= spent[name][0] < 0.05 + 0.4 * (name == "pulse") + 0.3 for name in link.PARTS)
    assert spent["characterisation"][0] == pytest.approx(sum(spent[name][0] for name in link.PARTS))


def test_characterise_passes_a_part_failure_on(tmp_path, monkeypatch):
    import link
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)

    def fails(corner, *args):
        raise MeasureError("the part failed")

    def gives(corner, *args):
        return {}

    for name in ("run_offsets", "run_sampler", "run_ring", "run_pd", "run_filter", "run_sigdet"):
        monkeypatch.setattr(lp, name, gives)
    monkeypatch.setattr(lp, "run_vi", forward_vi)
    monkeypatch.setattr(lp, "run_pulse", fails)
    with pytest.raises(MeasureError, match="the part failed"):
        link.characterise(tmp_path / "run", "tt")


def test_characterise_stops_on_a_vi_that_pumps_the_wrong_way(tmp_path, monkeypatch):
    import link
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)

    def swapped(corner):
        return {key: ([-1e-6] if "_up" in key else [1e-6]) if "fll" not in key else forward_vi(corner)[key]
                for key in lp.VI_KEYS}

    def never(corner, *args):
        raise AssertionError("a part ran after the V/I")

    for name in ("run_pulse", "run_offsets", "run_sampler", "run_ring", "run_pd", "run_filter", "run_sigdet"):
        monkeypatch.setattr(lp, name, never)
    monkeypatch.setattr(lp, "run_vi", swapped)
    with pytest.raises(link.WrongWayError) as raised:
        link.characterise(tmp_path / "run", "tt")
    assert raised.value.units == ["up0", "up1", "up2", "up3", "dn0", "dn1", "dn2", "dn3"]


# held samplers

def triangle(farads, step=0.5e-12):
    """Probe current of a capacitor on the held triangle."""
    turns = lp.held_turns()
    time = np.arange(0, turns[-1] + step / 2, step)
    corners = [0.0] + list(turns)
    levels = [0.0] + [(-1) ** (k + 1) * lp.HELD_SWING / 2 for k in range(len(turns))]
    volts = np.interp(time, corners, levels)
    return time, farads * np.gradient(volts, time), turns


def test_ramp_farads_of_a_capacitor():
    time, current, turns = triangle(2.4e-15)
    assert lp.ramp_farads(time, current, turns, lp.HELD_SWING) == pytest.approx(2.4e-15, rel=1e-3)
    assert lp.ramp_farads(time, -current, turns, lp.HELD_SWING) == pytest.approx(2.4e-15, rel=1e-3)


def test_ramp_farads_of_a_leaking_load_raises():
    time, current, turns = triangle(2.4e-15)
    with pytest.raises(MeasureError):
        lp.ramp_farads(time, current + 2e-7, turns, lp.HELD_SWING)


def test_ramp_farads_needs_the_ramps_after_settling():
    time, current, turns = triangle(2.4e-15)
    short = time < turns[-3]
    with pytest.raises(MeasureError):
        lp.ramp_farads(time[short], current[short], turns, lp.HELD_SWING)


def test_held_sampler_deck_loads_both_legs_as_the_front_does():
    deck = (spice.DECKS / "link_params_held.sp").read_text()
    drive = lp.held_drive(lp.held_turns())
    assert deck.count("cdr_sampler") == 8 and deck.count("logic_input\n") == 16 + 1
    assert "Vprobep drivep outp 0" in drive and "Vproben driven outn 0" in drive
    assert "Cw_outp" not in deck and "wrdata {$name}.dat i(vprobep) i(vproben)" in deck
    assert drive.count(f"{lp.held_stop() * 1e12:.3f}p") == 2


def test_pulse_runs_take_the_measured_load_in_both_decks(tmp_path, monkeypatch):
    decks, steps = [], []
    monkeypatch.setattr(lp, "held_sampler_farads", lambda folder, header, netlist: 2.5e-15)
    monkeypatch.setattr(lp.spice, "run", lambda deck, folder, name, end_time=None, **options: decks.append(deck))
    monkeypatch.setattr(lp.ctle_eye, "load_waveform", lambda path: (_ for _ in ()).throw(MeasureError("stop")))
    corner = StubCorner(tmp_path)
    corner.name, corner.header, corner.netlist = "tt", "header.spice", "cells.spice"
    with pytest.raises(MeasureError):
        lp.run_pulse(corner, held=True)
    assert decks and all(".param sampler_farads=2.5e-15" in deck and lp.ctle_eye.SAMPLER_LOAD in deck
                         and lp.ctle_eye.SAMPLERS not in deck for deck in decks)
    decks.clear()
    with pytest.raises(MeasureError):
        lp.run_pulse(corner, held=False)
    assert decks and all(lp.ctle_eye.SAMPLERS in deck and "sampler_farads" not in deck for deck in decks)


def test_wrong_way_units_name_a_unit_that_pumps_against_its_input():
    values = {key: ([1e-6] * 3 if "_up" in key else [-1e-6] * 3) for key in lp.VI_KEYS}
    assert lp.wrong_way_units(values) == []
    values["vi_dn2"] = [-1e-6, 0.0, -1e-6]
    values["vi_fll_up"] = [-2e-6] * 3
    assert lp.wrong_way_units(values) == ["dn2", "fll_up"]
