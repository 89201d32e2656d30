import numpy as np
import pytest

from conftest import toggling

import sigdet
from rxbench import sigdet_measure as measure
from rxbench.waveform import MeasureError

VDD = 0.7
STEP = 1e-12


def square(time, start, stop, amplitude, half_period=125e-12, edge=30e-12, after=0.0):
    """Silent, then a clock of peak amplitude from start to stop with linear edges, then `after`."""
    corners, values = [0.0, start - edge / 2], [0.0, 0.0]
    level, t = amplitude, start
    for _ in range(round((stop - start) / half_period)):
        corners += [t + edge / 2, t + half_period - edge / 2]
        values += [level, level]
        level = -level
        t += half_period
    corners += [t + edge / 2, time[-1]]
    values += [after, after]
    return np.interp(time, corners, values)


def logic(time, changes, initial=0.0):
    return toggling(time, changes, VDD, initial)


@pytest.fixture
def time():
    return np.arange(0, 40e-9, STEP)


# data edges at the CTLE input

def test_first_and_last_edges_of_a_burst_to_common_mode(time):
    pads = square(time, 2e-9, 10e-9, 0.2)
    # A 30 ps edge from 0 to 0.2 passes 0.1 half way, at its centre.
    assert measure.first_edge(time, pads, 0.1) == pytest.approx(2e-9, abs=0.5e-12)
    assert measure.last_edge(time, pads, 0.1) == pytest.approx(10e-9, abs=0.5e-12)


def test_last_edge_before_a_held_level(time):
    pads = square(time, 2e-9, 10e-9, 0.2, after=0.2)
    # the clock's last level is -0.2, so the final edge runs to the held +0.2 and passes +0.1 at 7.5 ps
    assert measure.last_edge(time, pads, 0.1) == pytest.approx(10e-9 + 7.5e-12, abs=0.5e-12)


def test_edges_of_a_negative_first_bit(time):
    pads = square(time, 2e-9, 10e-9, -0.2)
    assert measure.first_edge(time, pads, 0.1) == pytest.approx(2e-9, abs=0.5e-12)


def test_no_edge_fails(time):
    with pytest.raises(MeasureError):
        measure.first_edge(time, 0.05 * np.sin(time * 1e10), 0.1)
    with pytest.raises(MeasureError):
        measure.last_edge(time, np.zeros_like(time), 0.1)


# assert and release

def test_assert_delay_known_answer(time):
    sd = logic(time, [3.5e-9, 25e-9])
    assert measure.assert_delay(time, sd, VDD, 2e-9, 10e-9) == pytest.approx(1.5e-9, abs=0.5e-12)


def test_assert_delay_is_the_last_rise_when_sd_drops_out(time):
    sd = logic(time, [2.5e-9, 4e-9, 6e-9, 25e-9])
    assert measure.assert_delay(time, sd, VDD, 2e-9, 10e-9) == pytest.approx(4e-9, abs=0.5e-12)


def test_assert_fails_when_sd_is_high_during_the_silent_lead(time):
    sd = logic(time, [1e-9, 1.5e-9, 3e-9, 25e-9])
    with pytest.raises(MeasureError, match="before the first data edge"):
        measure.assert_delay(time, sd, VDD, 2e-9, 10e-9)


def test_assert_fails_on_an_inverted_sd(time):
    sd = logic(time, [3.5e-9, 25e-9], initial=VDD)
    with pytest.raises(MeasureError):
        measure.assert_delay(time, sd, VDD, 2e-9, 10e-9)


def test_assert_fails_without_a_rise(time):
    with pytest.raises(MeasureError):
        measure.assert_delay(time, np.zeros_like(time), VDD, 2e-9, 10e-9)


def test_release_delay_known_answer(time):
    sd = logic(time, [3e-9, 18e-9])
    assert measure.release_delay(time, sd, VDD, 10e-9) == pytest.approx(8e-9, abs=0.5e-12)


def test_release_delay_is_the_last_fall_when_sd_chatters(time):
    sd = logic(time, [3e-9, 12e-9, 14e-9, 21e-9])
    assert measure.release_delay(time, sd, VDD, 10e-9) == pytest.approx(11e-9, abs=0.5e-12)


