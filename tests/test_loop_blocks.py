import math

import numpy as np
import pytest

import loop_blocks as lb


# phase detector reference

def test_reference_single_transition_after_d0():
    # d0 = 1 then d1 = 0 with e0 = 0: the edge came after e0, so slice 0 is late (up);
    # the wrap-around slice sees d3 = 0, e3 = 0, d0 = 1 and is early (dn)
    up, dn = lb.pd_reference([1, 0, 0, 0], [0, 0, 0, 0], 1)
    assert up == [1, 0, 0, 0]
    assert dn == [0, 0, 0, 1]


def test_reference_edge_sample_with_next_bit():
    up, dn = lb.pd_reference([0, 1, 1, 1], [1, 1, 1, 1], 1)
    assert up == [1, 0, 0, 0]
    assert dn == [0, 0, 0, 1]


def test_reference_silent_without_transition_or_enable():
    assert lb.pd_reference([1, 1, 1, 1], [0, 1, 0, 1], 1) == ([0] * 4, [0] * 4)
    assert lb.pd_reference([1, 0, 1, 0], [0, 1, 1, 0], 0) == ([0] * 4, [0] * 4)


def test_reference_one_decision_per_transition():
    for index in range(512):
        d, e, pd_en = lb.vector_bits(index)
        up, dn = lb.pd_reference(d, e, pd_en)
        for k in range(4):
            transition = d[k] ^ d[(k + 1) % 4]
            assert not (up[k] and dn[k])
            assert (up[k] | dn[k]) == (transition & pd_en)


@pytest.mark.parametrize("d, e, pd_en", [([1, 0, 0], [0, 0, 0, 0], 1),
                                          ([1, 0, 0, 0], [0, 2, 0, 0], 1),
                                          ([1, 0, 0, 0], [0, 0, 0, 0], None)])
def test_reference_rejects_garbled_inputs(d, e, pd_en):
    with pytest.raises(lb.MeasureError):
        lb.pd_reference(d, e, pd_en)


def test_vector_bits_order():
    assert lb.vector_bits(0b1_0101_0011) == ([1, 1, 0, 0], [1, 0, 1, 0], 1)
    with pytest.raises(lb.MeasureError):
        lb.vector_bits(512)


def test_covering_set_reaches_every_slice_case():
    cases = set()
    for index in lb.covering_vectors():
        cases |= lb.slice_cases(index)
    assert cases == {(k, case) for k in range(4) for case in range(16)}


# truth-table check

def ideal_samples(indices, vdd):
    rows = []
    for index in indices:
        up, dn = lb.pd_reference(*lb.vector_bits(index))
        rows.append([bit * vdd for bit in up + dn])
    return np.array(rows)


def test_truth_failures_none_for_reference():
    indices = list(range(512))
    assert lb.truth_failures(indices, ideal_samples(indices, 0.7), 0.7) == []


def test_truth_failures_catch_swapped_up_and_down():
    indices = list(range(512))
    samples = ideal_samples(indices, 0.7)
    swapped = np.concatenate((samples[:, 4:], samples[:, :4]), axis=1)
    expected = [i for i in indices if lb.pd_reference(*lb.vector_bits(i))[0] != lb.pd_reference(*lb.vector_bits(i))[1]]
    assert lb.truth_failures(indices, swapped, 0.7) == expected
    assert len(expected) > 100


def test_truth_failures_catch_a_middle_level():
    samples = ideal_samples([256 + 1], 0.7)
    samples[0, 0] = 0.35
    assert lb.truth_failures([257], samples, 0.7) == [257]


def test_truth_failures_reject_garbled_samples():
    with pytest.raises(lb.MeasureError):
        lb.truth_failures([0, 1], np.zeros((2, 7)), 0.7)
    with pytest.raises(lb.MeasureError):
        lb.truth_failures([0], np.full((1, 8), np.nan), 0.7)
    with pytest.raises(lb.MeasureError):
        lb.truth_failures([], np.zeros((0, 8)), 0.7)


# waveform measures

def ramp(t0, t1, low, high, time_axis):
    return np.interp(time_axis, [t0, t1], [low, high])


def test_crossings_of_a_ramp_and_a_pulse():
    time_axis = np.linspace(0, 100e-12, 1001)
    assert lb.crossings(time_axis, ramp(20e-12, 40e-12, 0, 0.7, time_axis), 0.35) == pytest.approx([30e-12])
    pulse = ramp(20e-12, 30e-12, 0, 0.7, time_axis) - ramp(60e-12, 70e-12, 0, 0.7, time_axis)
    assert lb.crossings(time_axis, pulse, 0.35) == pytest.approx([25e-12, 65e-12])
    assert lb.pulse_width(time_axis, pulse, 0.35) == pytest.approx(40e-12)


def test_crossings_reject_a_time_axis_that_goes_back():
    with pytest.raises(lb.MeasureError):
        lb.crossings([0, 2e-12, 1e-12], [0, 1, 0], 0.5)
    with pytest.raises(lb.MeasureError):
        lb.pulse_width(np.linspace(0, 1e-9, 11), np.zeros(11), 0.35)


def test_settle_delay_takes_the_last_output_in_either_order():
    time_axis = np.linspace(0, 400e-12, 4001)
    step_in = ramp(10e-12, 12e-12, 0, 0.7, time_axis)
    early = ramp(30e-12, 32e-12, 0, 0.7, time_axis)
    late = ramp(50e-12, 52e-12, 0, 0.7, time_axis)
    starts = [0, 200e-12, 400e-12]
    for outputs in ([early, late], [late, early]):
        delays = lb.settle_delays(time_axis, [step_in], outputs, starts, 0.35)
        assert delays == pytest.approx([40e-12])


