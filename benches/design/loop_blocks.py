#!/usr/bin/env python3
"""Design bench of the phase detector, V/I converter and loop filter."""

import argparse
import random
import resource
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
from rxbench import spice

I_UNIT = 4e-6
PULSE = 62e-12
PD_INPUTS = ["d0", "d1", "d2", "d3", "e0", "e1", "e2", "e3", "pd_en"]
PD_OUTPUTS = ["up0", "up1", "up2", "up3", "dn0", "dn1", "dn2", "dn3"]
VI_INPUTS = PD_OUTPUTS + ["fll_up", "fll_dn"]


class MeasureError(ValueError):
    pass


# reference models and measurements

def pd_reference(d, e, pd_en):
    """Expected (up, dn) lists of the phase detector for four data and four edge bits."""
    bits = list(d) + list(e) + [pd_en]
    if len(d) != 4 or len(e) != 4 or any(b not in (0, 1) for b in bits):
        raise MeasureError(f"phase detector inputs must be four d, four e and pd_en in 0/1: {d} {e} {pd_en}")
    up, dn = [], []
    for k in range(4):
        following = d[(k + 1) % 4]
        transition = d[k] ^ following
        up.append(pd_en & transition & (d[k] ^ e[k]))
        dn.append(pd_en & transition & (e[k] ^ following))
    return up, dn


def vector_bits(index):
    """Inputs of truth-table vector `index`: bit 0..3 are d0..d3, 4..7 e0..e3, 8 pd_en."""
    if not 0 <= index < 512:
        raise MeasureError(f"vector index {index} outside 0..511")
    bits = [(index >> n) & 1 for n in range(9)]
    return bits[0:4], bits[4:8], bits[8]


def logic_level(value, vdd):
    """1 above 0.8 vdd, 0 below 0.2 vdd, None in between."""
    if not np.isfinite(value):
        raise MeasureError(f"sampled voltage is not a number: {value}")
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    return None


