import numpy as np
import pytest

import clock_phases
from rxbench import phases_measure as pm

VDD = 0.7
PERIOD = 250e-12
STEP = 0.25e-12


def square(duration, delay, period=PERIOD, edge=10e-12):
    """Clock with linear 10 ps edges, crossing VDD/2 at delay + 5 ps and a period later."""
    time = np.arange(0, duration, STEP)
    phase = ((time - delay) / period) % 1.0
    width = edge / period
    return time, VDD * np.clip(np.minimum(phase / width, (0.5 + width - phase) / width), 0.0, 1.0)


def phases(offsets=(0.0,) * 8, duration=2e-9, period=PERIOD):
    """Eight phases k * period / 8 apart, each moved by its offset."""
    waves = []
    for k, offset in enumerate(offsets):
        time, wave = square(duration, 20e-12 + k * period / 8 + offset, period)
        waves.append(wave)
    return time, waves


def edges(time, waves):
    return pm.rising_edges(time, waves, VDD / 2)


# spacing

def test_even_phases_have_no_error():
    time, waves = phases()
    errors, period = pm.spacing_errors(edges(time, waves), 0.3e-9, 4)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert np.abs(errors).max() < 1e-15


def test_late_phase_known_answer():
    offsets = [0.0, 0.0, 0.0, 2e-12, 0.0, 0.0, 0.0, 0.0]
    time, waves = phases(offsets)
    errors, period = pm.spacing_errors(edges(time, waves), 0.3e-9, 4)
    assert errors == pytest.approx([0, 0, 2e-12, -2e-12, 0, 0, 0, 0], abs=1e-15)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert pm.worst(errors) == pytest.approx(2e-12, abs=1e-15)


def test_last_pair_closes_on_phase_zero():
    offsets = [0.0] * 7 + [-3e-12]
    time, waves = phases(offsets)
    errors, _period = pm.spacing_errors(edges(time, waves), 0.3e-9, 3)
    assert errors[6] == pytest.approx(-3e-12, abs=1e-15)
    assert errors[7] == pytest.approx(3e-12, abs=1e-15)


def test_period_of_a_faster_ring():
    time, waves = phases(period=200e-12)
    errors, period = pm.spacing_errors(edges(time, waves), 0.3e-9, 4)
    assert period == pytest.approx(200e-12, rel=1e-9)
    assert np.abs(errors).max() < 1e-15


def test_swapped_phases_are_caught():
    time, waves = phases()
    waves[2], waves[3] = waves[3], waves[2]
    with pytest.raises(pm.MeasureError, match="out of order"):
        pm.spacing_errors(edges(time, waves), 0.3e-9, 4)


def test_phase_late_by_a_quarter_period_is_caught():
    offsets = [0.0, 0.0, 0.0, 0.0, 40e-12, 0.0, 0.0, 0.0]
    time, waves = phases(offsets)
    with pytest.raises(pm.MeasureError):
        pm.spacing_errors(edges(time, waves), 0.3e-9, 4)


def test_missing_edge_fails():
    time, waves = phases()
    gap = (time > 0.8e-9) & (time < 1.05e-9)
    waves[5] = np.where(gap, 0.0, waves[5])
    with pytest.raises(pm.MeasureError):
        pm.spacing_errors(edges(time, waves), 0.3e-9, 4)


def test_stopped_phase_fails():
    time, waves = phases()
    waves[6] = np.where(time > 1.0e-9, 0.0, waves[6])
    with pytest.raises(pm.MeasureError, match="phase 6"):
        pm.spacing_errors(edges(time, waves), 0.3e-9, 4)


def test_too_few_cycles_fail():
    time, waves = phases(duration=1.0e-9)
    with pytest.raises(pm.MeasureError, match="phase 0"):
        pm.spacing_errors(edges(time, waves), 0.3e-9, 4)


def test_period_that_moves_fails():
    time, slow = phases(period=260e-12)
    _time, fast = phases(period=240e-12)
    waves = [np.where(time < 0.9e-9, s, f) for s, f in zip(slow, fast)]
    with pytest.raises(pm.MeasureError):
        pm.spacing_errors(edges(time, waves), 0.3e-9, 4)


def test_garbled_wave_fails():
    time, waves = phases()
    waves[1] = waves[1].copy()
    waves[1][100] = np.nan
    with pytest.raises(pm.MeasureError):
        edges(time, waves)


def test_seven_phases_fail():
    time, waves = phases()
    with pytest.raises(pm.MeasureError):
        pm.rising_edges(time, waves[:7], VDD / 2)


# frequency

