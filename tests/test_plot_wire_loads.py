import json
import shutil
from pathlib import Path

import pytest

import plot_wire_loads as wires

CASE = Path(__file__).resolve().parent / "cases" / "wire_report"


@pytest.fixture
def run(tmp_path):
    """The hand-made sign-off folder, with its one input file, as a project root."""
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    return tmp_path


def entries(root):
    report = wires.load_report(root / "report.json", root)
    return wires.margins(report, wires.limits(root / "limits.toml"), root)


def test_pairs_take_the_plain_row_with_most_corners(run):
    found = wires.pairs(wires.limits(run / "limits.toml"))
    assert [(single["name"], doubled["name"]) for single, doubled in found] == [
        ("spacing", "spacing_wire2x"), ("eye_ss", "eye_wire2x")]


def test_every_doubled_row_of_the_project_has_a_plain_row():
    found = wires.pairs(wires.limits())
    assert found
    for single, doubled in found:
        assert single["figure"] == doubled["figure"]
        assert "at" not in single


def test_margins_at_each_corner_from_the_values_table(run):
    found, every_corner = entries(run)
    assert every_corner
    spacing, eye = found
    assert spacing["margins"] == [{"tt": 2.5, "ss": 1.5, "ff": 3.0}, {"tt": 2.0, "ss": 1.0, "ff": 2.5}]
    assert eye["margins"] == [{"ss": 40.0}, {"ss": 15.0}]


def test_without_the_values_table_the_worst_corner_stands(run):
    (run / "spec" / "values.csv").unlink()
    found, every_corner = entries(run)
    assert not every_corner
    assert found[0]["margins"] == [{"ss": 1.5}, {"ss": 1.0}]
    assert found[1]["margins"] == [{"ss": 40.0}, {"ss": 15.0}]


def test_a_missing_report_fails(run):
    (run / "report.json").unlink()
    with pytest.raises(wires.ReportError, match="missing"):
        entries(run)


def test_a_changed_input_fails(run):
    with open(run / "limits.toml", "a") as stream:
        stream.write("\n")
    with pytest.raises(wires.ReportError, match="limits.toml"):
        entries(run)


def test_a_missing_input_fails(run):
    (run / "limits.toml").rename(run / "moved.toml")
    with pytest.raises(wires.ReportError, match="missing"):
        wires.load_report(run / "report.json", run)


def test_a_report_without_inputs_fails(run):
    report = json.loads((run / "report.json").read_text())
    report["inputs"] = {}
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(wires.ReportError, match="no input files"):
        entries(run)


def test_a_report_without_the_spec_check_fails(run):
    report = json.loads((run / "report.json").read_text())
    report["not_run"] = ["spec"]
    del report["checks"]["spec"]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(wires.ReportError, match="spec check"):
        entries(run)


def test_a_values_table_from_another_run_fails(run):
    table = run / "spec" / "values.csv"
    table.write_text(table.read_text().replace("spacing,ss,3.5", "spacing,ss,3.25"))
    with pytest.raises(wires.ReportError, match="not from the run"):
        entries(run)


def test_a_row_without_a_value_fails(run):
    report = json.loads((run / "report.json").read_text())
    del report["figures"]["spec.eye_wire2x"]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(wires.ReportError, match="eye_wire2x"):
        entries(run)


def test_a_corner_missing_from_the_values_table_fails(run):
    table = run / "spec" / "values.csv"
    table.write_text("".join(line for line in table.read_text().splitlines(keepends=True)
                             if not line.startswith("spacing,ff")))
    with pytest.raises(wires.ReportError, match="spacing has values"):
        entries(run)


def test_the_script_exits_plainly_without_a_report(tmp_path, monkeypatch):
    monkeypatch.setattr(wires, "REPORT", tmp_path / "report.json")
    with pytest.raises(SystemExit) as stopped:
        wires.main()
    assert "plot_wire_loads:" in str(stopped.value.code) and "missing" in str(stopped.value.code)

