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

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rxbench import prbs, spice, tx

ROOT = spice.ROOT

UI = tx.UI
RING_PERIOD = 4 * UI
BIAS_CURRENT = 20e-6
CLOCK_EDGE = 10e-12
CLOCK_OHMS = 100

# bits before the measured period, which let the channel's ISI and the bias settle
SETTLE_BITS = 24
EYE_BITS = prbs.PERIOD
# bits sent after the measured ones, so their ISI is that of a continuing stream
TAIL_BITS = 16

# lone one in the alignment run, late enough that the start-up transient has passed
PULSE_BIT = 16
PULSE_TAIL_BITS = 12

DELAY_STEP = 0.25e-12

FRONT = """* CTLE eye at {corner}
.include {header}
.include {netlist}
{link}
* supplies and bias
Vsupply vdd 0 {{vdd}}
Vbias_supply vbias 0 {{vdd}}
Ibias vbias ibias {bias_current}

* front end
Xbias ibias vdd 0 nbias pbias vcm cdr_bias
Xterm padp padn vcm 0 cdr_term
Xctle padp padn outp outn nbias vdd 0 cdr_ctle

* samplers, even data and odd edge
{samplers}
* sampler outputs into logic inputs
.subckt logic_input a y vdd vss
Nn y a vss vss nmos_lvt l=21n nfin=2
Np y a vdd vdd pmos_lvt l=21n nfin=2
.ends logic_input
{loads}
* wire loads
{wires}
"""

TRANSIENT = """.tran 0.5p {stop} 0 1p
.control
save time v(outp) v(outn)
run
wrdata {name}.dat v(outp) v(outn)
let tran_end = time[length(time)-1]
print tran_end
.endc
.end
"""

CLOCK = ("Vclock{n} clock{n}_source 0 PULSE(0 {{vdd}} {delay:.4f}p {edge}p {edge}p {width}p {period}p)\n"
         "Rclock{n} clock{n}_source clk{n} {ohms}\n")
HELD_CLOCK = "Vclock{n} clk{n} 0 0\n"
SAMPLER = "Xsampler{n} outp outn clk{n} q{n} qb{n} vdd 0 cdr_sampler\n"
LOAD = "Xload{n} q{n} loadq{n} vdd 0 logic_input\nXloadb{n} qb{n} loadqb{n} vdd 0 logic_input\n"
WIRE = "Cw_{net} {net} 0 {{0.15f*wire_scale}}\n"
HELD_LOAD = "Csamplers_{net} {net} 0 {farads:.6g}\n"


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


def deck(name, corner, header, netlist, bits, stop, data_edge=None):
    """The bench deck; data_edge is the time of a d0 clock edge, or None for clocks held low."""
    return (front(corner, header, netlist, tx.link(bits, UI, "padp", "padn"), data_edge)
            + TRANSIENT.format(name=name, stop=stop))


def front(corner, header, netlist, link, data_edge=None, sampler_farads=None):
    """Transmitter and channel lines given, pads, termination, CTLE and samplers; no analysis.

    sampler_farads, with the clocks held, puts a capacitance on each CTLE output in place of the
    held samplers and their loads.
    """
    if sampler_farads is not None:
        if data_edge is not None:
            raise EyeError("clocked samplers have no capacitance to stand for them")
        if not sampler_farads > 0:
            raise EyeError(f"a held sampler load of {sampler_farads} F")
        # a measured charge, not a drawn capacitor, so it takes no cspread
        held = "".join(HELD_LOAD.format(net=net, farads=sampler_farads) for net in ("outp", "outn"))
        nets = ["padp", "padn", "outp", "outn", "vcm", "nbias", "pbias"]
        return FRONT.format(
            corner=corner, header=header, netlist=netlist, link=link, bias_current=BIAS_CURRENT,
            samplers=held, loads="", wires="".join(WIRE.format(net=net) for net in nets))

    clocks = []
    for n in range(8):
        if data_edge is None:
            clocks.append(HELD_CLOCK.format(n=n))
            continue
        start = (data_edge + n * UI / 2 - CLOCK_EDGE / 2) % RING_PERIOD
        clocks.append(CLOCK.format(n=n, delay=start * 1e12, edge=CLOCK_EDGE * 1e12,
                                   width=(RING_PERIOD / 2 - CLOCK_EDGE) * 1e12,
                                   period=RING_PERIOD * 1e12, ohms=CLOCK_OHMS))
    nets = ["padp", "padn", "outp", "outn", "vcm", "nbias", "pbias"]
    nets += [f"{kind}{n}" for n in range(8) for kind in ("clk", "q", "qb")]
    return FRONT.format(
        corner=corner, header=header, netlist=netlist, link=link, bias_current=BIAS_CURRENT,
        samplers="".join(clocks) + "".join(SAMPLER.format(n=n) for n in range(8)),
        loads="".join(LOAD.format(n=n) for n in range(8)),
        wires="".join(WIRE.format(net=net) for net in nets))


def measure(corner, folder, header, netlist):
    # alignment run: a lone one gives the delay to the centre of the eye
    bits = [0] * PULSE_BIT + [1] + [0] * PULSE_TAIL_BITS
    center = tx.bit_times(bits, UI)[PULSE_BIT][0]
    stop = tx.START + len(bits) * UI
    spice.run(deck("pulse", corner, header, netlist, bits, stop), folder, "pulse", end_time=stop)
    waveform, _ = load_waveform(folder / "pulse.dat")
    delay = pulse_delay(waveform, center, stop - center)

    # eye run, with the data samplers clocked at the pulse peak
    bits = prbs.prbs7(SETTLE_BITS + EYE_BITS + TAIL_BITS)
    timed = tx.bit_times(bits, UI)[SETTLE_BITS:SETTLE_BITS + EYE_BITS]
    centers = np.array([t for t, _ in timed])
    measured = np.array([b for _, b in timed])
    stop = centers[-1] + delay + UI
    spice.run(deck("eye", corner, header, netlist, bits, stop, data_edge=centers[0] + delay),
              folder, "eye", end_time=stop, progress=True)
    waveform, common_mode = load_waveform(folder / "eye.dat")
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