def test_release_fails_without_a_fall(time):
    sd = logic(time, [3e-9])
    with pytest.raises(MeasureError, match="still high"):
        measure.release_delay(time, sd, VDD, 10e-9)


def test_release_fails_when_sd_fell_before_the_data_stopped(time):
    sd = logic(time, [3e-9, 9e-9])
    with pytest.raises(MeasureError, match="low at the last data edge"):
        measure.release_delay(time, sd, VDD, 10e-9)


def test_garbled_waveforms_fail(time):
    sd = logic(time, [3e-9, 18e-9])
    sd[100] = np.nan
    with pytest.raises(MeasureError):
        measure.release_delay(time, sd, VDD, 10e-9)
    with pytest.raises(MeasureError):
        measure.assert_delay(time[::-1], logic(time, [3e-9]), VDD, 2e-9, 10e-9)


@pytest.mark.parametrize("first, second", [(3e-9, 8e-9), (8e-9, 3e-9)])
def test_worse_release_in_either_order(first, second):
    assert measure.worse(first, second) == 8e-9


# threshold runs

def test_crossed_within_the_window(time):
    sd = logic(time, [12e-9])
    assert measure.crossed_within(time, sd, VDD, 2e-9, 20e-9, rising=True)
    assert not measure.crossed_within(time, sd, VDD, 2e-9, 5e-9, rising=True)


def test_a_fall_is_not_a_rise(time):
    sd = logic(time, [5e-9, 12e-9])
    assert measure.crossed_within(time, sd, VDD, 6e-9, 10e-9, rising=False)
    with pytest.raises(MeasureError, match="already high"):
        measure.crossed_within(time, sd, VDD, 6e-9, 10e-9, rising=True)


def test_a_run_that_ends_once_sd_has_passed_answers(time):
    sd = logic(time, [12e-9])
    ended = time <= 12.5e-9
    assert measure.crossed_within(time[ended], sd[ended], VDD, 2e-9, 20e-9, rising=True)
    with pytest.raises(MeasureError, match="outside"):
        measure.crossed_within(time[time <= 11e-9], sd[time <= 11e-9], VDD, 2e-9, 20e-9, rising=True)


def test_threshold_deck_stops_on_its_condition():
    deck = sigdet.threshold_deck("header.spice", "cells.spice", "assert_60000uv_lines.sp", "assert_60000uv", 2.2e-9,
                                 (">", 0.35, 2e-9))
    assert 'set relation=">"' in deck and "set level=0.35" in deck and "set after=2.000000e-09" in deck
    assert deck.index("decks/sigdet_threshold.sp\n") < deck.index("assert_60000uv_lines.sp\n.end")
    committed = (sigdet.spice.DECKS / "sigdet_threshold.sp").read_text()
    control = committed[committed.index(".control"):]
    assert control.index("stop when v(sd) {$relation} {$level} when time > {$after}") < control.index("\nrun")


def test_window_past_the_run_fails(time):
    with pytest.raises(MeasureError, match="outside"):
        measure.crossed_within(time, logic(time, [5e-9]), VDD, 30e-9, 20e-9, rising=True)


def test_bisection_finds_a_known_boundary():
    tried = []

    def passes(amplitude):
        tried.append(amplitude)
        return amplitude >= 0.0423

    low, high = measure.bisect(passes, 0.0, 0.128, 1e-3)
    assert low < 0.0423 <= high
    assert high - low <= 1e-3 + 1e-12
    assert len(tried) == 2 + 7


def test_bisection_fails_on_a_bracket_on_one_side():
    with pytest.raises(MeasureError, match="low end"):
        measure.bisect(lambda a: True, 0.0, 0.128, 1e-3)
    with pytest.raises(MeasureError, match="high end"):
        measure.bisect(lambda a: a > 0.2, 0.0, 0.128, 1e-3)


# noise and power

def test_pwl_rms_known_answers():
    assert measure.pwl_rms([0.3, 0.3, 0.3]) == pytest.approx(0.3)
    assert measure.pwl_rms([0.0, 1.0]) == pytest.approx(np.sqrt(1 / 3))
    assert measure.pwl_rms([-1.0, 1.0]) == pytest.approx(np.sqrt(1 / 3))


