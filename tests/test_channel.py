import math
import re
from pathlib import Path

import numpy as np
import pytest

from rxbench import channel_measure as measure
from rxbench import spice, tx

CHANNEL = Path(__file__).resolve().parents[1] / "benches" / "decks" / "channel.sp"


def rc_transfer(frequency, tau):
    return 1 / (1 + 2j * math.pi * frequency * tau)


# S21

def test_s21_of_a_matched_rc_low_pass():
    tau = 20e-12
    frequency = np.array([0, 1 / (2 * math.pi * tau), 3 / (2 * math.pi * tau)])
    source = np.full(3, 1.0 + 0j)
    output = 0.5 * rc_transfer(frequency, tau)
    assert measure.s21_db(output, source) == pytest.approx([0.0, -3.0103, -10.0], abs=1e-4)


def test_s21_takes_the_source_as_given():
    output = np.array([0.125 + 0j])
    assert measure.s21_db(output, np.array([0.5 + 0j]))[0] == pytest.approx(-6.0206, abs=1e-4)
    assert measure.s21_db(output, np.array([-0.5 + 0j]))[0] == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("output, source", [
    ([], []),
    ([0.5, np.nan], [1, 1]),
    ([0.5, 0.4], [1]),
    ([0.5], [0]),
])
def test_s21_refuses_bad_input(output, source):
    with pytest.raises(measure.MeasureError):
        measure.s21_db(np.array(output, dtype=complex), np.array(source, dtype=complex))


def test_value_at_needs_the_exact_grid_point():
    frequency = np.arange(5) * 2e9
    assert measure.value_at(frequency, np.arange(5.0), 8e9) == 4.0
    with pytest.raises(measure.MeasureError):
        measure.value_at(frequency, np.arange(5.0), 7e9)


# FFT pulse response

def ramp_response(time, tau, ramp):
    t = np.maximum(time, 0)
    return (t - tau * (1 - np.exp(-t / tau))) / ramp


def ramp_pulse(time, start, width, ramp):
    def r(t):
        return np.maximum(t, 0) / ramp
    return r(time - start) - r(time - start - ramp) - r(time - start - width) + r(time - start - width - ramp)


