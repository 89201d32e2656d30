import re
import sys
from pathlib import Path

import numpy as np
import pytest

import sampler
import sampler_offset
from rxbench import mismatch
from rxbench import sampler_measure as sm

PERIOD = 250e-12
VDD = 0.7
DECKS = Path(__file__).resolve().parents[1] / "benches" / "decks"


def toggling(time, changes, start):
    """A 0/VDD wave that starts at start and toggles at each change, crossing VDD/2 there."""
    level, value = start, np.full(time.size, start, dtype=float)
    for change in changes:
        new = VDD - level
        ramp = np.clip((time - change + 1e-12) / 2e-12, 0, 1)
        value = np.where(time >= change - 1e-12, level + (new - level) * ramp, value)
        level = new
    return value


def clock(time, first_edge=100e-12):
    return np.where(((time - first_edge) % PERIOD) < PERIOD / 2, VDD, 0.0) * (time >= first_edge)


@pytest.fixture
def flip():
    """Clock edges at 100 and 350 ps; outp rises 30 ps and outn falls 42 ps after the second."""
    time = np.arange(0, 600e-12, 0.25e-12)
    clk = clock(time)
    outp = toggling(time, [350e-12 + 30e-12], 0.0)
    outn = toggling(time, [350e-12 + 42e-12], VDD)
    return time, clk, outp, outn


# decision timing

def test_delay_is_the_later_output(flip):
    time, clk, outp, outn = flip
    edge = sm.clock_edges(time, clk, VDD / 2)[1]
    assert edge == pytest.approx(350e-12, abs=0.5e-12)
    assert sm.decision_delay(time, clk, outp, outn, VDD / 2, edge, +1) == pytest.approx(42e-12, abs=0.5e-12)
    assert sm.output_delays(time, clk, outp, outn, VDD / 2, edge, +1) == pytest.approx((30e-12, 42e-12), abs=0.5e-12)


def test_delay_counts_from_the_rising_clock_edge(flip):
    time, clk, outp, outn = flip
    falling = sm.crossings(time, clk, VDD / 2, rising=False)
    assert falling[0] == pytest.approx(225e-12, abs=0.5e-12)
    rising = sm.clock_edges(time, clk, VDD / 2)
    assert rising[0] == pytest.approx(100e-12, abs=0.5e-12)


def test_wrong_sign_raises(flip):
    time, clk, outp, outn = flip
    edge = sm.clock_edges(time, clk, VDD / 2)[1]
    with pytest.raises(sm.MeasureError):
        sm.decision_delay(time, clk, outp, outn, VDD / 2, edge, -1)


def test_no_decision_before_the_next_edge_raises(flip):
    time, clk, outp, outn = flip
    first = sm.clock_edges(time, clk, VDD / 2)[0]
    with pytest.raises(sm.MeasureError):
        sm.decision_delay(time, clk, outp, outn, VDD / 2, first, +1)


def test_missing_decision_counts_the_window(flip):
    time, clk, outp, outn = flip
    first, second = sm.clock_edges(time, clk, VDD / 2)[:2]
    delay, decided = sm.decision_delay_or_window(time, clk, outp, outn, VDD / 2, first, +1)
    assert not decided
    assert delay == pytest.approx(second - first, abs=0.5e-12)
    delay, decided = sm.decision_delay_or_window(time, clk, outp, outn, VDD / 2, second, +1)
    assert decided
    assert delay == pytest.approx(42e-12, abs=0.5e-12)


def test_wrong_decision_counts_the_window(flip):
    time, clk, outp, outn = flip
    second = sm.clock_edges(time, clk, VDD / 2)[1]
    delay, decided = sm.decision_delay_or_window(time, clk, outp, outn, VDD / 2, second, -1)
    assert not decided
    assert delay == pytest.approx(time[-1] - second, abs=0.5e-12)


