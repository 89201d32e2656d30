import numpy as np
import pytest

from rxbench import ring


def square(frequency, duration, step=1e-12, vdd=0.7, delay=0.0, edge=10e-12):
    """Clock with linear 10 ps edges, so interpolated crossings are exact."""
    time = np.arange(0, duration, step)
    phase = ((time - delay) * frequency) % 1.0
    width = edge * frequency
    return time, vdd * np.clip(np.minimum(phase / width, (0.5 + width - phase) / width), 0.0, 1.0)


def table(vdd, curves):
    result = ring.RingTable("test", vdd)
    for band, (volts, hertz) in curves.items():
        result.points[band] = [ring.Point(v, f, 0.0, 0.0) for v, f in zip(volts, hertz)]
    return result


# frequency from crossings

def test_frequency_of_square_wave():
    time, wave = square(4.0e9, 3e-9)
    assert ring.frequency(time, wave, 0.35) == pytest.approx(4.0e9, rel=1e-3)


def test_frequency_is_not_doubled_by_falling_edges():
    time, wave = square(2.5e9, 3e-9)
    assert ring.frequency(time, wave, 0.35) == pytest.approx(2.5e9, rel=1e-3)


def test_frequency_window():
    time, slow = square(2.0e9, 4e-9)
    _, fast = square(5.0e9, 4e-9)
    wave = np.where(time < 2e-9, slow, fast)
    assert ring.frequency(time, wave, 0.35, start=2.05e-9) == pytest.approx(5.0e9, rel=1e-3)
    assert ring.frequency(time, wave, 0.35, stop=1.95e-9) == pytest.approx(2.0e9, rel=1e-3)


def test_crossings_interpolate():
    time = np.array([0.0, 1e-12, 2e-12, 3e-12])
    wave = np.array([0.0, 0.2, 0.6, 0.7])
    assert ring.rising_crossings(time, wave, 0.35) == pytest.approx([1.375e-12])


def test_flat_wave_did_not_start():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(ring.RingStartError):
        ring.frequency(time, np.full(time.shape, 0.35), 0.35)
    with pytest.raises(ring.RingStartError):
        ring.startup_time(time, np.zeros(time.shape), 0.35, 2e-9)


@pytest.mark.parametrize("time, wave", [
    (np.array([]), np.array([])),
    (np.arange(5.0), np.arange(4.0)),
    (np.array([0.0, 2.0, 1.0, 3.0]), np.array([0.0, 1.0, 0.0, 1.0])),
    (np.arange(4.0), np.array([0.0, np.nan, 0.0, 1.0])),
])
def test_garbled_waveform_raises(time, wave):
    with pytest.raises(ring.RingError):
        ring.frequency(time, wave, 0.35)


def test_missing_waveform_file_raises(tmp_path):
    with pytest.raises(ring.RingError):
        ring._read(tmp_path / "absent.txt", 1e-9)
    (tmp_path / "short.txt").write_text("0 0 0\n1e-12 0 0\n")
    with pytest.raises(ring.RingError):
        ring._read(tmp_path / "short.txt", 1e-9)


def test_startup_time_finds_settled_edge():
    time, wave = square(4.0e9, 4e-9, delay=0.1e-9)
    wave = np.where(time < 0.6e-9, 0.0, wave)
    start = ring.startup_time(time, wave, 0.35, 4e-9)
    assert 0.59e-9 <= start <= 0.6e-9 + 250e-12


@pytest.mark.parametrize("start", [0.5e-9, 0.56e-9, 0.7e-9])
def test_phase_errors_catch_a_late_phase(start):
    period = 250e-12
    waves = []
    for k in range(8):
        time, wave = square(1 / period, 2e-9, delay=k * period / 8 + (3e-12 if k == 3 else 0.0))
        waves.append(wave)
    errors = ring.phase_errors(time, waves, 0.35, start, period)
    assert errors[2] == pytest.approx(3e-12, abs=0.01e-12)
    assert errors[3] == pytest.approx(-3e-12, abs=0.01e-12)
    assert np.abs(np.delete(errors, [2, 3])).max() < 0.01e-12


