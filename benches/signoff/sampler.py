#!/usr/bin/env python3
"""Sampler decision time for 20 mV behind a CTLE, with power, loads and kickback."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
from rxbench import sampler_measure as measure
from rxbench import spice

PERIOD = 250e-12
EDGES = 6
FIRST_MEASURED = 2
TARGET = 20e-3
TOLERANCE = 0.02
LARGE = 200e-3
CLOCK_START = 100e-12
DRIVE_START = 20e-12
STAND_IN_COMMON_MODE = 0.5
STAND_IN_RESISTANCE = 300
INPUT_CAP_FREQUENCY = 1e9

FRONTS = {"ctle": "sampler_ctle.sp", "stand-in": "sampler_stand_in.sp"}
CLOCKS = {"clkbuf": "sampler_clkbuf.sp", "inverters": "sampler_inverters.sp"}


def has_cell(netlist, name):
    return any(line.split()[:2] == [".subckt", name] for line in Path(netlist).read_text().lower().splitlines())


def signs():
    """Input sign at each clock edge: alternating, so every decision flips the latch."""
    return [1 if k % 2 == 0 else -1 for k in range(EDGES)]


def pattern(amplitude, delay):
    """Drive that starts at zero, takes its first sign ahead of the first clock edge and changes
    sign half a period before each later one.

    The CTLE's input high-pass cancels whatever differential the operating point holds, so a drive
    that started at its first sign would leave the inputs at zero and twice the amplitude.
    """
    points = [(0.0, 0.0), (DRIVE_START, 0.0), (DRIVE_START + 20e-12, amplitude * signs()[0])]
    for k, sign in enumerate(signs()[1:], start=1):
        change = CLOCK_START + delay + (k - 0.5) * PERIOD
        points.append((change, points[-1][1]))
        points.append((change + 20e-12, amplitude * sign))
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def run_transient(folder, header, netlist, front, clock, amplitude, name):
    """One decision run of sampler.sp behind the front and clock parts; returns its stop time."""
    stop = CLOCK_START + (EDGES - 1) * PERIOD + 0.9 * PERIOD
    # The clock chain delays the edges by some 10 to 20 ps; the drive changes mid-cycle regardless.
    drive = spice.write_part(folder, f"{name}_drive", f"Vdrive drive 0 pwl({pattern(amplitude, 15e-12)})\n")
    params = {"clock_start": f"{CLOCK_START:.6e}", "clock_high": f"{PERIOD / 2 - 20e-12:.6e}",
              "clock_period": f"{PERIOD:.6e}", "stop": f"{stop:.6e}"}
    if front == "stand-in":
        params.update(common_mode=STAND_IN_COMMON_MODE, resistance=STAND_IN_RESISTANCE)
    spice.run_deck("sampler.sp", folder, name, header, netlist, params=params,
                   parts=["sampler_common.sp", drive, FRONTS[front], CLOCKS[clock]], end_time=stop)
    return stop


class Run:
    """Waveforms of one transient, with its clock edges and the input at each edge."""

    def __init__(self, folder, name):
        time, values = spice.read_wrdata(folder / f"{name}.dat")
        if values.shape[1] != 8:
            raise measure.MeasureError(f"{name}.dat has {values.shape[1]} signals, 8 expected")
        self.name = name
        self.time = time
        self.clk, self.outp, self.outn, self.inp, self.inn, vdd, self.supply, self.clock_pin = values.T
        self.vdd = float(np.median(vdd))
        self.half = self.vdd / 2
        edges = measure.clock_edges(time, self.clk, self.half)
        if edges.size != EDGES:
            raise measure.MeasureError(f"{edges.size} clock edges, {EDGES} expected")
        self.edges = edges
        # Take the input just before the tail conducts, ahead of the kickback.
        early = measure.crossings(time, self.clk, 0.2 * self.vdd, rising=True)
        if early.size != EDGES:
            raise measure.MeasureError("clock edges at 20 % and 50 % of the supply do not pair up")
        self.sampled = measure.sample_at(time, self.inp - self.inn, early)

    def measured(self):
        return range(FIRST_MEASURED, EDGES)

    def check_signs(self):
        for k in self.measured():
            if np.sign(self.sampled[k]) != signs()[k]:
                raise measure.MeasureError(f"input at edge {k} has the wrong sign")

    def delays(self):
        """Settled delay of every measured decision, with its expected sign.

        A decision that does not come counts the whole window to the next edge.
        """
        found = []
        self.undecided = 0
        for k in self.measured():
            delay, decided = measure.decision_delay_or_window(self.time, self.clk, self.outp, self.outn,
                                                              self.half, self.edges[k], signs()[k])
            if not decided:
                self.undecided += 1
                print(f"sampler: {self.name} decision {k} ({signs()[k]:+d}) did not come before the next edge",
                      file=sys.stderr)
            found.append((signs()[k], delay))
        return found

    def first_output(self):
        """Earliest output crossing over the measured decisions, the window where none comes."""
        earliest = []
        for k in self.measured():
            try:
                earliest.append(min(measure.output_delays(self.time, self.clk, self.outp, self.outn,
                                                          self.half, self.edges[k], signs()[k])))
            except measure.MeasureError:
                earliest.append(measure.window_end(self.time, self.clk, self.half, self.edges[k]) - self.edges[k])
        return min(earliest)

    def power(self):
        start, stop = self.edges[FIRST_MEASURED], self.edges[-1]
        inside = (self.time >= start) & (self.time <= stop)
        charge = np.trapezoid(-self.supply[inside], self.time[inside])
        return charge * self.vdd / (stop - start)

    def clock_cap(self):
        """Charge into the clock pin over each measured rising edge, over the supply."""
        caps = []
        for k in self.measured():
            inside = (self.time >= self.edges[k] - 0.25 * PERIOD) & (self.time <= self.edges[k] + 0.25 * PERIOD)
            caps.append(np.trapezoid(self.clock_pin[inside], self.time[inside]) / self.vdd)
        return float(np.mean(caps))

    def kickback(self):
        """Largest differential and common-mode swing at the inputs in the 60 ps after each edge."""
        differential, common = [], []
        for k in self.measured():
            inside = (self.time >= self.edges[k] - 5e-12) & (self.time <= self.edges[k] + 60e-12)
            plus, minus = (measure.sample_at(self.time, wave, [self.edges[k] - 5e-12])[0]
                           for wave in (self.inp, self.inn))
            differential.append(np.max(np.abs((self.inp - self.inn)[inside] - (plus - minus))))
            common.append(np.max(np.abs(0.5 * (self.inp + self.inn)[inside] - 0.5 * (plus + minus))))
        return max(differential), max(common)


def settle_amplitude(folder, header, netlist, front, clock, amplitude, target, name, tolerance=TOLERANCE):
    """Runs until the smallest sampled input lies within tolerance of target."""
    for _ in range(3):
        run_transient(folder, header, netlist, front, clock, amplitude, name)
        run = Run(folder, name)
        run.check_signs()
        sampled = np.abs(run.sampled[FIRST_MEASURED:])
        if abs(sampled.min() - target) <= tolerance * target:
            return run, sampled, amplitude
        amplitude = measure.scale_to_target(amplitude, sampled, target)
    raise measure.MeasureError(f"the sampled input did not settle at {target * 1e3:.1f} mV")


def input_cap(folder, header, netlist, common_mode, vdd):
    text = spice.run_deck("sampler_input_cap.sp", folder, "input_cap", header, netlist,
                          params={"common_mode": common_mode},
                          variables={"frequency": f"{INPUT_CAP_FREQUENCY:.6e}", "supply": vdd})
    found = spice.measures(text)
    if "input_cap_low" not in found or "input_cap_high" not in found:
        raise measure.MeasureError("the input capacitance run printed no result")
    return found["input_cap_low"], found["input_cap_high"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", type=Path, help="cells to use instead of every cell under cells/")
    parser.add_argument("--out", type=Path, help="run folder instead of build/<bench>/<corner>/")
    parser.add_argument("--wire-scale", type=float, help="wire load scale instead of the corner's")
    parser.add_argument("--stand-in", action="store_true",
                        help="resistive input and inverter clock instead of cdr_ctle and cdr_clkbuf")
    args = parser.parse_args()

    signoff = bool(os.environ.get("SIGNOFF_DIR"))
    if signoff:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    else:
        corner = args.corner
        folder = args.out.resolve() if args.out else spice.ROOT / "build" / "sampler" / corner
    folder.mkdir(parents=True, exist_ok=True)
    overrides = {"wire_scale": args.wire_scale} if args.wire_scale and not signoff else {}
    header = spice.header_path(folder, corner, **overrides)
    netlist = args.netlist.resolve() if args.netlist and not os.environ.get("SIGNOFF_NETLIST") \
        else spice.netlist_path(folder)

    # Until the CTLE and the clock buffer exist, a block run may stand them in.
    front = "ctle" if all(has_cell(netlist, c) for c in ("cdr_ctle", "cdr_bias", "cdr_term")) else "stand-in"
    clock = "clkbuf" if has_cell(netlist, "cdr_clkbuf") else "inverters"
    if args.stand_in:
        front, clock = "stand-in", "inverters"
    if signoff and (front, clock) != ("ctle", "clkbuf"):
        raise measure.MeasureError("the sign-off netlist lacks cdr_ctle, cdr_bias, cdr_term or cdr_clkbuf")
    if not has_cell(netlist, "cdr_sampler"):
        raise measure.MeasureError("the netlist lacks cdr_sampler")
    if (front, clock) != ("ctle", "clkbuf"):
        print(f"sampler: input from {front}, clock from {clock}", file=sys.stderr)

    first_guess = TARGET * (4 if front == "ctle" else 1)
    run, sampled, amplitude = settle_amplitude(folder, header, netlist, front, clock,
                                               first_guess, TARGET, "resolve")
    delays = run.delays()
    rising = measure.worst([d for s, d in delays if s > 0])
    falling = measure.worst([d for s, d in delays if s < 0])
    resolve = measure.worst([rising, falling])
    kick_differential, kick_common = run.kickback()
    common_mode = float(np.mean(0.5 * (run.inp + run.inn)))

    # The CTLE compresses at 200 mV, so the large run takes a looser tolerance.
    large, _, _ = settle_amplitude(folder, header, netlist, front, clock,
                                   amplitude * LARGE / TARGET, LARGE, "large", tolerance=0.1)
    large_settled = measure.worst([d for _, d in large.delays()])
    low, high = input_cap(folder, header, netlist, common_mode, run.vdd)

    print(f"resolve_ps = {resolve * 1e12:.2f}")
    print(f"resolve_rise_ps = {rising * 1e12:.2f}")
    print(f"resolve_fall_ps = {falling * 1e12:.2f}")
    print(f"undecided = {run.undecided}")
    print(f"undecided_200mv = {large.undecided}")
    print(f"sampled_input_mv = {sampled.min() * 1e3:.2f}")
    print(f"input_common_mode_v = {common_mode:.4f}")
    print(f"delay_200mv_ps = {large_settled * 1e12:.2f}")
    print(f"delay_200mv_first_ps = {large.first_output() * 1e12:.2f}")
    print(f"power_uw = {run.power() * 1e6:.2f}")
    print(f"clock_cap_ff = {run.clock_cap() * 1e15:.3f}")
    print(f"input_cap_low_ff = {low * 1e15:.3f}")
    print(f"input_cap_high_ff = {high * 1e15:.3f}")
    print(f"kickback_differential_mv = {kick_differential * 1e3:.2f}")
    print(f"kickback_common_mode_mv = {kick_common * 1e3:.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, OSError) as error:
        print(f"sampler: {error}", file=sys.stderr)
        sys.exit(1)
