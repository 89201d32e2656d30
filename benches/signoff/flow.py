#!/usr/bin/env python3
"""Flow bench: the logic through the kit's stock OpenROAD flow, with its route, slack and power."""

import contextlib
import os
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(BENCHES), str(BENCHES / "signoff")]
from rxbench import flow_measure as measure
from rxbench import spice
from rxbench.flow_measure import FlowMeasureError

ROOT = Path(__file__).resolve().parents[2]
FLOW = ROOT / "flow" / "flow.sh"


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


# flow.sh stops after synthesis when the clocks can't be met by any register
STOPPED = 3

# Under sign-off the flow routes on this many threads and holds as many of the benches' shared
# slots, so that its routing threads don't crowd the ngspice runs off the cores.
SHARED_THREADS = 2


def threads():
    """Threads for the flow: SHARED_THREADS beside sign-off's other runs, else every core we may use."""
    if spice.slot_count() is not None:
        return SHARED_THREADS
    return len(os.sched_getaffinity(0))


def run_flow(folder):
    """Run flow.sh in folder; return its wall and CPU seconds and whether it stopped after synthesis, or raise."""
    log = folder / "flow.log"
    started, before = clock.time(), children_cpu()
    # Sign-off sets OMP_NUM_THREADS to 1 for its simulators, and nproc obeys it, so the flow would
    # route on one thread; we give it the cores we may run on.
    environment = {name: value for name, value in os.environ.items() if name != "OMP_NUM_THREADS"}
    environment.setdefault("NUM_CORES", str(threads()))

    # Placement's threads spun on the cores while they waited beside sign-off's other runs: global
    # placement burned 664 CPU s in 8.4 minutes where it takes 23 s alone, so waiting threads sleep.
    environment["OMP_WAIT_POLICY"] = "PASSIVE"
    shared = spice.slot_count()
    with contextlib.ExitStack() as held, open(log, "w") as stream:
        for _ in range(min(int(environment["NUM_CORES"]), shared[1]) if shared else 0):
            held.enter_context(spice.slot())
        result = subprocess.run([str(FLOW), str(folder)], cwd=ROOT, env=environment,
                                stdout=stream, stderr=subprocess.STDOUT)
    wall, cpu = clock.time() - started, children_cpu() - before
    if result.returncode not in (0, STOPPED):
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise FlowMeasureError(f"flow/flow.sh exited with {result.returncode} (log {log}):\n{tail}")
    return wall, cpu, result.returncode == STOPPED


def flow_folder():
    """The run's own folder under sign-off, build/flow alone."""
    own = os.environ.get("SIGNOFF_DIR")
    return Path(own).resolve() if own else (ROOT / "build" / "flow").resolve()


def report_stop(violations, synthesised, wall, cpu):
    """The figures of a flow that stopped after synthesis: the rows it never reached get none."""
    if not violations:
        raise FlowMeasureError("flow/flow.sh stopped after synthesis with no clock-pin violation")
    print(f"clock_pin_violations = {violations}")
    print(f"setup_slack_slow_ns = {synthesised['setup'] / 1000:.4f}")
    print(f"hold_slack_slow_ns = {synthesised['hold'] / 1000:.4f}")
    print(f"wall_s = {wall:.0f}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"flow: stopped after synthesis with {violations} clock-pin violations at the slow corner; the slow "
          "slacks are the synthesised logic's with ideal clocks, and nothing was placed, routed or timed after",
          file=sys.stderr)
    return 0


def main():
    folder = flow_folder()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        wall, cpu, stopped = run_flow(folder)
        violations, synthesised = measure.clock_check(folder)
        if stopped:
            return report_stop(violations, synthesised, wall, cpu)
        found = measure.figures(folder)
        stages = measure.stage_times(folder)
    except FlowMeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"clock_pin_violations = {violations}")
    print(f"route_violations = {found['route_violations']}")
    for corner in measure.SLACK_CORNERS:
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ns"
            print(f"{name} = {found[name]:.4f}")
    # typical Liberty, clk1g at 1 GHz, des_data toggling 0.5 a cycle and every other input quiet
    print(f"logic_energy_pj_per_bit = {found['logic_energy_pj_per_bit']:.4f}")
    print(f"logic_power_mw = {found['logic_power_mw']:.4f}")
    print(f"cells = {found['cells']}")
    print(f"area_um2 = {found['area_um2']:.1f}")
    print(f"wall_s = {wall:.0f}")
    print(f"cpu_s = {cpu:.0f}")

    print("flow: typical power with clk1g at 1000 ps, des_data toggling 0.5 a cycle, other inputs quiet",
          file=sys.stderr)
    for stage, (stage_wall, stage_cpu) in stages.items():
        print(f"flow: {stage:<24} {stage_wall:7.1f} s wall {stage_cpu:8.1f} s CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
