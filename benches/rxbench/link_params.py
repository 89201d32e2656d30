"""Block characterisation for the C++ link model, and its parameter file."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import offset_measure, ring, sampler_measure, spice, tx
from .waveform import MeasureError, checked, crossings

# Bench scripts beside rxbench whose decks we run as they are. Our callers put benches/signoff on the
# path; the loop blocks' bench is a design bench, so we add its folder here.
DESIGN = Path(__file__).resolve().parents[1] / "design"
if str(DESIGN) not in sys.path:
    sys.path.append(str(DESIGN))
import ctle_eye
import ctle_offset
import loop_blocks
import sampler
import sampler_offset
import sigdet

UI = tx.UI
REFERENCE_HZ = 125e6
PARALLEL_RUNS = spice.RUNS_AT_ONCE

# Random period jitter of the ring. A ring of 1.56 mW at 4 GHz (tt) with a phase-noise
# figure of merit of -155 dBc/Hz gives -85 dBc/Hz at 1 MHz and 0.23 ps rms a period;
# we round it up, since the ring is not simulated with noise.
RING_JITTER = 0.25e-12

# pulse response
PULSE_STEP = 1e-12
# The runs start from their operating point, flat to a microvolt, so a short lead will do.
PULSE_BIT = 4
BEFORE_CURSOR = 2 * UI
AFTER_CURSOR = 30 * UI
# The peak is searched for in this span after the bit starts; it comes 0.52 ns after it at tt.
CURSOR_SEARCH = 12 * UI

# Held samplers as a capacitance: a differential triangle about the CTLE output's common mode,
# each leg HELD_SWING peak to peak, the pulse's 0.19 V differential peak at tt and a little more
HELD_COMMON_MODE = sigdet.COMMON_MODE
HELD_SWING = 0.2
HELD_PERIOD = 4 * UI
HELD_PERIODS = 4
HELD_SETTLE = 1
# A load that takes this much more charge on one ramp than it gives back on the next leaks or
# has not settled, and is no capacitance.
HELD_BALANCE = 0.02
# The measured capacitance runs the pulse, step and detector runs several times faster than the
# held samplers, within a fraction of a percent (doc/failures/link-held-sampler-runs.md).
HELD_PULSE = True
HELD_SIGDET = True

# samplers
SAMPLERS = ("d0", "e0", "d1", "e1", "d2", "e2", "d3", "e3")
SMALL_INPUTS = (4e-3, 16e-3)
LARGE_INPUT = sampler.LARGE
# First guess of the drive per volt at the sampler: 1.77 at tt for 4 mV
DRIVE_PER_INPUT = 1.8
# Sampler noise: a StrongARM decides on what its input pair integrates between the clock
# edge and the moment its latch takes over, so its own noise and the CTLE's reach the
# decision through the same window. We take the input-referred density from .noise with the
# pair held in its integrating state behind the CTLE (link_params_noise.sp), weight it with the
# window's sinc^2 and integrate (aperture_rms). The window runs from the clock's mid-swing
# to the latch nodes' common mode at WINDOW_END of vdd, measured in a transient; ending it
# that early errs high.
NOISE_POINTS_PER_DECADE = 50
NOISE_START = 1e6
NOISE_STOP = 1e12
WINDOW_END = 0.9

# ring
RING_POINTS = 5
RING_MARGIN = 0.1
# A part that stops on "timestep too small" at 2 ps runs again at 1 ps (doc/failures/link-ring-step-ff.md).
RING_STEPS = (2e-12, ring.STEP)
# Window lengths assume band b at 1.8 GHz * 1.07**b or faster: band 0 at 0.1 V runs at
# 2.46, 2.93 and 2.01 GHz at tt, ss and ff. A slower ring fails the run.
RING_FLOOR = 1.8e9
RING_PARTS = 4
RING_POOL = 4

# V/I
VI_POINTS = 7
VI_MARGIN = 0.05

# filter
FILTER_STEP_TIME = 1e-9
FILTER_STEP_STOP = 7e-9
FILTER_PARK_TIME = 1e-9
FILTER_PARK_STOP = 250e-9
FILTER_PARK_FROM = 0.1


# Parameter file

SCALARS = ["vdd", "ui", "ref_hz", "pulse_dt", "pulse_start", "dc_gain", "coupling_tau", "offset_tau",
           "offset_gain", "sampler_noise", "sampler_tau", "sampler_delay", "ring_jitter", "pd_delay",
           "filter_r", "filter_c", "filter_ripple", "filter_park", "filter_park_tau",
           "sigdet_threshold", "sigdet_assert", "sigdet_release"]
RING_KEYS = [f"ring_f{band}" for band in range(ring.BANDS)]
VI_KEYS = [f"vi_up{k}" for k in range(4)] + [f"vi_dn{k}" for k in range(4)] + ["vi_fll_up", "vi_fll_dn"]
ORDER = (["corner", "vdd", "ui", "ref_hz", "pulse_dt", "pulse_start", "pulse", "dc_gain", "coupling_tau",
          "offset_tau", "offset_gain", "sampler_offset", "sampler_noise", "sampler_tau", "sampler_delay",
          "ring_vctrl"] + RING_KEYS
         + ["ring_jitter", "vi_vctrl"] + VI_KEYS
         + ["vi_leak", "pd_delay", "filter_r", "filter_c", "filter_ripple", "filter_park",
            "filter_park_tau", "sigdet_threshold", "sigdet_assert", "sigdet_release"])
# the detector's threshold at mean - 3 sigma and mean + 3 sigma over mismatch, from the params command
SPREAD_KEYS = ["sigdet_threshold_low3", "sigdet_threshold_high3"]


def _number(key, value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{key} is not finite")
    return value


def checked_parameters(values):
    """The parameters as the model reads them: every key, no other, lists of the right lengths."""
    missing = [key for key in ORDER if key not in values]
    unknown = [key for key in values if key not in ORDER + SPREAD_KEYS]
    given = [key for key in SPREAD_KEYS if key in values]
    if given and len(given) != len(SPREAD_KEYS):
        missing += [key for key in SPREAD_KEYS if key not in values]
    if missing or unknown:
        raise MeasureError(f"parameters missing {missing}, unknown {unknown}")
    if not re.fullmatch(r"[A-Za-z0-9_]+", str(values["corner"])):
        raise MeasureError(f"corner {values['corner']!r} is not one word")
    lengths = {"sampler_offset": len(SAMPLERS)}
    lengths.update({key: len(values["ring_vctrl"]) for key in RING_KEYS})
    lengths.update({key: len(values["vi_vctrl"]) for key in VI_KEYS + ["vi_leak"]})
    checked_values = {"corner": str(values["corner"])}
    for key in ORDER[1:]:
        value = values[key]
        if key in SCALARS:
            checked_values[key] = _number(key, value)
            continue
        items = [_number(key, item) for item in np.atleast_1d(value)]
        if len(items) < 2 or key in lengths and len(items) != lengths[key]:
            raise MeasureError(f"{key} holds {len(items)} values")
        checked_values[key] = items
    for axis in ("ring_vctrl", "vi_vctrl"):
        if np.any(np.diff(checked_values[axis]) <= 0):
            raise MeasureError(f"{axis} does not rise")
    for key in given:
        checked_values[key] = _number(key, values[key])
    if given and not 0 < checked_values["sigdet_threshold_low3"] < checked_values["sigdet_threshold_high3"]:
        raise MeasureError("the threshold's 3-sigma ends are not in order")
    return checked_values


def parameter_text(values, origin):
    """The parameter file, first line naming what generated it."""
    values = checked_parameters(values)
    lines = [f"# Generated by {origin}; do not edit by hand.",
             f"# Block characterisation at corner {values['corner']}, SI units."]
    for key in ORDER + [key for key in SPREAD_KEYS if key in values]:
        value = values[key]
        if isinstance(value, list):
            lines.append(f"{key} = " + " ".join(f"{item:.7g}" for item in value))
        elif isinstance(value, str):
            lines.append(f"{key} = {value}")
        else:
            lines.append(f"{key} = {value:.7g}")
    return "\n".join(lines) + "\n"


def read_parameters(path):
    """key: value or list of values, from a parameter file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, equals, rest = line.partition("=")
        words = rest.split()
        if not equals or not key.strip() or not words:
            raise MeasureError(f"{path}:{number}: not key = value")
        key = key.strip()
        if key in values:
            raise MeasureError(f"{path}:{number}: {key} given twice")
        if key == "corner":
            values[key] = words[0]
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: {key} holds a word that is not a number") from None
        values[key] = numbers[0] if key in SCALARS or key in SPREAD_KEYS else numbers
    return checked_parameters(values)


