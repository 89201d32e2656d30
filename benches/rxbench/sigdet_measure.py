"""Signal detector measurements: data edges, assert and release delays, threshold search, noise."""

import math

import numpy as np

from .waveform import MeasureError, checked, crossings


def data_edges(time, differential, level):
    """Times at which the differential input passes +level or -level, in either direction, in order."""
    if level <= 0:
        raise MeasureError("the edge level must be positive")
    found = [crossings(time, differential, sign * level, rising=rising)
             for sign in (1, -1) for rising in (True, False)]
    return np.sort(np.concatenate(found))


def first_edge(time, differential, level):
    edges = data_edges(time, differential, level)
    if edges.size == 0:
        raise MeasureError("the input never passes the edge level")
    return float(edges[0])


def last_edge(time, differential, level):
    edges = data_edges(time, differential, level)
    if edges.size == 0:
        raise MeasureError("the input never passes the edge level")
    return float(edges[-1])


def _state(time, sd, instant, half):
    return float(np.interp(instant, time, sd)) > half


def assert_delay(time, sd, vdd, first, last):
    """Time from the first data edge until sd rises past vdd/2 for good while the data last.

    sd must stay low up to the first edge and be high at the last one, so a detector that
    asserts on the silent input, drops out during the data or never asserts raises.
    """
    time, (sd,) = checked(time, sd)
    half = vdd / 2
    if not time[0] <= first < last <= time[-1]:
        raise MeasureError("the data edges lie outside the run")
    if np.any(sd[time <= first] > half):
        raise MeasureError("sd is high before the first data edge")
    if not _state(time, sd, last, half):
        raise MeasureError("sd is low at the last data edge")
    rising = crossings(time, sd, half, rising=True)
    rising = rising[(rising > first) & (rising <= last)]
    if rising.size == 0:
        raise MeasureError("sd has no rising crossing during the data")
    return float(rising[-1] - first)


def release_delay(time, sd, vdd, last):
    """Time from the last data edge until sd falls past vdd/2 for good.

    sd must be high at the last edge and low at the end of the run; the delay runs to its last
    falling crossing, so chatter on the silent input lengthens it.
    """
    time, (sd,) = checked(time, sd)
    half = vdd / 2
    if not time[0] <= last < time[-1]:
        raise MeasureError("the last data edge lies outside the run")
    if not _state(time, sd, last, half):
        raise MeasureError("sd is low at the last data edge")
    if sd[-1] > half:
        raise MeasureError("sd is still high at the end of the run")
    falling = crossings(time, sd, half, rising=False)
    falling = falling[falling > last]
    if falling.size == 0:
        raise MeasureError("sd has no falling crossing after the data")
    return float(falling[-1] - last)


def worse(*delays):
    """The longest of the delays of several cases."""
    delays = [float(d) for d in delays]
    if not delays or not all(math.isfinite(d) and d >= 0 for d in delays):
        raise MeasureError("no delays to compare")
    return max(delays)


def crossed_within(time, sd, vdd, start, window, rising):
    """Whether sd, on the other side of vdd/2 at start, passes it within window.

    The run may end inside the window once sd has passed, as a run that stops on the crossing does.
    """
    time, (sd,) = checked(time, sd)
    half = vdd / 2
    if not time[0] <= start < time[-1]:
        raise MeasureError("the window lies outside the run")
    found = crossings(time, sd, half, rising=rising)
    crossed = bool(np.any((found > start) & (found <= start + window)))
    if not crossed and time[-1] < start + window:
        raise MeasureError("the window lies outside the run, and sd has not passed vdd/2 by its end")
    if _state(time, sd, start, half) == rising:
        raise MeasureError("sd is already {} at the start of the window".format("high" if rising else "low"))
    return crossed


def bisect(passes, low, high, resolution):
    """Boundary of a predicate that fails at low and passes at high, to a bracket of resolution.

    Both ends are tried first; an end on the wrong side raises. Returns the bracket (low, high).
    """
    if not (resolution > 0 and high > low):
        raise MeasureError("the search needs a rising bracket and a positive resolution")
    if passes(low):
        raise MeasureError(f"the search passes already at its low end, {low:g}")
    if not passes(high):
        raise MeasureError(f"the search fails at its high end, {high:g}")
    while high - low > resolution * (1 + 1e-9):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return low, high


def pwl_rms(values):
    """rms over time of a waveform through equally spaced points joined by straight lines."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a noise waveform needs two finite points or more")
    a, b = values[:-1], values[1:]
    return float(math.sqrt(np.mean((a * a + a * b + b * b) / 3)))


def noise_points(rms, count, seed):
    """Seeded Gaussian points whose straight-line waveform has exactly the given rms."""
    if not (math.isfinite(rms) and rms > 0) or count < 2:
        raise MeasureError("the noise needs a positive rms and two points or more")
    values = np.random.default_rng(seed).standard_normal(count)
    return values * (rms / pwl_rms(values))


def noise_total(found):
    """Output rms noise from the `onoise_total = ...` line of a .noise run."""
    if "onoise_total" not in found:
        raise MeasureError("the noise run printed no onoise_total")
    value = float(found["onoise_total"])
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"the noise run gave an rms of {value!r}")
    return value


def mean_power(time, current, vdd, start, stop):
    """Mean supply power over [start, stop] from the current drawn from the supply."""
    time, (current,) = checked(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    drawn = np.interp(grid, time, current)
    return float(vdd * np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(grid)) / (stop - start))


def pattern_amplitude(time, differential, start, stop, period):
    """Peak differential of a repeating pattern: the median over whole periods in [start, stop] of
    half the peak-to-peak."""
    time, (differential,) = checked(time, differential)
    if not (period > 0 and time[0] <= start and stop <= time[-1] and stop - start >= 2 * period):
        raise MeasureError("the pattern window lies outside the run or holds fewer than two periods")
    halves = []
    for begin in np.arange(start, stop - period + period * 1e-9, period):
        inside = (time >= begin) & (time < begin + period)
        if np.count_nonzero(inside) < 4:
            raise MeasureError("a pattern period holds fewer than four time points")
        halves.append((differential[inside].max() - differential[inside].min()) / 2)
    return float(np.median(halves))
