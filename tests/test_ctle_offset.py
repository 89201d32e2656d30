import math

import numpy as np
import pytest

import ctle_eye
import ctle_offset
from rxbench import offset_measure as measure
from rxbench.waveform import MeasureError

STEP = 10e-9
SETTLE = 2e-9


def decay(first, tau, delay=0.5e-9, stop=600e-9, points=30001):
    """A shift that jumps to first at STEP + delay and decays with tau."""
    time = np.linspace(0, stop, points)
    elapsed = time - STEP - delay
    return time, np.where(elapsed > 0, first * np.exp(-np.maximum(elapsed, 0) / tau), 0.0)


# recovery

@pytest.mark.parametrize("tau", [20e-9, 60e-9])
def test_recovery_of_an_exponential(tau):
    time, shifted = decay(-0.2, tau)
    recovery, first = measure.recovery_time(time, shifted, STEP, SETTLE, -1)
    # the first value is taken SETTLE after the step, so the band is 10 % of the shift there
    assert first == pytest.approx(-0.2 * math.exp(-(SETTLE - 0.5e-9) / tau), rel=1e-6)
    assert recovery == pytest.approx(SETTLE + tau * math.log(10), rel=2e-3)


def test_recovery_waits_for_a_late_excursion():
    time, shifted = decay(0.2, 20e-9)
    late = (time > 300e-9) & (time < 310e-9)
    shifted[late] = -0.05
    recovery, _first = measure.recovery_time(time, shifted, STEP, SETTLE, 1)
    assert recovery == pytest.approx(310e-9 - STEP, abs=0.1e-9)


def test_recovery_of_a_shift_against_the_step_raises():
    time, shifted = decay(0.2, 20e-9)
    with pytest.raises(MeasureError, match="inverted"):
        measure.recovery_time(time, shifted, STEP, SETTLE, -1)


def test_recovery_that_never_comes_raises():
    time, shifted = decay(-0.2, 1e-6)
    with pytest.raises(MeasureError, match="end of the record"):
        measure.recovery_time(time, shifted, STEP, SETTLE, -1)


@pytest.mark.parametrize("time, shifted", [
    (np.array([]), np.array([])),
    (np.linspace(0, 1e-9, 10), np.zeros(10)),
    (np.linspace(0, 600e-9, 10), np.full(10, np.nan)),
])
def test_recovery_of_a_missing_or_short_record_raises(time, shifted):
    with pytest.raises(MeasureError):
        measure.recovery_time(time, shifted, STEP, SETTLE, -1)


def test_shift_takes_the_level_before_the_step():
    time, shifted = decay(-0.2, 20e-9)
    _, moved = measure.shift(time, shifted + 0.013, STEP, 1e-9)
    assert np.allclose(moved, shifted, atol=1e-12)


# wander

@pytest.mark.parametrize("order", [1, -1])
def test_swing_is_peak_to_peak(order):
    time = np.linspace(0, 100e-9, 5001)
    value = order * (0.004 * np.sin(2 * np.pi * time / 40e-9) + 0.001 * np.sin(2 * np.pi * time / 7e-9))
    high, low = value.max(), value.min()
    assert measure.swing(time, value, 0, 100e-9) == pytest.approx(high - low, rel=1e-6)


def test_swing_outside_the_record_raises():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasureError):
        measure.swing(time, np.zeros(11), 50e-9, 150e-9)


def test_correction_takes_out_the_capacitive_divider():
    time = np.linspace(0, 16e-9, 16001)
    bits = np.sign(np.sin(2 * np.pi * time / 0.5e-9) + 0.3 * np.sin(2 * np.pi * time / 1.3e-9))
    pads = 0.2 * bits
    slow = 0.003 * np.sin(2 * np.pi * time / 16e-9)
    gates = 0.986 * (pads - slow)
    found = measure.correction(time, pads, gates, 1e-9, 15e-9)
    inside = (time > 1e-9) & (time < 15e-9)
    assert np.allclose(found[inside], slow[inside], atol=1e-4)