# Netlist values

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?"


def component_value(text, params):
    """Value of an R or C field: a number with an SI suffix, or {number*param} of the corner."""
    text = text.strip().lower()
    plain = re.fullmatch(NUMBER, text)
    if plain:
        return float(plain.group(1)) * SUFFIX.get(plain.group(2), 1.0)
    scaled = re.fullmatch(r"\{" + NUMBER + r"\*([a-z_]+)\}", text)
    if scaled and scaled.group(3) in params:
        return float(scaled.group(1)) * SUFFIX.get(scaled.group(2), 1.0) * float(params[scaled.group(3)])
    raise MeasureError(f"cannot read the component value {text!r}")


def elements(cell, prefix):
    """(name, node a, node b, value field) of each element of a subcircuit text whose name starts with prefix."""
    found = []
    for line in cell.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith(prefix):
            found.append((words[0], words[1].lower(), words[2].lower(), words[3]))
    return found


def coupling_tau(channel_text, netlist_text, params, leg_ohms=tx.LEG_OHMS):
    """Time constant of the module's coupling capacitors in the differential loop.

    The loop runs through both TX legs, the two series capacitors and the termination legs,
    so tau = (2 legs + termination) * (Cp Cn / (Cp + Cn)). The series capacitors are those of
    module_pads with no node at ground, the termination legs the resistors of cdr_term on the pads.
    """
    pads = sampler_measure.subcircuit(channel_text, "module_pads")
    series = [component_value(value, params) for _name, a, b, value in elements(pads, "c")
              if a != "0" and b != "0"]
    term = sampler_measure.subcircuit(netlist_text, "cdr_term")
    legs = [component_value(value, params) for _name, a, b, value in elements(term, "r")
            if {a, b} & {"padp", "padn"}]
    if len(series) != 2 or len(legs) != 2:
        raise MeasureError(f"expected two coupling capacitors and two termination legs, found {len(series)} and {len(legs)}")
    capacitance = series[0] * series[1] / (series[0] + series[1])
    return (2 * leg_ohms + sum(legs)) * capacitance


