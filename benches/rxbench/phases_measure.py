"""Spacing of the eight clock phases and their statistics over seeds."""

import numpy as np

from .waveform import MeasureError, crossings

PHASES = 8
# Longest change of period over the averaged cycles; more means the ring has not settled.
SETTLED = 0.01


def rising_edges(time, waves, level):
    """Rising crossings of level on each phase."""
    if len(waves) != PHASES:
        raise MeasureError(f"{len(waves)} phases, {PHASES} expected")
    return [crossings(time, wave, level, rising=True) for wave in waves]


def frequency(edges, start, stop):
    """Mean frequency of the phases from their rising edges inside start to stop.

    A window of under two periods leaves some phases with one edge, so we take those with
    two or more, of which there must be one at least.
    """
    each = []
    for found in edges:
        found = np.asarray(found, dtype=float)
        found = found[(found >= start) & (found <= stop)]
        if found.size >= 2:
            each.append((found.size - 1) / (found[-1] - found[0]))
    if not each:
        raise MeasureError(f"no phase has two rising edges from {start:.4g} s to {stop:.4g} s")
    each = np.array(each)
    if each.max() / each.min() - 1 > SETTLED:
        raise MeasureError(f"the phases disagree on frequency: {each}")
    return float(each.mean())


def chains(edges, start, count):
    """Edge times ph0, ph1, ..., ph7 and the next ph0, for count cycles from the first ph0 edge at start or later.

    Each phase's edge is its first one after the edge of the phase before it, and the cycle
    closes on ph0's next edge. Returns an array of count rows and PHASES + 1 columns.
    """
    if count < 1:
        raise MeasureError("at least one cycle is needed")
    first = np.asarray(edges[0], dtype=float)
    first = first[first >= start]
    if first.size < count + 1:
        raise MeasureError(f"phase 0 has {first.size} rising edges after {start:.4g} s, {count + 1} needed")
    rows = []
    for cycle in range(count):
        row = [first[cycle]]
        for phase in range(1, PHASES):
            later = np.asarray(edges[phase], dtype=float)
            later = later[later > row[-1]]
            if later.size == 0:
                raise MeasureError(f"phase {phase} has no rising edge after phase {phase - 1} in cycle {cycle}")
            row.append(later[0])
        closing = first[cycle + 1]
        if closing <= row[-1]:
            raise MeasureError(f"phase 0 rose again before phase {PHASES - 1} in cycle {cycle}: "
                               "a phase is out of order or missing an edge")
        row.append(closing)
        rows.append(row)
    return np.array(rows)


def spacing_errors(edges, start, count):
    """Mean spacing of each adjacent pair over count cycles, less a mean period over eight.

    Element k is the spacing from ph(k) to ph(k + 1), ph7 to ph0 last. Returns the errors
    and the mean period. A spacing outside 0 to a quarter period means a phase out of order
    or a missing edge; a period that moves by more than SETTLED means a ring not yet settled.
    """
    rows = chains(edges, start, count)
    spacing = np.diff(rows, axis=1)
    periods = rows[:, -1] - rows[:, 0]
    period = float(periods.mean())
    if not np.isfinite(period) or period <= 0:
        raise MeasureError("no period")
    if np.any(np.abs(periods / period - 1) > SETTLED):
        raise MeasureError(f"the period moves by more than {SETTLED:.0%} over the cycles: not settled")
    if np.any(spacing <= 0) or np.any(spacing >= period / 4):
        bad = np.argwhere((spacing <= 0) | (spacing >= period / 4))[0]
        raise MeasureError(f"spacing from phase {bad[1]} to the next is {spacing[tuple(bad)] * 1e12:.2f} ps "
                           f"in cycle {bad[0]} of a {period * 1e12:.2f} ps period: a phase is out of order")
    return spacing.mean(axis=0) - period / PHASES, period


def worst(errors):
    """The largest magnitude of a set of spacing errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("no spacing errors to compare")
    return float(np.abs(errors).max())


def statistics(values):
    """Mean, sample sigma and |mean| + 3 sigma of the per-seed worst errors."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("at least two finite values are needed")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma
