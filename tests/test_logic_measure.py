"""Logic bench measurements: model figures, the trace, band choice from the parameters and RTL constants."""

from pathlib import Path

import numpy as np
import pytest

from rxbench import logic_measure as measure
from rxbench.logic_measure import LogicMeasureError

CASES = Path(__file__).resolve().parent / "cases"
BANDS = CASES / "logic_bands.params"
HEADER = "time_us,state,band,count_error,vctrl,vcap,lock,pd_en,fll_pulses"


def trace_text(rows, header=HEADER):
    return "\n".join([header] + [",".join(str(v) for v in row) for row in rows]) + "\n"


# a cold lock: reset, bias, band search 0.2 to 1.0 us, FLL with two pumps, TRACK, LOCKED
COLD = [
    (0.1, 0, 4, 80, 0.35, 0.35, 0, 0, 0),
    (0.2, 2, 4, 80, 0.35, 0.35, 0, 0, 0),
    (0.6, 2, 3, -20, 0.35, 0.35, 0, 0, 0),
    (1.0, 3, 3, -20, 0.35, 0.35, 0, 0, 0),
    (2.0, 3, 3, -2, 0.36, 0.36, 0, 0, 1),
    (3.0, 3, 3, 0, 0.362, 0.362, 0, 0, 2),
    (4.0, 4, 3, 0, 0.363, 0.362, 0, 1, 2),
    (4.5, 5, 3, 0, 0.361, 0.362, 1, 1, 2),
    (5.0, 5, 3, 0, 0.364, 0.362, 1, 1, 2),
]


def test_figures_are_read():
    values = measure.figures("locked = 1\ncold_lock_us = 4.624\nvcap_v = 0.39045\n")
    assert values == {"locked": 1.0, "cold_lock_us": 4.624, "vcap_v": 0.39045}
    assert measure.need(values, "vcap_v", "locked") == [0.39045, 1.0]


@pytest.mark.parametrize("text", ["", "locked = 1\nmodel: slow\n", "locked = x\n", "locked = 1\nlocked = 0\n",
                                  "locked 1\n", None])
def test_garbled_figures_fail(text):
    with pytest.raises(LogicMeasureError):
        measure.figures(text)


def test_missing_figure_fails():
    with pytest.raises(LogicMeasureError, match="band"):
        measure.need({"locked": 1.0}, "locked", "band")


def test_trace_is_read_in_seconds():
    trace = measure.read_trace(trace_text(COLD))
    assert trace.time[1] == pytest.approx(0.2e-6)
    assert list(trace["state"][:3]) == [0, 2, 2]
    assert trace["fll_pulses"][-1] == 2


@pytest.mark.parametrize("text", [
    "",
    trace_text(COLD[:1]),
    trace_text(COLD, HEADER.replace(",pd_en", "")),
    trace_text(COLD).replace("0.36,0.36", "0.36,x"),
    trace_text(COLD).replace("0.36,0.36,", "0.36,", 1),
    trace_text(COLD) + "5.5,5,3,0,nan,0.3,1,1,2\n",
    trace_text([COLD[1], COLD[0]] + COLD[2:]),
    None,
])
def test_garbled_trace_fails(text):
    with pytest.raises(LogicMeasureError):
        measure.read_trace(text)


def test_missing_trace_file_fails(tmp_path):
    with pytest.raises(LogicMeasureError, match="no trace"):
        measure.load_trace(tmp_path / "absent.csv")


def test_band_search_span_and_the_state_after_it():
    trace = measure.read_trace(trace_text(COLD))
    start, end, following = measure.band_search(trace)
    assert (start, end, following) == (pytest.approx(0.2e-6), pytest.approx(1.0e-6), 3)


def test_band_search_that_fails():
    rows = [r for r in COLD[:3]] + [(1.2, 7, 3, -20, 0.35, 0.35, 0, 0, 0)]
    start, end, following = measure.band_search(measure.read_trace(trace_text(rows)))
    assert end - start == pytest.approx(1.0e-6)
    assert following == measure.FAIL


def test_band_search_missing_or_unfinished_fails():
    with pytest.raises(LogicMeasureError, match="no band search"):
        measure.band_search(measure.read_trace(trace_text(COLD)), after=2e-6)
    with pytest.raises(LogicMeasureError, match="never ends"):
        measure.band_search(measure.read_trace(trace_text(COLD[:3])))


def test_fll_windows_are_the_pumps_plus_one():
    assert measure.fll_windows(measure.read_trace(trace_text(COLD))) == 3


def test_fll_windows_count_only_that_run():
    # pumps before the FLL run (an earlier visit) are not its windows
    rows = [row[:8] + (row[8] + 5,) for row in COLD]
    assert measure.fll_windows(measure.read_trace(trace_text(rows))) == 3