# Pulse response

def pulse_levels(sign):
    """TX levels of one isolated bit of the given sign, at the common mode before and after."""
    if sign not in (1, -1):
        raise MeasureError("an isolated bit is +1 or -1")
    return [0.0] * PULSE_BIT + [float(sign), 0.0]


def bit_start():
    """Start of the isolated bit at the transmitter pins: its leading edge's centre."""
    return tx.START + PULSE_BIT * UI


def pulse_stop():
    return bit_start() + CURSOR_SEARCH + AFTER_CURSOR + 2 * UI


def pulse_response(plus, minus, start, step=PULSE_STEP, before=BEFORE_CURSOR, after=AFTER_CURSOR,
                   search=CURSOR_SEARCH):
    """(pulse_start, samples) from the CTLE output differentials of an isolated +1 and -1 bit.

    plus and minus are (time, differential) pairs; the pulse is their half difference, which
    drops the baseline and the even-order part. Samples run every step from `before` ahead of
    the main cursor (the peak within `search` of the bit's start) to `after` past it. The peak
    must be positive: an inverted path raises.
    """
    (time_plus, value_plus), (time_minus, value_minus) = plus, minus
    time_plus, (value_plus,) = checked(time_plus, value_plus)
    time_minus, (value_minus,) = checked(time_minus, value_minus)
    first = max(time_plus[0], time_minus[0])
    last = min(time_plus[-1], time_minus[-1])
    if not first <= start < start + search <= last:
        raise MeasureError("the runs do not cover the search for the main cursor")
    count = int(math.floor((last - start) / step + 1e-9))
    grid = start + step * np.arange(count + 1)
    pulse = 0.5 * (np.interp(grid, time_plus, value_plus) - np.interp(grid, time_minus, value_minus))
    inside = np.nonzero(grid <= start + search)[0]
    peak = int(inside[np.argmax(np.abs(pulse[inside]))])
    if pulse[peak] <= 0:
        raise MeasureError("the pulse response of a +1 bit peaks negative: the path is inverted")
    begin = peak - int(round(before / step))
    end = peak + int(round(after / step))
    if begin < 0 or end >= grid.size:
        raise MeasureError("the runs do not cover the pulse response from before its cursor to its tail")
    return float(grid[begin] - start), pulse[begin:end + 1]