def test_pulse_charge_of_one_unit_pulse():
    time_axis = np.linspace(0, 1e-9, 10001)
    leak = 1e-9
    current = leak + np.where((time_axis >= 300e-12) & (time_axis < 362e-12), 4e-6, 0)
    charge = lb.pulse_charge(time_axis, current, 200e-12, 900e-12, leak)
    assert charge == pytest.approx(4e-6 * 62e-12, rel=2e-3)
    assert lb.pulse_charge(time_axis, -current, 200e-12, 900e-12, -leak) == pytest.approx(-charge)
    with pytest.raises(lb.MeasureError):
        lb.pulse_charge(time_axis, current, 200e-12, 2e-9, 0)


def test_settle_time_of_an_exponential():
    tau = 20e-9
    time_axis = np.linspace(0, 300e-9, 30001)
    values = 0.35 - 0.25 * np.exp(-time_axis / tau)
    assert lb.settle_time(time_axis, values, 0.35, 5e-3, 0) == pytest.approx(tau * math.log(50), rel=1e-3)
    with pytest.raises(lb.MeasureError):
        lb.settle_time(time_axis[:1000], values[:1000], 0.35, 5e-3, 0)


def filter_step(resistance, capacitance, ripple, current, time_axis, step_time):
    # exact response of the R-C branch with the ripple cap, from rest
    t = np.clip(time_axis - step_time, 0, None)
    total = capacitance + ripple
    tau = resistance * capacitance * ripple / total
    ramp_part = current * t / total
    jump = current * resistance * (capacitance / total) ** 2
    return 0.35 + ramp_part + jump * (1 - np.exp(-t / tau))


@pytest.mark.parametrize("resistance", [1e3, 2e3])
def test_step_response_gives_jump_and_capacitance(resistance):
    time_axis = np.linspace(0, 7e-9, 7001)
    values = filter_step(resistance, 3.2e-12, 0.16e-12, 4e-6, time_axis, 1e-9)
    jump, capacitance = lb.step_response(time_axis, values, 1e-9, 4e-6, 0.1e-9, 2e-9, 3e-9)
    assert jump == pytest.approx(4e-6 * resistance * (20 / 21) ** 2, rel=1e-3)
    assert capacitance == pytest.approx(3.36e-12, rel=1e-3)


def test_step_response_rejects_a_short_record():
    time_axis = np.linspace(0, 3e-9, 301)
    with pytest.raises(lb.MeasureError):
        lb.step_response(time_axis, np.zeros(301), 1e-9, 4e-6, 0.1e-9, 2e-9, 3e-9)


# log rows

def test_rows_read_and_reject_garbage():
    rows = lb.parse_rows("row idle 0 1.5e-9 -3.1e-5\nrow up0 2 4.1e-6 -3.2e-5\n", 2)
    assert rows[("up0", 2)] == [4.1e-6, -3.2e-5]
    with pytest.raises(lb.MeasureError):
        lb.parse_rows("row idle 0 1.5e-9\n", 2)
    with pytest.raises(lb.MeasureError):
        lb.parse_rows("row dc 0 2.69618E+18 -6.47444E+19\n", 2)


def test_park_runs_again_with_gear_only_after_a_step_failure(tmp_path, monkeypatch):
    import loop_blocks
    methods = []

    def run_deck(deck, folder, name, header, netlist, params=None, variables=None, **options):
        methods.append(variables["method"])
        if len(methods) == 1:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-09")
            raise loop_blocks.spice.SimError("stopped")
        return "tran_end = 2.5e-07"

    monkeypatch.setattr(loop_blocks.spice, "run_deck", run_deck)
    paths = {"header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    assert loop_blocks.park(paths, tmp_path, 0.1, 250e-9, "park") == "tran_end = 2.5e-07"
    assert methods == ["trap", "gear"]


def test_park_keeps_any_other_failure(tmp_path, monkeypatch):
    import loop_blocks

    def run_deck(deck, folder, name, header, netlist, **options):
        (tmp_path / f"{name}.log").write_text("Error: unknown model")
        raise loop_blocks.spice.SimError("stopped")

    monkeypatch.setattr(loop_blocks.spice, "run_deck", run_deck)
    paths = {"header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice"}
    with pytest.raises(loop_blocks.spice.SimError):
        loop_blocks.park(paths, tmp_path, 0.1, 250e-9, "park")


# V/I sweep

def test_sweep_steps_from_even_points():
    assert lb.sweep_steps([0.1, 0.2, 0.3, 0.4]) == pytest.approx((0.1, 0.4, 0.1))


@pytest.mark.parametrize("points", [[0.1], [0.1, 0.2, 0.4], [0.3, 0.2, 0.1]])
def test_sweep_steps_refuse_uneven_or_falling_points(points):
    with pytest.raises(lb.MeasureError):
        lb.sweep_steps(points)


def test_sweep_levels_match_the_points():
    lb.sweep_levels("level 0 0.1\nrow idle 0 1e-6 2e-6\nlevel 1 0.2\n", [0.1, 0.2])


@pytest.mark.parametrize("text, match", [
    ("level 0 0.1\n", "ran 1 points"),
    ("level 0 0.1\nlevel 1 0.25\n", "sweep point 1"),
    ("level 0 0.1\nlevel 1\n", "garbled level"),
])
def test_sweep_levels_refuse_a_short_or_shifted_sweep(text, match):
    with pytest.raises(lb.MeasureError, match=match):
        lb.sweep_levels(text, [0.1, 0.2])
