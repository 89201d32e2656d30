"""The link model: strict parameter reading and known answers of single stages."""

import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "cdr_model"
SMALL = ROOT / "tests" / "cases" / "model_small.params"


@pytest.fixture(scope="session")
def model():
    built = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True)
    if built.returncode != 0:
        pytest.fail(f"make model failed:\n{built.stdout[-3000:]}\n{built.stderr[-3000:]}")
    return MODEL


def run(model, *arguments):
    return subprocess.run([str(model), *arguments], capture_output=True, text=True, timeout=120)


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