def truth_failures(indices, samples, vdd):
    """Count of vectors whose sampled outputs (up0..up3, dn0..dn3 columns) differ from the reference."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != 8 or samples.shape[0] != len(indices) or not len(indices):
        raise MeasureError(f"expected one row of eight outputs a vector, got {samples.shape} for {len(indices)}")
    failures = []
    for index, row in zip(indices, samples):
        up, dn = pd_reference(*vector_bits(index))
        levels = [logic_level(value, vdd) for value in row]
        if levels != up + dn:
            failures.append(index)
    return failures


def crossings(time_axis, values, level):
    """Times at which `values` crosses `level`, linearly interpolated."""
    time_axis = np.asarray(time_axis, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_axis.shape != values.shape or time_axis.size < 2:
        raise MeasureError("time and value records differ in length or are empty")
    if not (np.all(np.isfinite(values)) and np.all(np.diff(time_axis) > 0)):
        raise MeasureError("record has non-finite values or a time axis that does not increase")
    above = values > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time_axis[edges], time_axis[edges + 1]
    v0, v1 = values[edges], values[edges + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settle_delays(time_axis, inputs, outputs, starts, level):
    """For each window [start, next start): last output crossing after the last input crossing.

    Windows in which no output crosses are skipped. Returns the list of delays.
    """
    if len(starts) < 2:
        raise MeasureError("need at least two window starts")
    input_times = [crossings(time_axis, v, level) for v in inputs]
    output_times = [crossings(time_axis, v, level) for v in outputs]
    delays = []
    for start, end in zip(starts[:-1], starts[1:]):
        last_in = [t[(t >= start) & (t < end)] for t in input_times]
        last_in = [t.max() for t in last_in if t.size]
        last_out = [t[(t >= start) & (t < end)] for t in output_times]
        last_out = [t.max() for t in last_out if t.size]
        if last_in and last_out:
            delays.append(max(last_out) - max(last_in))
    return delays


def pulse_width(time_axis, values, level):
    """Width of the first high pulse of a record, at `level`."""
    times = crossings(time_axis, values, level)
    if times.size < 2:
        raise MeasureError("record holds no whole pulse")
    return times[1] - times[0]


def pulse_charge(time_axis, current, start, stop, baseline):
    """Charge of `current` between start and stop, less `baseline` over the same time."""
    time_axis = np.asarray(time_axis, dtype=float)
    current = np.asarray(current, dtype=float)
    if time_axis.shape != current.shape or not np.all(np.isfinite(current)):
        raise MeasureError("current record is garbled")
    if not time_axis[0] <= start < stop <= time_axis[-1]:
        raise MeasureError(f"window {start}..{stop} outside the record {time_axis[0]}..{time_axis[-1]}")
    inside = (time_axis > start) & (time_axis < stop)
    t = np.concatenate(([start], time_axis[inside], [stop]))
    i = np.interp(t, time_axis, current)
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2 - baseline * (stop - start))


def settle_time(time_axis, values, target, tolerance, start):
    """Time after `start` from which `values` stays within `tolerance` of `target` to the end."""
    time_axis = np.asarray(time_axis, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_axis.shape != values.shape or not np.all(np.isfinite(values)):
        raise MeasureError("record is garbled")
    outside = np.nonzero((np.abs(values - target) > tolerance) & (time_axis >= start))[0]
    if outside.size and outside[-1] == len(values) - 1:
        raise MeasureError("record ends outside the tolerance")
    if not outside.size:
        return 0.0
    return float(time_axis[outside[-1] + 1] - start)


def step_response(time_axis, values, step_time, current, before, after, span):
    """Jump and total capacitance from a current step into the loop filter.

    A straight fit over [after, after + span] past the step, once the ripple cap has
    charged, gives the total capacitance from its slope and the jump from its intercept
    at the step against the level read `before` the step. With the ripple cap at C/20
    the jump is I R (20/21)^2.
    """
    time_axis = np.asarray(time_axis, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_axis.shape != values.shape or not np.all(np.isfinite(values)) or current == 0:
        raise MeasureError("step record is garbled")
    if time_axis[0] > step_time - before or time_axis[-1] < step_time + after + span:
        raise MeasureError("step record is too short")
    base = float(np.interp(step_time - before, time_axis, values))
    fit = (time_axis >= step_time + after) & (time_axis <= step_time + after + span)
    if fit.sum() < 5:
        raise MeasureError("too few points in the fit window")
    slope, intercept = np.polyfit(time_axis[fit] - step_time, values[fit], 1)
    return intercept - base, current / slope


# decks

def bias_lines(netlist):
    """The V/I's bias part: cdr_bias with the bench's 20 uA when the netlist has it, else a stand-in."""
    if ".subckt cdr_bias " in netlist.read_text().lower():
        return "loop_blocks_bias.sp", True
    return "loop_blocks_bias_stand_in.sp", False


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4e} {{{v}*vdd}}" for t, v in points) + ")"


def bit_wave(bits, period, edge, start):
    points = [(0.0, bits[0])]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            t = start + n * period
            points += [(t, bits[n - 1]), (t + edge, bits[n])]
    return pwl(points)


def points_list(values):
    """A control list of the values, quoted so that ngspice keeps every digit."""
    return "( " + " ".join(f'"{value}"' for value in values) + " )"


def run(deck, paths, folder, name, **options):
    return spice.run_deck(deck, folder, name, paths["header"], paths["netlist"], **options)


VECTOR_PERIOD = 150e-12
RANDOM_VECTORS = 24
EDGE = 10e-12
LEAD = 200e-12


def slice_inputs(index, k):
    """(d(k), e(k), d(k+1), pd_en) of slice k in vector `index`."""
    d, e, pd_en = vector_bits(index)
    return d[k], e[k], d[(k + 1) % 4], pd_en


def slice_cases(index):
    return {(k, int("".join(map(str, slice_inputs(index, k))), 2)) for k in range(4)}


def covering_vectors():
    """Few vectors in which every slice meets all sixteen values of its four inputs.

    Greedy over the 512 vectors, lowest index first among equals, so the set is fixed.
    """
    needed = {(k, case) for k in range(4) for case in range(16)}
    chosen = []
    while needed:
        best = max(range(512), key=lambda index: (len(slice_cases(index) & needed), -index))
        chosen.append(best)
        needed -= slice_cases(best)
    return chosen


def pd_sources(vectors):
    """Bench source lines src_<input> of the phase detector's inputs, one vector a VECTOR_PERIOD."""
    lines = []
    for n, name in enumerate(PD_INPUTS):
        bits = [(v >> n) & 1 for v in vectors]
        lines.append(f"Vsrc_{name} src_{name} 0 {bit_wave(bits, VECTOR_PERIOD, EDGE, LEAD)}")
    return "\n".join(lines) + "\n"