def test_fft_pulse_response_of_an_rc_low_pass():
    step, samples, tau, ramp = 0.5e-12, 4000, 20e-12, 10e-12
    start, width = 100e-12, 62.5e-12
    time = np.arange(samples) * step
    frequency = np.arange(samples // 2 + 1) / (samples * step)
    pulse = ramp_pulse(time, start, width, ramp)
    exact = (ramp_response(time - start, tau, ramp) - ramp_response(time - start - ramp, tau, ramp)
             - ramp_response(time - start - width, tau, ramp) + ramp_response(time - start - width - ramp, tau, ramp))
    found = measure.fft_pulse_response(frequency, rc_transfer(frequency, tau), pulse, step)
    assert measure.largest_error_pct(exact, found) < 0.2
    assert time[np.argmax(found)] == pytest.approx(time[np.argmax(exact)], abs=step)


def test_fft_pulse_response_delays_and_does_not_advance():
    step, samples, delay = 1e-12, 1000, 50e-12
    time = np.arange(samples) * step
    frequency = np.arange(samples // 2 + 1) / (samples * step)
    pulse = ramp_pulse(time, 100e-12, 62.5e-12, 10e-12)
    found = measure.fft_pulse_response(frequency, np.exp(-2j * math.pi * frequency * delay), pulse, step)
    assert found == pytest.approx(np.roll(pulse, 50), abs=1e-9)


def test_fft_pulse_response_refuses_a_foreign_grid():
    pulse = np.zeros(100)
    pulse[10] = 1
    grid = np.arange(51) / (100 * 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.fft_pulse_response(grid * 1.01, np.ones(51), pulse, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.fft_pulse_response(grid[:-1], np.ones(50), pulse, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.fft_pulse_response(grid, np.full(51, np.nan), pulse, 1e-12)


# largest error

def test_largest_error_picks_the_worst_in_either_order():
    reference = np.array([0.0, 1.0, 0.5, 0.0])
    first = reference + np.array([0, 0.1, 0, -0.3])
    second = reference + np.array([0, -0.3, 0, 0.1])
    assert measure.largest_error_pct(reference, first) == pytest.approx(30)
    assert measure.largest_error_pct(reference, second) == pytest.approx(30)


def test_largest_error_is_a_share_of_the_reference_peak():
    reference = np.array([0.0, -2.0, 0.5])
    measured = np.array([0.0, -1.0, 0.5])
    assert measure.largest_error_pct(reference, measured) == pytest.approx(50)
    assert measure.largest_error_pct(measured, reference) == pytest.approx(100)


@pytest.mark.parametrize("reference, measured", [
    ([], []),
    ([1.0, np.nan], [1.0, 1.0]),
    ([1.0, 2.0], [1.0]),
    ([0.0, 0.0], [0.1, 0.0]),
])
def test_largest_error_refuses_bad_input(reference, measured):
    with pytest.raises(measure.MeasureError):
        measure.largest_error_pct(np.array(reference), np.array(measured))


# AC data files

def write_ac(path, rows):
    path.write_text("".join(" ".join(f"{v:.8e}" for v in row) + "\n" for row in rows))


def test_read_ac_returns_complex_vectors(tmp_path):
    path = tmp_path / "ac.dat"
    write_ac(path, [[0, 1, 0, 0, 2, 0], [1e9, 0.5, -0.5, 1e9, 2, 0.25]])
    frequency, (first, second) = measure.read_ac(path, 2)
    assert frequency.tolist() == [0, 1e9]
    assert first[1] == 0.5 - 0.5j
    assert second[1] == 2 + 0.25j


def test_read_ac_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_ac(tmp_path / "none.dat", 1)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("frequency output\n0 1 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_ac(garbled, 1)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_ac(empty, 1)
    short = tmp_path / "short.dat"
    write_ac(short, [[0, 1, 0], [1e9, 1, 0]])
    with pytest.raises(measure.MeasureError):
        measure.read_ac(short, 2)
    nan = tmp_path / "nan.dat"
    nan.write_text("0 1 0\n1e9 nan 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_ac(nan, 1)


# edge time

def test_edge_20_80_of_a_linear_ramp():
    time = np.arange(0, 100e-12, 0.1e-12)
    value = np.clip((time - 20e-12) / 10e-12, 0, 1) * 0.4 - 0.2
    assert measure.edge_20_80(time, value, -0.2, 0.2) == pytest.approx(6e-12, abs=1e-15)


def test_edge_20_80_of_the_raised_cosine_edge():
    corners = tx.points([1.0], 62.5e-12, initial=-1.0)
    time, level = (np.array(c) for c in zip(*corners))
    assert measure.edge_20_80(time, level, -1.0, 1.0) == pytest.approx(20e-12, abs=0.05e-12)


@pytest.mark.parametrize("value", [
    [0.0, 0.3, 0.1, 0.0],
    [1.0, 1.0, 1.0, 1.0],
    [0.0, np.nan, 1.0, 1.0],
])
def test_edge_20_80_refuses_a_waveform_without_an_edge(value):
    with pytest.raises(measure.MeasureError):
        measure.edge_20_80(np.arange(4) * 1e-12, np.array(value), 0.0, 1.0)


# transmitter

def test_unit_interval_at_200_ppm():
    assert tx.unit_interval(200) == pytest.approx(62.5e-12 / 1.0002, rel=1e-12)
    assert tx.unit_interval(200) < tx.UI


def test_edges_are_centred_on_bit_boundaries_at_1_ps_steps():
    ui = tx.unit_interval()
    corners = tx.points([-1.0, 1.0, 1.0, -1.0], ui)
    time, level = (np.array(c) for c in zip(*corners))
    assert np.all(np.diff(time) > 0)
    moving = np.diff(level) != 0
    assert np.diff(time)[moving].max() <= 1e-12
    rising = np.interp(tx.START + ui, time, level)
    falling = np.interp(tx.START + 3 * ui, time, level)
    assert rising == pytest.approx(0.0, abs=1e-9)
    assert falling == pytest.approx(0.0, abs=1e-9)
    assert np.interp(tx.START + 2 * ui, time, level) == 1.0
    assert level[0] == 0.0 and level[-1] == -1.0


def test_bit_times_are_bit_centres():
    ui = tx.unit_interval()
    sent = tx.bit_times([1, 0, 1], ui)
    assert [bit for _, bit in sent] == [1, 0, 1]
    assert sent[2][0] == pytest.approx(tx.START + 2.5 * ui)


def test_transmitter_text_has_two_50_ohm_legs():
    text = tx.transmitter([0, 1, 1, 0], tx.unit_interval())
    assert re.search(r"^Rtxp txp_source txp 50$", text, re.M)
    assert re.search(r"^Rtxn txn_source txn 50$", text, re.M)
    values = [float(v) for v in re.findall(r"[0-9]\.[0-9]+p (-?[0-9.]+)", text)]
    assert max(values) == pytest.approx(tx.COMMON_MODE + 0.2)
    assert min(values) == pytest.approx(tx.COMMON_MODE - 0.2)


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [0.5]])
def test_transmitter_refuses_bad_bits(bits):
    with pytest.raises(ValueError):
        tx.transmitter(bits)


# Runs ngspice.
def test_transmitter_edge_into_a_matched_load(tmp_path):
    deck = "* transmitter edge\n" + tx.transmitter([0] * 4 + [1] * 4, tx.unit_interval()) + """
Rload txp txn 100
.control
tran 0.1p 700p 0 0.1p
let output = v(txp) - v(txn)
wrdata edge.dat output
let tran_end = time[length(time)-1]
print tran_end
.endc
.end
"""
    spice.run(deck, tmp_path, "edge", end_time=700e-12)
    time, values = spice.read_wrdata(tmp_path / "edge.dat")
    output = values[:, 0]
    low, high = output[np.searchsorted(time, 300e-12)], output[-1]
    edge = measure.edge_20_80(time[time > 250e-12], output[time > 250e-12], low, high)
    print(f"transmitter 20-80 % edge {edge * 1e12:.2f} ps, swing {(high - low) * 1e3:.1f} mVppd")
    assert high - low == pytest.approx(0.4, abs=1e-6)
    assert edge == pytest.approx(20e-12, abs=0.2e-12)


# channel netlist

def test_channel_uses_no_ltra_txl_or_cpl():
    elements = [line.split()[0].upper() for line in CHANNEL.read_text().splitlines()
                if line.strip() and line.split()[0][0].isalpha()]
    assert not [e for e in elements if e[0] in "OYP"]
    assert ".SUBCKT CHANNEL INP INN OUTP OUTN" in CHANNEL.read_text().upper()
    assert ".SUBCKT MODULE_PADS INP INN PADP PADN" in CHANNEL.read_text().upper()


def test_b_source_link_holds_its_last_level_to_the_stop():
    # A B source's pwl runs its last segment on, so the last corner must be flat and at the stop.
    text = tx.b_link([0.0, 0.0, -1.0], tx.UI, 1e-6)
    last = text.split("Btxp")[1].split(")")[0].replace("+", " ").split(",")
    assert float(last[-2].strip().rstrip("p")) * 1e-12 == pytest.approx(1e-6)
    assert float(last[-1]) == pytest.approx(tx.COMMON_MODE - tx.LEG_AMPLITUDE)
    assert float(last[-3]) == pytest.approx(tx.COMMON_MODE - tx.LEG_AMPLITUDE)
    assert "PWL(" not in text
