#!/usr/bin/env python3
"""CTLE-output eye: PRBS7 at 16 Gb/s through channel, pads, termination and CTLE, eight samplers as load."""

import argparse
import json
import os
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
from rxbench import prbs, spice, tx

ROOT = spice.ROOT

UI = tx.UI
RING_PERIOD = 4 * UI
CLOCK_EDGE = 10e-12

# bits before the measured period, which let the channel's ISI and the bias settle
SETTLE_BITS = 24
EYE_BITS = prbs.PERIOD
# bits sent after the measured ones, so their ISI is that of a continuing stream
TAIL_BITS = 16

# lone one in the alignment run, late enough that the start-up transient has passed
PULSE_BIT = 16
PULSE_TAIL_BITS = 12

DELAY_STEP = 0.25e-12

FRONT = "ctle_eye_front.sp"
HELD_CLOCKS = "ctle_eye_held_clocks.sp"
CLOCKS = "ctle_eye_clocks.sp"
SAMPLERS = "ctle_eye_samplers.sp"
SAMPLER_LOAD = "ctle_eye_sampler_load.sp"


class EyeError(ValueError):
    pass


def load_waveform(path):
    """Time and differential output of a wrdata file holding outp and outn."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise EyeError(f"{path}: no waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise EyeError(f"{path}: unreadable waveform ({error})") from None
    if data.shape[1] != 4 or data.shape[0] < 2:
        raise EyeError(f"{path}: expected time and two vectors, found shape {data.shape}")
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise EyeError(f"{path}: the two vectors have different time axes")
    return checked_waveform(data[:, 0], data[:, 1] - data[:, 3]), (data[:, 1] + data[:, 3]) / 2


def checked_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise EyeError("no waveform")
    if value.shape != time.shape:
        raise EyeError("the waveform does not match its time axis")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise EyeError("the waveform is not finite")
    if np.any(np.diff(time) <= 0):
        raise EyeError("time does not increase")
    return time, value


def eye_openings(waveform, centers, bits, delays):
    """Inner eye opening for each delay from the transmitted bit centres.

    The opening is the lowest sample of a one less the highest sample of a zero,
    so a closed or inverted eye gives a negative number.
    """
    time, value = checked_waveform(*waveform)
    centers = np.asarray(centers, dtype=float)
    bits = np.asarray(bits)
    delays = np.asarray(delays, dtype=float)
    if centers.ndim != 1 or centers.shape != bits.shape:
        raise EyeError("bit centres and bits differ in length")
    if not np.all(np.isin(bits, (0, 1))):
        raise EyeError("a bit is neither 0 nor 1")
    ones, zeros = bits == 1, bits == 0
    if not ones.any() or not zeros.any():
        raise EyeError("an eye needs both ones and zeros")
    if delays.ndim != 1 or delays.size == 0:
        raise EyeError("no delays to try")
    instants = centers[None, :] + delays[:, None]
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise EyeError("a sampling instant lies outside the waveform")
    samples = np.interp(instants, time, value)
    return samples[:, ones].min(axis=1) - samples[:, zeros].max(axis=1)


def eye_height(waveform, centers, bits, delays):
    """Largest inner eye opening over the delays, and the delay that gives it."""
    openings = eye_openings(waveform, centers, bits, delays)
    best = int(np.argmax(openings))
    return float(openings[best]), float(np.asarray(delays, dtype=float)[best])


def pulse_delay(waveform, center, search):
    """Delay from a lone one's centre at the transmitter to the peak it makes."""
    time, value = checked_waveform(*waveform)
    window = (time >= center) & (time <= center + search)
    if not window.any():
        raise EyeError("the pulse window lies outside the waveform")
    return float(time[window][np.argmax(value[window])] - center)


