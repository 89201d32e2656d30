"""Ring oscillator characterisation: frequency against band and vctrl, with its loads."""

import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spice

PHASES = 8
BANDS = 8
TARGET = 4.0e9
VCTRL_POINTS = (0.2, 0.5, 0.8)
VCTRL_LOW = 0.2
VCTRL_HIGH = 0.8
COMPLIANCE = 0.1

# Transient timing. A run starts from p = n, which the ring needs up to about
# 1.2 ns to leave and settle at some corners, so the first window opens later
# than those after each band or vctrl step, and later still in a start-up run
# at the ends of the control range. Window lengths assume that band b runs at
# 1.7 GHz * 1.07**b or faster; a slower ring fails the run rather than
# giving a wrong figure.
STEP = 1e-12
START = 1.5e-9
STARTUP_START = 2.0e-9
EDGE = 20e-12
SETTLE = 0.2e-9
FLOOR = 1.7e9
FLOOR_STEP = 1.07
WINDOW_PERIODS = 1.2

SETTLED = 0.01
SPREAD = 0.005


class RingError(spice.SimError):
    pass


class RingStartError(RingError):
    pass


@dataclass
class Point:
    vctrl: float
    frequency: float
    power: float
    spacing_error: float
    rise: float = 0.0
    fall: float = 0.0


@dataclass
class RingTable:
    corner: str
    vdd: float
    points: dict = field(default_factory=dict)
    startup: dict = field(default_factory=dict)
    steps: dict = field(default_factory=dict)

    def curve(self, band):
        """vctrl (V) and frequency (Hz) of one band, in rising vctrl."""
        ordered = sorted(self.points[band], key=lambda p: p.vctrl)
        return np.array([p.vctrl for p in ordered]), np.array([p.frequency for p in ordered])

    def frequency(self, band, vctrl):
        return self._interpolate(band, vctrl, "frequency")

    def power(self, band, vctrl):
        """Ring and clock buffer supply power (W)."""
        return self._interpolate(band, vctrl, "power")

    def spacing_error(self, band):
        """Worst phase spacing error (s) over the band's points."""
        return max(p.spacing_error for p in self.points[band])

    def _interpolate(self, band, vctrl, name):
        ordered = sorted(self.points[band], key=lambda p: p.vctrl)
        volts = np.array([p.vctrl for p in ordered])
        if vctrl < volts[0] - 1e-9 or vctrl > volts[-1] + 1e-9:
            raise RingError(f"vctrl {vctrl} V lies outside the points of band {band}")
        return float(np.interp(vctrl, volts, [getattr(p, name) for p in ordered]))


# Waveform measurements

def _checked(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.size < 2 or wave.shape != time.shape:
        raise RingError("no waveform, or one that does not match its time axis")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise RingError("waveform is not finite")
    if np.any(np.diff(time) <= 0):
        raise RingError("time does not increase")
    return time, wave


def rising_crossings(time, wave, level):
    """Rising crossings of level, linearly interpolated."""
    time, wave = _checked(time, wave)
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, wave, level, start=None, stop=None):
    """Frequency from the rising crossings inside [start, stop]; two or more are needed."""
    edges = rising_crossings(time, wave, level)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 2:
        raise RingStartError(f"{edges.size} rising crossing(s) of {level:.3f} V in the window: no oscillation")
    return (edges.size - 1) / (edges[-1] - edges[0])


def startup_time(time, waves, level, stop, tolerance=SETTLED):
    """End of the last period, on any phase, that is off the final period by more than tolerance.

    waves is one waveform or a list of them. The first crossing is returned when
    no period is off. Raises RingStartError when a phase has not completed a
    period by stop.
    """
    waves = [waves] if np.ndim(waves) == 1 else list(waves)
    periods = []
    for wave in waves:
        edges = rising_crossings(time, wave, level)
        edges = edges[edges <= stop]
        if edges.size < 2:
            raise RingStartError(f"{edges.size} rising crossing(s) before {stop:.3g} s: the ring did not start")
        periods.append((edges[1:], np.diff(edges)))
    final = np.mean([lengths[-1] for _ends, lengths in periods])
    ends = np.concatenate([e for e, _lengths in periods])
    lengths = np.concatenate([lengths for _ends, lengths in periods])
    off = np.abs(lengths / final - 1) > tolerance
    if not off.any():
        return float(min(e[0] - l[0] for e, l in periods))
    return float(ends[off].max())


