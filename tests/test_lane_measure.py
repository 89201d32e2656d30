import numpy as np
import pytest

from rxbench import lane_measure as lm
from rxbench import prbs, spice


def square(frequency, stop, step=1e-12, high=0.7, delay=0.0):
    time = np.arange(0, stop, step)
    value = np.where(np.sin(2 * np.pi * frequency * (time - delay)) > 0, high, 0.0)
    return time, value


def test_crossings_give_the_period():
    time, value = square(1e9, 10e-9, delay=0.1e-9)
    rising = lm.crossings(time, value, 0.35)
    falling = lm.crossings(time, value, 0.35, rising=False)
    assert np.allclose(np.diff(rising), 1e-9, atol=2e-12)
    assert rising[0] == pytest.approx(0.1e-9, abs=2e-12)
    assert falling[0] == pytest.approx(0.6e-9, abs=2e-12)


def test_words_are_taken_at_rising_edges_in_bit_order():
    time = np.arange(0, 4e-9, 1e-12)
    clock = np.where((time % 1e-9) >= 0.5e-9, 0.7, 0.0)
    outputs = np.zeros((time.size, 4))
    outputs[:, 0] = 0.7
    outputs[:, 2] = np.where(time > 2e-9, 0.7, 0.0)
    bits, edges = lm.recovered_words(time, outputs, clock, 0.35)
    assert edges[0] == pytest.approx(0.5e-9, abs=2e-12)
    assert bits[0].tolist() == [1, 0, 0, 0]
    assert bits[-1].tolist() == [1, 0, 1, 0]


def test_margin_is_the_smallest_magnitude_in_either_order():
    time = np.linspace(0, 4e-9, 4001)
    difference = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0.2, -0.05, 0.1, -0.3, 0.2])
    assert lm.smallest_margin(time, difference, [1e-9, 2e-9]) == pytest.approx(0.05)
    assert lm.smallest_margin(time, difference, [2e-9, 1e-9]) == pytest.approx(0.05)
    assert lm.smallest_margin(time, -difference, [3e-9, 2e-9]) == pytest.approx(0.1)


def test_energy_of_a_constant_power():
    time = np.linspace(0, 10e-9, 1001)
    power = np.full(time.size, 7.5e-3)
    energy = lm.energy_per_bit(time, power, 2e-9, 6e-9, 64)
    assert energy == pytest.approx(7.5e-3 * 4e-9 / 64)


def test_energy_window_counts_only_itself():
    time = np.linspace(0, 10e-9, 1001)
    power = np.where(time < 5e-9, 1e-3, 3e-3)
    assert lm.energy_per_bit(time, power, 5e-9, 7e-9, 1) == pytest.approx(6e-12, rel=1e-2)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(lm.MeasureError):
        lm.crossings(time, value, 0.5)


def test_missing_clock_and_empty_windows_fail():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(lm.MeasureError):
        lm.recovered_words(time, np.zeros((11, 2)), np.zeros(11), 0.35)
    with pytest.raises(lm.MeasureError):
        lm.smallest_margin(time, np.zeros(11), [])
    with pytest.raises(lm.MeasureError):
        lm.energy_per_bit(time, np.ones(11), 0.5e-9, 0.4e-9, 8)
    with pytest.raises(lm.MeasureError):
        lm.sample_at(time, np.zeros(11), [2e-9])


# sampling margin over the compared words

def clock_at(time, rises, width=20e-12, high=0.7):
    """A clock that is high for width after each rise."""
    value = np.zeros(time.size)
    for rise in rises:
        value[(time >= rise) & (time < rise + width)] = high
    return value


def margin_case():
    time = np.arange(0, 6e-9, 1e-12)
    difference = np.full(time.size, 0.2)
    rises = np.arange(0.5e-9, 5.5e-9, 0.25e-9)
    for instant, value in [(0.75e-9, 0.01), (1.25e-9, 0.12), (3.0e-9, 0.08), (4.25e-9, -0.02)]:
        difference[np.abs(time - instant) < 5e-12] = value
    clocks = [clock_at(time, rises[k::4]) for k in range(4)]
    return time, difference, clocks


