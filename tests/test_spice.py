import argparse
import os
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from rxbench import spice


def test_prepare_writes_the_spiceinit_once_and_mends_a_wrong_one(tmp_path):
    spice.prepare(tmp_path)
    init = tmp_path / ".spiceinit"
    assert init.read_text() == spice.SPICEINIT
    assert "osdi" in spice.SPICEINIT and "num_threads=1" in spice.SPICEINIT
    before = init.stat().st_mtime_ns
    spice.prepare(tmp_path)
    assert init.stat().st_mtime_ns == before

    init.write_text("")
    spice.prepare(tmp_path)
    assert init.read_text() == spice.SPICEINIT
    assert sorted(p.name for p in tmp_path.iterdir()) == [".spiceinit"]


def test_crossed_header_moves_temperature_supply_and_spreads(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ff")
    spice.add_crossing_options(parser)
    given, tag = spice.crossing(parser.parse_args(["--temp", "105", "--vdd", "0.665"]))
    assert given == {"temp": 105.0, "vdd": 0.665}
    assert tag == "ff_temp105_vdd0.665"
    text = spice.crossed_header(tmp_path, "ff", given).read_text()
    assert ".temp 105.0" in text
    assert ".param vdd=0.665" in text
    assert ".param rspread=0.8" in text
    assert "7nm_FF.pm" in text


def test_crossing_refused_under_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere/header.spice")
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss")
    spice.add_crossing_options(parser)
    with pytest.raises(spice.SimError):
        spice.crossing(parser.parse_args(["--temp", "-40"]))


def test_no_crossing_keeps_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss")
    spice.add_crossing_options(parser)
    assert spice.crossing(parser.parse_args([])) == ({}, "ss")


FAKE_NGSPICE = f"""#!{sys.executable}
# stand-in for ngspice: counts the runs alive beside it, spends CPU and prints tran_end
import os, sys, time
from pathlib import Path
runs = Path(os.environ["RUNS"])
mine = runs / str(os.getpid())
mine.touch()
with open(f"{{runs}}.counts", "a") as counts:
    counts.write(f"{{len(list(runs.iterdir()))}}\\n")
while time.process_time() < float(os.environ.get("SPIN_S", "0.2")):
    pass
mine.unlink()
print(os.environ.get("LOG_LINES", "").replace("|", "\\n"))
print(f"tran_end = {{os.environ.get('TRAN_END', '1e-9')}}")
sys.exit(int(os.environ.get("EXIT_CODE", "0")))
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    runs = tmp_path / "runs"
    runs.mkdir()
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("RUNS", str(runs))
    yield tmp_path / "runs.counts"
    spice.limit_runs(spice.RUNS_AT_ONCE)


def test_runs_at_once_stay_under_the_cap(tmp_path, fake_ngspice):
    spice.limit_runs(2)
    with ThreadPoolExecutor(max_workers=6) as outer:
        list(outer.map(lambda n: spice.run("* deck\n", tmp_path / f"part{n % 2}" / str(n), "one", end_time=1e-9),
                       range(6)))
    counts = [int(line) for line in fake_ngspice.read_text().split()]
    assert len(counts) == 6
    assert max(counts) == 2


def test_cpu_is_charged_to_the_folder_and_those_above(tmp_path, fake_ngspice):
    for n in range(2):
        spice.run("* deck\n", tmp_path / "part" / f"run{n}", "one")
    spice.run("* deck\n", tmp_path / "other", "one")
    one = spice.cpu_spent(tmp_path / "part" / "run0")
    assert 0.1 < one < 1.0
    assert spice.cpu_spent(tmp_path / "part") == pytest.approx(one + spice.cpu_spent(tmp_path / "part" / "run1"))
    assert spice.cpu_spent(tmp_path) > spice.cpu_spent(tmp_path / "part")
    assert spice.cpu_spent(tmp_path / "nowhere") == 0


def test_a_failed_run_raises_and_still_counts(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("EXIT_CODE", "3")
    with pytest.raises(spice.SimError, match="exit 3"):
        spice.run("* deck\n", tmp_path / "failed", "one")
    assert spice.cpu_spent(tmp_path / "failed") > 0.1


def test_a_run_past_its_timeout_is_killed(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("SPIN_S", "5")
    started = time.monotonic()
    with pytest.raises(subprocess.TimeoutExpired):
        spice.run("* deck\n", tmp_path / "slow", "one", timeout=0.3)
    assert time.monotonic() - started < 3


def test_a_cap_of_no_runs_is_refused():
    with pytest.raises(ValueError):
        spice.limit_runs(0)


PAUSED = ("Reference value :  6.77017e-091 : condition met: stop  when v(sd) > 0.35 when time > 2e-09"
          "|doAnalyses: Too many iterations without convergence||run simulation interrupted")


def test_a_run_that_paused_on_its_condition_counts_as_whole(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("LOG_LINES", PAUSED)
    monkeypatch.setenv("TRAN_END", "6.77e-9")
    text = spice.run("* deck\n", tmp_path, "paused", end_time=22e-9, stops=True)
    assert spice.measures(text)["tran_end"] == 6.77e-9
    with pytest.raises(spice.SimError, match="doAnalyses"):
        spice.run("* deck\n", tmp_path, "paused", end_time=22e-9)


@pytest.mark.parametrize("lines", ["doAnalyses: TRAN:  Timestep too small|simulation(s) aborted",
                                   PAUSED + "|Error: no such vector sd"])
def test_a_run_that_may_pause_still_fails_on_an_abort(tmp_path, fake_ngspice, monkeypatch, lines):
    monkeypatch.setenv("LOG_LINES", lines)
    monkeypatch.setenv("TRAN_END", "6.77e-9")
    with pytest.raises(spice.SimError):
        spice.run("* deck\n", tmp_path, "aborted", end_time=22e-9, stops=True)


def test_a_run_that_may_pause_must_reach_its_end_when_it_did_not(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("TRAN_END", "6.77e-9")
    with pytest.raises(spice.SimError, match="stopped at"):
        spice.run("* deck\n", tmp_path, "short", end_time=22e-9, stops=True)


def stopping_run(tmp_path, monkeypatch, logs):
    """spice.run that writes the next log text and raises while one is left."""
    ran = []

    def run(deck, folder, name="run", end_time=None, timeout=None, stops=False):
        ran.append(deck)
        if logs:
            (tmp_path / f"{name}.log").write_text(logs.pop(0))
            raise spice.SimError("stopped")
        return ""

    monkeypatch.setattr(spice, "run", run)
    return ran


def test_run_with_steps_goes_down_the_ladder_on_a_short_step(tmp_path, monkeypatch):
    ran = stopping_run(tmp_path, monkeypatch, ["doAnalyses: TRAN:  Timestep too small; time = 3.8e-09"])
    made = spice.run_with_steps(tmp_path, "die", (5e-12, 2e-12), lambda step: (f"deck {step}", 1e-9, "extra"))
    assert ran == ["deck 5e-12", "deck 2e-12"] and made == ("deck 2e-12", 1e-9, "extra")


def test_run_with_steps_raises_on_an_operating_point_or_the_last_step(tmp_path, monkeypatch):
    stopping_run(tmp_path, monkeypatch, ["Timestep too small; initial timepoint: trouble with node \"ibias\""])
    with pytest.raises(spice.SimError):
        spice.run_with_steps(tmp_path, "die", (5e-12, 2e-12), lambda step: ("deck", 1e-9))
    stopping_run(tmp_path, monkeypatch, ["Timestep too small; time = 1e-9"] * 2)
    with pytest.raises(spice.SimError):
        spice.run_with_steps(tmp_path, "die", (5e-12, 2e-12), lambda step: ("deck", 1e-9))


def references(*times):
    return b"".join(b" Reference value : % 12.5e\r" % t for t in times)


def test_progress_keeps_reference_values_out_of_the_log_and_reports_every_step():
    shown = []
    progress = spice.Progress("lane", 20e-9, report=shown.append)
    output = b"No. of Data Columns : 12\n" + references(0.4e-9, 0.9e-9, 1.1e-9, 3.3e-9) + b"\ntran_end = 2e-08\n"

    # pieces that cut a reference value, and a line, in two
    kept = b"".join(progress.feed(output[at:at + 7]) for at in range(0, len(output), 7)) + progress.close()
    assert kept == b"No. of Data Columns : 12\n\ntran_end = 2e-08\n"
    assert [line.split(" (")[0] for line in shown] == ["lane: 1.10 ns of 20.00 ns", "lane: 3.30 ns of 20.00 ns"]
    assert "(16 %)" in shown[1]
    assert not any(spice.MEASURE.match(line) for line in shown)


def test_progress_without_a_label_reports_nothing_and_keeps_other_lines_whole():
    shown = []
    progress = spice.Progress(report=shown.append)
    output = references(1e-9) + b"1 : condition met: stop when v(sd) > 0.35\r\nWarning: no end\r"
    assert progress.feed(output) + progress.close() == b"1 : condition met: stop when v(sd) > 0.35\r\nWarning: no end\r"
    assert shown == []


def test_a_run_with_progress_prints_it_on_stderr_and_not_in_the_log(tmp_path, fake_ngspice, monkeypatch, capsys):
    monkeypatch.setenv("LOG_LINES", references(3e-9, 6e-9).decode())
    monkeypatch.setenv("TRAN_END", "6e-9")
    text = spice.run("* deck\n", tmp_path, "long", end_time=6e-9, progress=True)
    assert "Reference value" not in text and spice.measures(text)["tran_end"] == 6e-9
    captured = capsys.readouterr()
    assert captured.out == ""
    assert [line.split(" after")[0] for line in captured.err.splitlines()] == [
        "long: 3.00 ns of 6.00 ns (50 %)", "long: 6.00 ns of 6.00 ns (100 %)"]
    with pytest.raises(ValueError):
        spice.run("* deck\n", tmp_path, "long", progress=True)


def test_deck_call_includes_the_parts_in_order_ahead_of_the_deck(tmp_path):
    made = spice.write_part(tmp_path, "run_link", "* link\n")
    text = spice.deck_call("ctle_eye.sp", "header.spice", "cells.spice", {"stop": 1e-9}, {"name": "run"},
                           parts=[made, "ctle_eye_front.sp"])
    lines = text.splitlines()
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes[2:] == [str(made), str(spice.DECKS / "ctle_eye_front.sp"), str(spice.DECKS / "ctle_eye.sp")]
    assert lines.index(".param stop=1e-09") < lines.index(f".include {made}")
    assert made == tmp_path.resolve() / "run_link.sp" and made.read_text() == "* link\n"


# slots shared between benches

def test_no_slots_without_the_variable(monkeypatch):
    monkeypatch.delenv(spice.SLOTS, raising=False)
    assert spice.slot_count() is None
    with spice.slot():
        pass


@pytest.mark.parametrize("given", ["8", "/tmp/slots:", "/tmp/slots:0", "/tmp/slots:two"])
def test_a_garbled_slot_variable_fails(monkeypatch, given):
    monkeypatch.setenv(spice.SLOTS, given)
    with pytest.raises(ValueError, match="FOLDER:COUNT"):
        spice.slot_count()


def test_a_run_waits_for_a_free_slot(monkeypatch, tmp_path):
    monkeypatch.setenv(spice.SLOTS, f"{tmp_path}:1")
    order = []
    first_in = threading.Event()
    release = threading.Event()

    def first():
        with spice.slot():
            order.append("first in")
            first_in.set()
            release.wait(10)
            order.append("first out")

    def second():
        first_in.wait(10)
        with spice.slot():
            order.append("second in")

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    first_in.wait(10)
    time.sleep(0.3)
    assert order == ["first in"]
    release.set()
    for thread in threads:
        thread.join(10)
    assert order == ["first in", "first out", "second in"]