# band figures

def test_band_error_inside_a_band():
    assert ring.band_error_pct([(3.6e9, 4.4e9)]) == 0.0


@pytest.mark.parametrize("ranges", [
    [(3.0e9, 3.8e9), (4.3e9, 5.0e9)],
    [(4.3e9, 5.0e9), (3.0e9, 3.8e9)],
    [(3.8e9, 3.0e9), (5.0e9, 4.3e9)],
])
def test_band_error_between_unequal_bands(ranges):
    assert ring.band_error_pct(ranges) == pytest.approx(5.0)


def test_band_error_below_and_above_all_bands():
    ranges = {0: (4.4e9, 4.8e9), 1: (4.6e9, 5.2e9)}
    assert ring.band_error_pct(ranges) == pytest.approx(10.0)
    ranges = {1: (3.0e9, 3.4e9), 0: (2.6e9, 3.1e9)}
    assert ring.band_error_pct(ranges) == pytest.approx(15.0)


def test_band_error_rejects_no_bands_and_bad_ranges():
    with pytest.raises(ring.RingError):
        ring.band_error_pct([])
    with pytest.raises(ring.RingError):
        ring.band_error_pct([(0.0, 4e9)])
    with pytest.raises(ring.RingError):
        ring.band_error_pct([(float("nan"), 4e9)])


def test_band_ranges_use_the_middle_sixty_percent():
    result = table(1.0, {0: ([0.0, 0.5, 1.0], [2e9, 3e9, 4e9]), 1: ([0.0, 1.0], [3e9, 5e9])})
    ranges = ring.band_ranges(result)
    assert ranges[0] == pytest.approx((2.4e9, 3.6e9))
    assert ranges[1] == pytest.approx((3.4e9, 4.6e9))


def test_choose_prefers_vctrl_near_the_middle():
    vdd = 0.7
    volts = [0.14, 0.35, 0.56]
    result = table(vdd, {
        2: (volts, [3.6e9, 4.2e9, 4.8e9]),
        3: (volts, [3.9e9, 4.5e9, 5.1e9]),
        1: (volts, [3.1e9, 3.6e9, 4.1e9]),
    })
    band, vctrl = ring.choose(result, 4.0e9)
    assert band == 2
    assert vctrl == pytest.approx(0.35 - 0.21 / 3, rel=1e-6)
    assert ring.kvco(result, 2, vctrl) == pytest.approx(0.6e9 / 0.21)


def test_choose_fails_when_no_band_holds_the_target():
    result = table(0.7, {0: ([0.14, 0.56], [3.0e9, 3.5e9]), 1: ([0.14, 0.56], [4.2e9, 4.8e9])})
    with pytest.raises(ring.RingError):
        ring.choose(result, 4.0e9)


def test_falling_curve_is_rejected():
    with pytest.raises(ring.RingError):
        ring.vctrl_for([0.1, 0.5], [5e9, 4e9], 4.5e9)


def test_edge_times_of_unequal_edges():
    corners = []
    for cycle in range(8):
        begin = cycle * 250e-12
        corners += [(begin, 0.0), (begin + 10e-12, 0.7), (begin + 125e-12, 0.7), (begin + 145e-12, 0.0)]
    time = np.arange(0, 2e-9, 1e-12)
    wave = np.interp(time, *zip(*corners))
    rise, fall = ring.edge_times(time, wave, 0.14, 0.56)
    assert rise == pytest.approx(6e-12, rel=1e-3)
    assert fall == pytest.approx(12e-12, rel=1e-3)
    with pytest.raises(ring.RingStartError):
        ring.edge_times(time, np.zeros(time.shape), 0.14, 0.56)


def test_choose_clips_to_the_middle_sixty_percent():
    result = table(1.0, {0: ([0.1, 0.5, 0.9], [3.0e9, 4.0e9, 5.0e9]), 1: ([0.1, 0.5, 0.9], [3.7e9, 4.7e9, 5.7e9])})
    band, vctrl = ring.choose(result, 3.3e9)
    assert band == 0 and vctrl == pytest.approx(0.22)
    with pytest.raises(ring.RingError):
        ring.choose(result, 3.1e9)


