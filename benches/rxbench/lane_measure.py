"""Measurements of the lane run: recovered words, sampling margin and energy."""

import numpy as np

from .waveform import MeasureError, checked, crossings, sample_at


def recovered_words(time, outputs, clock, level):
    """Words taken at the rising clock edges: a (count, width) array of bits and the edge times.

    outputs holds one column for each output bit, q0 first.
    """
    time, (clock,) = checked(time, clock)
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
    time, (power,) = checked(time, power)
    if bits <= 0 or not time[0] <= start < stop <= time[-1]:
        raise MeasureError("empty or out-of-range energy window")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, power)
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(energy / bits)