def edge_times(time, wave, low, high, start=None, stop=None):
    """Mean 20-80 % style rise and fall times between the levels low and high, inside [start, stop]."""
    time, wave = _checked(time, wave)
    rising_low = rising_crossings(time, wave, low)
    rising_high = rising_crossings(time, wave, high)
    falling_high = rising_crossings(time, -wave, -high)
    falling_low = rising_crossings(time, -wave, -low)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop

    def spans(first, second):
        first = first[(first >= start) & (first <= stop)]
        found = []
        for instant in first:
            after = second[second > instant]
            if after.size and after[0] <= stop:
                found.append(after[0] - instant)
        if not found:
            raise RingStartError("no whole edge in the window")
        return float(np.mean(found))

    return spans(rising_low, rising_high), spans(falling_high, falling_low)


def phase_errors(time, waves, level, start, period):
    """Spacing from each phase's rising edge to the next phase's, less period/8, one cycle after start.

    Element k is the spacing from ph(k) to ph(k+1). The cycle begins at the
    earliest edge after start, so it ends within about a period and an eighth.
    """
    count = len(waves)
    edges = [rising_crossings(time, wave, level) for wave in waves]
    firsts = [e[e >= start] for e in edges]
    if any(f.size == 0 for f in firsts):
        raise RingStartError("a phase has no rising crossing in the window")
    reference = int(np.argmin([f[0] for f in firsts]))
    instants = [firsts[reference][0]]
    for step in range(1, count + 1):
        later = edges[(reference + step) % count]
        after = later[later > instants[-1]]
        if after.size == 0:
            raise RingError("a phase has no rising crossing after the phase before it")
        instants.append(after[0])
    spacing = np.diff(instants) - period / count
    return np.roll(spacing, reference)


# Decks

@dataclass
class Segment:
    band: int
    fraction: float
    start: float
    stop: float


def schedule(bands, vctrl_points, floor=FLOOR, start=START, lead=False):
    """Segments in run order: bands rising, and vctrl rising within a band.

    Windows assume that band b runs at floor * FLOOR_STEP**b or faster. With lead,
    the band below the first runs first at its highest point, so that the first
    band is reached by the same step as in a run of every band.
    """
    def points(band):
        return sorted(vctrl_points[band] if isinstance(vctrl_points, dict) else vctrl_points)

    for band in bands:
        if not 0 <= band < BANDS:
            raise RingError(f"no band {band}")
    order = [(band, fraction) for band in sorted(bands) for fraction in points(band)]
    if lead and order and order[0][0] > 0:
        below = order[0][0] - 1
        order.insert(0, (below, points(below)[-1]))
    segments = []
    time = start
    for band, fraction in order:
        if segments:
            time += EDGE + SETTLE
        length = WINDOW_PERIODS / (floor * FLOOR_STEP ** band)
        segments.append(Segment(band, fraction, time, time + length))
        time += length
    if not segments:
        raise RingError("nothing to run")
    return segments


def _pwl(values, step=STEP):
    """Each value held through its segment, with a real edge before the segment's settling time."""
    points = [(0.0, values[0][1])]
    for (start, value) in values[1:]:
        if value != points[-1][1]:
            begin = start - SETTLE - EDGE
            points += [(begin, points[-1][1]), (begin + EDGE, value)]
    # Breakpoints, and the stop time, sit half a step off the time grid: one that
    # lands a rounding error past a grid point made ngspice stop with "timestep
    # too small".
    return " ".join(f"{_off_grid(t, step):.5e} {v}" for t, v in points)


def _off_grid(time, step=STEP):
    return (np.floor(time / step) + 0.5) * step if time > 0 else 0.0