def test_read_drops_a_repeated_time_point(tmp_path):
    rows = []
    for t in [0.0, 1e-12, 2e-12, 2e-12, 3e-12] + [k * 1e-12 for k in range(4, 12)]:
        rows.append(" ".join([f"{t:.6e} {0.1:.3f}"] * 9))
    (tmp_path / "ok.txt").write_text("\n".join(rows) + "\n")
    time, values = ring._read(tmp_path / "ok.txt", 11e-12)
    assert np.all(np.diff(time) > 0) and values.shape == (12, 9)
    rows[5], rows[6] = rows[6], rows[5]
    (tmp_path / "back.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(ring.RingError):
        ring._read(tmp_path / "back.txt", 11e-12)


# held band

def test_held_band_inside_and_outside_compliance():
    volts = [0.1, 0.35, 0.6]
    cold = table(0.7, {0: (volts, [3.4e9, 3.8e9, 4.2e9]), 1: (volts, [3.7e9, 4.1e9, 4.5e9])})
    hot = table(0.7, {0: (volts, [3.8e9, 4.3e9, 4.8e9]), 1: (volts, [4.2e9, 4.7e9, 5.2e9])})
    assert ring.choose(cold)[0] == 1
    assert ring.held_band_error_pct(cold, hot) == pytest.approx(5.0)
    assert ring.choose(hot)[0] == 0
    assert ring.held_band_error_pct(hot, cold) == pytest.approx(0.0)


def test_held_band_reads_the_compliance_ends():
    hot = table(0.7, {0: ([0.1, 0.35, 0.6], [3.8e9, 4.0e9, 4.2e9])})
    cold = table(0.7, {0: ([0.1, 0.35, 0.6], [3.2e9, 3.5e9, 3.9e9])})
    assert ring.held_band_error_pct(hot, cold) == pytest.approx(2.5)
    assert ring.held_band_error_pct(hot, cold, compliance=0.2) == pytest.approx(6.5)


def test_held_band_missing_from_the_held_table_raises():
    volts = [0.1, 0.35, 0.6]
    trained = table(0.7, {3: (volts, [3.6e9, 4.0e9, 4.4e9])})
    held = table(0.7, {2: (volts, [3.6e9, 4.0e9, 4.4e9])})
    with pytest.raises(ring.RingError):
        ring.held_band_error_pct(trained, held)


def test_header_at_temperature(tmp_path):
    from rxbench import spice
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include models\n.temp 105\n.param vdd=0.665\n")
    copy = spice.header_at_temperature(header, tmp_path, -40)
    assert copy.read_text() == "* ss\n.include models\n.temp -40\n.param vdd=0.665\n"
    header.write_text("* ss\n.include models\n")
    with pytest.raises(spice.SimError):
        spice.header_at_temperature(header, tmp_path, -40)
    assert spice.temperature_range() == (-40, 105)


def test_drift_is_the_band_that_moves_most_with_its_sign():
    volts = [0.1, 0.35, 0.6]
    cold = table(0.7, {0: (volts, [3.6e9, 4.0e9, 4.4e9]), 1: (volts, [4.0e9, 4.4e9, 4.8e9])})
    hot = table(0.7, {0: (volts, [3.8e9, 4.4e9, 4.6e9]), 1: (volts, [3.9e9, 4.2e9, 4.7e9])})
    assert ring.drift_pct(cold, hot) == pytest.approx(10.0)
    assert ring.drift_pct(hot, cold) == pytest.approx(-100 / 11)
    slower = table(0.7, {0: (volts, [3.6e9, 3.8e9, 4.4e9]), 1: (volts, [3.9e9, 3.3e9, 4.7e9])})
    assert ring.drift_pct(cold, slower) == pytest.approx(-25.0)


def test_drift_reads_the_given_vctrl():
    volts = [0.1, 0.35, 0.6]
    cold = table(0.7, {0: (volts, [3.6e9, 4.0e9, 4.4e9])})
    hot = table(0.7, {0: (volts, [3.6e9, 4.0e9, 4.84e9])})
    assert ring.drift_pct(cold, hot) == pytest.approx(0.0)
    assert ring.drift_pct(cold, hot, fraction=0.6 / 0.7) == pytest.approx(10.0)


def test_drift_needs_the_same_bands_and_supply():
    volts = [0.1, 0.35, 0.6]
    cold = table(0.7, {0: (volts, [3.6e9, 4.0e9, 4.4e9]), 1: (volts, [4.0e9, 4.4e9, 4.8e9])})
    with pytest.raises(ring.RingError):
        ring.drift_pct(cold, table(0.7, {0: (volts, [3.6e9, 4.0e9, 4.4e9])}))
    with pytest.raises(ring.RingError):
        ring.drift_pct(cold, table(0.665, {0: (volts, [3.6e9, 4.0e9, 4.4e9]), 1: (volts, [4.0e9, 4.4e9, 4.8e9])}))
    with pytest.raises(ring.RingError):
        ring.drift_pct(table(0.7, {}), table(0.7, {}))


def test_schedule_starts_where_asked_and_keeps_its_windows():
    early = ring.schedule([0, 1], (0.2, 0.8))
    late = ring.schedule([0, 1], (0.2, 0.8), start=3e-9)
    assert early[0].start == ring.START and late[0].start == 3e-9
    shift = 3e-9 - ring.START
    for a, b in zip(early, late):
        assert (a.band, a.fraction) == (b.band, b.fraction)
        assert b.start - a.start == pytest.approx(shift) and b.stop - a.stop == pytest.approx(shift)


# loads behind a buffer

def test_clock_loads_put_the_pin_capacitance_on_both_buffers():
    text = "\n".join(ring.clock_loads(0.78e-15)(3))
    assert text.count("cdr_clkbuf") == 2 and "cdr_sampler" not in text
    assert "Xbuf3a ph3 clk3a vring 0 cdr_clkbuf" in text
    assert "Cpin_clk3a clk3a 0 7.8e-16" in text and "Cpin_clk3b clk3b 0 7.8e-16" in text


def test_pin_lines_probe_each_load_behind_its_own_buffer():
    text = ring.pin_lines(("sampler", "divider"))
    assert "Vprobe_sampler drive_sampler pin_sampler 0" in text
    assert "Xsampler inp inn pin_sampler " in text
    assert "Xdivider pin_divider divider_c0 divider_c1 divider_c2 divider_c3 vsampler 0 cdr_div" in text
    assert text.count("cdr_clkbuf") == 2
    saved = ring.transient(ring.STEP, 1.5e-9, ring.pin_saved(("sampler", "divider")))["saved"]
    assert saved == '"v(pin_sampler) i(vprobe_sampler) v(pin_divider) i(vprobe_divider)"'


def test_ring_decks_share_one_tail():
    for deck in ("ring.sp", "ring_pins.sp", "clock_phases.sp"):
        assert ".include ring_tail.sp" in (ring.spice.DECKS / deck).read_text()
    tail = (ring.spice.DECKS / "ring_tail.sp").read_text()
    assert "tran {$step} {$stop}" in tail and "wrdata {$name}.txt {$saved}" in tail


def ramps(period=250e-12, edge=15e-12, count=6, vdd=0.7, step=0.25e-12):
    time = np.arange(0, count * period, step)
    phase = time % period
    volts = vdd * np.clip(np.minimum(phase / edge, (period / 2 + edge - phase) / edge), 0, 1)
    return time, volts


def test_pin_farads_of_a_linear_capacitance():
    time, volts = ramps()
    current = 0.8e-15 * np.gradient(volts, time)
    rises, falls = ring.edge_charges(time, volts, current, 0.35, 250e-12, 500e-12)
    assert rises.size >= 3 and falls.size >= 3
    assert ring.pin_farads(rises, falls, 0.7) == pytest.approx(0.8e-15, rel=1e-3)


def test_pin_with_a_dc_path_is_no_capacitance():
    time, volts = ramps()
    current = 0.8e-15 * np.gradient(volts, time) + volts / 100e3
    rises, falls = ring.edge_charges(time, volts, current, 0.35, 250e-12, 500e-12)
    with pytest.raises(ring.RingError):
        ring.pin_farads(rises, falls, 0.7)
    with pytest.raises(ring.RingError):
        ring.pin_farads(rises[:1], falls, 0.7)


# runs

def waveform_file(path, stop, rows=20):
    lines = []
    for t in np.linspace(0, stop, rows):
        lines.append(" ".join([f"{t:.6e} 0.35"] * (ring.PHASES + 1)))
    path.write_text("\n".join(lines) + "\n")


def stub_run(failure, steps):
    def run(deck, folder, name, end_time=None):
        step = float(deck.split("\nset step=")[1].split()[0])
        steps.append(step)
        if step > ring.STEP:
            (folder / f"{name}.log").write_text(failure)
            raise ring.spice.SimError("ngspice stopped")
        (folder / f"{name}.log").write_text("tran_end = 1\n")
        waveform_file(folder / f"{name}.txt", end_time)
        return ""
    return run


def test_a_run_that_stops_runs_again_at_the_next_step(tmp_path, monkeypatch):
    steps = []
    monkeypatch.setattr(ring.spice, "run", stub_run("doAnalyses: TRAN:  Timestep too small", steps))
    segments = ring.schedule([2], (0.2, 0.8))
    time, values, step = ring._simulate("h", "n", segments, tmp_path, "ring", steps=(2e-12, ring.STEP))
    assert steps == [2e-12, ring.STEP] and step == ring.STEP
    assert time[-1] >= segments[-1].stop and values.shape[1] == ring.PHASES + 1
    assert "Timestep too small" in (tmp_path / "ring.2ps.log").read_text()


def test_a_run_with_another_failure_is_not_run_again(tmp_path, monkeypatch):
    steps = []
    monkeypatch.setattr(ring.spice, "run", stub_run("Error: unknown subckt", steps))
    with pytest.raises(ring.spice.SimError):
        ring._simulate("h", "n", ring.schedule([2], (0.2, 0.8)), tmp_path, "ring", steps=(2e-12, ring.STEP))
    assert steps == [2e-12]


def test_the_last_step_that_stops_fails(tmp_path, monkeypatch):
    steps = []
    monkeypatch.setattr(ring.spice, "run", stub_run("Timestep too small", steps))
    with pytest.raises(ring.spice.SimError):
        ring._simulate("h", "n", ring.schedule([2], (0.2, 0.8)), tmp_path, "ring", steps=(3e-12, 2e-12))
    assert steps == [3e-12, 2e-12]


# tables in parts

def test_parts_are_contiguous_and_even():
    assert ring.parts(range(8), 4) == [(0, 1), (2, 3), (4, 5), (6, 7)]
    assert ring.parts([5, 2, 3, 4], 2) == [(2, 3), (4, 5)]
    assert ring.parts([1, 2, 3, 4, 5], 2) == [(1, 2, 3), (4, 5)]
    assert ring.parts([3], 2) == [(3,)]


def test_merge_keeps_every_band_once():
    volts = [0.14, 0.35, 0.56]
    low = table(0.7, {0: (volts, [3e9, 3.2e9, 3.4e9])})
    high = table(0.7, {1: (volts, [3.3e9, 3.5e9, 3.7e9])})
    low.startup[0] = 1e-9
    high.startup[1] = 0.8e-9
    low.steps[0] = 2e-12
    high.steps[1] = 1e-12
    merged = ring.merge([low, high])
    assert sorted(merged.points) == [0, 1] and merged.startup == {0: 1e-9, 1: 0.8e-9}
    assert merged.steps == {0: 2e-12, 1: 1e-12}
    with pytest.raises(ring.RingError):
        ring.merge([low, low])
    with pytest.raises(ring.RingError):
        ring.merge([low, table(0.665, {1: (volts, [3.3e9, 3.5e9, 3.7e9])})])
    with pytest.raises(ring.RingError):
        ring.merge([])


def geometric(bands, vdd=0.7, volts=(0.1, 0.35, 0.6), base=2.5e9):
    """Bands 11 % apart, each rising by a fifth over the control range."""
    return table(vdd, {b: (volts, [base * 1.11 ** b * (1 + 0.4 * (v - 0.35)) for v in volts]) for b in bands})


def test_held_bands_bracket_those_that_hold_the_target():
    whole = geometric(range(8))
    chosen = ring.held_bands(whole)
    assert ring.choose(whole)[0] in chosen
    assert whole.frequency(chosen[0], 0.8 * 0.7) < ring.TARGET <= whole.frequency(chosen[1], 0.8 * 0.7)
    assert whole.frequency(chosen[-1], 0.2 * 0.7) > ring.TARGET >= whole.frequency(chosen[-2], 0.2 * 0.7)
    assert ring.missing_bands(geometric(chosen)) == []


def test_missing_bands_widen_either_side():
    whole = geometric(range(8))
    chosen = list(ring.held_bands(whole))
    assert ring.missing_bands(geometric(chosen[1:])) == [chosen[0]]
    assert ring.missing_bands(geometric(chosen[:-1])) == [chosen[-1]]
    assert ring.missing_bands(geometric(chosen[1:-1])) == [chosen[0], chosen[-1]]


def test_missing_bands_stop_at_the_ends():
    assert ring.missing_bands(geometric(range(0, 2), base=4.2e9)) == []
    assert ring.missing_bands(geometric(range(6, 8), base=1.0e9)) == []


def test_missing_bands_need_a_rising_table_without_gaps():
    with pytest.raises(ring.RingError):
        ring.missing_bands(geometric([2, 4]))
    falling = geometric([2, 3, 4])
    falling.points[3], falling.points[4] = falling.points[4], falling.points[3]
    with pytest.raises(ring.RingError):
        ring.missing_bands(falling)


def test_lead_runs_the_band_below_at_its_top_point_first():
    points = {band: (0.2, 0.5, 0.8) for band in range(ring.BANDS)}
    points[1] = (0.2, 0.5, 0.8, 1.0)
    alone = ring.schedule([2, 3], points)
    led = ring.schedule([2, 3], points, lead=True)
    assert (led[0].band, led[0].fraction) == (1, 1.0) and led[0].start == ring.START
    assert [(s.band, s.fraction) for s in led[1:]] == [(s.band, s.fraction) for s in alone]
    assert led[1].start - led[0].stop == pytest.approx(ring.EDGE + ring.SETTLE)
    assert ring.schedule([0, 1], points, lead=True) == ring.schedule([0, 1], points)


def test_held_tables_take_in_the_bands_either_temperature_asks_for():
    from concurrent.futures import ThreadPoolExecutor
    import ring_bands

    # the cold ring runs 9 % faster than the table at the corner, the hot one 9 % slower
    scale = {-40: 1.09, 105: 0.91}
    runs = []

    def part(place, header, loads, bands, points):
        runs.append((place, bands))
        return geometric(bands, base=2.5e9 * scale[place])

    corner = geometric(range(8))
    with ThreadPoolExecutor(max_workers=2) as pool:
        tables = ring_bands.held_tables(pool, part, corner, {-40: -40, 105: 105}, {-40: None, 105: None}, {-40: None, 105: None},
                                        (0.1 / 0.7, 0.5, 0.6 / 0.7))
    first = list(ring.held_bands(corner))
    assert sorted({bands for _place, bands in runs if set(bands) <= set(first)}) == ring.parts(first, 2)
    for temperature, held in tables.items():
        assert ring.missing_bands(held) == []
        assert sorted(held.points) == sorted(tables[105].points)
        assert ring.choose(held)[0] in held.points
    assert sorted(tables[-40].points) == list(range(first[0] - 1, first[-1] + 2))
