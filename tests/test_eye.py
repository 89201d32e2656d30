import numpy as np
import pytest

import ctle_eye as eye
from rxbench import prbs, spice

UI = 62.5e-12
EDGE = 20e-12
DELAY = 300e-12


def nrz(levels, delay=DELAY, step=0.25e-12):
    """Waveform whose bit k holds levels[k] around k UI + delay, with linear edges of EDGE."""
    corners, values = [], []
    for k, level in enumerate(levels):
        center = k * UI + delay
        corners += [center - (UI - EDGE) / 2, center + (UI - EDGE) / 2]
        values += [level, level]
    time = np.arange(0, len(levels) * UI + delay + UI, step)
    return time, np.interp(time, corners, values)


def stream(count=127):
    bits = np.array(prbs.prbs7(count))
    centers = np.arange(count) * UI
    return bits, centers


def delays():
    return DELAY + np.arange(-UI, UI, 0.25e-12)


def test_open_eye_height_and_instant():
    bits, centers = stream()
    waveform = nrz(np.where(bits == 1, 0.1, -0.1))
    height, best = eye.eye_height(waveform, centers[5:-5], bits[5:-5], delays())
    assert height == pytest.approx(0.2, rel=0.01)
    assert abs(best - DELAY) < (UI - EDGE) / 2


def test_one_weak_bit_sets_the_height():
    bits, centers = stream()
    levels = np.where(bits == 1, 0.1, -0.1)
    weak_one = np.nonzero(bits[5:-5] == 1)[0][3] + 5
    levels[weak_one] = 0.04
    height, _ = eye.eye_height(nrz(levels), centers[5:-5], bits[5:-5], delays())
    assert height == pytest.approx(0.14, rel=0.01)


@pytest.mark.parametrize("first, second", [(0.1, 0.05), (0.05, 0.1)])
def test_smaller_half_decides_in_either_order(first, second):
    bits, centers = stream()
    half = len(bits) // 2
    amplitude = np.where(np.arange(len(bits)) < half, first, second)
    levels = np.where(bits == 1, amplitude, -amplitude)
    height, _ = eye.eye_height(nrz(levels), centers[5:-5], bits[5:-5], delays())
    assert height == pytest.approx(0.1, rel=0.01)


def test_inverted_eye_is_negative():
    bits, centers = stream()
    time, value = nrz(np.where(bits == 1, 0.1, -0.1))
    height, _ = eye.eye_height((time, -value), centers[5:-5], bits[5:-5], delays())
    assert height == pytest.approx(-0.2, rel=0.05)


def test_best_of_two_instants_in_either_order():
    bits, centers = stream()
    waveform = nrz(np.where(bits == 1, 0.1, -0.1))
    good, poor = DELAY, DELAY + UI / 2
    for candidates in ([good, poor], [poor, good]):
        height, best = eye.eye_height(waveform, centers[5:-5], bits[5:-5], candidates)
        assert best == good
        assert height == pytest.approx(0.2, rel=0.01)


def test_pulse_delay_finds_the_peak():
    time = np.arange(0, 2e-9, 0.5e-12)
    value = -0.2 + 0.35 * np.exp(-((time - 0.9e-9) / 20e-12) ** 2)
    assert eye.pulse_delay((time, value), 0.4e-9, 1.5e-9) == pytest.approx(0.5e-9, abs=1e-12)


