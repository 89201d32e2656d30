"""Flow bench measurements: the route and final metrics, the report's slack and power, and the stage logs."""

import json

import pytest

from rxbench import flow_measure as measure
from rxbench.flow_measure import FlowMeasureError

# as report.tcl prints them, among lines of the tools' own reports
REPORT = """\
slow: setup and hold over all paths, derated and with propagated clocks
Warning: There is 1 unconstrained endpoint.
        -639.75   slack (VIOLATED)
slow setup_slack_ps = -639.751
slow hold_slack_ps = 31.1108
fast: setup and hold over all paths, derated and with propagated clocks
fast setup_slack_ps = -142.069
fast hold_slack_ps = 16.5443
typical: TT Liberty at 0.70 V and 25 C, clk1g 1000 ps, ref_clk 8000 ps
Total                  3.50e-03   1.83e-03   1.22e-05   5.34e-03 100.0%
typical internal_power_w = 0.00350437
typical power_w = 0.00534485
"""

ROUTE = {"detailedroute__route__drc_errors__iter:0": 1600, "detailedroute__route__drc_errors": 3}
FINAL = {"finish__flow__errors__count": 0, "finish__design__instance__count__stdcell": 10099,
         "finish__design__instance__area__stdcell": 1170.45, "finish__design__instance__count": 10099}
STAGES = {"1_2_yosys": "Elapsed time: 0:16.80[h:]min:sec. CPU time: user 16.50 sys 0.66 (102%). Peak memory: 1KB.",
          "5_2_route": "Elapsed time: 1:02:03.5[h:]min:sec. CPU time: user 3000.00 sys 20.5 (80%). Peak memory: 1KB.",
          "6_report": "Elapsed time: 0:24.45[h:]min:sec. CPU time: user 32.05 sys 3.58 (145%). Peak memory: 1KB."}


def finished_run(work, report=REPORT, route=ROUTE, final=FINAL):
    """A run folder as the flow and flow.sh leave it."""
    logs, results = measure.logs(work), measure.results(work)
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    for stage, line in STAGES.items():
        (logs / f"{stage}.log").write_text(f"Running {stage}\n{line}\n")
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps(final))
    for name in measure.FINAL_RESULTS:
        (results / name).write_text("")
    (work / "report.log").write_text(report)
    return work


def test_figures_in_their_units(tmp_path):
    found = measure.figures(finished_run(tmp_path))
    assert found["route_violations"] == 3
    assert found["setup_slack_slow_ns"] == pytest.approx(-0.639751)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.0311108)
    assert found["setup_slack_fast_ns"] == pytest.approx(-0.142069)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.0165443)
    # 5.34485 mW over 16 Gb/s
    assert found["logic_energy_pj_per_bit"] == pytest.approx(0.334053, rel=1e-5)
    assert found["logic_power_mw"] == pytest.approx(5.34485)
    assert found["cells"] == 10099
    assert found["area_um2"] == pytest.approx(1170.45)


def test_stage_times(tmp_path):
    times = measure.stage_times(finished_run(tmp_path))
    assert list(times) == ["1_2_yosys", "5_2_route", "6_report"]
    assert times["1_2_yosys"] == pytest.approx((16.8, 17.16))
    assert times["5_2_route"] == pytest.approx((3723.5, 3020.5))


@pytest.mark.parametrize("broken, match", [
    (REPORT.replace("slow hold_slack_ps = 31.1108", "slow hold_slack_ps = 31.1 ps"), "not a number"),
    (REPORT.replace("-142.069", "nan"), "nan"),
    (REPORT.replace("fast setup_slack_ps = -142.069", "fast setup_slack_ps ="), "not a number"),
    (REPORT + "slow setup_slack_ps = -600\n", "twice"),
    (REPORT.replace("16.5443", "1e+42"), "no constrained path"),
    (REPORT.replace("fast hold_slack_ps = 16.5443\n", ""), "fast section has no hold_slack_ps"),
    ("\n".join(line for line in REPORT.splitlines() if not line.startswith("fast ")), "no fast section"),
    (REPORT.split("typical:")[0], "no typical section"),
    (REPORT.replace("typical power_w = 0.00534485", "typical power_w = 0"), "typical power"),
    ("", "no slow section"),
])
def test_garbled_report_fails(tmp_path, broken, match):
    with pytest.raises(FlowMeasureError, match=match):
        measure.figures(finished_run(tmp_path, report=broken))