def test_correction_of_gates_that_do_not_follow_raises():
    time = np.linspace(0, 16e-9, 1601)
    pads = 0.2 * np.sign(np.sin(2 * np.pi * time / 0.5e-9))
    with pytest.raises(MeasureError):
        measure.correction(time, pads, -pads, 1e-9, 15e-9)
    with pytest.raises(MeasureError):
        measure.correction(time, np.zeros_like(time), pads, 1e-9, 15e-9)


# high-pass fit

@pytest.mark.parametrize("tau, gain", [(41e-9, 1.0), (60e-9, 0.8), (26e-9, 1.0)])
def test_highpass_fit_known_answers(tau, gain):
    coupling = 11e-6
    time = np.linspace(0, 600e-9, 30001)
    elapsed = time - STEP - 0.5e-9
    shifted = np.where(elapsed > 0, measure.highpass_response(np.maximum(elapsed, 0), -0.2, tau, gain, coupling), 0.0)
    amplitude, found_tau, found_gain = measure.highpass_fit(time, shifted, STEP, SETTLE, -1, coupling)
    assert amplitude == pytest.approx(-0.2, rel=0.005)
    assert found_tau == pytest.approx(tau, rel=0.005)
    assert found_gain == pytest.approx(gain, abs=0.005)


def test_highpass_fit_of_two_poles_raises():
    time = np.linspace(0, 600e-9, 30001)
    elapsed = np.maximum(time - STEP, 0)
    shifted = np.where(time > STEP, -0.2 * (2 * np.exp(-elapsed / 20e-9) - np.exp(-elapsed / 200e-9)), 0.0)
    with pytest.raises(MeasureError):
        measure.highpass_fit(time, shifted, STEP, SETTLE, -1, 10e-6)


def test_highpass_fit_of_a_level_that_stays_raises():
    time = np.linspace(0, 600e-9, 30001)
    shifted = np.where(time > STEP, -0.2, 0.0)
    with pytest.raises(MeasureError):
        measure.highpass_fit(time, shifted, STEP, SETTLE, -1, 10e-6)


# bench files

def test_reading_a_missing_or_garbled_record_raises(tmp_path):
    with pytest.raises(MeasureError):
        ctle_offset.read_pairs(tmp_path / "absent.dat")
    path = tmp_path / "short.dat"
    path.write_text("0 1 0 2\n1e-12 1 1e-12 2\n")
    with pytest.raises(MeasureError):
        ctle_offset.read_pairs(path)


def test_step_run_passes_the_held_load_to_the_front(tmp_path, monkeypatch):
    fronts = []

    def run(folder, name, header, netlist, link, front, stop, saved, solver):
        fronts.append(front)
        time = np.linspace(0, stop, 2001)
        return time, np.zeros_like(time), np.zeros_like(time)

    monkeypatch.setattr(ctle_offset, "run", run)
    ctle_offset.step_run(tmp_path, "header.spice", "cells.spice")
    ctle_offset.step_run(tmp_path, "header.spice", "cells.spice", 2.5e-15)
    assert fronts[0] == ctle_eye.front_parts()
    assert fronts[1] == ([ctle_eye.FRONT, ctle_eye.SAMPLER_LOAD], {"sampler_farads": "2.5e-15"})


def test_step_run_is_run_again_only_after_a_tiny_step(tmp_path, monkeypatch):
    calls = []

    def run_deck(deck, folder, name, header, netlist, params=None, variables=None, parts=(), **options):
        calls.append((variables["method"], params["max_step"]))
        if len(calls) == 1:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-09")
            raise ctle_offset.spice.SimError("stopped")
        time = np.linspace(0, 1e-9, 11)
        np.savetxt(tmp_path / f"{name}.dat", np.column_stack([time, np.zeros_like(time)] * 4))

    monkeypatch.setattr(ctle_offset.spice, "run_deck", run_deck)
    ctle_offset.run(tmp_path, "step", "header.spice", "cells.spice", "* link\n", ctle_eye.front_parts(), 1e-9,
                    ctle_offset.STEP_SAVED, ctle_offset.STEP_SOLVER)
    assert calls == [("gear", "1.000e-10"), ("gear", "2.000e-10")]