def test_fll_run_that_fails_has_no_windows():
    rows = COLD[:6] + [(4.0, 7, 3, 0, 0.35, 0.35, 0, 0, 2)]
    with pytest.raises(LogicMeasureError, match="state 7"):
        measure.fll_windows(measure.read_trace(trace_text(rows)))
    with pytest.raises(LogicMeasureError, match="no FLL"):
        measure.fll_windows(measure.read_trace(trace_text(COLD[:3])))


def test_state_visits_in_order():
    trace = measure.read_trace(trace_text(COLD))
    assert measure.state_visits(trace) == [0, 2, 3, 4, 5]
    assert measure.state_visits(trace, 1.0e-6, 4.0e-6) == [3, 4]
    # a state left and entered again is two visits
    again = COLD + [(5.5, 4, 3, 0, 0.36, 0.36, 0, 1, 2), (6.0, 3, 3, 0, 0.36, 0.36, 0, 0, 2),
                    (6.5, 4, 3, 0, 0.36, 0.36, 0, 1, 3), (7.0, 7, 3, 0, 0.35, 0.35, 0, 0, 3)]
    assert measure.state_visits(measure.read_trace(trace_text(again)), 4.5e-6) == [5, 4, 3, 4, 7]
    with pytest.raises(LogicMeasureError, match="no trace rows"):
        measure.state_visits(trace, 6e-6)


def test_fll_pumps_in_a_span():
    trace = measure.read_trace(trace_text(COLD))
    # two pumps start after the 1.0 us row, the second of them after the 2.0 us row
    assert measure.fll_pumps(trace, 1.0e-6, 3.0e-6) == 2
    assert measure.fll_pumps(trace, 2.0e-6) == 1
    assert measure.fll_pumps(trace, 3.0e-6) == 0
    assert measure.fll_pumps(trace, 0.15e-6, 1.9e-6) == 0
    with pytest.raises(LogicMeasureError, match="no trace rows"):
        measure.fll_pumps(trace, 2.1e-6, 2.9e-6)


def test_longest_span_of_a_mask():
    trace = measure.read_trace(trace_text(COLD))
    # FLL from 1.0 us to the TRACK row at 4.0 us, the band search from 0.2 us to 1.0 us
    assert measure.longest_span(trace, trace["state"] == 3) == pytest.approx(3.0e-6)
    assert measure.longest_span(trace, trace["state"] == 2) == pytest.approx(0.8e-6)
    # a run that reaches the span's end stops at its last row
    assert measure.longest_span(trace, trace["state"] == 3, 0, 2.5e-6) == pytest.approx(1.0e-6)
    assert measure.longest_span(trace, trace["lock"] == 1) == pytest.approx(0.5e-6)
    assert measure.longest_span(trace, trace["state"] == 7) == 0
    with pytest.raises(LogicMeasureError, match="no trace rows"):
        measure.longest_span(trace, trace["state"] == 3, 6e-6)


def test_count_error_of_a_window_from_vcap():
    p = measure.read_parameters(BANDS)
    rows = [(0.1, 4, 3, 0, 0.7, 0.35, 0, 1, 0), (0.2, 4, 3, 0, 0.35, 0.7, 0, 1, 0), (0.3, 4, 4, 0, 0.35, 0.35, 0, 1, 0)]
    trace = measure.read_trace(trace_text(rows))
    # band 3 is on the target at 0.35 V and 12 % above it at 0.7 V, band 4 10 % above band 3
    assert measure.count_error(p, trace) == pytest.approx([0, 0.12 * 1024, 0.1 * 1024])
    assert measure.count_error(p, trace, "vctrl") == pytest.approx([0.12 * 1024, 0, 0.1 * 1024])


def test_lock_held_to_the_end():
    trace = measure.read_trace(trace_text(COLD))
    assert measure.lock_held(trace, 4.5e-6)
    assert not measure.lock_held(trace, 4.0e-6)
    assert not measure.lock_held(trace, 6e-6)
    dropped = COLD + [(5.5, 4, 3, 0, 0.36, 0.36, 0, 1, 2)]
    assert not measure.lock_held(measure.read_trace(trace_text(dropped)), 4.5e-6)


def test_excursion_takes_the_larger_side_from_the_first_row():
    trace = measure.read_trace(trace_text(COLD))
    # 0.363 at 4.0 us, then 0.361 (-2 mV) and 0.364 (+1 mV)
    assert measure.excursion(trace, "vctrl", 4.0e-6, 5.0e-6) == pytest.approx(2e-3)
    # from 4.5 us: 0.361, then +3 mV
    assert measure.excursion(trace, "vctrl", 4.5e-6, 5.0e-6) == pytest.approx(3e-3)
    with pytest.raises(LogicMeasureError):
        measure.excursion(trace, "vctrl", 6e-6, 7e-6)