def test_worst_in_both_orders():
    assert sm.worst([30e-12, 45e-12]) == 45e-12
    assert sm.worst([45e-12, 30e-12]) == 45e-12
    with pytest.raises(sm.MeasureError):
        sm.worst([])
    with pytest.raises(sm.MeasureError):
        sm.worst([30e-12, np.nan])


def test_garbled_waveform_raises():
    time = np.arange(0, 100e-12, 1e-12)
    with pytest.raises(sm.MeasureError):
        sm.crossings(time, np.zeros(50), 0.35)
    with pytest.raises(sm.MeasureError):
        sm.crossings(time[::-1], np.zeros(time.size), 0.35)
    with pytest.raises(sm.MeasureError):
        sm.clock_edges(time, np.zeros(time.size), 0.35)


def test_settled_decision_sign_and_unsettled_pair(flip):
    time, clk, outp, outn = flip
    assert sm.settled_decision(time, outp, outn, 300e-12, VDD) == -1
    assert sm.settled_decision(time, outp, outn, 500e-12, VDD) == 1
    with pytest.raises(sm.MeasureError):
        sm.settled_decision(time, outp, outn, 385e-12, VDD)


def test_scale_to_target_uses_the_smallest_sample():
    assert sm.scale_to_target(40e-3, [10e-3, -12e-3], 20e-3) == pytest.approx(80e-3)
    assert sm.scale_to_target(40e-3, [-12e-3, 10e-3], 20e-3) == pytest.approx(80e-3)
    with pytest.raises(sm.MeasureError):
        sm.scale_to_target(40e-3, [], 20e-3)


# resolve bench drive and run

def test_drive_alternates_and_changes_between_edges():
    amplitude = 30e-3
    points = np.array(sampler.pattern(amplitude, 15e-12).split(), dtype=float).reshape(-1, 2)
    for k, sign in enumerate(sampler.signs()):
        edge = sampler.CLOCK_START + 15e-12 + k * sampler.PERIOD
        assert np.interp(edge, points[:, 0], points[:, 1]) == pytest.approx(sign * amplitude)
    assert sampler.signs()[:3] == [1, -1, 1]


def write_run(path, time, columns):
    rows = [np.column_stack([time, column]) for column in columns]
    np.savetxt(path, np.hstack(rows))


def test_run_reads_power_and_clock_charge(tmp_path):
    time = np.arange(0, sampler.CLOCK_START + 6 * PERIOD, 0.25e-12)
    clk = clock(time, sampler.CLOCK_START)
    signs = np.array(sampler.signs())
    edges = sampler.CLOCK_START + PERIOD * np.arange(sampler.EDGES)
    outp = toggling(time, edges + 30e-12, 0.0)
    outn = toggling(time, edges + 40e-12, VDD)
    drive = 10e-3 * np.interp(time, edges, signs.astype(float), left=1)
    supply = np.full(time.size, -10e-6)
    # 0.7 fF charged on each rising edge
    pin = np.zeros(time.size)
    for edge in edges:
        pin += np.where(np.abs(time - edge) < 5e-12, 0.7e-15 * VDD / 10e-12, 0.0)
    write_run(tmp_path / "trial.dat", time,
              [clk, outp, outn, 0.5 + drive / 2, 0.5 - drive / 2, np.full(time.size, VDD), supply, pin])
    run = sampler.Run(tmp_path, "trial")
    run.check_signs()
    assert run.power() == pytest.approx(7e-6, rel=1e-3)
    assert run.clock_cap() == pytest.approx(0.7e-15, rel=0.02)
    delays = run.delays()
    assert [s for s, _ in delays] == list(sampler.signs()[sampler.FIRST_MEASURED:])
    assert all(d == pytest.approx(40e-12, abs=1e-12) for _, d in delays)


def test_run_with_a_missing_column_raises(tmp_path):
    time = np.arange(0, 1e-9, 1e-12)
    write_run(tmp_path / "short.dat", time, [np.zeros(time.size)] * 3)
    with pytest.raises(sm.MeasureError):
        sampler.Run(tmp_path, "short")