def test_sampling_margin_takes_instants_a_word_before_the_edges():
    time, difference, clocks = margin_case()
    # instants in (1.0 ns, 3.5 ns]: 0.75 ns and 4.25 ns lie outside
    assert lm.sampling_margin(time, difference, clocks, 0.35, 2.0e-9, 4.5e-9) == pytest.approx(0.08, abs=1e-6)
    assert lm.sampling_margin(time, difference, clocks[::-1], 0.35, 2.0e-9, 4.5e-9) == pytest.approx(0.08, abs=1e-6)
    # (0.5 ns, 4.5 ns] holds both small ones; (0.76 ns, 4.5 ns] only the one at 4.25 ns
    assert lm.sampling_margin(time, difference, clocks, 0.35, 1.5e-9, 5.5e-9) == pytest.approx(0.01, abs=1e-6)
    assert lm.sampling_margin(time, -difference, clocks, 0.35, 1.76e-9, 5.5e-9) == pytest.approx(0.02, abs=1e-6)


def test_sampling_margin_needs_a_window_with_instants():
    time, difference, clocks = margin_case()
    with pytest.raises(lm.MeasureError):
        lm.sampling_margin(time, difference, clocks, 0.35, 4.5e-9, 2.0e-9)
    with pytest.raises(lm.MeasureError):
        lm.sampling_margin(time, difference, [np.zeros(time.size)] * 4, 0.35, 2.0e-9, 4.5e-9)
    with pytest.raises(lm.MeasureError):
        lm.sampling_margin(time, difference[:-1], clocks, 0.35, 2.0e-9, 4.5e-9)


# ring frequency at enable

def test_frequency_error_of_a_fast_and_a_slow_clock():
    time, fast = square(4.1e9, 3e-9, step=0.25e-12)
    assert lm.frequency_error_pct(time, fast, 0.35, 0.3e-9, 3, 4.0e9) == pytest.approx(2.5, abs=0.05)
    time, slow = square(3.9e9, 3e-9, step=0.25e-12)
    assert lm.frequency_error_pct(time, slow, 0.35, 0.3e-9, 3, 4.0e9) == pytest.approx(-2.5, abs=0.05)


def test_frequency_error_counts_only_cycles_on_its_side_of_the_instant():
    time, slow = square(3.8e9, 6e-9, step=0.25e-12)
    _, fast = square(4.2e9, 6e-9, step=0.25e-12, delay=2.05e-9)
    wave = np.where(time < 2.0e-9, slow, fast)
    assert lm.frequency_error_pct(time, wave, 0.35, 2.01e-9, 3, 4.0e9) == pytest.approx(5.0, abs=0.1)
    assert lm.frequency_error_pct(time, wave, 0.35, 0.1e-9, 3, 4.0e9) == pytest.approx(-5.0, abs=0.1)
    assert lm.frequency_error_pct(time, wave, 0.35, 2.01e-9, 3, 4.0e9, before=True) == pytest.approx(-5.0, abs=0.1)
    assert lm.frequency_error_pct(time, wave, 0.35, 5.9e-9, 3, 4.0e9, before=True) == pytest.approx(5.0, abs=0.1)


def test_frequency_error_fails_without_enough_cycles():
    time, wave = square(4.0e9, 3e-9)
    with pytest.raises(lm.MeasureError):
        lm.frequency_error_pct(time, wave, 0.35, 2.5e-9, 3, 4.0e9)
    with pytest.raises(lm.MeasureError):
        lm.frequency_error_pct(time, wave, 0.35, 0.5e-9, 3, 4.0e9, before=True)
    with pytest.raises(lm.MeasureError):
        lm.frequency_error_pct(time, wave, 0.35, 0.1e-9, 0, 4.0e9)
    with pytest.raises(lm.MeasureError):
        lm.frequency_error_pct(time, wave, 0.35, 0.1e-9, 3, 0.0)
    with pytest.raises(lm.MeasureError):
        lm.frequency_error_pct(time, np.zeros(time.size), 0.35, 0.1e-9, 3, 4.0e9)
    with pytest.raises(lm.MeasureError):
        lm.frequency_error_pct(time[::-1], wave, 0.35, 0.1e-9, 3, 4.0e9)


# bits compared, by index into the bits sent

UI = 62.5e-12
START = 100e-12


def test_sent_window_finds_the_stretch_sent():
    sent = prbs.prbs7(400)
    received = sent[150:214]
    taken = START + 214 * UI + 1.5e-9
    assert lm.sent_window(received, sent, UI, START, taken) == (150, 213)
    received[10] ^= 1
    assert lm.sent_window(received, sent, UI, START, taken) == (150, 213)


def test_sent_window_takes_the_latest_stretch_sent_in_time():
    sent = prbs.prbs7(400)
    received = sent[150:214]
    # a period later is not yet sent; a period earlier is when the later one is not
    assert lm.sent_window(received, sent, UI, START, START + 214 * UI + 7.9e-9) == (150, 213)
    assert lm.sent_window(received, sent, UI, START, START + 214 * UI - 1e-12) == (23, 86)


