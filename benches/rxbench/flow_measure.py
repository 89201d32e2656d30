"""Flow bench measurements: the stock flow's route, size and stage times, and the report's slack and power."""

import json
import math
import re
from pathlib import Path

DESIGN = ("asap7", "cdr_logic", "base")
ROUTE_STAGE = "5_2_route"
FINAL_STAGE = "6_report"
FINAL_RESULTS = ("6_final.odb", "6_final.v", "6_final.spef", "6_final.sdc")

BIT_RATE = 16e9

SLACK_CORNERS = ("slow", "fast")
REPORT_CORNERS = (*SLACK_CORNERS, "typical")
REPORT_LINE = re.compile(r"^(\w+) (\w+) =(.*)$")
# OpenSTA's worst slack is 1e30 s when no path is constrained.
NO_PATH_PS = 1e20

ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)")


class FlowMeasureError(RuntimeError):
    pass


def logs(work):
    return Path(work, "logs", *DESIGN)


def results(work):
    return Path(work, "results", *DESIGN)


def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowMeasureError(f"no metrics {path}")
    try:
        metrics = json.loads(path.read_text())
    except ValueError as error:
        raise FlowMeasureError(f"{path}: {error}") from None
    if not isinstance(metrics, dict) or not metrics:
        raise FlowMeasureError(f"{path} holds no metrics")
    return metrics


def metric(metrics, name, source):
    if name not in metrics:
        raise FlowMeasureError(f"{source} has no {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowMeasureError(f"{source}: {name} is {value!r}, not a number")
    return value


def stage_logs(work):
    """The stages that wrote a finished log, in order."""
    return sorted(path.stem for path in logs(work).glob("*.log") if not path.stem.endswith(".tmp"))


def final_metrics(work):
    """The final report's metrics; raise unless the flow reached it without error and left every final result."""
    path = logs(work) / f"{FINAL_STAGE}.json"
    if not path.is_file():
        stages = stage_logs(work)
        last = stages[-1] if stages else "nothing"
        raise FlowMeasureError(f"the flow stopped before its final report; the last stage logged is {last}")
    metrics = read_metrics(path)
    errors = metric(metrics, "finish__flow__errors__count", path.name)
    if errors:
        raise FlowMeasureError(f"the final report logged {errors:g} errors")
    missing = [name for name in FINAL_RESULTS if not (results(work) / name).is_file()]
    if missing:
        raise FlowMeasureError(f"the flow left no {', '.join(missing)} in {results(work)}")
    return metrics


def route_violations(metrics, source="the route metrics"):
    count = metric(metrics, "detailedroute__route__drc_errors", source)
    if count != int(count) or count < 0:
        raise FlowMeasureError(f"{source}: {count} is not a violation count")
    return int(count)


def size(metrics, source="the final metrics"):
    """Standard cells (taps and ties in, fill out) and their area in um2."""
    cells = metric(metrics, "finish__design__instance__count__stdcell", source)
    area = metric(metrics, "finish__design__instance__area__stdcell", source)
    if cells <= 0 or area <= 0:
        raise FlowMeasureError(f"{source}: {cells} cells in {area} um2")
    return int(cells), float(area)


def read_report(text):
    """The report's "CORNER NAME = NUMBER" lines as {(corner, name): value}.

    Other lines are the tools' own reports. A line that starts with a corner's name and has the
    figure form must hold one finite number, and no figure may come twice.
    """
    figures = {}
    for line in (text or "").splitlines():
        found = REPORT_LINE.match(line.strip())
        if not found or found[1] not in REPORT_CORNERS:
            continue
        corner, name, value = found[1], found[2], found[3].strip()
        try:
            number = float(value)
        except ValueError:
            raise FlowMeasureError(f"{corner} {name}: '{value}' is not a number") from None
        if not math.isfinite(number):
            raise FlowMeasureError(f"{corner} {name} is {value}")
        if (corner, name) in figures:
            raise FlowMeasureError(f"{corner} {name} printed twice")
        figures[corner, name] = number
    return figures


def need(figures, corner, name):
    if not any(key[0] == corner for key in figures):
        raise FlowMeasureError(f"the report has no {corner} section")
    if (corner, name) not in figures:
        raise FlowMeasureError(f"the report's {corner} section has no {name}")
    return figures[corner, name]


def slacks(figures):
    """Worst setup and hold slack in ps, as {(corner, "setup" or "hold"): ps}."""
    found = {}
    for corner in SLACK_CORNERS:
        for check in ("setup", "hold"):
            value = need(figures, corner, f"{check}_slack_ps")
            if abs(value) >= NO_PATH_PS:
                raise FlowMeasureError(f"{corner} {check}: no constrained path")
            found[corner, check] = value
    return found


def typical_power(figures):
    """Typical power in W."""
    power = need(figures, "typical", "power_w")
    if power <= 0:
        raise FlowMeasureError(f"typical power is {power} W")
    return power


def load_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowMeasureError(f"no report {path}")
    return read_report(path.read_text())


def stage_times(work):
    """{stage: (wall s, CPU s)} from each stage log's time line."""
    times = {}
    for stage in stage_logs(work):
        text = (logs(work) / f"{stage}.log").read_text(errors="replace")
        lines = [found for line in text.splitlines() if (found := ELAPSED.match(line))]
        if not lines:
            raise FlowMeasureError(f"the log of {stage} has no time line")
        hours, minutes, seconds, user, system = lines[-1].groups()
        wall = int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
        times[stage] = (wall, float(user) + float(system))
    return times


def bench_figures(route, final, report):
    """The bench's figures, in the units they print in, from the route and final metrics and the report's figures."""
    found = {"route_violations": route_violations(route)}
    for (corner, check), ps in slacks(report).items():
        found[f"{check}_slack_{corner}_ns"] = ps / 1000
    power = typical_power(report)
    found["logic_energy_pj_per_bit"] = power / BIT_RATE * 1e12
    found["logic_power_mw"] = power * 1e3
    found["cells"], found["area_um2"] = size(final)
    return found


def clock_check(work):
    """Clock-pin violations and the slow corner's slacks in ps of the synthesised logic, from clock_check.log."""
    path = Path(work) / "clock_check.log"
    if not path.is_file():
        raise FlowMeasureError(f"no clock check {path}")
    found = read_report(path.read_text())
    violations = need(found, "slow", "clock_pin_violations")
    if violations != int(violations) or violations < 0:
        raise FlowMeasureError(f"{path.name}: {violations} is not a violation count")
    slacks = {check: need(found, "slow", f"{check}_slack_ps") for check in ("setup", "hold")}
    for check, value in slacks.items():
        if abs(value) >= NO_PATH_PS:
            raise FlowMeasureError(f"{path.name}: slow {check}: no constrained path")
    return int(violations), slacks


def figures(work):
    """The bench's figures from a finished run in work."""
    final = final_metrics(work)
    route = read_metrics(logs(work) / f"{ROUTE_STAGE}.json")
    return bench_figures(route, final, load_report(Path(work) / "report.log"))