# offset search

def run_search(offset, first=32e-3, count=11):
    """The bench's search with an ideal comparator: each decision moves the level against itself."""
    level, levels, decisions = 0.0, [], []
    for step in sm.search_steps(first, count):
        decision = 1 if level > offset else -1
        levels.append(level)
        decisions.append(decision)
        level -= decision * step
    return levels, decisions


def test_search_steps_halve():
    assert sm.search_steps(32e-3, 4) == pytest.approx([32e-3, 16e-3, 8e-3, 4e-3])
    with pytest.raises(sm.MeasureError):
        sm.search_steps(0, 4)


@pytest.mark.parametrize("offset", [3.21e-3, -7.7e-3, 41e-3])
def test_search_finds_the_offset_with_its_sign(offset):
    levels, decisions = run_search(offset)
    assert sm.offset_from_decisions(levels, decisions) == pytest.approx(offset, abs=0.07e-3)


def test_search_out_of_range_raises():
    levels, decisions = run_search(80e-3)
    with pytest.raises(sm.MeasureError):
        sm.offset_from_decisions(levels, decisions)


def test_contradicting_or_garbled_decisions_raise():
    with pytest.raises(sm.MeasureError):
        sm.offset_from_decisions([1e-3, 2e-3], [1, -1])
    with pytest.raises(sm.MeasureError):
        sm.offset_from_decisions([1e-3, 2e-3], [-1, 0])
    with pytest.raises(sm.MeasureError):
        sm.offset_from_decisions([1e-3], [-1, 1])


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9}