def offset_loop(time, shifted, coupling):
    """dc_gain, offset_tau and offset_gain from the CTLE output's shift behind the step run's TX step.

    dc_gain is the shift per TX level that the step would leave without the loop, which the
    model takes the coupling capacitors' baseline through.
    """
    amplitude, tau, gain = offset_measure.highpass_fit(time, shifted, ctle_offset.step_time(), ctle_offset.STEP_SETTLE,
                                                   ctle_offset.STEP_LEVEL, coupling)
    return {"dc_gain": amplitude / ctle_offset.STEP_LEVEL, "offset_tau": tau, "offset_gain": gain}


# Held samplers

def held_turns():
    """Times of the triangle's turning points: the first low one, then every half period."""
    start = HELD_PERIOD / 4
    return start + HELD_PERIOD / 2 * np.arange(2 * HELD_PERIODS + 1)


def held_stop():
    return float(held_turns()[-1])


def held_drive(turns):
    """The drive part of link_params_held.sp: the triangle on each leg, through a 0 V probe."""
    lines = []
    for leg, sign in (("p", 1), ("n", -1)):
        points = [(0.0, HELD_COMMON_MODE)]
        points += [(time, HELD_COMMON_MODE + sign * (-1) ** (k + 1) * HELD_SWING / 2) for k, time in enumerate(turns)]
        values = " ".join(f"{time * 1e12:.3f}p {volts:.6f}" for time, volts in points)
        lines += [f"Vdrive{leg} drive{leg} 0 PWL({values})", f"Vprobe{leg} drive{leg} out{leg} 0"]
    return "\n".join(lines) + "\n"


def ramp_farads(time, current, turns, swing):
    """Capacitance that takes the mean charge of the ramps between turns over a swing.

    The first HELD_SETTLE periods are left out. Ramps alternate in sign; a charge that
    does not come back within HELD_BALANCE is no capacitance.
    """
    time, (current,) = checked(time, current)
    turns = np.asarray(turns, dtype=float)[2 * HELD_SETTLE:]
    if turns.size < 5 or turns[0] < time[0] or turns[-1] > time[-1]:
        raise MeasureError("the record does not cover two ramps each way after the settling periods")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    ramps = np.diff(np.interp(turns, time, charge))
    first, second = np.abs(ramps[0::2]).mean(), np.abs(ramps[1::2]).mean()
    if np.any(ramps[1:] * ramps[:-1] >= 0):
        raise MeasureError("the ramps' charges do not alternate in sign")
    if not (first > 0 and second > 0) or abs(first / second - 1) > HELD_BALANCE:
        raise MeasureError(f"the load takes {first:.4g} C on one ramp and gives back {second:.4g} C on the next")
    return float((first + second) / (2 * swing))


def held_sampler_farads(folder, header, netlist):
    """Farads on each CTLE output that draw what the eight held samplers draw over HELD_SWING."""
    stop = held_stop()
    drive = spice.write_part(folder, "held_drive", held_drive(held_turns()))
    spice.run_deck("link_params_held.sp", folder, "held", header, netlist, params={"stop": f"{stop:.6e}"},
                   parts=[drive], end_time=stop)
    time, values = spice.read_wrdata(folder / "held.dat")
    legs = [ramp_farads(time, values[:, k], held_turns(), HELD_SWING) for k in range(2)]
    return float(np.mean(legs))


# Samplers

def regeneration_tau(first, second):
    """Regeneration time constant from decisions at two small inputs.

    Each is a list of (sign, delay, input) for one run. A latch resolves in t0 + tau ln(1/v),
    so tau is the delay difference over the log input ratio, taken for each sign apart (the
    NAND latch delays rising and falling decisions differently) and averaged.
    """
    taus = []
    for sign in (1, -1):
        means = []
        for run in (first, second):
            chosen = [(delay, abs(value)) for s, delay, value in run if s == sign]
            if not chosen or any(not (math.isfinite(d) and v > 0) for d, v in chosen):
                raise MeasureError(f"no usable decision of sign {sign:+d}")
            means.append((np.mean([d for d, _ in chosen]), np.mean([math.log(v) for _, v in chosen])))
        (delay_a, log_a), (delay_b, log_b) = means
        if abs(log_a - log_b) < 0.5:
            raise MeasureError("the two inputs are too close for a regeneration time constant")
        tau = (delay_a - delay_b) / (log_b - log_a)
        if not tau > 0:
            raise MeasureError("the smaller input did not take longer to resolve")
        taus.append(tau)
    return float(np.mean(taus))