def front_parts(data_edge=None, sampler_farads=None):
    """Committed parts from the pads to the samplers, and their parameters.

    data_edge is the time of a d0 clock edge, or None for clocks held low. sampler_farads, with
    the clocks held, puts a capacitance on each CTLE output in place of the held samplers and
    their loads.
    """
    if sampler_farads is not None:
        if data_edge is not None:
            raise EyeError("clocked samplers have no capacitance to stand for them")
        if not sampler_farads > 0:
            raise EyeError(f"a held sampler load of {sampler_farads} F")
        return [FRONT, SAMPLER_LOAD], {"sampler_farads": f"{sampler_farads:.6g}"}
    if data_edge is None:
        return [FRONT, HELD_CLOCKS, SAMPLERS], {}
    params = {}
    for n in range(8):
        start = (data_edge + n * UI / 2 - CLOCK_EDGE / 2) % RING_PERIOD
        params[f"clock_delay{n}"] = f"{start * 1e12:.4f}p"
    return [FRONT, CLOCKS, SAMPLERS], params


def record(folder, name, header, netlist, link, stop, data_edge=None, sampler_farads=None, progress=False):
    """Run the CTLE output record of ctle_eye.sp behind the link lines given; see front_parts."""
    parts, params = front_parts(data_edge, sampler_farads)
    link = spice.write_part(folder, f"{name}_link", link)
    spice.run_deck("ctle_eye.sp", folder, name, header, netlist, params={**params, "stop": stop},
                   parts=[link, *parts], end_time=stop, progress=progress)
    return load_waveform(Path(folder) / f"{name}.dat")


def measure(corner, folder, header, netlist):
    # alignment run: a lone one gives the delay to the centre of the eye
    bits = [0] * PULSE_BIT + [1] + [0] * PULSE_TAIL_BITS
    center = tx.bit_times(bits, UI)[PULSE_BIT][0]
    stop = tx.START + len(bits) * UI
    waveform, _ = record(folder, "pulse", header, netlist, tx.link(bits, UI, "padp", "padn"), stop)
    delay = pulse_delay(waveform, center, stop - center)

    # eye run, with the data samplers clocked at the pulse peak
    bits = prbs.prbs7(SETTLE_BITS + EYE_BITS + TAIL_BITS)
    timed = tx.bit_times(bits, UI)[SETTLE_BITS:SETTLE_BITS + EYE_BITS]
    centers = np.array([t for t, _ in timed])
    measured = np.array([b for _, b in timed])
    stop = centers[-1] + delay + UI
    waveform, common_mode = record(folder, "eye", header, netlist, tx.link(bits, UI, "padp", "padn"), stop,
                                   data_edge=centers[0] + delay, progress=True)
    delays = delay + np.arange(-UI, UI + DELAY_STEP / 2, DELAY_STEP)
    height, best = eye_height(waveform, centers, measured, delays)

    time = waveform[0]
    window = (time >= centers[0]) & (time <= centers[-1])
    (folder / "eye.json").write_text(json.dumps({
        "corner": corner, "ui": UI, "centers": centers.tolist(), "bits": measured.tolist(),
        "clock_delay": delay, "best_delay": best, "height": height}))
    return {
        "eye_height_mv": height * 1e3,
        "eye_bits": len(measured),
        "sampling_offset_ps": (best - delay) * 1e12,
        "output_cm_mv": float(common_mode[window].mean()) * 1e3,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, help="outside sign-off: scale every wire load")
    args = parser.parse_args()

    values = spice.corner_values(args.corner)
    corner = values["corner"]
    overrides = {}
    run_name = corner
    if args.wire_scale is not None:
        overrides["wire_scale"] = args.wire_scale
        run_name = f"{corner}_wire{args.wire_scale:g}"
    folder = spice.prepare(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctle_eye" / run_name)
    header = spice.header_path(folder, corner, **overrides)
    netlist = spice.netlist_path(folder)
    started = clock.process_time()

    figures = measure(corner, folder, header, netlist)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = clock.process_time() - started + children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