def sampler_loads(phase):
    """Two clock buffers on a phase, each into a sampler clock; clk{phase}a is the measured one."""
    lines = []
    for tap in "ab":
        clock = f"clk{phase}{tap}"
        lines += [
            f"Xbuf{phase}{tap} ph{phase} {clock} vring 0 cdr_clkbuf",
            f"Xsampler{phase}{tap} inp inn {clock} outp{phase}{tap} outn{phase}{tap} vsampler 0 cdr_sampler",
            f"Cw_{clock} {clock} 0 {{0.15f*wire_scale}}",
            f"Cw_outp{phase}{tap} outp{phase}{tap} 0 {{0.15f*wire_scale}}",
            f"Cw_outn{phase}{tap} outn{phase}{tap} 0 {{0.15f*wire_scale}}",
        ]
    return lines


def clock_loads(sampler):
    """loads for run_lines: two clock buffers on a phase, each into a capacitance of sampler farads that
    stands for a sampler's clock pin (pin_capacitance)."""
    def loads(phase):
        lines = []
        for tap in "ab":
            clock = f"clk{phase}{tap}"
            # a measured pin charge, not a drawn capacitor, so it takes no cspread
            lines += [f"Xbuf{phase}{tap} ph{phase} {clock} vring 0 cdr_clkbuf",
                      f"Cpin_{clock} {clock} 0 {sampler:.6g}",
                      f"Cw_{clock} {clock} 0 {{0.15f*wire_scale}}"]
        return lines
    return loads


def run_lines(segments, solver="klu", loads=sampler_loads, step=STEP):
    """The lines of a run of benches/decks/ring.sp: the band and vctrl schedule, the loads and the solver.

    loads(phase) gives the lines that load one phase; they must drive node clk{phase}a, on which the
    phase is measured.
    """
    lines = [f"* bands {sorted({s.band for s in segments})}", f".option {solver}", "", "* band and vctrl"]
    for bit in range(3):
        values = [(s.start, "{vdd}" if (s.band >> bit) & 1 else "0") for s in segments]
        lines.append(f"Vband{bit} band{bit} 0 pwl({_pwl(values, step)})")
    values = [(s.start, f"{{{s.fraction:.4f}*vdd}}") for s in segments]
    lines += [f"Vctrl vctrl 0 pwl({_pwl(values, step)})", "", "* loads"]
    for k in range(PHASES):
        lines += loads(k)
    return "\n".join(lines) + "\n"


def transient(step, stop, saved=None):
    """Control variables of benches/decks/ring_tail.sp."""
    variables = {"step": f"{step:g}", "stop": f"{stop:.6e}"}
    if saved:
        variables["saved"] = spice.quoted(saved)
    return variables


def _read(path, stop, columns=PHASES + 1):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise RingError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise RingError(f"{path}: unexpected shape {data.shape}")
    # ngspice can write a time point twice at a breakpoint; the later row stands.
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise RingError(f"{path}: time runs backwards")
    data = data[np.append(step > 0, True)]
    time = data[:, 0]
    if time[-1] < stop * (1 - 1e-6):
        raise RingError(f"{path}: ends at {time[-1]:.4g} s of {stop:.4g} s")
    return time, data[:, 1::2]


def measure_segment(time, waves, current, vdd, segment):
    """Frequency, supply power and worst phase spacing error inside one segment."""
    level = vdd / 2
    # A window holds about 1.2 periods, so only some phases complete a whole one.
    spans = []
    for index, wave in enumerate(waves):
        edges = rising_crossings(time, wave, level)
        edges = edges[(edges >= segment.start) & (edges <= segment.stop)]
        if edges.size >= 2:
            spans.append((edges[0], edges[-1], edges.size - 1))
            spans_phase = index
    where = f"band {segment.band}, vctrl {segment.fraction} vdd"
    if not spans:
        raise RingStartError(f"{len(spans)} phases complete a period at {where}: too slow or stopped")
    each = np.array([cycles / (last - first) for first, last, cycles in spans])
    if each.max() / each.min() - 1 > SPREAD:
        raise RingError(f"phases disagree on frequency at {where}: {each}")
    hertz = float(each.mean())
    errors = phase_errors(time, waves, level, segment.start, 1 / hertz)
    if np.max(np.abs(errors)) > 1 / hertz / (2 * PHASES):
        raise RingError(f"phases out of order at {where}: spacing errors {errors}")
    first, last, _cycles = spans[0]
    inside = (time >= first) & (time <= last)
    power = -np.trapezoid(current[inside], time[inside]) / (last - first) * vdd
    rise, fall = edge_times(time, waves[spans_phase], 0.2 * vdd, 0.8 * vdd, segment.start, segment.stop)
    return Point(segment.fraction * vdd, hertz, float(power), float(np.max(np.abs(errors))), rise, fall)


