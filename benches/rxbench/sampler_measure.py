"""Sampler measurements: decision timing, offset search and mismatch statistics."""

import numpy as np

from .waveform import MeasureError, crossings, sample_at


def clock_edges(time, clock, level):
    """Rising clock edges; at least one is required."""
    edges = crossings(time, clock, level, rising=True)
    if edges.size == 0:
        raise MeasureError("the clock never rises")
    return edges


def output_delays(time, clock, outp, outn, level, edge, expected):
    """Clock edge to the crossing of each output, (outp, outn), for one decision.

    edge is the time of the clock's rising crossing. expected is +1 when outp
    must rise (inp above inn) and -1 when it must fall. Both outputs must cross
    level in their expected directions before the next rising clock edge.
    """
    if expected not in (1, -1):
        raise MeasureError("expected must be +1 or -1")
    stop = window_end(time, clock, level, edge)
    delays = []
    for wave, rising in ((outp, expected > 0), (outn, expected < 0)):
        found = crossings(time, wave, level, rising=rising)
        found = found[(found > edge) & (found < stop)]
        if found.size == 0:
            raise MeasureError("an output did not change as expected after the clock edge")
        delays.append(found[0] - edge)
    return tuple(delays)


def window_end(time, clock, level, edge):
    """The next rising clock edge after edge, or the end of the record."""
    edges = clock_edges(time, clock, level)
    later = edges[edges > edge + 1e-15]
    return later[0] if later.size else time[-1]


def decision_delay(time, clock, outp, outn, level, edge, expected):
    """Clock edge to settled output: the later of the two output crossings.

    A NAND latch that flips moves one output a gate delay after the other, so
    the decision counts until both have moved.
    """
    return max(output_delays(time, clock, outp, outn, level, edge, expected))


def decision_delay_or_window(time, clock, outp, outn, level, edge, expected):
    """(delay, True) for a decision that comes, (window, False) for one that does not.

    A sampler that sticks or decides wrongly must still give a figure, so that
    its resolve row fails by value: the whole window to the next rising edge.
    """
    try:
        return decision_delay(time, clock, outp, outn, level, edge, expected), True
    except MeasureError:
        return window_end(time, clock, level, edge) - edge, False


def settled_decision(time, outp, outn, instant, swing):
    """+1 or -1 from the output pair at an instant; a pair closer than half the swing raises."""
    difference = sample_at(time, np.asarray(outp, float) - np.asarray(outn, float), [instant])[0]
    if abs(difference) < 0.5 * swing:
        raise MeasureError("the outputs have not settled")
    return 1 if difference > 0 else -1


def worst(values):
    """The largest of a set of delays."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no delays to compare")
    return float(values.max())


def scale_to_target(amplitude, sampled, target):
    """Drive amplitude that gives target at the sampler input, from one linear trial.

    sampled holds the input differential at each decision edge of the trial;
    its smallest magnitude is brought to target.
    """
    sampled = np.abs(np.asarray(sampled, dtype=float))
    if sampled.size == 0 or not np.all(np.isfinite(sampled)) or sampled.min() <= 0:
        raise MeasureError("no sampled input to scale from")
    return amplitude * target / sampled.min()


def search_steps(first_step, count):
    """Step sizes of a binary search: first_step, then halving."""
    if first_step <= 0 or count < 1:
        raise MeasureError("a search needs a positive step and at least one decision")
    return first_step / 2.0 ** np.arange(count)


def offset_from_decisions(levels, decisions):
    """Input offset from (level, decision) pairs of a search.

    A decision of +1 at a level means the level lies above the offset. The
    offset is the middle of the narrowest bracket. Levels that contradict each
    other, or a search that never brackets the offset, raise.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.size == 0 or levels.shape != decisions.shape or not np.all(np.isfinite(levels)):
        raise MeasureError("levels and decisions do not pair up")
    if not np.all(np.isin(decisions, (1, -1))):
        raise MeasureError("a decision is neither +1 nor -1")
    above = levels[decisions > 0]
    below = levels[decisions < 0]
    if above.size == 0 or below.size == 0:
        raise MeasureError("the search did not bracket the offset")
    low, high = below.max(), above.min()
    if low >= high:
        raise MeasureError("the decisions contradict each other")
    return 0.5 * (low + high)


def offset_statistics(offsets):
    """Mean, sample sigma and |mean| + 3 sigma of a set of offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise MeasureError("at least two finite offsets are needed")
    mean = float(offsets.mean())
    sigma = float(offsets.std(ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


def subcircuit(netlist, name):
    """Text of one .subckt block, with continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    block = None
    for line in lines:
        words = line.split()
        if block is None:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
                block = [line]
        else:
            block.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(block) + "\n"
    raise MeasureError(f"no complete subcircuit {name}")