def mean_delay(decisions):
    """Mean clock-to-output delay of a set of (sign, delay) decisions of both signs."""
    delays = [delay for _sign, delay in decisions]
    signs = {sign for sign, _delay in decisions}
    if signs != {1, -1} or not all(math.isfinite(d) and d > 0 for d in delays):
        raise MeasureError("the delays need decisions of both signs, each positive")
    return float(np.mean(delays))


def integration_window(time, clock, latch_p, latch_n, vdd, share=WINDOW_END):
    """Clock edge (vdd/2) to the latch nodes' common mode falling to share * vdd, first clock edge."""
    time, (clock, latch_p, latch_n) = checked(time, clock, latch_p, latch_n)
    edges = crossings(time, clock, vdd / 2, rising=True)
    if edges.size == 0:
        raise MeasureError("the clock never rises")
    falls = crossings(time, 0.5 * (latch_p + latch_n), share * vdd, rising=False)
    falls = falls[falls > edges[0]]
    if falls.size == 0:
        raise MeasureError("the latch nodes never leave vdd after the clock edge")
    return float(falls[0] - edges[0])


def aperture_rms(frequency, density, window):
    """rms of an input-referred noise density (V/sqrt(Hz)) seen through a boxcar aperture.

    A latch that integrates its input for a window T weights the noise spectrum with
    sinc^2(pi f T); for a white density d this gives d / sqrt(2 T). The grid must reach
    well past 1/T.
    """
    frequency, (density,) = checked(frequency, density)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(density < 0):
        raise MeasureError("the noise spectrum is not on a rising grid of positive densities")
    if not window > 0:
        raise MeasureError("the aperture must be positive")
    if frequency[-1] * window < 5:
        raise MeasureError("the noise spectrum stops short of the aperture's bandwidth")
    weight = np.sinc(frequency * window) ** 2
    power = density ** 2 * weight
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def run_noise(corner, folder, name):
    """Input-referred noise density of sampler d0 integrating behind the CTLE (link_params_noise.sp)."""
    link = spice.write_part(folder, f"{name}_link", tx.link_levels([0.0], UI, "padp", "padn"))
    spice.run_deck("link_params_noise.sp", folder, name, corner.header, corner.netlist,
                   parts=[link, ctle_eye.FRONT],
                   variables={"points_per_decade": NOISE_POINTS_PER_DECADE, "start": f"{NOISE_START:g}",
                              "stop": f"{NOISE_STOP:g}"})
    return read_spectrum(Path(folder) / f"{name}.dat")


def run_window(corner, folder, common_mode, name, stop):
    """One sampler at a balanced input, clocked through a clock buffer as in the lane."""
    params = {"clock_start": "50p", "clock_high": "100p", "clock_period": "250p", "stop": f"{stop:.4e}"}
    spice.run_deck("link_params_window.sp", folder, name, corner.header, corner.netlist, params=params,
                   variables={"common_mode": f"{common_mode:.6f}"},
                   parts=["sampler_common.sp", sampler.CLOCKS["clkbuf"]], end_time=stop)
    return spice.read_wrdata(Path(folder) / f"{name}.dat")


def read_spectrum(path):
    """Frequency and density of a wrdata file of one noise spectrum."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no noise spectrum")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise MeasureError(f"{path}: expected frequency and one density, found shape {data.shape}")
    return data[:, 0], data[:, 1]


# Ring

WIRE = "{0.15f*wire_scale}"


def lane_loads(phase, pins):
    """What one ring phase drives in cells/cdr_lane.sp: a clock buffer into its sampler and a tap buffer.

    Tap 1 drives the divider. Tap 5 drives the deserialiser, whose ph input is the divider's
    clock input (a 2-fin inverter into a 2-fin inverter); a second divider input stands in for it.
    The whole deserialiser moved band 3 by at most 0.003 % and took 2.2 times the CPU. The sampler
    clock and the divider inputs are the capacitances in pins that ring.pin_capacitance measures.
    """
    clock, tap = f"clk{phase}a", f"tap{phase}"
    lines = [f"Xclock{phase} ph{phase} {clock} vring 0 cdr_clkbuf",
             f"Csampler{phase} {clock} 0 {pins['sampler']:.6g}",
             f"Xtap{phase} ph{phase} {tap} vring 0 cdr_clkbuf"]
    lines += [f"Cw_{net} {net} 0 {WIRE}" for net in (clock, tap)]
    if phase in (1, 5):
        name = "div" if phase == 1 else "deser_clock"
        lines.append(f"C{name} {tap} 0 {pins['divider']:.6g}")
    return lines


def ring_fractions(vdd, count=RING_POINTS, margin=RING_MARGIN):
    """vctrl points, as fractions of vdd, evenly from margin to vdd - margin."""
    return tuple(float(v) for v in np.linspace(margin, vdd - margin, count) / vdd)


def ring_curves(table):
    """Common vctrl axis and each band's frequencies; every band must share the axis."""
    axis = None
    curves = {}
    for band in range(ring.BANDS):
        if band not in table.points:
            raise MeasureError(f"band {band} is missing from the ring table")
        volts, hertz = table.curve(band)
        if axis is None:
            axis = volts
        elif volts.shape != axis.shape or not np.allclose(volts, axis, rtol=0, atol=1e-9):
            raise MeasureError(f"band {band} has other vctrl points")
        curves[band] = hertz
    return axis, curves