def deck_cards(text):
    """Cards of a deck, continuation lines joined and comments left out."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            cards.append(line.strip())
    return cards


def evaluate(expression, values):
    expression = re.sub(r"\b([0-9.]+)([fpn])\b", lambda m: f"({m.group(1)}*{SUFFIX[m.group(2)]})", expression)
    return eval(expression, {}, values)


def offset_deck():
    """The committed deck's cards and its .param values, with the bench's own put first."""
    cards = deck_cards((DECKS / sampler_offset.DECK).read_text())
    values = {"vdd": VDD, "wire_scale": 1.0, "rspread": 1.0}
    values.update({key: float(value) for key, value in sampler_offset.search_params().items()})
    for card in cards:
        if card.lower().startswith(".param"):
            key, expression = card[len(".param"):].split("=", 1)
            values[key.strip()] = evaluate(expression.strip().strip("{}"), values)
    return cards, values


def test_step_in_force_at_each_gate_window():
    cards, values = offset_deck()
    source = next(card for card in cards if card.lower().startswith("vstep "))
    words = re.findall(r"\{[^}]*\}|[^\s(){}]+", source[source.lower().index("pwl(") + 4:])
    numbers = [evaluate(word.strip("{}"), values) for word in words]
    points = np.array(numbers, dtype=float).reshape(-1, 2)
    assert np.all(np.diff(points[:, 0]) > 0)

    steps = sm.search_steps(sampler_offset.FIRST_STEP, sampler_offset.SEARCH_DECISIONS)
    for k, step in enumerate(steps):
        window = sampler_offset.FIRST_EDGE + (sampler_offset.WARMUP_EDGES + k + sampler_offset.GATE_START) * PERIOD
        assert np.interp(window, points[:, 0], points[:, 1]) == pytest.approx(step)
        assert np.interp(window + sampler_offset.GATE_WIDTH * PERIOD, points[:, 0], points[:, 1]) == pytest.approx(step)


def test_offset_deck_holds_the_clock_and_search_until_the_supply_settles():
    cards, values = offset_deck()
    assert values["ramp"] > 0 and values["clock_delay"] > values["ramp"]
    assert values["first_edge"] + values["gate_start"] * PERIOD > values["clock_delay"]
    assert values["stop"] > values["first_edge"] + (sampler_offset.WARMUP_EDGES + sampler_offset.SEARCH_DECISIONS - 1) * PERIOD
    supplies = [card for card in cards if card.split()[0].lower() in ("vdd", "vbench")]
    assert len(supplies) == 2 and all("pwl(0 0 {ramp} {vdd})" in card for card in supplies)
    lowered = [card.lower() for card in cards]
    assert not any(card.startswith((".nodeset", ".ic")) for card in lowered)


def test_offset_deck_names_its_files_by_run():
    cards, _ = offset_deck()
    writes = [card for card in cards if card.lower().startswith(("wrdata", "write"))]
    assert writes and all(card.split()[1].startswith("{$name}") for card in writes)


def test_offset_deck_b_sources_take_single_parameters():
    """ngspice writes a brace in a B source out as its parts, so {a*b + c} in a divisor loses its grouping."""
    cards, _ = offset_deck()
    for card in cards:
        if card.lower().startswith("b"):
            for expression in re.findall(r"\{([^}]*)\}", card):
                assert re.fullmatch(r"\s*\w+\s*", expression), card


def test_offset_bench_fails_on_a_die_that_fails(tmp_path, monkeypatch, capsys):
    def sample(folder, header, netlist, cell, seed, common_mode=sampler_offset.COMMON_MODE):
        if seed == 2:
            raise sm.MeasureError("the outputs have not settled")
        return seed * 1e-3

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(sampler_offset.spice, "_runs", sampler_offset.spice._runs)
    monkeypatch.setattr(sampler_offset, "sample_offset", sample)
    monkeypatch.setattr(sys, "argv", ["sampler_offset.py", "--samples", "3", "--runs", "1", "--out", str(tmp_path)])
    with pytest.raises(sm.MeasureError, match="1 of 3 dies failed"):
        sampler_offset.main()
    captured = capsys.readouterr()
    assert "offset_3sigma_mv" not in captured.out
    assert "seed 2: failed, the outputs have not settled" in captured.err


# statistics

def test_statistics_known_answer():
    mean, sigma, figure = sm.offset_statistics([-1e-3, -2e-3, -3e-3, -4e-3, -5e-3])
    assert mean == pytest.approx(-3e-3)
    assert sigma == pytest.approx(1.5811e-3, rel=1e-4)
    assert figure == pytest.approx(3e-3 + 3 * 1.5811e-3, rel=1e-4)


def test_statistics_need_two_finite_samples():
    with pytest.raises(sm.MeasureError):
        sm.offset_statistics([1e-3])
    with pytest.raises(sm.MeasureError):
        sm.offset_statistics([1e-3, np.nan])


# mismatch copies

CELL = """* test cell
.subckt cdr_sampler inp inn clk outp outn vdd vss
Nbig xn inp tail vss nmos_lvt l=21n nfin=16
Nsmall latn latp vdd vdd pmos_lvt
+ l=21n nfin=1
Cw_xn xn vss {0.15f*wire_scale}
.ends
"""


def test_subcircuit_joins_continuations():
    text = "* other\n.subckt other a b\nR1 a b 1\n.ends\n" + CELL
    block = sm.subcircuit(text, "cdr_sampler")
    assert block.startswith(".subckt cdr_sampler")
    assert "pmos_lvt l=21n nfin=1" in block
    with pytest.raises(sm.MeasureError):
        sm.subcircuit(text, "cdr_ctle")


def test_mismatch_copy_draws_by_fin_count():
    copy = mismatch.mismatch_copy(sm.subcircuit(CELL, "cdr_sampler"), "cdr_sampler_seed7",
                                  np.random.default_rng(7), 15e-3)
    assert ".subckt cdr_sampler_seed7 " in copy
    drawn = [float(line.split("delvtrand=")[1]) for line in copy.splitlines() if "delvtrand=" in line]
    generator = np.random.default_rng(7)
    expected = [generator.normal(0, 15e-3 / 4), generator.normal(0, 15e-3)]
    assert drawn == pytest.approx(expected, rel=1e-5)
    assert "Cw_xn" in copy and copy.count("delvtrand") == 2