OP_FAILURES = ("Transient op failed", "initial timepoint")
TIMESTEP_FAILURE = "Timestep too small"


def _run(deck, header, netlist, folder, name, lines_for, variables, params=None):
    """spice.run_deck of deck with lines_for(solver), KLU first.

    A failed operating point runs once more with Sparse, because each solver has failed cases that
    the other solved (doc/failures/ring-operating-point-solver.md); any other failure is final.
    """
    for solver in ("klu", "sparse"):
        try:
            return spice.run_deck(deck, folder, name, header, netlist, params, variables, lines_for(solver),
                                  end_time=float(variables["stop"]))
        except spice.SimError:
            log = (folder / f"{name}.log").read_text(errors="replace")
            if solver == "sparse" or not any(text in log for text in OP_FAILURES):
                raise


def _simulate(header, netlist, segments, folder, name, loads=sampler_loads, steps=(STEP,)):
    """Run the deck at the first of steps and return its waveforms and the step it ran at.

    A run that stops with "Timestep too small" runs again at the next step, and its
    log is kept beside as {name}.{step}ps.log; any other failure is final.
    """
    for step in steps:
        stop = _off_grid(segments[-1].stop + step, step)
        try:
            _run("ring.sp", header, netlist, folder, name, lambda solver: run_lines(segments, solver, loads, step),
                 transient(step, stop))
        except spice.SimError:
            log = folder / f"{name}.log"
            if step == steps[-1] or not log.is_file() or TIMESTEP_FAILURE not in log.read_text(errors="replace"):
                raise
            os.replace(log, folder / f"{name}.{step * 1e12:g}ps.log")
            continue
        time, values = _read(folder / f"{name}.txt", stop)
        return time, values, step
    raise RingError("no time step to run at")


def _setup(folder, corner, header, netlist):
    folder = spice.prepare(folder)
    header = Path(header) if header else spice.header_path(folder, corner)
    netlist = Path(netlist) if netlist else spice.netlist_path(folder)
    return folder, header, netlist, spice.corner_values(corner)["vdd"]


def characterise(folder, corner="tt", header=None, netlist=None, bands=range(BANDS),
                 vctrl_points=VCTRL_POINTS, loads=sampler_loads, steps=(STEP,), floor=FLOOR, lead=False):
    """f(band, vctrl) from one transient started from p = n; returns a RingTable.

    vctrl_points are fractions of vdd, one sequence for every band or a mapping
    from band to sequence. loads are as for run_lines, steps as for _simulate, and floor
    and lead as for schedule; a lead segment is not measured.
    """
    folder, header, netlist, vdd = _setup(folder, corner, header, netlist)
    start = START
    for attempt in range(2):
        segments = schedule(bands, vctrl_points, floor, start, lead)
        time, values, step = _simulate(header, netlist, segments, folder, "ring", loads, steps)
        waves = [values[:, k] for k in range(PHASES)]
        first = segments[0]
        settled = startup_time(time, waves, vdd / 2, first.stop)
        if settled <= first.start:
            break
        # The lowest current of a run starts slowest (band 0 at 0.1 V and 105 C, passives at 1.2:
        # 1.94 ns), so we run once more with the windows moved past that start.
        if attempt:
            raise RingError(f"the ring settled at {settled:.3g} s, after its first window opened")
        start = START * np.ceil((settled + SETTLE) / START)
    table = RingTable(corner, vdd)
    table.startup[first.band] = settled
    measured = set(bands)
    for segment in (s for s in segments if s.band in measured):
        point = measure_segment(time, waves, values[:, PHASES], vdd, segment)
        table.points.setdefault(segment.band, []).append(point)
    table.steps = {band: step for band in table.points}
    return table