@pytest.mark.parametrize("received", [
    [],
    [1 - bit for bit in prbs.prbs7(214)[150:]],
    [0] * 64,
    prbs.prbs7(214)[150:-1] + [2],
])
def test_sent_window_fails_on_garbled_bits(received):
    with pytest.raises(lm.MeasureError):
        lm.sent_window(received, prbs.prbs7(400), UI, START, 30e-9)


def test_sent_window_fails_without_a_fitting_stretch():
    sent = prbs.prbs7(400)
    with pytest.raises(lm.MeasureError):
        lm.sent_window(sent[150:214], sent[:50], UI, START, 30e-9)
    with pytest.raises(lm.MeasureError):
        lm.sent_window(sent[10:74], sent, UI, START, START + 50 * UI)
    with pytest.raises(lm.MeasureError):
        lm.sent_window(sent[150:214], sent, 0.0, START, 30e-9)


# lane bench: stimulus and data file

def pwl_corners(text, prefix):
    """(time, value) pairs of the source whose line starts with prefix, from a PWL or a B source pwl."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(prefix))
    numbers = []
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        numbers += [word for word in line[1:].replace(",", " ").replace(")", " ").split()]
    values = [float(word[:-1]) * 1e-12 if word.endswith("p") else float(word) for word in numbers]
    return list(zip(values[0::2], values[1::2]))


def test_lane_transmitter_keeps_the_corners_of_the_pwl_source():
    from rxbench import tx
    bits = prbs.prbs7(40)
    ours = tx.b_link([1.0 if bit else -1.0 for bit in bits], tx.unit_interval())
    theirs = tx.link(bits, tx.unit_interval())
    for leg in "pn":
        corners = pwl_corners(ours, f"Btx{leg} ")
        assert len(corners) > 100
        assert corners == pwl_corners(theirs, f"Vtx{leg} ")
    assert "PWL(" not in ours


def test_lane_data_keeps_the_later_row_of_a_repeated_time(tmp_path):
    import lane
    rows = np.arange(5 * (len(lane.COLUMNS) + 1), dtype=float).reshape(5, -1)
    rows[:, 0] = [0.0, 1e-12, 1e-12, 2e-12, 3e-12]
    np.savetxt(tmp_path / "lane.dat", rows)
    time, column = lane.read_lane(tmp_path / "lane.dat")
    assert time.tolist() == [0.0, 1e-12, 2e-12, 3e-12]
    assert column["outp"][1] == rows[2, 1]
    assert column["q15"][-1] == rows[-1, -1]
    np.savetxt(tmp_path / "short.dat", rows[:, :-1])
    with pytest.raises(spice.SimError):
        lane.read_lane(tmp_path / "short.dat")
    with pytest.raises(OSError):
        lane.read_lane(tmp_path / "missing.dat")


def test_sample_window_counts_from_the_first_phase0_instant():
    time = np.linspace(0, 10e-9, 100001)
    period = 1e-9
    clocks = [np.where(((time - k * period / 4) % period) < period / 2, 1.0, 0.0) for k in range(4)]
    rises = lm.crossings(time, clocks[0], 0.5)
    first, count = lm.sample_window(time, clocks, 0.5, rises[0], 4.3e-9, 6.3e-9)
    # instants at n/4 ns from the first clk0 rise; the window (3.3, 5.3] ns holds 8 of them
    offset = rises[0]
    instants = offset + np.arange(40) * period / 4
    expected = np.nonzero((instants > 3.3e-9) & (instants <= 5.3e-9))[0]
    assert (first, count) == (int(expected[0]), int(expected.size))
    assert count == 8


def test_sample_window_refuses_an_empty_or_reversed_window():
    time = np.linspace(0, 4e-9, 4001)
    clock = np.where((time % 1e-9) < 0.5e-9, 0.0, 1.0)
    rises = lm.crossings(time, clock, 0.5)
    with pytest.raises(lm.MeasureError):
        lm.sample_window(time, [clock], 0.5, rises[0], 3e-9, 2e-9)
    with pytest.raises(lm.MeasureError):
        lm.sample_window(time, [clock], 0.5, rises[0], 1.0e-9, 1.1e-9, latency=0)


def test_held_high_sees_a_dip_inside_the_window_only():
    time = np.linspace(0, 10e-9, 1001)
    signal = np.full_like(time, 0.7)
    signal[(time > 2e-9) & (time < 2.2e-9)] = 0.1
    held, low = lm.held_high(time, signal, 0.35, 3e-9, 9e-9)
    assert held and low == pytest.approx(0.7)
    held, low = lm.held_high(time, signal, 0.35, 1e-9, 9e-9)
    assert not held and low == pytest.approx(0.1)


def test_held_high_window_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(lm.MeasureError):
        lm.held_high(time, np.ones_like(time), 0.35, 5e-9, 11e-9)


def test_first_rise_and_a_signal_that_never_rises():
    time = np.linspace(0, 10e-9, 1001)
    signal = np.where(time > 4e-9, 0.7, 0.0)
    assert lm.first_rise(time, signal, 0.35) == pytest.approx(4e-9, abs=2e-11)
    with pytest.raises(lm.MeasureError):
        lm.first_rise(time, np.zeros_like(time), 0.35)


# sampling phase and the compared window after each settle

def test_grid_phase_follows_a_slipping_clock_without_wrapping():
    instants = START + np.arange(40) * UI + 0.3 * UI + np.arange(40) * 0.05 * UI
    phase = lm.grid_phase(instants, UI, START)
    assert phase[0] == pytest.approx(0.3)
    assert np.allclose(np.diff(phase), 0.05)
    assert phase[-1] == pytest.approx(0.3 + 39 * 0.05)
    assert lm.grid_phase(instants - 0.6 * UI, UI, START)[0] == pytest.approx(-0.3)


@pytest.mark.parametrize("instants, ui", [([], UI), ([1e-9, 0.9e-9], UI), ([1e-9, float("nan")], UI), ([1e-9], 0.0)])
def test_grid_phase_refuses_bad_instants(instants, ui):
    with pytest.raises(lm.MeasureError):
        lm.grid_phase(instants, ui, START)


def fake_lane(stop=24e-9, step=1e-12, phase=0.25, difference=0.15, power=1.6e-3, vdd=0.7):
    """Columns of a lane that takes PRBS7 words at 0.4 ns + k ns and samples at a fixed grid phase."""
    import lane
    time = np.arange(0, stop, step)
    period = 4 * UI
    sampling = START + phase * UI
    clocks = {f"clk{2 * k}": np.where(((time - sampling - k * UI) % period) < period / 2, vdd, 0.0) for k in range(4)}
    clk1g = np.where(((time - 0.4e-9) % 1e-9) < 0.5e-9, vdd, 0.0)
    words = np.array(prbs.prbs7(16 * 30)).reshape(30, 16)
    taken = np.clip(np.floor(time / 1e-9).astype(int), 0, 29)
    column = {name: np.zeros(time.size) for name in lane.COLUMNS}
    column.update(clocks)
    column["clk1g"] = clk1g
    column["outp"] = np.full(time.size, 0.35 + difference / 2)
    column["outn"] = np.full(time.size, 0.35 - difference / 2)
    column["i_supply"] = np.full(time.size, -power / vdd)
    for i in range(16):
        column[f"q{i}"] = words[taken, i] * vdd
    return time, column


def test_window_table_rows_after_each_settle():
    import lane
    time, column = fake_lane()
    rows = lane.window_table(time, column, 0.7, UI)
    # edges at 0.4 and 1.4 ns lie before pd_en, and 22 more follow up to 23.4 ns
    assert [row["settle_words"] for row in rows] == list(range(7))
    assert rows[0]["start_ns"] == pytest.approx(1.4, abs=2e-3)
    for row in rows:
        assert row["prbs_errors"] == 0
        assert row["sampling_margin_mv"] == pytest.approx(150, abs=1e-6)
        assert row["energy_pj_per_bit"] == pytest.approx(1.6e-3 * 16e-9 / 256 * 1e12, rel=1e-3)
        assert row["phase_ui"] == pytest.approx(0.25, abs=0.02)
        assert row["phase_range_ui"] < 0.04


def test_compared_window_counts_from_the_first_edge_after_release():
    import lane
    edges = 0.4e-9 + np.arange(24) * 1e-9
    bits = np.arange(edges.size * 2).reshape(-1, 2)
    compared, start, stop = lane.compared_window(bits, edges, 3, 4)
    assert compared.tolist() == list(range(10, 18))
    assert (start, stop) == (edges[4], edges[8])
    with pytest.raises(lm.MeasureError):
        lane.compared_window(bits, edges, 20, 4)
    with pytest.raises(lm.MeasureError):
        lane.compared_window(bits, edges[2:], 0, 4)
