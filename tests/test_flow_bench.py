"""The flow bench's run folder."""

import pytest

import flow


def test_the_folder_is_the_runs_own(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "flow" / "tt"))
    assert flow.flow_folder() == (tmp_path / "spec" / "flow" / "tt").resolve()
    monkeypatch.delenv("SIGNOFF_DIR")
    assert flow.flow_folder() == (flow.ROOT / "build" / "flow").resolve()


def test_a_stopped_flow_prints_the_slow_slacks_alone(capsys):
    assert flow.report_stop(1930, {"setup": -4738.31, "hold": 43.2063}, 29, 22) == 0
    printed = capsys.readouterr().out
    assert "setup_slack_slow_ns = -4.7383" in printed
    assert "hold_slack_slow_ns = 0.0432" in printed
    assert "route_violations" not in printed and "fast" not in printed


def test_a_stop_without_violations_fails():
    with pytest.raises(flow.FlowMeasureError, match="no clock-pin violation"):
        flow.report_stop(0, {"setup": 10.0, "hold": 10.0}, 29, 22)


def test_the_flow_takes_every_core_alone_and_two_beside_the_benches(monkeypatch, tmp_path):
    monkeypatch.delenv("SIM_SLOTS", raising=False)
    assert flow.threads() == len(flow.os.sched_getaffinity(0))
    monkeypatch.setenv("SIM_SLOTS", f"{tmp_path}:8")
    assert flow.threads() == flow.SHARED_THREADS
