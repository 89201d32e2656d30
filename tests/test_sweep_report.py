import pytest

import sweep_report


def test_printed_keeps_the_last_value_of_each_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("resolve_ps = 40.1\nnoise line\nresolve_ps = 41.2\n# CPU 3 s\nband = 3\n")
    assert sweep_report.printed(log) == {"resolve_ps": "41.2", "band": "3"}


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(sweep_report.ReportError):
        sweep_report.bench_output(tmp_path / "absent.log", None)


def test_a_run_folder_needs_exactly_one_command_log(tmp_path):
    folder = tmp_path / "run"
    for corner in ("tt", "ss"):
        path = folder / "spec" / "sampler" / corner
        path.mkdir(parents=True)
        (path / "command.log").write_text("resolve_ps = 40\n")
    with pytest.raises(sweep_report.ReportError):
        sweep_report.bench_output(tmp_path / "run.log", folder)