def test_noise_points_have_the_rms_and_follow_the_seed():
    points = measure.noise_points(1.6e-3, 4000, 7)
    fine = np.interp(np.arange(0, 3999, 0.01), np.arange(4000), points)
    assert np.sqrt(np.mean(fine ** 2)) == pytest.approx(1.6e-3, rel=1e-3)
    assert np.array_equal(points, measure.noise_points(1.6e-3, 4000, 7))
    assert not np.array_equal(points, measure.noise_points(1.6e-3, 4000, 8))
    assert abs(np.mean(points)) < 1e-4


def test_noise_needs_a_positive_rms_and_points():
    for rms, count in ((0.0, 100), (-1e-3, 100), (float("nan"), 100), (1e-3, 1)):
        with pytest.raises(MeasureError):
            measure.noise_points(rms, count, 7)
    with pytest.raises(MeasureError):
        measure.pwl_rms([0.1])


def test_noise_total_from_the_log():
    assert measure.noise_total({"onoise_total": 1.46e-3}) == 1.46e-3
    for found in ({}, {"onoise_total": 0.0}, {"onoise_total": float("nan")}):
        with pytest.raises(MeasureError):
            measure.noise_total(found)


def test_mean_power_known_answer(time):
    current = np.where(time < 10e-9, 10e-6, 20e-6)
    assert measure.mean_power(time, current, VDD, 0.0, 10e-9 - STEP) == pytest.approx(7e-6)
    assert measure.mean_power(time, current, VDD, 0.0, 20e-9) == pytest.approx(10.5e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.mean_power(time, current, VDD, 30e-9, 50e-9)


# bench pieces

def test_held_run_holds_the_last_bit_and_common_mode_run_goes_to_zero():
    held = sigdet.path_levels("held")
    common_mode = sigdet.path_levels("common_mode")
    data_end = sigdet.LEAD_BITS + sigdet.DATA_BITS
    assert held[:data_end] == common_mode[:data_end]
    assert set(held[data_end:]) == {held[data_end - 1]}
    assert set(common_mode[data_end:]) == {0.0}
    assert set(common_mode[:sigdet.LEAD_BITS]) == {0.0}
    assert (len(held) - data_end) * sigdet.UI >= sigdet.TAIL
    with pytest.raises(ValueError):
        sigdet.path_levels("silent")


def test_clock_has_the_peak_differential_asked_for():
    segments = [(0.06, 20), (0.03, 20)]
    plus, stop = sigdet.clock_points(segments, 0.5, 1)
    minus, _ = sigdet.clock_points(segments, 0.5, -1)
    times = np.array([t for t, _ in plus])
    difference = np.array([v for _, v in plus]) - np.array([v for _, v in minus])
    first = times <= sigdet.THRESHOLD_LEAD + 20 * sigdet.CLOCK_HALF_PERIOD - sigdet.CLOCK_EDGE / 2 + 1e-15
    assert difference[first].max() == pytest.approx(0.06)
    assert difference[first].min() == pytest.approx(-0.06)
    assert np.abs(difference[~first]).max() == pytest.approx(0.03)
    assert stop == pytest.approx(sigdet.THRESHOLD_LEAD + 40 * sigdet.CLOCK_HALF_PERIOD)


def detector_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((sigdet.ROOT / "cells" / "cdr_sigdet.sp").read_text())
    return path


def test_noise_run_leaves_the_operating_point_to_the_noise_analysis(tmp_path, monkeypatch):
    ran = {}

    def run_deck(deck, folder, name, header, netlist, params=None, variables=None, generated=None, parts=(),
                 **options):
        ran.update(deck=deck, generated=generated, parts=parts)
        return "onoise_total = 1.5e-3\n"

    monkeypatch.setattr(sigdet.spice, "run_deck", run_deck)
    assert sigdet.path_noise(tmp_path, "header.spice", detector_netlist(tmp_path)) == pytest.approx(1.5e-3)
    assert ran["parts"][1:] == [sigdet.FRONT, sigdet.ctle_eye.HELD_CLOCKS, sigdet.ctle_eye.SAMPLERS]
    assert "ac 1 0" in ran["parts"][0].read_text()
    assert ran["generated"].startswith(".subckt cdr_sigdet_input ")
    deck = (sigdet.spice.DECKS / ran["deck"]).read_text()
    control = deck[deck.index(".control"):]
    assert "\nop\n" not in control and ".options klu" not in deck
    assert "noise v(outp, outn) Vtxp" in control and ".options sparse" in deck
    assert "Xctle padp padn outp outn " in deck and "cdr_sigdet_input" in deck


def test_input_stages_stop_at_the_comparator_with_the_switch_off(tmp_path):
    # the sign-off netlist carries no comments
    path = detector_netlist(tmp_path)
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("*")))
    text = sigdet.input_stages(path)
    devices = [line.split()[0] for line in text.splitlines() if line.startswith(("N", "R", "C"))]
    assert text.startswith(".subckt cdr_sigdet_input inp inn nbias vdd vss sd")
    assert text.rstrip().endswith(".ends cdr_sigdet_input")
    assert "Nampp" in devices and "Nrrectp" in devices
    assert not any(name.startswith(("Ncomp", "Nmirror", "Nsecond", "Nout", "Nhysteresis")) for name in devices)
    assert "sdb" not in text.split()