def run_pd(paths, folder, vdd, bias):
    # An operating point of this netlist needs gmin stepping and takes about 0.5 CPU s,
    # so the truth table runs as one transient on a covering set and seeded random data.
    generator = random.Random(7)
    vectors = [0] + covering_vectors() + [generator.getrandbits(8) | 256 for _ in range(RANDOM_VECTORS)]
    stop = LEAD + len(vectors) * VECTOR_PERIOD
    sources = spice.write_part(folder, "pd_tran_sources", pd_sources(vectors))
    log = run("loop_blocks_pd.sp", paths, folder, "pd_tran", params={"stop": f"{stop:.4e}"},
              variables={"charge_from": f"{LEAD + VECTOR_PERIOD:.4e}", "charge_to": f"{stop:.4e}"},
              parts=[bias, sources], end_time=stop)
    found = spice.measures(log)
    time_axis, values = spice.read_wrdata(folder / "pd_tran.dat")
    keep = np.concatenate(([True], np.diff(time_axis) > 0))
    time_axis, values = time_axis[keep], values[keep]
    inputs, outputs = values[:, :9].T, values[:, 9:17].T
    sample_times = [LEAD + (i + 1) * VECTOR_PERIOD - 5e-12 for i in range(len(vectors))]
    samples = [[np.interp(t, time_axis, v) for v in outputs] for t in sample_times]
    failures = truth_failures(vectors, samples, vdd)

    starts = [LEAD + i * VECTOR_PERIOD for i in range(len(vectors) + 1)]
    delays = np.array(settle_delays(time_axis, inputs, outputs, starts, vdd / 2))
    if delays.size < len(vectors) // 2:
        raise MeasureError(f"only {delays.size} vectors moved an output")
    return {
        "pd_truth_vectors": len(vectors),
        "pd_truth_failures": len(failures),
        "pd_delay_ps_max": delays.max() * 1e12,
        "pd_delay_ps_median": float(np.median(delays)) * 1e12,
        "pd_power_uw": -found["q_vectors"] / (stop - LEAD - VECTOR_PERIOD) * vdd * 1e6,
    }


def sweep_steps(points):
    """Start, stop and step of a DC sweep through evenly spaced points."""
    points = [float(point) for point in points]
    if len(points) < 2:
        raise MeasureError("a sweep needs two points or more")
    step = (points[-1] - points[0]) / (len(points) - 1)
    if not step > 0 or any(abs(point - (points[0] + n * step)) > 1e-9 for n, point in enumerate(points)):
        raise MeasureError(f"the sweep points {points} are not evenly spaced and rising")
    return points[0], points[-1], step


def sweep_levels(text, points):
    """Check the `level <point> <volts>` lines of a sweep's log against the points asked for."""
    levels = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["level"]:
            if len(words) != 3:
                raise MeasureError(f"garbled level: {line}")
            levels[int(words[1])] = float(words[2])
    if sorted(levels) != list(range(len(points))):
        raise MeasureError(f"the sweep ran {len(levels)} points, {len(points)} asked for")
    for n, point in enumerate(points):
        if abs(levels[n] - point) > 1e-6:
            raise MeasureError(f"sweep point {n} at {levels[n]} V, {point} V asked for")


def vi_dc(paths, folder, bias, points, vdd):
    """Rows of the V/I DC deck at each vctrl point: idle, then each input high alone."""
    start, stop, step = sweep_steps(points)
    text = run("loop_blocks_vi_dc.sp", paths, folder, "vi_dc", parts=[bias],
               variables={"start": f'"{start!r}"', "stop": f'"{stop!r}"', "step": f'"{step!r}"',
                          "supply": vdd})
    sweep_levels(text, points)
    return parse_rows(text, 2)


def parse_rows(text, count):
    """`row <label> <point> <count values>` lines of a log, keyed by (label, point)."""
    rows = {}
    for line in text.splitlines():
        parts = line.split()
        if parts[:1] == ["row"]:
            if len(parts) != count + 3:
                raise MeasureError(f"garbled row: {line}")
            values = [float(x) for x in parts[3:]]
            # a failed operating point can print huge currents and still exit 0
            if not all(np.isfinite(values)) or max(abs(x) for x in values) > 1e-2:
                raise MeasureError(f"operating point out of range: {line}")
            rows[(parts[1], int(parts[2]))] = values
    return rows


