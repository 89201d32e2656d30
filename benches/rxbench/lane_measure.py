"""Measurements of the lane run: recovered words, sampling margin and energy."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("no waveform")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasureError("time is not finite and increasing")
    checked = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape[0] != time.size or not np.all(np.isfinite(signal)):
            raise MeasureError("a signal does not match its time axis or is not finite")
        checked.append(signal)
    return time, checked


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in the given direction, by linear interpolation."""
    time, (value,) = _checked(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_at(time, value, instants):
    time, (value,) = _checked(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("an instant lies outside the waveform")
    return np.interp(instants, time, value)


def recovered_words(time, outputs, clock, level):
    """Words taken at the rising clock edges: a (count, width) array of bits and the edge times.

    outputs holds one column for each output bit, q0 first.
    """
    time, (clock,) = _checked(time, clock)
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 2 or outputs.shape[0] != time.size:
        raise MeasureError("outputs do not match the time axis")
    edges = crossings(time, clock, level, rising=True)
    if edges.size == 0:
        raise MeasureError("the word clock never rises")
    bits = np.column_stack([sample_at(time, outputs[:, i], edges) > level for i in range(outputs.shape[1])])
    return bits.astype(int), edges


def smallest_margin(time, difference, instants):
    """Smallest magnitude of a differential signal at the given instants."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasureError("no sampling instants")
    return float(np.min(np.abs(sample_at(time, difference, instants))))


def energy_per_bit(time, power, start, stop, bits):
    """Energy drawn between start and stop, divided by the bits in that window."""
    time, (power,) = _checked(time, power)
    if bits <= 0 or not time[0] <= start < stop <= time[-1]:
        raise MeasureError("empty or out-of-range energy window")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, power)
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(energy / bits)