def test_frequency_known_answer():
    time, waves = phases(period=200e-12)
    assert pm.frequency(edges(time, waves), 0.2e-9, 1.2e-9) == pytest.approx(5e9, rel=1e-9)


def test_frequency_from_the_phases_with_two_edges():
    time, waves = phases()
    assert pm.frequency(edges(time, waves), 0.3e-9, 0.56e-9) == pytest.approx(4e9, rel=1e-9)


def test_frequency_window_without_two_edges_fails():
    time, waves = phases()
    with pytest.raises(pm.MeasureError):
        pm.frequency(edges(time, waves), 0.3e-9, 0.54e-9)


def test_phases_that_disagree_on_frequency_fail():
    time, waves = phases()
    _time, fast = phases(period=240e-12)
    waves[3] = fast[3]
    with pytest.raises(pm.MeasureError, match="disagree"):
        pm.frequency(edges(time, waves), 0.3e-9, 1.3e-9)


# worst and statistics

@pytest.mark.parametrize("errors", [[1e-12, -3e-12, 0.5e-12], [-3e-12, 1e-12, 0.5e-12], [0.5e-12, 1e-12, -3e-12]])
def test_worst_takes_the_largest_magnitude_in_any_order(errors):
    assert pm.worst(errors) == pytest.approx(3e-12)


@pytest.mark.parametrize("errors", [[3e-12, -1e-12], [-1e-12, 3e-12]])
def test_worst_of_a_positive_error(errors):
    assert pm.worst(errors) == pytest.approx(3e-12)


def test_worst_of_nothing_fails():
    with pytest.raises(pm.MeasureError):
        pm.worst([])
    with pytest.raises(pm.MeasureError):
        pm.worst([1e-12, np.nan])


def test_statistics_known_answer():
    mean, sigma, spread = pm.statistics([1.0, 2.0, 3.0])
    assert (mean, sigma, spread) == pytest.approx((2.0, 1.0, 5.0))


def test_statistics_use_the_magnitude_of_the_mean():
    mean, sigma, spread = pm.statistics([-1.0, -2.0, -3.0])
    assert (mean, spread) == pytest.approx((-2.0, 5.0))


def test_statistics_need_two_finite_values():
    with pytest.raises(pm.MeasureError):
        pm.statistics([1.0])
    with pytest.raises(pm.MeasureError):
        pm.statistics([1.0, np.inf])


# bench deck and search

def cells_text():
    root = clock_phases.spice.ROOT / "cells"
    names = ("cdr_bias", "cdr_ring", "cdr_clkbuf", "cdr_sampler")
    return "".join((root / f"{name}.sp").read_text() for name in names)


def test_run_lines_draw_ring_buffers_and_sampler_clock_devices(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells_text())
    text = clock_phases.run_lines(netlist, 0.38, seed=1)
    devices = {}
    for line in text.splitlines():
        if line.startswith(".subckt"):
            block = line.split()[1]
        elif "delvtrand" in line:
            devices.setdefault(block, []).append(line.split()[0])
    ring_devices = sum(1 for line in clock_phases.subcircuit(netlist.read_text(), "cdr_ring").splitlines()
                       if line.startswith("N"))
    assert len(devices["phases_ring"]) == ring_devices
    assert sum(1 for name in devices if name.startswith(("phases_clock", "phases_tap"))) == 16
    assert sorted(devices["phases_sampler0"]) == ["Nprelatn", "Nprelatp", "Nprexn", "Nprexp", "Ntail"]
    assert f".include {clock_phases.SAMPLERS}" in text
    assert "Vctrl vctrl 0 0.380000" in text


def test_nominal_lines_copy_the_cells_without_draws(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells_text())
    text = clock_phases.run_lines(netlist, 0.38, samplers=False)
    assert "delvtrand" not in text and "clock_phases_samplers" not in text
    names = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert names == (["phases_ring"] + [f"phases_clock{k}" for k in range(8)] + [f"phases_tap{k}" for k in range(8)]
                     + [f"phases_sampler{k}" for k in range(8)])


def test_deck_takes_the_copies_by_name():
    deck = (clock_phases.spice.DECKS / "clock_phases.sp").read_text()
    samplers = clock_phases.SAMPLERS.read_text()
    for k in range(8):
        assert f"Xclock{k} ph{k} clk{k} vdd 0 phases_clock{k}" in deck
        assert f"Xsampler{k} inp inn clk{k} out{k} outb{k} vdd 0 phases_sampler{k}" in samplers
        assert f"Cw_clk{k} clk{k} 0 {{0.15f*wire_scale}}" in deck
    assert "Vdd vdd 0 {vdd}" in deck


