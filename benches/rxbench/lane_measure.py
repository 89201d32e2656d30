"""Measurements of the lane run: words, sampling margin, energy, the ring at enable and the bits compared."""

import numpy as np

from .waveform import MeasureError, checked, crossings, sample_at

# A word is taken about a word clock after its bits were sampled.
WORD_LATENCY = 1e-9

# A received stream that misses its best stretch of the bits sent on more than this share is garbled.
GARBLED_SHARE = 0.25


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


# sampling_margin_mv: the smallest |outp - outn| at the data samplers' clock instants over the compared bits.
# The instants are the rising crossings of clk0, clk2, clk4 and clk6 at the samplers' clock pins, from one
# word latency before the edge ahead of the first compared word to one word latency before the last one's.
def sampling_margin(time, difference, clocks, level, first_edge, last_edge, latency=WORD_LATENCY):
    """Smallest |difference| at the data clock instants of the words taken after first_edge up to last_edge."""
    if not first_edge < last_edge:
        raise MeasureError("empty word window")
    instants = np.concatenate([crossings(time, clock, level) for clock in clocks])
    inside = (instants > first_edge - latency) & (instants <= last_edge - latency)
    return smallest_margin(time, difference, instants[inside])


def sample_window(time, clocks, level, first_rise, first_edge, last_edge, latency=WORD_LATENCY):
    """The margin window of sampling_margin as data-sample indices: the first one and the count.

    The data samplers' clock instants are counted in time order from first_rise, the ring's first
    phase-0 instant, so index 4n + k is d(k) of ring cycle n, as the model's replay counts them.
    """
    if not first_edge < last_edge:
        raise MeasureError("empty word window")
    instants = np.sort(np.concatenate([crossings(time, clock, level) for clock in clocks]))
    instants = instants[instants >= first_rise]
    if instants.size == 0 or instants[0] != first_rise:
        raise MeasureError("the first phase-0 instant is not a data sampler's clock instant")
    inside = np.nonzero((instants > first_edge - latency) & (instants <= last_edge - latency))[0]
    if inside.size == 0:
        raise MeasureError("no sampling instants in the word window")
    return int(inside[0]), int(inside.size)


def frequency_error_pct(time, clock, level, instant, cycles, target, before=False):
    """Error in percent against target of the clock's mean frequency over whole cycles next to instant.

    The cycles run from the first rising crossing at or after instant, or with before, up to the
    last one at or before it.
    """
    if cycles < 1 or not target > 0:
        raise MeasureError("cycles and target must be positive")
    edges = crossings(time, clock, level)
    edges = edges[edges <= instant][-cycles - 1:] if before else edges[edges >= instant][:cycles + 1]
    if edges.size < cycles + 1:
        side = "before" if before else "after"
        raise MeasureError(f"{max(edges.size - 1, 0)} whole cycles {side} {instant:.4g} s, {cycles} needed")
    frequency = cycles / (edges[-1] - edges[0])
    return float(100 * (frequency / target - 1))


def _bit_array(bits, name):
    values = np.asarray(bits)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"no {name} bits")
    if not np.all((values == 0) | (values == 1)):
        raise MeasureError(f"the {name} bits hold a value other than 0 or 1")
    return values.astype(int)


def sent_window(received, sent, ui, start, taken):
    """Indices into sent of the first and last received bit, the last having been taken at time taken.

    Bit k of sent occupies [start + k ui, start + (k + 1) ui] at the transmitter. PRBS7 repeats every
    127 bits, so stretches a period apart fit equally well. We take the latest one whose last bit had
    been wholly sent by the time it was taken, which is the right one while the lane's latency is
    under a period (7.9 ns at 16 Gb/s).
    """
    received = _bit_array(received, "received")
    sent = _bit_array(sent, "sent")
    if not ui > 0:
        raise MeasureError("the unit interval must be positive")
    count = received.size
    if sent.size < count:
        raise MeasureError("fewer bits sent than received")
    offsets = np.arange(sent.size - count + 1)
    errors = np.array([np.count_nonzero(sent[k:k + count] != received) for k in offsets])
    best = errors.min()
    if best > GARBLED_SHARE * count:
        raise MeasureError(f"no stretch of the bits sent fits: the best misses {best} of {count} bits")
    fits = offsets[(errors == best) & (start + (offsets + count) * ui <= taken)]
    if fits.size == 0:
        raise MeasureError("every fitting stretch of the bits sent ends after its last bit was taken")
    first = int(fits.max())
    return first, first + count - 1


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


def held_high(time, signal, level, start, stop):
    """Whether a logic signal stayed above level from start to stop, and its lowest value there."""
    time, (signal,) = checked(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    low = float(min(signal[inside].min(), *sample_at(time, signal, np.array([start, stop]))))
    return low > level, low


def first_rise(time, signal, level):
    """The first rising crossing of level; a signal that never rises fails."""
    rises = crossings(time, signal, level, rising=True)
    if rises.size == 0:
        raise MeasureError("the signal never rises")
    return float(rises[0])


def grid_phase(instants, ui, start):
    """Where each instant lies against the bit grid that starts at start, in UI from the nearest boundary.

    The phase follows the instants without wrapping, so a clock that slips by a UI or more reads so.
    Successive instants must lie less than half a UI apart in phase.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise MeasureError("no instants")
    if np.any(np.diff(instants) <= 0):
        raise MeasureError("the instants are not in time order")
    if not ui > 0:
        raise MeasureError("the unit interval must be positive")
    position = (instants - start) / ui
    return np.unwrap(position - np.round(position), period=1.0)
