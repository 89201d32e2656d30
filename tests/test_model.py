"""The link model: strict parameter reading, known answers of single stages, TX patterns and the signal detector."""

import math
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