def run_vi_dc(paths, folder, vdd, bias):
    points = [0.1, vdd / 2, vdd - 0.1]
    names = ["low", "mid", "high"]
    rows = vi_dc(paths, folder, bias, points, vdd)
    figures = {}

    def into_vctrl(label, n):
        # a current out of the V/I into the held vctrl enters Vctrl's positive terminal
        key = (label, n)
        if key not in rows:
            raise MeasureError(f"no operating point for {label} at point {n}")
        return rows[key][0]

    for n, name in enumerate(names):
        idle = into_vctrl("idle", n)
        figures[f"vi_up_ua_{name}"] = (into_vctrl("up0", n) - idle) * 1e6
        figures[f"vi_dn_ua_{name}"] = -(into_vctrl("dn0", n) - idle) * 1e6
        figures[f"vi_fll_up_ua_{name}"] = (into_vctrl("fll_up", n) - idle) * 1e6
        figures[f"vi_fll_dn_ua_{name}"] = -(into_vctrl("fll_dn", n) - idle) * 1e6
        figures[f"vi_leak_na_{name}"] = idle * 1e9
    units = [(into_vctrl(f"up{k}", n) - into_vctrl("idle", n)) for k in range(4) for n in range(3)]
    units += [-(into_vctrl(f"dn{k}", n) - into_vctrl("idle", n)) for k in range(4) for n in range(3)]
    units = np.array(units)
    if np.any(units <= 0):
        raise MeasureError("a unit pumps the wrong way")
    figures["vi_leak_na"] = max(abs(figures[f"vi_leak_na_{name}"]) for name in names)
    figures["vi_unit_error_pct"] = float(np.max(np.abs(units / I_UNIT - 1)) * 100)
    figures["vi_power_uw_idle"] = -rows[("idle", 1)][1] * vdd * 1e6
    return figures


VI_PULSE_STOP = 0.9e-9


def vi_pulse_inputs(pin):
    """The V/I's inputs held low, but pin, which src drives."""
    lines = [f"V{name} {name} 0 0" for name in VI_INPUTS if name != pin]
    return "\n".join(lines + [f"Xdrive_{pin} src {pin} vdd_drv driver"]) + "\n"


def run_vi_pulse(paths, folder, vdd, bias, pin, target, level):
    """Charge into vctrl of one pulse whose width at the pin is `target`."""
    width = target - 10e-12
    stop = VI_PULSE_STOP
    name = f"vi_{pin}"
    inputs = spice.write_part(folder, f"{name}_inputs", vi_pulse_inputs(pin))
    for _ in range(4):
        run("loop_blocks_vi_pulse.sp", paths, folder, name, parts=[bias, inputs],
            params={"level": level, "width": f"{width:.4e}", "stop": f"{stop:.3e}"}, variables={"pin": pin},
            end_time=stop)
        time_axis, values = spice.read_wrdata(folder / f"{name}.dat")
        keep = np.concatenate(([True], np.diff(time_axis) > 0))
        time_axis, values = time_axis[keep], values[keep]
        measured = pulse_width(time_axis, values[:, 1], vdd / 2)
        if abs(measured - target) < 0.5e-12:
            break
        width += target - measured
    else:
        raise MeasureError(f"pulse on {pin} did not reach {target * 1e12:.1f} ps at the pin")
    baseline = float(np.mean(values[(time_axis > 100e-12) & (time_axis < 280e-12), 0]))
    charge = pulse_charge(time_axis, values[:, 0], 280e-12, stop - 20e-12, baseline)
    return charge, measured


def park(paths, folder, level, stop, name):
    """The park transient's log. A trapezoidal run that stops on "Timestep too small" at the reset
    edge is run again with Gear (doc/failures/filter-park-ff-wire2x.md)."""
    params = {"start_level": level, "stop": f"{stop:.3e}"}
    window = {"average_from": f"{stop * 0.8:.3e}", "average_to": f"{stop:.3e}"}
    try:
        return run("loop_blocks_filter_park.sp", paths, folder, name, params=params,
                   variables={"method": "trap", **window}, end_time=stop)
    except spice.SimError:
        if "Timestep too small" not in (Path(folder) / f"{name}.log").read_text(errors="replace"):
            raise
    return run("loop_blocks_filter_park.sp", paths, folder, name, params=params,
               variables={"method": "gear", **window}, end_time=stop)