# V/I

def vi_points(vdd, count=VI_POINTS, margin=VI_MARGIN):
    return [float(v) for v in np.linspace(margin, vdd - margin, count)]


def vi_table(rows, count):
    """Currents into vctrl with each input high alone, less idle, and the idle current, at each point.

    rows maps (label, point) to (current into the held vctrl, supply current), as the V/I DC deck
    prints them. Signs stay as measured: a unit that pumps the wrong way is reported so.
    """
    def into_vctrl(label, n):
        if (label, n) not in rows:
            raise MeasureError(f"no operating point for {label} at point {n}")
        return rows[(label, n)][0]

    idle = [into_vctrl("idle", n) for n in range(count)]
    table = {"vi_leak": idle}
    for key in VI_KEYS:
        label = key[len("vi_"):]
        table[key] = [into_vctrl(label, n) - idle[n] for n in range(count)]
    return table


# Filter

def filter_from_step(time, vctrl, step_time, current, before, after, span):
    """R, C and the ripple cap from vctrl's response to a current step into the filter.

    After the ripple cap has charged, vctrl rises at I / (C + Cr) from a jump J = I R (C / (C + Cr))^2,
    which a straight fit gives (loop_blocks.step_response). Before that it lags the fit by
    J exp(-t / tr), tr = R C Cr / (C + Cr), whose area J tr we integrate. Then Cr / C = tr I / (J (C + Cr)).
    """
    jump, total = loop_blocks.step_response(time, vctrl, step_time, current, before, after, span)
    if not (jump > 0 and total > 0):
        raise MeasureError("the step response neither jumps nor rises")
    time, (vctrl,) = checked(time, vctrl)
    base = float(np.interp(step_time - before, time, vctrl))
    inside = (time > step_time) & (time < step_time + after)
    grid = np.concatenate(([step_time], time[inside], [step_time + after]))
    lag = base + jump + current * (grid - step_time) / total - np.interp(grid, time, vctrl)
    area = float(np.sum(0.5 * (lag[1:] + lag[:-1]) * np.diff(grid)))
    lag_time = area / jump
    if not lag_time > 0:
        raise MeasureError("vctrl does not lag its straight fit after the step")
    ratio = lag_time * current / (jump * total)
    integrating = total / (1 + ratio)
    ripple = total - integrating
    resistance = jump * total ** 2 / (current * integrating ** 2)
    return float(resistance), float(integrating), float(ripple)


def park_time_constant(time, vcap, start):
    """Level at the end of a park and its time constant: the area between vcap and that level
    from start, over the step at start. A slower park than an exponential reads longer."""
    time, (vcap,) = checked(time, vcap)
    if not time[0] <= start < time[-1]:
        raise MeasureError("the park starts outside the record")
    final = float(vcap[-1])
    inside = time > start
    grid = np.concatenate(([start], time[inside]))
    offset = np.interp(grid, time, vcap) - final
    if abs(offset[0]) < 1e-3:
        raise MeasureError("vcap starts at the park level")
    late = float(np.interp(time[-1] - 0.1 * (time[-1] - start), time, vcap))
    if abs(late - final) > 0.01 * abs(offset[0]):
        raise MeasureError("vcap still moves in the last tenth of the record")
    area = float(np.sum(0.5 * (offset[1:] + offset[:-1]) * np.diff(grid)))
    tau = area / offset[0]
    if not tau > 0:
        raise MeasureError("vcap moves away from the park level")
    return final, tau