def test_missing_report_fails(tmp_path):
    work = finished_run(tmp_path)
    (work / "report.log").unlink()
    with pytest.raises(FlowMeasureError, match="no report"):
        measure.figures(work)


@pytest.mark.parametrize("route, match", [
    ({"detailedroute__route__net": 9674}, "no detailedroute__route__drc_errors"),
    ({"detailedroute__route__drc_errors": "3"}, "not a number"),
    ({"detailedroute__route__drc_errors": -1}, "not a violation count"),
    ({}, "no metrics"),
])
def test_garbled_route_metrics_fail(tmp_path, route, match):
    with pytest.raises(FlowMeasureError, match=match):
        measure.figures(finished_run(tmp_path, route=route))


def test_unreadable_route_metrics_fail(tmp_path):
    work = finished_run(tmp_path)
    (measure.logs(work) / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(FlowMeasureError, match="5_2_route.json"):
        measure.figures(work)


def test_flow_stopped_short_fails(tmp_path):
    work = finished_run(tmp_path)
    (measure.logs(work) / "6_report.json").unlink()
    (measure.logs(work) / "6_report.log").unlink()
    with pytest.raises(FlowMeasureError, match="stopped before its final report; the last stage logged is 5_2_route"):
        measure.figures(work)


def test_final_report_with_errors_fails(tmp_path):
    with pytest.raises(FlowMeasureError, match="1 errors"):
        measure.figures(finished_run(tmp_path, final={**FINAL, "finish__flow__errors__count": 1}))


def test_missing_final_result_fails(tmp_path):
    work = finished_run(tmp_path)
    (measure.results(work) / "6_final.spef").unlink()
    with pytest.raises(FlowMeasureError, match="6_final.spef"):
        measure.figures(work)


def test_missing_size_fails(tmp_path):
    final = {name: value for name, value in FINAL.items() if "area" not in name}
    with pytest.raises(FlowMeasureError, match="area"):
        measure.figures(finished_run(tmp_path, final=final))


def test_stage_log_without_time_fails(tmp_path):
    work = finished_run(tmp_path)
    (measure.logs(work) / "3_3_place_gp.log").write_text("Running 3_3_place_gp\n[ERROR GPL-0301] divergence\n")
    with pytest.raises(FlowMeasureError, match="3_3_place_gp"):
        measure.stage_times(work)


# as clock_check.tcl prints them, after the violators' report
CLOCK_CHECK = """\
regs.status[8]$_DFFE_PN1P_/CLK (low)   32.96    4.00  -28.96 (VIOLATED)
slow clock_pin_violations = 1930
slow setup_slack_ps = -4738.31
slow hold_slack_ps = 43.2063
"""


def test_clock_check(tmp_path):
    (tmp_path / "clock_check.log").write_text(CLOCK_CHECK)
    violations, slacks = measure.clock_check(tmp_path)
    assert violations == 1930
    assert slacks == {"setup": pytest.approx(-4738.31), "hold": pytest.approx(43.2063)}


@pytest.mark.parametrize("broken, match", [
    (CLOCK_CHECK.replace("= 1930", "= 2.5"), "not a violation count"),
    (CLOCK_CHECK.replace("slow setup_slack_ps = -4738.31\n", ""), "no setup_slack_ps"),
    (CLOCK_CHECK.replace("-4738.31", "1e30"), "no constrained path"),
    ("", "no slow section"),
])
def test_garbled_clock_check_fails(tmp_path, broken, match):
    (tmp_path / "clock_check.log").write_text(broken)
    with pytest.raises(FlowMeasureError, match=match):
        measure.clock_check(tmp_path)


def test_missing_clock_check_fails(tmp_path):
    with pytest.raises(FlowMeasureError, match="no clock check"):
        measure.clock_check(tmp_path)