def filter_step(paths, folder, stop):
    """Time and vctrl of the filter's step response to one unit at 1 ns."""
    run("loop_blocks_filter_step.sp", paths, folder, "filter_step", params={"stop": f"{stop:.3e}"}, end_time=stop)
    time_axis, values = spice.read_wrdata(Path(folder) / "filter_step.dat")
    return time_axis, values[:, 0]


def run_filter(paths, folder, vdd):
    figures = {}
    stop = 250e-9
    settle = []
    finals = []
    for name, level in (("low", 0.1), ("high", vdd - 0.1)):
        log = park(paths, folder, level, stop, f"filter_park_{name}")
        time_axis, values = spice.read_wrdata(folder / f"filter_park_{name}.dat")
        keep = np.concatenate(([True], np.diff(time_axis) > 0))
        time_axis, values = time_axis[keep], values[keep]
        final = float(values[-1, 0])
        finals.append(final)
        if abs(final - values[-1, 1]) > 1e-3:
            raise MeasureError(f"vctrl and vcap parked apart: {final} and {values[-1, 1]}")
        settle.append(max(settle_time(time_axis, values[:, column], final, 5e-3, 1e-9) for column in (0, 1)))
        figures["filter_park_power_uw"] = -spice.measures(log)["i_park"] * vdd * 1e6
    figures["filter_park_v"] = float(np.mean(finals))
    figures["filter_park_error_mv"] = max(abs(f - vdd / 2) for f in finals) * 1e3
    figures["filter_settle_ns"] = max(settle) * 1e9

    points = [0.1, vdd / 2, vdd - 0.1]
    text = run("loop_blocks_filter_dc.sp", paths, folder, "filter_dc",
               variables={"points": points_list(points)})
    rows = parse_rows(text, 2)
    leaks = [rows[("dc", n)][0] for n in range(3)]
    figures["filter_leak_na"] = max(abs(x) for x in leaks) * 1e9
    figures["filter_power_nw"] = max(-rows[("dc", n)][1] for n in range(3)) * vdd * 1e9

    step_stop = 7e-9
    time_axis, vctrl = filter_step(paths, folder, step_stop)
    jump, capacitance = step_response(time_axis, vctrl, 1e-9, I_UNIT, 0.1e-9, 2e-9, 3e-9)
    figures["filter_jump_mv"] = jump * 1e3
    figures["filter_c_pf"] = capacitance * 1e12
    return figures


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--only", choices=["pd", "vi", "filter"])
    spice.add_crossing_options(parser)
    args = parser.parse_args()
    given, tag = spice.crossing(args)
    folder = spice.prepare(spice.ROOT / "build" / "loop_blocks" / tag)
    paths = {"header": spice.crossed_header(folder, args.corner, given), "netlist": spice.netlist_path(folder)}
    vdd = given.get("vdd", spice.corner_values(args.corner)["vdd"])
    bias, from_cell = bias_lines(paths["netlist"])
    started = cpu_seconds()
    figures = {"vi_bias_from_cell": int(from_cell)}
    try:
        if args.only in (None, "pd"):
            figures.update(run_pd(paths, folder, vdd, bias))
        if args.only in (None, "vi"):
            figures.update(run_vi_dc(paths, folder, vdd, bias))
            ideal = I_UNIT * PULSE
            for pin, sign, name in (("up0", 1, "up"), ("dn0", -1, "dn")):
                charge, width = run_vi_pulse(paths, folder, vdd, bias, pin, PULSE, vdd / 2)
                figures[f"vi_q62_{name}_fc"] = sign * charge * 1e15
                figures[f"vi_q62_{name}_ratio"] = sign * charge / ideal
                figures[f"vi_pulse_{name}_ps"] = width * 1e12
            charge, width = run_vi_pulse(paths, folder, vdd, bias, "up0", PULSE / 2, vdd / 2)
            figures["vi_q31_up_ratio"] = charge / (I_UNIT * PULSE / 2)
        if args.only in (None, "filter"):
            figures.update(run_filter(paths, folder, vdd))
    except (spice.SimError, MeasureError, KeyError, OSError) as error:
        print(f"loop_blocks: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_seconds() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