def startup(folder, corner="tt", header=None, netlist=None, band=0, fraction=0.5, loads=sampler_loads,
            steps=(STEP,)):
    """Time for the ring to settle from p = n at one band and vctrl; RingStartError when it does not."""
    folder, header, netlist, vdd = _setup(folder, corner, header, netlist)
    length = 2 * WINDOW_PERIODS / (FLOOR * FLOOR_STEP ** band)
    segment = Segment(band, fraction, STARTUP_START, STARTUP_START + length)
    time, values, step = _simulate(header, netlist, [segment], folder, f"startup{band}", loads, steps)
    waves = [values[:, k] for k in range(PHASES)]
    settled = startup_time(time, waves, vdd / 2, time[-1])
    if settled > segment.start:
        raise RingStartError(f"band {band} had not settled {segment.start:.3g} s after p = n")
    measure_segment(time, waves, values[:, PHASES], vdd, segment)
    return settled


# Loads behind a buffer

# The ring sees a sampler's clock pin, or a divider's input, only through a clock buffer, so a
# deck may put there a fixed capacitance that draws the same charge per edge. pin_capacitance
# measures that charge at the corner: a clock buffer, driven at TARGET with PIN_EDGE ramps,
# drives the load through a 0 V source, and we integrate the source's current over a quarter
# period either side of each edge after the first PIN_SETTLE periods.
PIN_EDGE = 15e-12
PIN_PERIODS = 6
PIN_SETTLE = 2
# A pin that draws this much more charge on one edge than it returns on the other has a DC
# path or has not settled, and is no capacitance.
PIN_BALANCE = 0.02


def sampler_pin(pin, name):
    """A sampler clocked from pin, with the ring deck's inputs."""
    return [f"X{name} inp inn {pin} {name}_outp {name}_outn vsampler 0 cdr_sampler",
            f"Cw_{name}_outp {name}_outp 0 {{0.15f*wire_scale}}",
            f"Cw_{name}_outn {name}_outn 0 {{0.15f*wire_scale}}"]


def divider_pin(pin, name):
    """A divide-by-four clocked from pin."""
    outputs = [f"{name}_c{k}" for k in range(4)]
    return ([f"X{name} {pin} {' '.join(outputs)} vsampler 0 cdr_div"]
            + [f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in outputs])


PINS = {"sampler": sampler_pin, "divider": divider_pin}


def pin_lines(pins, solver="klu"):
    """The lines of a run of benches/decks/ring_pins.sp: each pin's load behind its own clock buffer
    and a 0 V source."""
    lines = [f"* {', '.join(pins)}", f".option {solver}"]
    for name in pins:
        lines += ["",
                  f"Xbuffer_{name} clock drive_{name} vring 0 cdr_clkbuf",
                  f"Cw_drive_{name} drive_{name} 0 {{0.15f*wire_scale}}",
                  f"Vprobe_{name} drive_{name} pin_{name} 0"]
        lines += PINS[name](f"pin_{name}", name)
    return "\n".join(lines) + "\n"


def pin_saved(pins):
    return [f"v(pin_{name}) i(vprobe_{name})" for name in pins]


def edge_charges(time, volts, current, level, period, settle):
    """Charge through the probe over a quarter period either side of each rising and each falling
    crossing of level after settle; returns two arrays, rising edges first."""
    time, volts = _checked(time, volts)
    _time, current = _checked(time, current)
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])

    def across(edges):
        edges = edges[(edges - period / 4 >= settle) & (edges + period / 4 <= time[-1])]
        return np.interp(edges + period / 4, time, charge) - np.interp(edges - period / 4, time, charge)

    return across(rising_crossings(time, volts, level)), across(rising_crossings(time, -volts, -level))


