import numpy as np
import pytest

from conftest import toggling

import sigdet
import sigdet_mismatch as bench
from rxbench.waveform import MeasureError

VDD = 0.7
RAMP = bench.Ramp(start=10e-9, cut=150e-9, low=10e-3, high=150e-3)
STOP = RAMP.cut + 25e-9


@pytest.fixture
def time():
    return np.arange(0.0, STOP + 1e-12, 10e-12)


def logic(time, changes, initial=0.0):
    return toggling(time, changes, VDD, initial)


# findings

def test_clean_die(time):
    die = bench.findings(time, logic(time, [70e-9, RAMP.cut + 5e-9]), VDD, RAMP)
    assert not die.silent_assert and not die.missed_assert and not die.missed_release
    assert die.threshold == pytest.approx(70e-3, abs=1e-6)
    assert die.release == pytest.approx(5e-9, abs=1e-12)


def test_high_from_the_start_is_a_silent_assert_that_never_releases(time):
    die = bench.findings(time, logic(time, [], initial=VDD), VDD, RAMP)
    assert die.silent_assert and die.missed_release
    assert die.threshold is None and not die.missed_assert and die.release is None


def test_a_pulse_in_the_lead_leaves_no_threshold(time):
    die = bench.findings(time, logic(time, [1e-9, 2e-9, 60e-9, RAMP.cut + 4e-9]), VDD, RAMP)
    assert die.silent_assert
    assert die.threshold is None
    assert not die.missed_assert and not die.missed_release


def test_never_rising_is_a_missed_assert(time):
    die = bench.findings(time, logic(time, []), VDD, RAMP)
    assert die.missed_assert
    assert die.threshold is None and not die.silent_assert and not die.missed_release and die.release is None


def test_falling_before_the_cut_is_a_missed_assert(time):
    die = bench.findings(time, logic(time, [80e-9, 120e-9]), VDD, RAMP)
    assert die.missed_assert and die.threshold is None


def test_threshold_is_the_last_rise(time):
    die = bench.findings(time, logic(time, [50e-9, 51e-9, 60e-9, RAMP.cut + 3e-9]), VDD, RAMP)
    assert die.threshold == pytest.approx(60e-3, abs=1e-6)


def test_release_after_the_window_is_missed(time):
    die = bench.findings(time, logic(time, [70e-9, RAMP.cut + 21e-9]), VDD, RAMP)
    assert die.missed_release and die.release is None
    assert die.threshold == pytest.approx(70e-3, abs=1e-6)


def test_rising_again_after_the_window_is_a_missed_release(time):
    die = bench.findings(time, logic(time, [70e-9, RAMP.cut + 5e-9, RAMP.cut + 22e-9]), VDD, RAMP)
    assert die.missed_release


def test_chatter_inside_the_window_counts_to_the_last_fall(time):
    changes = [70e-9, RAMP.cut + 5e-9, RAMP.cut + 8e-9, RAMP.cut + 12e-9]
    die = bench.findings(time, logic(time, changes), VDD, RAMP)
    assert not die.missed_release
    assert die.release == pytest.approx(12e-9, abs=1e-12)


def test_a_run_short_of_the_window_raises(time):
    short = time[time < RAMP.cut + 10e-9]
    with pytest.raises(MeasureError):
        bench.findings(short, logic(short, [70e-9]), VDD, RAMP)


# statistics

def die(threshold=None, silent=False, missed_assert=False, missed_release=False):
    return bench.Die(silent, threshold, missed_assert, missed_release, None)


def test_summary_counts_and_statistics():
    dies = [die(50e-3), die(60e-3), die(70e-3), die(silent=True, missed_release=True), die(missed_assert=True)]
    figures = bench.summary(dies)
    assert figures["seeds"] == 5
    assert figures["sigma_one_fin_mv"] == pytest.approx(15)
    assert (figures["silent_asserts"], figures["missed_asserts"], figures["missed_releases"]) == (1, 1, 1)
    assert figures["threshold_mean_mv"] == pytest.approx(60)
    assert figures["threshold_sigma_mv"] == pytest.approx(10)
    assert figures["threshold_low3_mv"] == pytest.approx(30)
    assert figures["threshold_high3_mv"] == pytest.approx(90)


def test_summary_needs_two_thresholds():
    with pytest.raises(MeasureError):
        bench.summary([die(60e-3), die(silent=True), die(missed_assert=True)])


# stimulus

def differential(points_p, points_n, instants):
    p = np.interp(instants, *zip(*points_p))
    n = np.interp(instants, *zip(*points_n))
    return p - n


def test_clock_is_a_ramped_1100_then_silent():
    half_periods = 8
    half = sigdet.CLOCK_HALF_PERIOD
    ramp = bench.Ramp(start=1e-9, cut=1e-9 + half_periods * half, low=20e-3, high=100e-3)
    stop = ramp.cut + 2e-9
    legs = [bench.clock_points(ramp, 0.5, sign, stop, half_periods) for sign in (1, -1)]
    middles = ramp.start + (np.arange(half_periods) + 0.5) * half
    expected = [(1 if k % 2 == 0 else -1) * ramp.amplitude(t) for k, t in enumerate(middles)]
    assert differential(*legs, middles) == pytest.approx(expected, abs=1e-6)
    assert differential(*legs, [0.5e-9, ramp.cut + 1e-9, stop]) == pytest.approx([0, 0, 0], abs=1e-9)
    assert legs[0][-1] == (stop, 0.5)
    common = (np.interp(middles, *zip(*legs[0])) + np.interp(middles, *zip(*legs[1]))) / 2
    assert common == pytest.approx(0.5)


def test_ramp_runs_from_low_to_high():
    ramp = bench.stimulus_ramp()
    assert ramp.amplitude(ramp.start) == pytest.approx(bench.RAMP_LOW)
    assert ramp.amplitude(ramp.cut) == pytest.approx(bench.RAMP_HIGH)
    rate = (ramp.high - ramp.low) / (ramp.cut - ramp.start)
    assert rate == pytest.approx(bench.RAMP_RATE, rel=1e-3)


def test_sine_ramp_ends_on_a_zero_crossing():
    ramp = bench.stimulus_ramp("1010")
    periods = (ramp.cut - ramp.start) * bench.SINE_FREQUENCY
    assert periods == pytest.approx(round(periods), abs=1e-6)
    assert ramp.amplitude(ramp.start) == pytest.approx(bench.SINE_LOW)
    assert ramp.amplitude(ramp.cut) == pytest.approx(bench.SINE_HIGH)
    assert bench.SINE_FREQUENCY == pytest.approx(8e9)


def test_sine_legs_are_opposite_and_silent_outside_the_ramp():
    ramp = bench.Ramp(start=1e-9, cut=2e-9, low=20e-3, high=100e-3)
    legs = bench.sine_lines(ramp, 0.5)
    assert len(legs) == 3 and legs[1].startswith("Bclockp clockp 0 V = 0.5 + (time > 1.000000e-09 ?")
    assert "0.5 * (" in legs[1] and "-0.5 * (" in legs[2]
    assert legs[1].count(": 0") == 2