def test_waveform_file_gives_difference_and_common_mode(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "eye.dat"
    np.savetxt(path, np.column_stack([time, 0.6 + 0 * time, time, 0.4 + 0 * time]))
    (read_time, difference), common_mode = eye.load_waveform(path)
    assert np.allclose(read_time, time)
    assert np.allclose(difference, 0.2)
    assert np.allclose(common_mode, 0.5)


def test_missing_waveform_file_raises(tmp_path):
    with pytest.raises(eye.EyeError):
        eye.load_waveform(tmp_path / "absent.dat")


@pytest.mark.parametrize("text", [
    "",
    "0 0.5 0 0.4\n",
    "0 0.5 0 0.4\n1e-12 0.5 1e-12\n",
    "0 0.5 0 0.4\n1e-12 oops 1e-12 0.4\n",
    "0 0.5\n1e-12 0.5\n",
    "0 0.5 0 0.4\n1e-12 0.5 2e-12 0.4\n",
    "0 0.5 0 0.4\n1e-12 nan 1e-12 0.4\n",
])
def test_garbled_waveform_file_raises(tmp_path, text):
    path = tmp_path / "eye.dat"
    path.write_text(text)
    with pytest.raises(eye.EyeError):
        eye.load_waveform(path)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, float("inf"), 0.0]),
])
def test_garbled_waveform_raises(time, value):
    with pytest.raises(eye.EyeError):
        eye.eye_height((time, value), [0.5], [1], [0.0])


def test_bad_bits_or_instants_raise():
    bits, centers = stream()
    waveform = nrz(np.where(bits == 1, 0.1, -0.1))
    inner, inner_bits = centers[5:-5], bits[5:-5]
    with pytest.raises(eye.EyeError):
        eye.eye_height(waveform, inner, np.full(inner_bits.size, 1), delays())
    with pytest.raises(eye.EyeError):
        eye.eye_height(waveform, inner, np.where(inner_bits == 1, 2, 0), delays())
    with pytest.raises(eye.EyeError):
        eye.eye_height(waveform, inner, inner_bits[:-1], delays())
    with pytest.raises(eye.EyeError):
        eye.eye_height(waveform, inner, inner_bits, [])
    with pytest.raises(eye.EyeError):
        eye.eye_height(waveform, centers, bits, [DELAY + 10 * UI])


def test_front_keeps_the_held_samplers_unless_given_a_capacitance():
    real, real_params = eye.front_parts()
    held, held_params = eye.front_parts(sampler_farads=2.5e-15)
    assert real == [eye.FRONT, eye.HELD_CLOCKS, eye.SAMPLERS] and real_params == {}
    assert held == [eye.FRONT, eye.SAMPLER_LOAD] and held_params == {"sampler_farads": "2.5e-15"}
    samplers = (spice.DECKS / eye.SAMPLERS).read_text()
    clocks = (spice.DECKS / eye.HELD_CLOCKS).read_text()
    load = (spice.DECKS / eye.SAMPLER_LOAD).read_text()
    assert samplers.count("cdr_sampler") == 8 and clocks.count("Vclock") == 8
    assert "cdr_sampler" not in load and "Vclock" not in load and "Xload" not in load
    assert "Csamplers_outp outp 0 {sampler_farads}" in load and "Csamplers_outn outn 0 {sampler_farads}" in load
    assert "Cw_outp outp" in load and "Cw_q0" not in load


def test_clocked_front_puts_each_clock_a_half_ui_after_the_last():
    parts, params = eye.front_parts(data_edge=1e-9)
    assert parts == [eye.FRONT, eye.CLOCKS, eye.SAMPLERS]
    delays = [float(params[f"clock_delay{n}"].rstrip("p")) * 1e-12 for n in range(8)]
    for n in range(8):
        assert delays[n] == pytest.approx((1e-9 + n * eye.UI / 2 - eye.CLOCK_EDGE / 2) % eye.RING_PERIOD, abs=1e-16)
    clocks = (spice.DECKS / eye.CLOCKS).read_text()
    assert all(f"Vclock{n} clock{n}_source 0 PULSE(0 {{vdd}} {{clock_delay{n}}} " in clocks for n in range(8))


@pytest.mark.parametrize("farads", [0.0, -1e-15, float("nan")])
def test_front_refuses_a_held_load_that_is_no_capacitance(farads):
    with pytest.raises(eye.EyeError):
        eye.front_parts(sampler_farads=farads)


def test_clocked_samplers_take_no_held_load():
    with pytest.raises(eye.EyeError):
        eye.front_parts(data_edge=1e-9, sampler_farads=2.5e-15)