def pin_farads(rises, falls, vdd):
    """Capacitance that takes the pin's mean charge per edge over a swing of vdd."""
    if len(rises) < 2 or len(falls) < 2:
        raise RingError(f"{len(rises)} rising and {len(falls)} falling edges measured at the pin")
    drawn, returned = float(np.mean(rises)), -float(np.mean(falls))
    if not (drawn > 0 and returned > 0) or abs(drawn / returned - 1) > PIN_BALANCE:
        raise RingError(f"the pin draws {drawn:.4g} C on a rising edge and returns {returned:.4g} C on a falling one")
    return (drawn + returned) / (2 * vdd)


def pin_capacitance(folder, corner="tt", header=None, netlist=None, pins=("sampler",)):
    """Farads to ground, for each of pins, that draw the pin's charge per edge at the corner."""
    folder, header, netlist, vdd = _setup(folder, corner, header, netlist)
    period = 1 / TARGET
    stop = _off_grid(PIN_PERIODS * period)
    _run("ring_pins.sp", header, netlist, folder, "pins", lambda solver: pin_lines(pins, solver),
         transient(STEP, stop, pin_saved(pins)), {"period": f"{period:g}", "edge": f"{PIN_EDGE:g}"})
    time, values = _read(folder / "pins.txt", stop, columns=2 * len(pins))
    farads = {}
    for index, name in enumerate(pins):
        rises, falls = edge_charges(time, values[:, 2 * index], values[:, 2 * index + 1], vdd / 2, period,
                                    PIN_SETTLE * period)
        farads[name] = pin_farads(rises, falls, vdd)
    return farads


# Tables in parts

def parts(bands, count):
    """bands, rising, in count contiguous runs as even as they go."""
    return [tuple(int(b) for b in part) for part in np.array_split(sorted(bands), count) if part.size]


def merge(tables):
    """One table from tables of the same corner and supply that share no band."""
    if not tables:
        raise RingError("no tables to merge")
    merged = RingTable(tables[0].corner, tables[0].vdd)
    for table in tables:
        if table.corner != merged.corner or abs(table.vdd - merged.vdd) > 1e-9:
            raise RingError(f"tables of {merged.corner} at {merged.vdd} V and {table.corner} at {table.vdd} V")
        shared = set(table.points) & set(merged.points)
        if shared:
            raise RingError(f"bands {sorted(shared)} are in two tables")
        merged.points.update(table.points)
        merged.startup.update(table.startup)
        merged.steps.update(table.steps)
    return merged


def held_bands(table, target=TARGET, low=VCTRL_LOW, high=VCTRL_HIGH):
    """The bands from the highest that stays under target at high vdd to the lowest that stays over it
    at low vdd: those that can hold target, and one each side that proves no other band can."""
    bands = sorted(table.points)
    under = [b for b in bands if table.frequency(b, high * table.vdd) < target]
    over = [b for b in bands if table.frequency(b, low * table.vdd) > target]
    first = max(under) if under else bands[0]
    last = min(over) if over else bands[-1]
    if first > last:
        raise RingError(f"band {first} stays under {target / 1e9:g} GHz and band {last} below it stays over")
    return range(first, last + 1)


def missing_bands(table, target=TARGET, low=VCTRL_LOW, high=VCTRL_HIGH):
    """Bands next to the table's that might hold target, which the table must take in too.

    Frequency rises with band and vctrl, so no band below one that stays under target at high vdd
    can reach it, and no band above one that stays over it at low vdd can come down to it. We check
    that rise over the table's bands, which must run without a gap.
    """
    bands = sorted(table.points)
    if bands != list(range(bands[0], bands[-1] + 1)):
        raise RingError(f"bands {bands} have a gap")
    for volts in (low * table.vdd, high * table.vdd):
        hertz = [table.frequency(b, volts) for b in bands]
        if np.any(np.diff(hertz) <= 0):
            raise RingError(f"frequency does not rise with band at vctrl {volts:.3f} V: {hertz}")
    missing = []
    if bands[0] > 0 and table.frequency(bands[0], high * table.vdd) >= target:
        missing.append(bands[0] - 1)
    if bands[-1] < BANDS - 1 and table.frequency(bands[-1], low * table.vdd) <= target:
        missing.append(bands[-1] + 1)
    return missing