def test_input_stages_refuse_a_cell_without_the_cut(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt cdr_sigdet inp inn nbias vdd vss sd\nRload inp inn 1k\n.ends\n")
    with pytest.raises(MeasureError):
        sigdet.input_stages(path)


def test_clock_patterns_follow_silence_without_a_tail():
    for case, pattern in sigdet.PATTERNS.items():
        levels = sigdet.path_levels(case)
        assert levels[:sigdet.LEAD_BITS] == [0.0] * sigdet.LEAD_BITS
        sent = levels[sigdet.LEAD_BITS:]
        assert len(sent) == sigdet.PATTERN_BITS
        assert sent == [pattern[k % len(pattern)] for k in range(sigdet.PATTERN_BITS)]


def test_front_is_the_ctle_eye_front_with_a_soft_bench_current_and_no_ctle():
    def cards(name):
        text = (sigdet.spice.DECKS / name).read_text()
        return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]

    eye = cards(sigdet.ctle_eye.FRONT)
    ours = cards(sigdet.FRONT)
    soft = "Bbias vbias ibias I = 2e-05 * (1 - exp(-(v(vbias) - v(ibias)) / 0.025))"
    expected = [soft if line == "Ibias vbias ibias 2e-05" else line for line in eye if not line.startswith("Xctle ")]
    assert ours == expected and soft in ours


def test_front_parts_swap_the_front_only():
    for clocked, farads in ((False, None), (True, None), (False, 2.5e-15)):
        parts, params = sigdet.front_parts(clocked, farads)
        eye_parts, eye_params = sigdet.ctle_eye.front_parts(sigdet.tx.START + sigdet.UI / 2 if clocked else None,
                                                            farads)
        assert parts == [sigdet.FRONT, *eye_parts[1:]] and params == eye_params


