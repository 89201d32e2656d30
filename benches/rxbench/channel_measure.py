"""Measurements of the channel bench: S21, FFT pulse response, edge time."""

import warnings
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def _finite(name, values, complex_ok=False):
    values = np.asarray(values, dtype=complex if complex_ok else float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name} is empty or not one-dimensional")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return values


def read_ac(path, count):
    """Frequency and count complex vectors from an ngspice `wrdata` of an AC run."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no AC data")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 3 * count:
        raise MeasureError(f"{path}: expected {count} complex vectors, found {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    for i in range(1, count):
        if not np.array_equal(data[:, 3 * i], frequency):
            raise MeasureError(f"{path}: vectors disagree on frequency")
    vectors = [data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2] for i in range(count)]
    return frequency, vectors


def s21_db(output, source):
    """S21 in dB of a matched two-port from its output and open-circuit source voltages.

    Into a matched load the output is half the source voltage, so S21 = 2 V(out) / V(source).
    """
    output = _finite("output", output, complex_ok=True)
    source = _finite("source", source, complex_ok=True)
    if output.shape != source.shape:
        raise MeasureError("output and source differ in length")
    if np.any(source == 0) or np.any(output == 0):
        raise MeasureError("a zero voltage has no S21 in dB")
    return 20 * np.log10(np.abs(2 * output / source))


def value_at(frequency, values, wanted):
    """The value on a grid point at exactly the wanted frequency."""
    frequency = _finite("frequency", frequency)
    match = np.nonzero(np.isclose(frequency, wanted, rtol=1e-9, atol=0))[0]
    if match.size != 1:
        raise MeasureError(f"{wanted:g} Hz is not on the frequency grid")
    return np.asarray(values)[match[0]]


def fft_pulse_response(frequency, transfer, pulse, step):
    """Response to a pulse sampled every step, from a transfer function on the FFT grid.

    frequency must run from 0 in steps of 1 / (samples * step) up to half the sample
    rate, with samples = len(pulse), an even number. The result is periodic in the
    window, so the response must have died out before the window ends.
    """
    frequency = _finite("frequency", frequency)
    transfer = _finite("transfer", transfer, complex_ok=True)
    pulse = _finite("pulse", pulse)
    samples = pulse.size
    if samples % 2 or frequency.size != samples // 2 + 1 or transfer.size != frequency.size:
        raise MeasureError("the frequency grid does not match the pulse samples")
    if step <= 0:
        raise MeasureError("the time step must be positive")
    grid = np.arange(frequency.size) / (samples * step)
    if not np.allclose(frequency, grid, rtol=1e-9, atol=grid[1] * 1e-9):
        raise MeasureError("the frequency grid is not the FFT grid of the pulse")
    response = transfer.copy()
    # The Nyquist bin of a real signal must be real.
    response[-1] = response[-1].real
    return np.fft.irfft(np.fft.rfft(pulse) * response, n=samples)


def largest_error_pct(reference, measured):
    """Largest difference, of either sign, as a percent of the reference's peak magnitude."""
    reference = _finite("reference", reference)
    measured = _finite("measured", measured)
    if reference.shape != measured.shape:
        raise MeasureError("reference and measured differ in length")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise MeasureError("the reference is zero everywhere")
    return float(np.max(np.abs(measured - reference)) / peak * 100)


def edge_20_80(time, value, low, high):
    """Time from the first 20 % crossing to the next 80 % crossing of a rising edge from low to high."""
    time = _finite("time", time)
    value = _finite("value", value)
    if time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing or does not match the waveform")
    if not high > low:
        raise MeasureError("the edge must rise")
    if value[0] >= low + 0.2 * (high - low):
        raise MeasureError("the waveform starts above its 20 % level")

    crossings = []
    begin = 0
    for share in (0.2, 0.8):
        level = low + share * (high - low)
        above = np.nonzero(value[begin:] >= level)[0]
        if above.size == 0:
            raise MeasureError(f"the waveform never rises through {share:.0%}")
        i = begin + above[0]
        t0, t1, v0, v1 = time[i - 1], time[i], value[i - 1], value[i]
        crossings.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        begin = i
    return crossings[1] - crossings[0]
