"""The link model: strict parameter reading, known answers of single stages, TX patterns, the signal detector and the word checker."""

import math
import re
import subprocess
from pathlib import Path

import pytest

from rxbench import prbs

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "cdr_model"
SMALL = ROOT / "tests" / "cases" / "model_small.params"
TT = ROOT / "model" / "tt.params"
UI = 62.5e-12
START = 100e-12


@pytest.fixture(scope="session")
def model():
    built = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True)
    if built.returncode != 0:
        pytest.fail(f"make model failed:\n{built.stdout[-3000:]}\n{built.stderr[-3000:]}")
    return MODEL


def run(model, *arguments):
    return subprocess.run([str(model), *map(str, arguments)], capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        values[name] = float(value)
    return values


def parameters():
    return {line.split("=")[0].strip(): line for line in SMALL.read_text().splitlines()
            if "=" in line and not line.startswith("#")}


def edited(tmp_path, change):
    lines = SMALL.read_text().splitlines()
    path = tmp_path / "edited.params"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_missing_file_is_named(model, tmp_path):
    path = tmp_path / "absent.params"
    result = run(model, "stages", "--params", str(path))
    assert result.returncode != 0
    assert str(path) in result.stderr


def test_garbled_line_names_the_file(model, tmp_path):
    path = edited(tmp_path, lambda lines: lines[:5] + ["this line has no value"] + lines[5:])
    result = run(model, "stages", "--params", str(path))
    assert result.returncode != 0
    assert str(path) in result.stderr and "key = value" in result.stderr


@pytest.mark.parametrize("key, change", [
    ("filter_c", lambda line: None),
    ("filter_r", lambda line: "filter_r = 1k"),
    ("sampler_offset", lambda line: "sampler_offset = 0 0 0 0 0 0 0"),
    ("vi_up2", lambda line: "vi_up2 = 4e-6 4e-6"),
    ("ring_vctrl", lambda line: "ring_vctrl = 0.7 0"),
    ("pulse_dt", lambda line: "pulse_dt = -1e-12"),
    ("offset_tau", lambda line: None),
    ("offset_tau", lambda line: "offset_tau = 0"),
    ("offset_gain", lambda line: "offset_gain = -0.5"),
    ("offset_gain", lambda line: "offset_gain = 1 1"),
])
def test_faulty_key_is_named(model, tmp_path, key, change):
    def apply(lines):
        out = []
        for line in lines:
            if line.split("=")[0].strip() == key:
                line = change(line)
            if line is not None:
                out.append(line)
        return out
    result = run(model, "stages", "--params", str(edited(tmp_path, apply)))
    assert result.returncode != 0
    assert f"key {key}" in result.stderr


def test_unknown_key_is_named(model, tmp_path):
    result = run(model, "stages", "--params", str(edited(tmp_path, lambda lines: lines + ["filter_l = 1e-9"])))
    assert result.returncode != 0
    assert "key filter_l" in result.stderr


def test_filter_step_matches_the_rc_network(model):
    values = figures(run(model, "stages", "--params", str(SMALL)))
    r, c, ripple, current, t = 1000.0, 3.2e-12, 160e-15, 4e-6, 1e-9
    tau = r * ripple * c / (ripple + c)
    across = current * r * c / (ripple + c) * (1 - math.exp(-t / tau))
    vctrl = (current * t + c * across) / (ripple + c)
    assert values["filter_step_mv"] == pytest.approx(vctrl * 1e3, rel=1e-6)
    assert values["filter_step_vcap_mv"] == pytest.approx((vctrl - across) * 1e3, rel=1e-6)
    # the park takes vcap with the ripple capacitor in tow through R
    parked = 0.35 * (1 - math.exp(-c / (c + ripple)))
    assert values["park_vcap_v"] == pytest.approx(parked, rel=0.01)


def test_baseline_decays_with_the_coupling_time_constant(model):
    values = figures(run(model, "stages", "--params", str(SMALL)))
    gain, tau = 0.1, 10e-6
    held = values["step_final_v"] - gain * (1 - math.exp(-50e-6 / tau))
    released = -gain * (1 - math.exp(-50e-6 / tau)) * math.exp(-10e-6 / tau)
    assert values["baseline_held_v"] == pytest.approx(held, abs=2e-6)
    assert values["baseline_released_v"] == pytest.approx(released, rel=0.002)


def with_offset_loop(tau, gain):
    def apply(lines):
        out = []
        for line in lines:
            key = line.split("=")[0].strip()
            if key == "offset_tau":
                line = f"offset_tau = {tau!r}"
            elif key == "offset_gain":
                line = f"offset_gain = {gain!r}"
            out.append(line)
        return out
    return apply


def loop_answer(final, tau, gain, elapsed, gain_dc=0.1, coupling=10e-6):
    """Output of a TX stepped from rest to +1, elapsed after the step, with the input high-pass on."""
    baseline = 1 - math.exp(-elapsed / coupling)
    slow = final - gain_dc
    correction = (gain * slow * (1 - math.exp(-elapsed / tau))
                  + gain * gain_dc * coupling / (coupling - tau)
                  * (math.exp(-elapsed / coupling) - math.exp(-elapsed / tau)))
    return final - gain_dc * baseline - correction


@pytest.mark.parametrize("tau, gain", [(40e-9, 0.9), (80e-9, 1.0), (25e-9, 0.5)])
def test_offset_loop_takes_a_level_out_with_its_time_constant(model, tmp_path, tau, gain):
    values = figures(run(model, "stages", "--params", str(edited(tmp_path, with_offset_loop(tau, gain)))))
    # the output holds the correction of the last bit sent, one UI before the end of the step
    ui = 62.5e-12
    elapsed = (round(100e-9 / ui) - 1) * ui
    expected = loop_answer(values["step_final_v"], tau, gain, elapsed)
    assert values["offset_step_100ns_v"] == pytest.approx(expected, abs=2e-5)


def test_offset_loop_subtracts_its_correction(model, tmp_path):
    values = figures(run(model, "stages", "--params", str(edited(tmp_path, with_offset_loop(40e-9, 1.0)))))
    # a loop that added its correction would leave 0.18 V, one switched off 0.1 V
    assert 0.005 < values["offset_step_100ns_v"] < 0.03


def test_offset_loop_off_leaves_the_baseline_alone(model):
    values = figures(run(model, "stages", "--params", str(SMALL)))
    assert values["offset_step_100ns_v"] == pytest.approx(loop_answer(values["step_final_v"], 40e-9, 0.0, 100e-9 - 62.5e-12),
                                                         abs=2e-6)


def test_replay_margin_is_the_pulse_height_at_bit_centres(model):
    # pulse_start 100 ps after a start at 100 ps, sampled half a UI into each bit
    values = figures(run(model, "replay", "--params", str(SMALL), "--band", "0", "--vcap", "0.35",
                         "--ppm", "0", "--tx-start", "100e-12", "--first-phase0", "231.25e-12",
                         "--pd-enable-at", "1e-9", "--margin-bits", "8", "400"))
    assert values["sampling_margin_mv"] == pytest.approx(100.0, abs=0.05)
    assert values["bits_compared"] == 400
    assert values["bit_errors"] == 0
    assert values["ring_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_replay_between_bits_loses_the_margin(model):
    # halfway up each edge's one-sample ramp
    values = figures(run(model, "replay", "--params", str(SMALL), "--band", "0", "--vcap", "0.35",
                         "--ppm", "0", "--tx-start", "100e-12", "--first-phase0", "203.125e-12",
                         "--pd-enable-at", "1e-9", "--margin-bits", "8", "400"))
    assert values["sampling_margin_mv"] < 0.1


def test_unknown_option_fails(model):
    result = run(model, "lock", "--params", str(SMALL), "--no-such-option")
    assert result.returncode != 0


def test_committed_tt_parameters_are_read(model):
    # The logic bench runs on this file; a stale one would show there only as every case missed.
    result = run(model, "stages", "--params", str(ROOT / "model" / "tt.params"))
    assert result.returncode == 0, result.stderr


THRESHOLD_KEYS = ("sigdet_threshold_low3 = 0.04", "sigdet_threshold_high3 = 0.06")


def test_threshold_ends_are_read(model, tmp_path):
    result = run(model, "stages", "--params", str(edited(tmp_path, lambda lines: lines + list(THRESHOLD_KEYS))))
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("added, key", [
    (THRESHOLD_KEYS[:1], "sigdet_threshold_low3"),
    (THRESHOLD_KEYS[1:], "sigdet_threshold_high3"),
    (("sigdet_threshold_low3 = 0.07", THRESHOLD_KEYS[1]), "sigdet_threshold_low3"),
    (("sigdet_threshold_low3 = -0.01", THRESHOLD_KEYS[1]), "sigdet_threshold_low3"),
    ((THRESHOLD_KEYS[0], "sigdet_threshold_high3 = 6e-2x"), "sigdet_threshold_high3"),
])
def test_faulty_threshold_ends_are_named(model, tmp_path, added, key):
    result = run(model, "stages", "--params", str(edited(tmp_path, lambda lines: lines + list(added))))
    assert result.returncode != 0
    assert f"key {key}" in result.stderr


def read_table(path, header):
    lines = path.read_text().splitlines()
    assert lines[0] == header
    return [[float(cell) for cell in line.split(",")] for line in lines[1:]]


def sig_det_edges(path):
    return [(time, int(level)) for time, level in read_table(path, "time_s,sig_det")]


def data_bits(path):
    """Levels of the data bits sent, in order, from the TX's first bit on."""
    return [int(level > 0) for index, edge, level in read_table(path, "index,edge_s,level") if index >= 0]


def numbers(parameters, key):
    for line in parameters.read_text().splitlines():
        name, equals, value = line.split("#")[0].partition("=")
        if equals and name.strip() == key:
            return [float(word) for word in value.split()]
    pytest.fail(f"{parameters} has no {key}")


def parameter(parameters, key):
    return numbers(parameters, key)[0]


def cursor(parameters):
    """Delay from a bit's leading edge to its pulse's peak."""
    pulse = numbers(parameters, "pulse")
    return parameter(parameters, "pulse_start") + pulse.index(max(pulse)) * parameter(parameters, "pulse_dt")


def detector_run(model, tmp_path, parameters, *options):
    edges = tmp_path / "edges.csv"
    result = run(model, "lock", "--params", str(parameters), "--ppm", "0", "--no-rj", "--sigdet-edges", str(edges),
                 *options)
    assert result.returncode == 0, result.stderr
    return sig_det_edges(edges)


def test_sig_det_asserts_at_once_when_data_resume_on_the_held_shift(model, tmp_path):
    # After 50 us held at one level the coupling capacitors hold 0.99 of it, so the small
    # parameters' cursors sit at +0.001 and -0.199 V once PRBS7 resumes. A detector needing
    # hits of both signs above 0.05 V would wait about 7 us; ours reads the swing.
    idle, length = 1e-6, 50e-6
    edges = detector_run(model, tmp_path, SMALL, "--idle", idle, length, "held", "--stop", 51.3e-6)
    resume = START + math.ceil((idle + length - START) / UI) * UI
    falls = [time for time, level in edges if level == 0 and idle <= time < resume]
    rises = [time for time, level in edges if level == 1 and time >= resume]
    assert len(falls) == 1 and len(rises) == 1
    assert rises[0] - resume <= cursor(SMALL) + parameter(SMALL, "sigdet_assert") + 16 * UI


@pytest.mark.parametrize("pattern", ["1010", "1100"])
@pytest.mark.parametrize("key", ["sigdet_threshold", "sigdet_threshold_low3", "sigdet_threshold_high3"])
def test_short_patterns_assert_sig_det(model, tmp_path, pattern, key):
    threshold = parameter(TT, key)
    edges = detector_run(model, tmp_path, TT, "--pattern", pattern, "--sigdet-threshold", threshold,
                         "--stop", 0.2e-6)
    assert len(edges) == 1 and edges[0][1] == 1
    assert edges[0][0] - START <= cursor(TT) + parameter(TT, "sigdet_assert") + 16 * UI


@pytest.mark.parametrize("pattern", ["1010", "1100"])
def test_a_threshold_above_the_swing_never_asserts(model, tmp_path, pattern):
    assert detector_run(model, tmp_path, TT, "--pattern", pattern, "--sigdet-threshold", 0.3, "--stop", 0.2e-6) == []


@pytest.mark.parametrize("threshold, asserts", [(0.095, True), (0.105, False)])
def test_threshold_override_meets_half_the_swing(model, tmp_path, threshold, asserts):
    # the small parameters' cursors are +-0.1 V
    edges = detector_run(model, tmp_path, SMALL, "--sigdet-threshold", threshold, "--stop", 0.5e-6)
    assert bool(edges) == asserts


def test_patterns_start_afresh_at_their_times(model, tmp_path):
    bits = tmp_path / "bits.csv"
    result = run(model, "lock", "--params", str(SMALL), "--ppm", "0", "--no-rj", "--pattern", "1100",
                 "--pattern-at", 20e-9, "1010", "--pattern-at", 40e-9, "prbs7", "--stop", 0.1e-6,
                 "--tx-bits", str(bits))
    assert result.returncode == 0, result.stderr
    sent = data_bits(bits)
    # bits whose leading edge is at or after each time
    first_1010 = math.ceil((20e-9 - START) / UI)
    first_prbs7 = math.ceil((40e-9 - START) / UI)
    assert sent[:first_1010] == ([1, 1, 0, 0] * first_1010)[:first_1010]
    assert sent[first_1010:first_prbs7] == ([1, 0] * first_prbs7)[:first_prbs7 - first_1010]
    assert sent[first_prbs7:first_prbs7 + 254] == prbs.prbs7(254)


def test_prbs7_is_the_default(model, tmp_path):
    bits = tmp_path / "bits.csv"
    result = run(model, "lock", "--params", str(SMALL), "--stop", 0.1e-6, "--tx-bits", str(bits))
    assert result.returncode == 0, result.stderr
    sent = data_bits(bits)
    assert len(sent) > 1000
    assert sent == prbs.prbs7(len(sent))


@pytest.mark.parametrize("options", [["--pattern", "prbs9"], ["--pattern-at", "1e-6", "0101"],
                                     ["--pattern-at", "prbs7"], ["--sigdet-threshold", "-0.01"]])
def test_bad_pattern_or_threshold_is_a_usage_error(model, options):
    result = run(model, "lock", "--params", str(SMALL), *options)
    assert result.returncode == 2


@pytest.mark.parametrize("option", ["--sigdet-edges", "--tx-bits"])
def test_lock_files_are_refused_on_other_runs(model, tmp_path, option):
    result = run(model, "relock", "--params", str(SMALL), option, str(tmp_path / "out.csv"))
    assert result.returncode == 2 and option in result.stderr


def recurrence(length, tap, count):
    """b[n] = b[n-tap] xor b[n-length], from b[-length] to b[-1] all ones."""
    bits = [1] * length
    for _ in range(count):
        bits.append(bits[-tap] ^ bits[-length])
    return bits[length:]


@pytest.mark.parametrize("pattern, length, tap, start", [
    ("prbs15", 15, 14, [0] * 14 + [1]),
    ("prbs31", 31, 28, [0] * 28 + [1, 1, 1, 0]),
])
def test_long_prbs_patterns_follow_their_recurrences(model, tmp_path, pattern, length, tap, start):
    bits = tmp_path / "bits.csv"
    result = run(model, "lock", "--params", str(SMALL), "--pattern", pattern, "--stop", 0.1e-6, "--tx-bits", str(bits))
    assert result.returncode == 0, result.stderr
    sent = data_bits(bits)
    assert len(sent) > 1000
    assert sent[:len(start)] == start
    assert sent == recurrence(length, tap, len(sent))


def longest_run(bits):
    longest = run_length = 0
    for k, bit in enumerate(bits):
        run_length = run_length + 1 if k and bit == bits[k - 1] else 1
        longest = max(longest, run_length)
    return longest


def test_prbs15_repeats_after_its_period(model, tmp_path):
    period = 2**15 - 1
    bits = tmp_path / "bits.csv"
    result = run(model, "lock", "--params", str(SMALL), "--pattern", "prbs15", "--stop", START + (2 * period + 100) * UI,
                 "--tx-bits", str(bits))
    assert result.returncode == 0, result.stderr
    sent = data_bits(bits)
    # each 15-bit state but zero comes once a period
    head = sent[:15]
    starts = [k for k in range(2 * period) if sent[k:k + 15] == head]
    assert starts == [0, period]
    assert longest_run(sent[:period]) == 15


@pytest.mark.parametrize("pattern, period, longest", [
    ("prbs7", 2**7 - 1, 7), ("prbs15", 2**15 - 1, 15), ("prbs31", 2**31 - 1, 31), ("1010", 2, 1), ("1100", 4, 2),
])
def test_pattern_period_and_longest_run(model, pattern, period, longest):
    values = figures(run(model, "pattern", "--pattern", pattern))
    assert values["period_bits"] == period
    assert values["longest_run"] == longest


def trace_columns(path):
    lines = path.read_text().splitlines()
    header = lines[0].split(",")
    rows = [[float(cell) for cell in line.split(",")] for line in lines[1:]]
    return {name: [row[k] for row in rows] for k, name in enumerate(header)}


def test_a_locked_prbs7_run_delivers_every_bit_right(model):
    hold = 20e-6
    values = figures(run(model, "hold", "--params", str(TT), "--hold-for", hold))
    assert values["locked"] == 1 and values["hold_us"] == pytest.approx(hold * 1e6)
    for name in ("hold_bit_errors", "hold_errored_words", "hold_slips", "hold_lock_drops", "hold_fail",
                 "hold_pd_en_drops", "hold_fll_pulses"):
        assert values[name] == 0, name
    # every word delivered is compared: the bits sent over the stretch at 200 ppm, to a word
    assert values["hold_bits_compared"] == pytest.approx(hold / UI * (1 + 200e-6), abs=64)


@pytest.mark.parametrize("pattern", ["prbs15", "prbs31"])
def test_long_patterns_are_clean_while_the_loop_tracks(model, tmp_path, pattern):
    # The logic's lock follows its PRBS7 checker, so these patterns may never lock; the first
    # stretch with the PD on shows the word checker at work all the same.
    path = tmp_path / "trace.csv"
    result = run(model, "lock", "--params", str(TT), "--pattern", pattern, "--stop", 7e-6, "--trace", str(path))
    assert result.returncode == 0, result.stderr
    trace = trace_columns(path)
    tracking = [k for k, (state, pd_en) in enumerate(zip(trace["state"], trace["pd_en"]))
                if state in (4, 5) and pd_en == 1]
    assert tracking
    stretch = [tracking[0]]
    for k in tracking[1:]:
        if k != stretch[-1] + 1:
            break
        stretch.append(k)
    settled, end = stretch[len(stretch) // 2], stretch[-1]
    assert trace["bits_compared"][end] - trace["bits_compared"][settled] > 10000
    assert trace["bit_errors"][end] == trace["bit_errors"][settled]


def test_a_stuck_data_path_counts_errors_from_its_time(model, tmp_path):
    stuck, stop = 8e-6, 12e-6
    path = tmp_path / "trace.csv"
    values = figures(run(model, "lock", "--params", str(TT), "--stuck-data", stuck, "ffff", "--stop", stop,
                         "--trace", str(path)))
    trace = trace_columns(path)
    # clean from the cold lock, at about 5 us, until the path sticks
    locked = [k for k, time in enumerate(trace["time_us"]) if 6 <= time <= stuck * 1e6]
    assert trace["bits_compared"][locked[-1]] - trace["bits_compared"][locked[0]] > 30000
    assert trace["bit_errors"][locked[-1]] == trace["bit_errors"][locked[0]]
    # from then on ones against PRBS7, whose zeros are 63 of each 127 bits
    sent = (stop - stuck) / UI
    assert 0.9 * sent < values["bits_compared"] < 1.1 * sent
    assert values["bit_errors"] / values["bits_compared"] == pytest.approx(63 / 127, abs=0.01)


def test_a_pushed_ring_runs_off_by_its_factor(model, tmp_path):
    push = 6.002e-6
    path = tmp_path / "trace.csv"
    result = run(model, "lock", "--params", str(TT), "--ring-push", push, 1.005, 0, "--stop", 7e-6, "--trace", str(path))
    assert result.returncode == 0, result.stderr
    trace = trace_columns(path)
    rows = list(zip(trace["time_us"], trace["count_error"]))
    # count error of a 128-cycle window against 1024 cycles, locked over the last microsecond
    before = [error for time, error in rows if push * 1e6 - 1 < time < push * 1e6]
    after = [error for time, error in rows if time > push * 1e6]
    mean = sum(before) / len(before)
    assert len(set(after)) == 1
    assert after[0] == pytest.approx(1.005 * (1024 + mean) - 1024, abs=0.5)


def test_a_ring_push_counts_as_a_knob(model):
    push, length = 6.002e-6, 0.5e-6
    values = figures(run(model, "lock", "--params", str(TT), "--ring-push", push, 1.005, length, "--stop", 30e-6))
    assert values["lock_time_us"] - values["lock_after_us"] == pytest.approx((push + length) * 1e6, abs=0.002)


def test_enable_writes_clear_the_band_override(model):
    values = figures(run(model, "lock", "--params", str(TT), "--band-override", 5,
                         "--disable-at", 2e-6, "--enable-at", 3e-6, "--stop", 20e-6))
    assert values["locked"] == 1 and values["band"] == 3


def test_enable_writes_keep_checker_lock(model):
    # the checker flags PRBS31, so with the bit kept the lane never locks
    values = figures(run(model, "lock", "--params", str(TT), "--checker-lock", "--pattern", "prbs31",
                         "--disable-at", 2e-6, "--enable-at", 3e-6, "--stop", 30e-6))
    assert values["locked"] == 0


def test_hold_without_a_lock_reads_as_a_failure(model):
    values = figures(run(model, "hold", "--params", str(TT), "--stop", 2e-6, "--hold-for", 3e-6))
    assert values["locked"] == 0 and values["hold_fail"] == 1
    assert values["hold_us"] == pytest.approx(3.0)


LENGTHS = ("10ns", "20ns", "50ns", "200ns", "1us", "10us", "50us")


def test_relock_sweeps_the_idle_lengths(model):
    values = figures(run(model, "relock", "--params", str(TT)))
    for kind in ("common", "held"):
        each = [values[f"relock_{kind}_{length}_us"] for length in LENGTHS]
        assert values[f"relock_{kind}_us"] == max(each)
    assert values["relock_us"] == max(values["relock_common_us"], values["relock_held_us"])
    worst = [length for length in LENGTHS for kind in ("common", "held")
             if values[f"relock_{kind}_{length}_us"] == values["relock_us"]]
    assert values["relock_worst_idle_us"] == pytest.approx(
        float(worst[0][:-2]) * (1e-3 if worst[0].endswith("ns") else 1), abs=1e-3)
    assert values["relocks_missed"] == 0 and values["band_kept"] == 1


def test_idle_length_restricts_the_sweep(model):
    values = figures(run(model, "relock", "--params", str(TT), "--idle-length", 20e-9))
    assert {name for name in values if name.startswith(("relock_common_", "relock_held_"))} == {
        "relock_common_us", "relock_held_us", "relock_common_20ns_us", "relock_held_20ns_us"}
    assert values["relock_worst_idle_us"] == pytest.approx(0.02)


def test_usage_lists_every_option(model):
    result = subprocess.run([str(model)], capture_output=True, text=True)
    assert result.returncode == 2
    options = set(re.findall(r'option == "(--[a-z0-9-]+)"', (ROOT / "model" / "main.cpp").read_text()))
    assert len(options) > 30
    assert {option for option in options if option not in result.stderr} == set()


def swapped_pump(tmp_path):
    """model/tt.params with the V/I's up and down currents swapped, a loop of the wrong sign."""
    lines = []
    for line in TT.read_text().splitlines():
        key = line.split("=")[0].strip()
        if key[:5] in ("vi_up", "vi_dn") and key[5:].isdigit():
            line = ("vi_dn" if key.startswith("vi_up") else "vi_up") + line[5:]
        lines.append(line)
    path = tmp_path / "swapped.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_lane_that_never_locks_still_prints_a_margin(model, tmp_path):
    values = figures(run(model, "lock", "--params", swapped_pump(tmp_path), "--stop", 30e-6))
    assert values["locked"] == 0
    assert math.isfinite(values["noisy_margin_mv"]) and values["noisy_margin_mv"] < 0


def test_relock_without_a_cold_lock_misses_every_idle(model, tmp_path):
    values = figures(run(model, "relock", "--params", swapped_pump(tmp_path)))
    assert values["relocks_missed"] == 14
    assert values["relock_us"] == 50