# Band figures

def band_ranges(table, low=VCTRL_LOW, high=VCTRL_HIGH):
    """Each band's frequency range with vctrl inside [low, high] of vdd."""
    ranges = {}
    for band in table.points:
        ends = (table.frequency(band, low * table.vdd), table.frequency(band, high * table.vdd))
        ranges[band] = (min(ends), max(ends))
    return ranges


def band_error_pct(ranges, target=TARGET):
    """Distance from target to the nearest band range, in percent of target; 0 inside a band."""
    if isinstance(ranges, dict):
        ranges = list(ranges.values())
    if not ranges:
        raise RingError("no band ranges")
    distance = []
    for pair in ranges:
        low, high = sorted(float(x) for x in pair)
        if not (np.isfinite(low) and np.isfinite(high) and low > 0):
            raise RingError(f"bad band range {pair}")
        distance.append(max(low - target, target - high, 0.0))
    return 100 * min(distance) / target


def vctrl_for(volts, hertz, target):
    """vctrl that gives target on a monotonic curve, by linear interpolation; None outside it."""
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if volts.size < 2 or hertz.shape != volts.shape:
        raise RingError("a band curve needs two or more points")
    if np.any(np.diff(hertz) <= 0):
        raise RingError("frequency does not rise with vctrl")
    if target < hertz[0] or target > hertz[-1]:
        return None
    return float(np.interp(target, hertz, volts))


def choose(table, target=TARGET, low=VCTRL_LOW, high=VCTRL_HIGH):
    """(band, vctrl) for target: the band whose vctrl lies nearest the middle of [low, high] vdd."""
    middle = (low + high) / 2 * table.vdd
    best = None
    for band in sorted(table.points):
        volts, _hertz = table.curve(band)
        inner = volts[(volts > low * table.vdd + 1e-9) & (volts < high * table.vdd - 1e-9)]
        volts = np.concatenate([[low * table.vdd], inner, [high * table.vdd]])
        hertz = [table.frequency(band, v) for v in volts]
        vctrl = vctrl_for(volts, hertz, target)
        if vctrl is not None and (best is None or abs(vctrl - middle) < abs(best[1] - middle)):
            best = (band, vctrl)
    if best is None:
        raise RingError(f"no band reaches {target / 1e9:.3f} GHz with vctrl in {low} to {high} vdd")
    return best


def held_band_error_pct(trained, held, target=TARGET, compliance=COMPLIANCE):
    """Distance from target, in percent, to the range that the band chosen on the trained table has
    on the held table, with vctrl inside the V/I's compliance (compliance volts from each rail)."""
    band, _vctrl = choose(trained, target)
    if band not in held.points:
        raise RingError(f"band {band} is not in the held table")
    ends = held.frequency(band, compliance), held.frequency(band, held.vdd - compliance)
    return band_error_pct([ends], target)


def kvco(table, band, vctrl):
    """Slope df/dvctrl (Hz/V) of the band's curve at vctrl."""
    volts, hertz = table.curve(band)
    segment = int(np.clip(np.searchsorted(volts, vctrl) - 1, 0, volts.size - 2))
    return float((hertz[segment + 1] - hertz[segment]) / (volts[segment + 1] - volts[segment]))


def drift_pct(cold, hot, fraction=0.5):
    """Signed change, in percent, from the cold table to the hot one of the band that moves most,
    at vctrl = fraction of vdd; positive when the hot ring is faster."""
    if not cold.points or sorted(cold.points) != sorted(hot.points):
        raise RingError(f"bands differ: {sorted(cold.points)} cold, {sorted(hot.points)} hot")
    if abs(cold.vdd - hot.vdd) > 1e-9:
        raise RingError(f"supplies differ: {cold.vdd} V cold, {hot.vdd} V hot")
    vctrl = fraction * cold.vdd
    changes = [100 * (hot.frequency(band, vctrl) / cold.frequency(band, vctrl) - 1) for band in sorted(cold.points)]
    return max(changes, key=abs)
