"""Recovery of the CTLE output from a DC shift at its input, and the input high-pass's wander."""

import numpy as np

from .waveform import MeasureError, checked

# The output has recovered once its DC shift stays within this share of its first value.
RECOVERED_SHARE = 0.1


def window(time, value, start, stop):
    """Samples of value from start to stop, the ends interpolated in.

    An end within a millionth of the window past the record, as a stop time rounds, is taken in.
    """
    time, (value,) = checked(time, value)
    slack = 1e-6 * (stop - start)
    if not time[0] - slack <= start < stop <= time[-1] + slack:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the record")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, value)


def mean(time, value, start, stop):
    """Time average of value from start to stop."""
    grid, samples = window(time, value, start, stop)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (grid[-1] - grid[0]))


def shift(time, value, step_time, before):
    """value less its mean over `before` ahead of the step."""
    time, (value,) = checked(time, value)
    return time, value - mean(time, value, step_time - before, step_time)


def first_shift(time, shifted, step_time, settle, sign):
    """The shift settle after the step; it must have the sign of the input step."""
    if sign not in (1, -1):
        raise MeasureError("the input step's sign is +1 or -1")
    time, (shifted,) = checked(time, shifted)
    at = step_time + settle
    if not time[0] <= at <= time[-1]:
        raise MeasureError("the record ends before the shift has settled")
    first = float(np.interp(at, time, shifted))
    if first * sign <= 0:
        raise MeasureError(f"the output moved {first * 1e3:+.2f} mV against the input step: the path is inverted")
    return first


def recovery_time(time, shifted, step_time, settle, sign, share=RECOVERED_SHARE):
    """Time from the step until |shift| stays within share of its first value.

    The first value is the shift settle after the step, when the CTLE's own step response has
    died out. The last sample outside the band and the next one inside it give the crossing by
    linear interpolation. A record that ends outside the band has no recovery and raises.
    """
    first = first_shift(time, shifted, step_time, settle, sign)
    time, (shifted,) = checked(time, shifted)
    band = share * abs(first)
    after = time >= step_time + settle
    outside = np.nonzero(after & (np.abs(shifted) > band))[0]
    if outside.size == 0:
        raise MeasureError("the shift is inside its band as it settles")
    last = int(outside[-1])
    if last == time.size - 1:
        raise MeasureError(f"the shift is still outside {share:.0%} of its first value at the end of the record")
    level_a, level_b = abs(shifted[last]), abs(shifted[last + 1])
    share_of_step = (level_a - band) / (level_a - level_b)
    crossing = time[last] + share_of_step * (time[last + 1] - time[last])
    return float(crossing - step_time), first


def swing(time, value, start, stop):
    """Peak-to-peak of value from start to stop."""
    _grid, samples = window(time, value, start, stop)
    return float(samples.max() - samples.min())


def correction(time, pads, gates, start, stop):
    """The high-pass's correction, input-referred: the pads' differential less what reaches the gates.

    The gates follow the pads through the input capacitors' divider, alpha, on every edge, so we
    take alpha as the fit of the gates' sample-to-sample changes on the pads' over the window,
    which the slow correction barely moves, and the correction as pads - gates / alpha.
    """
    time, (pads, gates) = checked(time, pads, gates)
    _grid, pad_window = window(time, pads, start, stop)
    _grid, gate_window = window(time, gates, start, stop)
    pad_steps, gate_steps = np.diff(pad_window), np.diff(gate_window)
    power = float(np.dot(pad_steps, pad_steps))
    if power == 0:
        raise MeasureError("the pads do not move in the window, so the gates' divider is unknown")
    alpha = float(np.dot(pad_steps, gate_steps)) / power
    if not 0.5 < alpha <= 1.01:
        raise MeasureError(f"the gates follow the pads by {alpha:.3f}, not through a capacitive divider")
    return pads - gates / alpha


# High-pass fit. The model's high-pass follows tau dc/dt = gain u - c on the CTLE output's slow part u,
# and the output is u - c. Behind a TX step of amplitude a, u = a exp(-t / coupling) as the
# module's capacitors let go, so
#   y(t) = a exp(-t / coupling) - gain a coupling / (coupling - tau) (exp(-t / coupling) - exp(-t / tau)).

FIT_POINTS = 2000
FIT_TAUS = np.geomspace(0.5e-9, 5e-6, 241)
# A high-pass of one pole fits the shift to well within this share of its first value.
FIT_SPREAD = 0.02


def highpass_response(elapsed, amplitude, tau, gain, coupling):
    elapsed = np.asarray(elapsed, dtype=float)
    slow = np.exp(-elapsed / coupling)
    return amplitude * slow - gain * amplitude * coupling / (coupling - tau) * (slow - np.exp(-elapsed / tau))


def _fit_at(elapsed, shifted, tau, coupling):
    """Least-squares amplitude and gain at one tau, and the rms misfit."""
    slow = np.exp(-elapsed / coupling)
    basis = np.column_stack([slow, -coupling / (coupling - tau) * (slow - np.exp(-elapsed / tau))])
    (amplitude, product), *_ = np.linalg.lstsq(basis, shifted, rcond=None)
    misfit = float(np.sqrt(np.mean((basis @ [amplitude, product] - shifted) ** 2)))
    return float(amplitude), float(product), misfit


def highpass_fit(time, shifted, step_time, settle, sign, coupling):
    """Amplitude, time constant and gain of the input high-pass from the output's shift behind a step.

    Time counts from the output's half-way crossing of its first value, which takes the path's
    delay out. The fit runs from settle after the step to the end of the record, resampled evenly.
    The amplitude is the shift the step would leave without the high-pass, with the step's sign.
    """
    first = first_shift(time, shifted, step_time, settle, sign)
    time, (shifted,) = checked(time, shifted)
    if not coupling > 0:
        raise MeasureError("the coupling time constant must be positive")
    after = time >= step_time
    half = np.nonzero(after & (np.abs(shifted) >= 0.5 * abs(first)) & (np.sign(shifted) == sign))[0]
    if half.size == 0:
        raise MeasureError("the shift never reaches half its first value")
    k = int(half[0])
    origin = time[k] if k == 0 else time[k - 1] + (0.5 * abs(first) - abs(shifted[k - 1])) / (
        abs(shifted[k]) - abs(shifted[k - 1])) * (time[k] - time[k - 1])
    grid = np.linspace(step_time + settle, time[-1], FIT_POINTS)
    elapsed = grid - origin
    samples = np.interp(grid, time, shifted)

    misfits = [_fit_at(elapsed, samples, tau, coupling)[2] for tau in FIT_TAUS]
    best = int(np.argmin(misfits))
    if best in (0, len(FIT_TAUS) - 1):
        raise MeasureError("the high-pass's time constant lies outside 0.5 ns to 5 us")
    low, high = np.log(FIT_TAUS[best - 1]), np.log(FIT_TAUS[best + 1])
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if _fit_at(elapsed, samples, np.exp(left), coupling)[2] < _fit_at(elapsed, samples, np.exp(right), coupling)[2]:
            high = right
        else:
            low = left
    tau = float(np.exp(0.5 * (low + high)))
    amplitude, product, misfit = _fit_at(elapsed, samples, tau, coupling)
    if amplitude * sign <= 0:
        raise MeasureError("the fitted amplitude opposes the step")
    if misfit > FIT_SPREAD * abs(first):
        raise MeasureError(f"the shift departs from a one-pole high-pass by {misfit * 1e3:.2f} mV rms")
    return amplitude, tau, product / amplitude