def test_count_rows_in_a_window():
    trace = measure.read_trace(trace_text(COLD))
    assert measure.count_rows(trace, trace["pd_en"] == 1, 0, 4.2e-6) == 1
    assert measure.count_rows(trace, trace["pd_en"] == 1, 4.2e-6) == 2


def test_parameters_and_parked_counts():
    p = measure.read_parameters(BANDS)
    assert measure.target_frequency(p) == pytest.approx(4e9)
    counts = measure.parked_counts(p)
    assert counts[3] == pytest.approx(256)
    assert counts[4] == pytest.approx(256 * 1.1)
    assert measure.parked_counts(p, 0.5)[3] == pytest.approx(128)


def test_ring_frequency_scales_the_slope_about_half_vdd():
    p = measure.read_parameters(BANDS)
    assert measure.ring_frequency(p, 3, 0.35, kvco_scale=0.5) == pytest.approx(4e9)
    assert measure.ring_frequency(p, 3, 0.7) == pytest.approx(4.48e9)
    assert measure.ring_frequency(p, 3, 0.7, kvco_scale=0.5) == pytest.approx(4.24e9)
    assert measure.ring_frequency(p, 3, 0.0, scale=2) == pytest.approx(7.04e9)
    # held at the table's ends
    assert measure.ring_frequency(p, 3, 0.9) == pytest.approx(4.48e9)


def test_nearest_band_and_ties():
    p = measure.read_parameters(BANDS)
    assert measure.nearest_bands(p) == [3]
    # slower ring: band 4 comes nearer
    assert measure.nearest_bands(p, 1 / 1.07) == [4]
    assert measure.nearest_bands(p, 1 / 1.04) == [3]
    assert measure.nearest_bands(p, 1.06) == [2]
    # 4 GHz * 1.05 between bands 3 and 4 is a tie within two counts
    assert sorted(measure.nearest_bands(p, 1 / 1.0488)) == [3, 4]


@pytest.mark.parametrize("change", [
    lambda t: t.replace("filter_park = 0.35\n", ""),
    lambda t: t.replace("ring_f5 = 4.2592e+09", "ring_f5 = 4.2592e+0x"),
    lambda t: t.replace("ring_f6 = 4.68512e+09 ", "ring_f6 = "),
    lambda t: t.replace("ring_vctrl = 0 0.35 0.7", "ring_vctrl = 0 0.7 0.35"),
    lambda t: t.replace("vdd = 0.7", "vdd = 0.7 0.8"),
    lambda t: t.replace("vdd = 0.7", "vdd 0.7"),
    lambda t: t + "vdd = 0.7\n",
])
def test_garbled_parameters_fail(tmp_path, change):
    path = tmp_path / "bad.params"
    path.write_text(change(BANDS.read_text()))
    with pytest.raises(LogicMeasureError):
        measure.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(LogicMeasureError, match="no parameter file"):
        measure.read_parameters(tmp_path / "absent.params")


def test_rtl_constant(tmp_path):
    path = tmp_path / "seq.sv"
    path.write_text("  localparam logic [7:0]  BAND_SEARCH_TIMEOUT = 8'd200;\n"
                    "  localparam int          SEARCH_TICKS  = 32;\n"
                    "  localparam logic SHORT = 1'b1;\n")
    assert measure.rtl_constant(path, "BAND_SEARCH_TIMEOUT") == 200
    assert measure.rtl_constant(path, "SEARCH_TICKS") == 32
    for name in ("SHORT", "ABSENT", "SEARCH"):
        with pytest.raises(LogicMeasureError):
            measure.rtl_constant(path, name)
    path.write_text(path.read_text() * 2)
    with pytest.raises(LogicMeasureError, match="found 2"):
        measure.rtl_constant(path, "SEARCH_TICKS")
    with pytest.raises(LogicMeasureError, match="no RTL"):
        measure.rtl_constant(tmp_path / "absent.sv", "SEARCH_TICKS")


def test_rtl_constants_of_the_logic():
    root = Path(__file__).resolve().parents[1] / "rtl"
    assert measure.rtl_constant(root / "cdr_seq.sv", "BAND_SEARCH_TIMEOUT") > 0
    assert 0 <= measure.rtl_constant(root / "cdr_logic.sv", "WATCHDOG_BAND") <= 7


