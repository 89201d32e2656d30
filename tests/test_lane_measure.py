import numpy as np
import pytest

from rxbench import lane_measure as lm


def square(frequency, stop, step=1e-12, high=0.7, delay=0.0):
    time = np.arange(0, stop, step)
    value = np.where(np.sin(2 * np.pi * frequency * (time - delay)) > 0, high, 0.0)
    return time, value


def test_crossings_give_the_period():
    time, value = square(1e9, 10e-9, delay=0.1e-9)
    rising = lm.crossings(time, value, 0.35)
    falling = lm.crossings(time, value, 0.35, rising=False)
    assert np.allclose(np.diff(rising), 1e-9, atol=2e-12)
    assert rising[0] == pytest.approx(0.1e-9, abs=2e-12)
    assert falling[0] == pytest.approx(0.6e-9, abs=2e-12)


def test_words_are_taken_at_rising_edges_in_bit_order():
    time = np.arange(0, 4e-9, 1e-12)
    clock = np.where((time % 1e-9) >= 0.5e-9, 0.7, 0.0)
    outputs = np.zeros((time.size, 4))
    outputs[:, 0] = 0.7
    outputs[:, 2] = np.where(time > 2e-9, 0.7, 0.0)
    bits, edges = lm.recovered_words(time, outputs, clock, 0.35)
    assert edges[0] == pytest.approx(0.5e-9, abs=2e-12)
    assert bits[0].tolist() == [1, 0, 0, 0]
    assert bits[-1].tolist() == [1, 0, 1, 0]


def test_margin_is_the_smallest_magnitude_in_either_order():
    time = np.linspace(0, 4e-9, 4001)
    difference = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0.2, -0.05, 0.1, -0.3, 0.2])
    assert lm.smallest_margin(time, difference, [1e-9, 2e-9]) == pytest.approx(0.05)
    assert lm.smallest_margin(time, difference, [2e-9, 1e-9]) == pytest.approx(0.05)
    assert lm.smallest_margin(time, -difference, [3e-9, 2e-9]) == pytest.approx(0.1)


def test_energy_of_a_constant_power():
    time = np.linspace(0, 10e-9, 1001)
    power = np.full(time.size, 7.5e-3)
    energy = lm.energy_per_bit(time, power, 2e-9, 6e-9, 64)
    assert energy == pytest.approx(7.5e-3 * 4e-9 / 64)


def test_energy_window_counts_only_itself():
    time = np.linspace(0, 10e-9, 1001)
    power = np.where(time < 5e-9, 1e-3, 3e-3)
    assert lm.energy_per_bit(time, power, 5e-9, 7e-9, 1) == pytest.approx(6e-12, rel=1e-2)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(lm.MeasureError):
        lm.crossings(time, value, 0.5)


def test_missing_clock_and_empty_windows_fail():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(lm.MeasureError):
        lm.recovered_words(time, np.zeros((11, 2)), np.zeros(11), 0.35)
    with pytest.raises(lm.MeasureError):
        lm.smallest_margin(time, np.zeros(11), [])
    with pytest.raises(lm.MeasureError):
        lm.energy_per_bit(time, np.ones(11), 0.5e-9, 0.4e-9, 8)
    with pytest.raises(lm.MeasureError):
        lm.sample_at(time, np.zeros(11), [2e-9])