def test_vctrl_for_known_answer():
    assert clock_phases.vctrl_for(((0.2, 3.5e9), (0.4, 4.5e9)), 4.0e9) == pytest.approx(0.3)
    with pytest.raises(pm.MeasureError):
        clock_phases.vctrl_for(((0.2, 4.5e9), (0.4, 3.5e9)), 4.0e9)


@pytest.mark.parametrize("base, expected", [(3.0e9, 3), (2.2e9, 6), (3.9e9, 0)])
def test_search_ends_on_the_band_nearest_mid_range(monkeypatch, base, expected):
    vdd = 0.7

    def fake(folder, header, netlist, band, vdd):
        return tuple((v, base * 1.1 ** band * (0.8 + 0.4 * v / vdd)) for v in (0.35 * vdd, 0.65 * vdd))

    monkeypatch.setattr(clock_phases, "probe", fake)
    lines, band, vctrl = clock_phases.choose(None, None, None, vdd)
    assert band in lines
    every = {b: clock_phases.vctrl_for(fake(None, None, None, b, vdd), 4.0e9) for b in range(8)}
    assert band == min(every, key=lambda b: abs(every[b] - vdd / 2)) == expected
    assert vctrl == pytest.approx(every[band])


def test_search_fails_when_no_band_reaches_the_target(monkeypatch):
    def fake(folder, header, netlist, band, vdd):
        return tuple((v, 6e9 * 1.1 ** band * (0.8 + 0.4 * v / vdd)) for v in (0.35 * vdd, 0.65 * vdd))

    monkeypatch.setattr(clock_phases, "probe", fake)
    with pytest.raises(pm.MeasureError, match="no band"):
        clock_phases.choose(None, None, None, 0.7)


def test_band_line_scales_by_the_probed_step():
    lines = {2: ((0.2, 3.0e9), (0.4, 3.3e9)), 4: ((0.2, 3.63e9), (0.4, 3.993e9))}
    (_v0, f0), (_v1, f1) = clock_phases.band_line(lines, 6)
    assert (f0, f1) == pytest.approx((3.63e9 * 1.21, 3.993e9 * 1.21), rel=1e-9)
    (_v0, f0), _high = clock_phases.band_line(lines, 1)
    assert f0 == pytest.approx(3.0e9 / 1.1, rel=1e-9)
    assert clock_phases.band_line(lines, 2) == lines[2]
    with pytest.raises(pm.MeasureError):
        clock_phases.band_line({2: lines[2]}, 3)


@pytest.mark.parametrize("ratio, expected", [(1.0, 3), (1.1 ** 2, 1), (1.1 ** -3, 6)])
def test_a_slow_or_fast_seed_moves_band(ratio, expected):
    vdd = 0.7
    lines = {b: tuple((v, 3.0e9 * 1.1 ** b * (0.8 + 0.4 * v / vdd)) for v in (0.245, 0.455)) for b in (3, 4)}
    band, vctrl = clock_phases.settings_for(lines, 4.0e9 / ratio, vdd)
    assert band == expected
    assert 0.2 * vdd <= vctrl <= 0.8 * vdd


def test_retune_moves_vctrl_until_the_seed_runs_at_the_reference(monkeypatch):
    lines = {3: ((0.25, 3.6e9), (0.48, 4.4e9))}
    runs = []

    def seed_frequency(folder, header, netlist, band, vctrl, vdd, seed=None, name=None):
        runs.append(name)
        return 0.9 * (3.6e9 + (vctrl - 0.25) * 0.8e9 / 0.23) + 0.01e9 * (vctrl - 0.3) ** 2 / 0.01

    monkeypatch.setattr(clock_phases, "frequency_at", seed_frequency)
    vctrl, hertz = clock_phases.retune(None, None, None, lines, 3, 0.3, 3.9e9, 0.7, 4)
    assert seed_frequency(None, None, None, 3, vctrl, 0.7) == hertz
    assert hertz == pytest.approx(3.9e9, rel=clock_phases.TOLERANCE)
    assert runs[0] == "seed4_retune0" and len(runs) <= clock_phases.REFINEMENTS + 2


def test_retune_that_does_not_converge_raises(monkeypatch):
    lines = {3: ((0.25, 3.6e9), (0.48, 4.4e9))}
    monkeypatch.setattr(clock_phases, "frequency_at", lambda *args, **kwargs: 3.0e9)
    with pytest.raises(pm.MeasureError):
        clock_phases.retune(None, None, None, lines, 3, 0.3, 3.9e9, 0.7, 4)