def slowest(values):
    """The largest of a set of time constants."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) and v > 0 for v in values):
        raise MeasureError("no time constants to compare")
    return max(values)


# Characterisation runs; each returns its parameters

class Corner:
    """Where and at what corner the decks run."""

    def __init__(self, folder, corner):
        self.folder = spice.prepare(folder)
        self.values = spice.corner_values(corner)
        self.name = self.values["corner"]
        self.vdd = self.values["vdd"]
        self.header = spice.header_path(self.folder, self.name)
        self.netlist = spice.netlist_path(self.folder)
        self.paths = {"header": self.header, "netlist": self.netlist}

    def place(self, name):
        return spice.prepare(self.folder / name)


def held_load(corner, place, held):
    """The capacitance that stands for the held samplers, measured in place, or None to keep them."""
    if not held:
        return None
    return held_sampler_farads(corner.place(place), corner.header, corner.netlist)


def run_pulse(corner, held=HELD_PULSE):
    """Pulse response, dc gain, coupling time constant, the input high-pass, and the CTLE output's common mode.

    held puts a measured capacitance in place of the held samplers in the pulse and step runs.
    """
    folder = corner.place("pulse")
    stop = pulse_stop()
    farads = held_load(corner, "pulse/sampler_load", held)

    def one(sign):
        name = "plus" if sign > 0 else "minus"
        link = tx.link_levels(pulse_levels(sign), UI, "padp", "padn")
        return ctle_eye.record(folder, name, corner.header, corner.netlist, link, stop, sampler_farads=farads)

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        (plus, common_mode), (minus, _) = pool.map(one, (1, -1))
    start, samples = pulse_response(plus, minus, bit_start())
    coupling = coupling_tau(tx.CHANNEL.read_text(), Path(corner.netlist).read_text(), corner.values)
    time, _pads, shifted = ctle_offset.step_run(corner.place("pulse/offset_step"), corner.header, corner.netlist,
                                                farads)
    before = plus[0] < bit_start()
    params = {
        "pulse_dt": PULSE_STEP,
        "pulse_start": start,
        "pulse": samples,
        "coupling_tau": coupling,
        **offset_loop(time, shifted, coupling),
    }
    return params, float(np.median(common_mode[before]))


def run_offsets(corner, common_mode):
    """Input offsets of eight seeded samplers at the CTLE's output common mode, in SAMPLERS order."""
    cell = sampler_measure.subcircuit(Path(corner.netlist).read_text(), "cdr_sampler")
    seeds = range(sampler_offset.FIRST_SEED, sampler_offset.FIRST_SEED + len(SAMPLERS))

    folder = corner.place("offsets")

    def one(seed):
        return sampler_offset.sample_offset(folder, corner.header, corner.netlist, cell, seed, common_mode)

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        return {"sampler_offset": list(pool.map(one, seeds))}


def run_sampler(corner, common_mode):
    """Regeneration time constant, large-input delay and input-referred noise with the CTLE ahead."""
    folder = corner.place("sampler")

    def settle(target, name, drive, tolerance=sampler.TOLERANCE):
        run, _sampled, amplitude = sampler.settle_amplitude(
            folder, corner.header, corner.netlist, "ctle", "clkbuf", drive, target, name, tolerance)
        return run, amplitude

    def decisions(run):
        return [(sign, delay, run.sampled[k]) for k, (sign, delay) in zip(run.measured(), run.delays())]

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        small = list(pool.map(lambda pair: settle(pair[1], f"small{pair[0]}", DRIVE_PER_INPUT * pair[1]),
                              enumerate(SMALL_INPUTS)))
    # The CTLE compresses at 200 mV, so the large run takes a looser tolerance (sampler bench).
    (upper, drive), = small[-1:]
    large, _drive = settle(LARGE_INPUT, "large", drive * LARGE_INPUT / SMALL_INPUTS[-1], tolerance=0.1)
    tau = regeneration_tau(decisions(small[0][0]), decisions(upper))

    time, values = run_window(corner, folder, common_mode, "window", 0.3e-9)
    window = integration_window(time, values[:, 0], values[:, 1], values[:, 2], corner.vdd)
    frequency, density = run_noise(corner, folder, "noise")
    return {
        "sampler_tau": tau,
        "sampler_delay": mean_delay(large.delays()),
        "sampler_noise": aperture_rms(frequency, density, window),
    }, window