def test_pattern_amplitude_is_half_the_peak_to_peak():
    period = 125e-12
    time = np.arange(0.0, 4e-9, 1e-12)
    wave = 0.09 * np.sin(2 * np.pi * time / period) + 0.002 * np.cos(2 * np.pi * time / 1e-9)
    wave[(time > 1.0e-9) & (time < 1.001e-9)] += 0.05
    assert measure.pattern_amplitude(time, wave, 0.5e-9, 3.5e-9, period) == pytest.approx(0.09, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.pattern_amplitude(time, wave, 3.8e-9, 4.1e-9, period)
    with pytest.raises(MeasureError):
        measure.pattern_amplitude(time, wave, 1e-9, 1.1e-9, period)


def test_path_run_reads_six_vectors(tmp_path):
    path = tmp_path / "run.dat"
    rows = [[t, 0.1, t, 0.6, t, 0.4, t, -2e-5, t, 0.55, t, 0.5] for t in (0.0, 1e-12)]
    path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    time, sd, pads, current, detector_input = sigdet.read_path(path)
    assert pads == pytest.approx([0.2, 0.2]) and current == pytest.approx([2e-5, 2e-5])
    assert detector_input == pytest.approx([0.05, 0.05])


def test_unreadable_run_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 0.1 0 0.2\n1e-12 0.1 1e-12 0.2\n")
    with pytest.raises(MeasureError):
        sigdet.read_path(path)
    with pytest.raises(MeasureError):
        sigdet.read_sd(path)


def test_the_model_part_runs_the_paths_and_the_assert_search_only(tmp_path, monkeypatch):
    cases = {"common_mode": {"assert": 0.27e-9, "release": 5.0e-9},
             "held": {"assert": 0.26e-9, "release": 11.6e-9}}
    ran = []

    def path_run(folder, header, netlist, vdd, case, noise_rms, clocked=False, sampler_farads=None):
        assert noise_rms == 1.6e-3 and not clocked and sampler_farads == 2.5e-15
        ran.append(case)
        return cases[case]

    def asserts(folder, header, netlist, vdd, amplitude):
        return amplitude > 0.0603

    def refused(*args):
        raise AssertionError("the model's part ran a piece of the bench only")

    monkeypatch.setattr(sigdet, "path_noise", lambda folder, header, netlist: 1.6e-3)
    monkeypatch.setattr(sigdet, "path_run", path_run)
    monkeypatch.setattr(sigdet, "asserts", asserts)
    monkeypatch.setattr(sigdet, "holds", refused)
    monkeypatch.setattr(sigdet, "capacitances", refused)
    values = sigdet.characterise(tmp_path, "tt", "header.spice", "cells.spice", 2.5e-15)
    assert sorted(ran) == ["common_mode", "held"]
    assert values == {"sigdet_threshold": pytest.approx(0.0605), "sigdet_assert": 0.27e-9,
                      "sigdet_release": 11.6e-9}


def test_path_deck_takes_a_capacitance_for_the_held_samplers(tmp_path):
    real, stop = sigdet.path_deck(tmp_path, "header.spice", "cells.spice", VDD, "held", 1e-3, 3e-12)
    held, _stop = sigdet.path_deck(tmp_path, "header.spice", "cells.spice", VDD, "held", 1e-3, 3e-12,
                                   sampler_farads=2.5e-15)
    assert "ctle_eye_samplers.sp" in real and "ctle_eye_sampler_load.sp" not in real
    assert "ctle_eye_samplers.sp" not in held and "ctle_eye_sampler_load.sp" in held
    assert ".param sampler_farads=2.5e-15" in held
    assert f".param stop={stop:.4e}" in held and ".param step=3.0e-12" in held
    includes = [line.split()[1].rsplit("/", 1)[1] for line in real.splitlines() if line.startswith(".include")]
    assert includes[2:] == ["held_link.sp", "sigdet_front.sp", "ctle_eye_held_clocks.sp", "ctle_eye_samplers.sp",
                            "sigdet_path.sp", "held_lines.sp"]
    noise = (tmp_path / "held_lines.sp").read_text()
    assert "Bnoisep outp ctlep V = pwl(time," in noise and "Bnoisen outn ctlen V = pwl(time," in noise


def test_path_deck_stops_a_pattern_once_sd_is_up(tmp_path):
    data, _stop = sigdet.path_deck(tmp_path, "header.spice", "cells.spice", VDD, "common_mode", 1e-3, 3e-12)
    pattern, _stop = sigdet.path_deck(tmp_path, "header.spice", "cells.spice", VDD, "1010", 1e-3, 3e-12)
    assert "set assert_stop=0" in data and "set assert_stop=1" in pattern
    assert "set assert_level=0.63" in pattern
    deck = (sigdet.spice.DECKS / "sigdet_path.sp").read_text()
    control = deck[deck.index(".control"):]
    assert control.index("stop when v(sd) > {$assert_level}") < control.index("\nrun")


def test_path_deck_holds_the_silent_state_of_the_mismatch_bench():
    deck = (sigdet.spice.DECKS / "sigdet_path.sp").read_text()
    assert sigdet.SILENT_STATE in deck and "Xctle padp padn ctlep ctlen " in deck