def test_static_pumps_of_offset_decided_samplers():
    # d = 1 x 0 0 and e = 1 1 0 0 (offsets in the order d0 e0 d1 e1 d2 e2 d3 e3)
    offsets = [2e-3, 1e-3, 0.0, 3e-3, -1e-3, -2e-3, -4e-3, -1e-3]
    # d1 = 0: down at k = 0 (e0 != d1) and k = 3 (e3 != d0); d1 = 1: down at k = 1 (e1 != d2) and k = 3
    assert measure.static_pumps(offsets, 1) == [(0, 2), (0, 2)]
    # d3 = 1: down at k = 0 and at k = 2 (e2 != d3), and no transition at k = 3
    assert measure.static_pumps(offsets, 3) == [(0, 2), (0, 2)]


def test_static_pumps_follow_the_offset_signs():
    offsets = [2e-3, 1e-3, -2e-3, -3e-3, -1e-3, -2e-3, -4e-3, 1e-3]
    # d = 1 0 x 0, e = 1 0 0 1: with d2 = 0, down at k = 0 and up at k = 3 (d3 != e3)
    assert measure.static_pumps(offsets, 2) == [(1, 1), (2, 2)]
    # e3 of the other sign turns that up into a down (e3 != d0)
    swapped = list(offsets)
    swapped[7] = -swapped[7]
    assert measure.static_pumps(swapped, 2) == [(0, 2), (1, 3)]
    with pytest.raises(LogicMeasureError):
        measure.static_pumps(offsets[:7], 0)
    with pytest.raises(LogicMeasureError):
        measure.static_pumps(offsets, 4)


def test_parameters_need_eight_offsets(tmp_path):
    path = tmp_path / "short.params"
    path.write_text(BANDS.read_text().replace(" 0.001\n", "\n"))
    with pytest.raises(LogicMeasureError, match="sampler_offset"):
        measure.read_parameters(path)


EDGES = "time_s,sig_det\n1.0e-9,1\n12.013e-6,0\n62.0009e-6,1\n"


def test_sig_det_edges_are_read():
    edges = measure.read_edges(EDGES)
    assert edges.level_at(0.5e-9) == 0
    assert edges.level_at(12e-6) == 1
    assert edges.level_at(30e-6) == 0
    assert edges.first(0, 12e-6) == pytest.approx(12.013e-6)
    assert edges.first(1, 12e-6) == pytest.approx(62.0009e-6)
    assert edges.first(0, 63e-6) is None
    times, levels = edges.between(12e-6, 62e-6)
    assert list(levels) == [0] and times[0] == pytest.approx(12.013e-6)


def test_no_edges_is_a_detector_that_stayed_low():
    edges = measure.read_edges("time_s,sig_det\n")
    assert edges.level_at(1e-6) == 0 and edges.first(1) is None


@pytest.mark.parametrize("text", [
    "",
    None,
    EDGES.replace("time_s", "time_us"),
    EDGES.replace("1.0e-9,1", "1.0e-9,0"),
    EDGES.replace("12.013e-6,0", "12.013e-6,1"),
    EDGES.replace("12.013e-6,0", "0.5e-9,0"),
    EDGES.replace("12.013e-6,0", "12.013e-6,x"),
    EDGES.replace("12.013e-6,0", "12.013e-6,0,1"),
    EDGES.replace("12.013e-6,0", "nan,0"),
    EDGES + "63e-6\n",
])
def test_garbled_sig_det_edges_fail(text):
    with pytest.raises(LogicMeasureError):
        measure.read_edges(text)


def test_missing_edges_file_fails(tmp_path):
    with pytest.raises(LogicMeasureError, match="no sig_det edges"):
        measure.load_edges(tmp_path / "absent.csv")


def test_threshold_ends_are_optional_and_needed_by_name(tmp_path):
    assert "sigdet_threshold_low3" not in measure.read_parameters(BANDS)
    with pytest.raises(LogicMeasureError, match="sigdet_threshold_low3"):
        measure.parameter(measure.read_parameters(BANDS), "sigdet_threshold_low3")
    path = tmp_path / "ends.params"
    path.write_text(BANDS.read_text() + "sigdet_threshold_low3 = 0.045\nsigdet_threshold_high3 = 0.075\n")
    p = measure.read_parameters(path)
    assert measure.parameter(p, "sigdet_threshold_low3") == pytest.approx(0.045)
    assert measure.parameter(p, "sigdet_threshold_high3") == pytest.approx(0.075)


@pytest.mark.parametrize("line", ["sigdet_threshold_low3 = -0.045", "sigdet_threshold_low3 = 0.045 0.05",
                                  "sigdet_threshold_high3 = x"])
def test_garbled_threshold_ends_fail(tmp_path, line):
    path = tmp_path / "ends.params"
    path.write_text(BANDS.read_text() + line + "\n")
    with pytest.raises(LogicMeasureError):
        measure.read_parameters(path)
