"""Waveform checks, level crossings and sampling shared by the measurements."""

import numpy as np


class MeasureError(ValueError):
    pass


def checked(time, *signals):
    """Arrays of a time axis and its signals; a time point written twice at a breakpoint passes."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("no waveform")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasureError("time is not finite and increasing")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape or not np.all(np.isfinite(signal)):
            raise MeasureError("a signal does not match its time axis or is not finite")
        arrays.append(signal)
    return time, arrays


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in the given direction, by linear interpolation."""
    time, (value,) = checked(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_at(time, value, instants):
    time, (value,) = checked(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("an instant lies outside the waveform")
    return np.interp(instants, time, value)