def run_ring(corner):
    """f(band, vctrl) with the lane's loads, in parts of the bands side by side, each from p = n."""
    fractions = ring_fractions(corner.vdd)
    pins = ring.pin_capacitance(corner.place("ring/pins"), corner.name, corner.header, corner.netlist,
                                pins=("sampler", "divider"))

    def loads(phase):
        return lane_loads(phase, pins)

    def part(bands):
        place = corner.place(f"ring/bands{bands[0]}to{bands[-1]}")
        return ring.characterise(place, corner.name, corner.header, corner.netlist, bands=bands,
                                 vctrl_points=fractions, loads=loads, steps=RING_STEPS, floor=RING_FLOOR,
                                 lead=True)

    with ThreadPoolExecutor(max_workers=RING_POOL) as pool:
        table = ring.merge(list(pool.map(part, ring.parts(range(ring.BANDS), RING_PARTS))))
    axis, curves = ring_curves(table)
    params = {"ring_vctrl": list(axis), "ring_jitter": RING_JITTER}
    params.update({f"ring_f{band}": list(curves[band]) for band in range(ring.BANDS)})
    return params, table


def run_vi(corner):
    folder = corner.place("vi")
    bias, from_cell = loop_blocks.bias_lines(corner.netlist)
    if not from_cell:
        raise MeasureError("the netlist lacks cdr_bias")
    points = vi_points(corner.vdd)
    rows = loop_blocks.vi_dc(corner.paths, folder, bias, points, corner.vdd)
    return {"vi_vctrl": points, **vi_table(rows, len(points))}


def wrong_way_units(values):
    """The V/I units whose current into vctrl points against their input at any vctrl point.

    An up unit must push current into vctrl and a down unit draw it out; one that doesn't turns
    the loop's feedback around.
    """
    wrong = []
    for key in VI_KEYS:
        sign = 1 if "_up" in key else -1
        if any(not sign * current > 0 for current in values[key]):
            wrong.append(key[len("vi_"):])
    return wrong


def run_filter(corner):
    folder = corner.place("filter")
    time, vctrl = loop_blocks.filter_step(corner.paths, folder, FILTER_STEP_STOP)
    resistance, capacitance, ripple = filter_from_step(time, vctrl, FILTER_STEP_TIME, loop_blocks.I_UNIT,
                                                       0.1e-9, 2e-9, 3e-9)
    levels, taus = [], []
    for name, start in (("low", FILTER_PARK_FROM), ("high", corner.vdd - FILTER_PARK_FROM)):
        loop_blocks.park(corner.paths, folder, start, FILTER_PARK_STOP, f"filter_park_{name}")
        time, values = spice.read_wrdata(folder / f"filter_park_{name}.dat")
        level, tau = park_time_constant(time, values[:, 1], FILTER_PARK_TIME)
        levels.append(level)
        taus.append(tau)
    return {"filter_r": resistance, "filter_c": capacitance, "filter_ripple": ripple,
            "filter_park": float(np.mean(levels)), "filter_park_tau": slowest(taus)}


def run_pd(corner):
    folder = corner.place("pd")
    bias, _from_cell = loop_blocks.bias_lines(corner.netlist)
    figures = loop_blocks.run_pd(corner.paths, folder, corner.vdd, bias)
    if figures["pd_truth_failures"]:
        raise MeasureError(f"the phase detector fails {figures['pd_truth_failures']} truth-table vectors")
    return {"pd_delay": figures["pd_delay_ps_median"] * 1e-12}


def run_sigdet(corner, held=HELD_SIGDET):
    """Threshold, assert and release delays of the signal detector, from its own bench.

    held puts a measured capacitance in place of the held samplers in the path runs.
    """
    farads = held_load(corner, "sigdet/sampler_load", held)
    return sigdet.characterise(corner.place("sigdet"), corner.name, corner.header, corner.netlist, farads)


# Loop figures straight from the characterisation

def loop_figures(table, values, target=ring.TARGET):
    """Kvco at target in the band the ring table chooses, Kvco I_unit R, and R C target."""
    band, vctrl = ring.choose(table, target)
    kvco = ring.kvco(table, band, vctrl)
    units = [abs(float(np.interp(vctrl, values["vi_vctrl"], values[key]))) for key in VI_KEYS[:8]]
    unit = float(np.mean(units))
    return {
        "band": band,
        "vctrl_v": vctrl,
        "kvco_ghz_per_v": kvco / 1e9,
        "i_unit_ua": unit * 1e6,
        "kvco_iunit_r_mhz": kvco * unit * values["filter_r"] / 1e6,
        "rc_over_tring": values["filter_r"] * values["filter_c"] * target,
    }
