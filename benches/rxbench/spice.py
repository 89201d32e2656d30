"""Corner headers, run folders and ngspice runs."""

import contextlib
import fcntl
import os
import re
import resource
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "cdr.limits.toml"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class SimError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def corner_header(name, temp=None, **overrides):
    """Header text for a corner, in the form the sign-off command writes it."""
    corner = corners()[name]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice" / MODELS[corner["process"]]
    params = {"vdd": corner["vdd"], **corner["params"], **overrides}
    temp = corner["temp"] if temp is None else temp
    lines = [f"* {name}", f".include {models}", ".option seed=1", f".temp {temp}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def header_path(folder, corner="tt", **overrides):
    """The sign-off header when the command runs us, else one written for the corner."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and not overrides:
        return Path(given)
    path = Path(folder).resolve() / "header.spice"
    path.write_text(corner_header(corner, **overrides))
    return path


def header_at_temperature(header, folder, temperature):
    """A copy of a corner header in folder, with its .temp line set to temperature."""
    lines = Path(header).read_text().splitlines()
    found = [i for i, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(found) != 1:
        raise SimError(f"{header}: {len(found)} .temp lines, one expected")
    lines[found[0]] = f".temp {temperature:g}"
    path = Path(folder).resolve() / f"header_{temperature:g}c.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def temperature_range():
    """Coldest and hottest corner temperatures of the limits."""
    temperatures = [c["temp"] for c in corners().values()]
    return min(temperatures), max(temperatures)


def netlist_path(folder):
    """The sign-off cells when the command runs us, else every leaf cell under cells/."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given)
    path = Path(folder).resolve() / "cells.spice"
    cells = [p for p in sorted((ROOT / "cells").glob("cdr_*.sp")) if p.name != "cdr_lane.sp"]
    path.write_text("".join(p.read_text() for p in cells))
    return path


def corner_values(corner="tt"):
    """vdd, temperature and spreads of the corner in force."""
    if os.environ.get("SIGNOFF_CORNER"):
        env = os.environ
        return {
            "corner": env["SIGNOFF_CORNER"],
            "vdd": float(env["SIGNOFF_VDD"]),
            "temp": float(env["SIGNOFF_TEMP"]),
            "rspread": float(env.get("SIGNOFF_RSPREAD", 1)),
            "cspread": float(env.get("SIGNOFF_CSPREAD", 1)),
            "wire_scale": float(env.get("SIGNOFF_WIRE_SCALE", 1)),
        }
    c = corners()[corner]
    return {"corner": corner, "vdd": c["vdd"], "temp": c["temp"], **c["params"]}


# crossed corners, outside sign-off

CROSSINGS = ("temp", "vdd", "rspread", "cspread")


def add_crossing_options(parser):
    """--temp, --vdd, --rspread and --cspread, which move a bench run alone off its corner."""
    for name in CROSSINGS:
        parser.add_argument(f"--{name}", type=float)


def crossing(args):
    """The overrides that add_crossing_options read, and a folder name for them."""
    given = {name: getattr(args, name) for name in CROSSINGS if getattr(args, name) is not None}
    if given and os.environ.get("SIGNOFF_HEADER"):
        raise SimError("a crossed corner is for a bench run alone, not under the sign-off command")
    tag = args.corner + "".join(f"_{name}{value:g}" for name, value in given.items())
    return given, tag


def crossed_header(folder, corner, given):
    """header_path with the crossing's temperature, supply and spreads."""
    if not given:
        return header_path(folder, corner)
    path = Path(folder).resolve() / "header.spice"
    path.write_text(corner_header(corner, **given))
    return path


SPICEINIT = f"osdi {OSDI}\nset num_threads=1\n"


def prepare(folder):
    """The folder, with a .spiceinit that loads the kit's devices.

    Benches run two decks at once in one folder, so we never rewrite a .spiceinit that is right,
    and write a new one by rename: an ngspice that read it half-written ran without the devices.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if init.is_file() and init.read_text() == SPICEINIT:
        return folder
    partial = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    partial.write_text(SPICEINIT)
    os.replace(partial, init)
    return folder


def cpu_seconds():
    """CPU seconds of this process and of every child it has reaped, for a bench's cpu_s figure."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)")

# ngspice runs at once in one process, however the benches nest their thread pools
RUNS_AT_ONCE = 4
_runs = threading.BoundedSemaphore(RUNS_AT_ONCE)

# CPU seconds of each run folder's ngspice runs
_spent = {}
_spent_lock = threading.Lock()


# With more ngspice runs than cores, a ring deck took a fifth more CPU a run (16 at once on the
# eight cores against 8), and sign-off keeps some 40 going. `make signoff` therefore names a folder
# of slots in SIM_SLOTS, one a core, and every run and model run of every bench holds one.
SLOTS = "SIM_SLOTS"
SLOT_POLL = 0.05


def slot_count():
    """How many runs of all the benches may go at once, from $SIM_SLOTS ("folder:count"), or None."""
    given = os.environ.get(SLOTS)
    if not given:
        return None
    folder, _, count = given.rpartition(":")
    if not folder or not count.isdigit() or int(count) < 1:
        raise ValueError(f"{SLOTS} is '{given}', not FOLDER:COUNT")
    return Path(folder), int(count)


@contextlib.contextmanager
def slot():
    """One of the shared slots for a run, held until it ends; nothing when $SIM_SLOTS is unset."""
    shared = slot_count()
    if shared is None:
        yield
        return
    folder, count = shared
    folder.mkdir(parents=True, exist_ok=True)
    held = None
    while held is None:
        for index in range(count):
            stream = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                stream.close()
                continue
            held = stream
            break
        else:
            time.sleep(SLOT_POLL)
    try:
        yield
    finally:
        fcntl.flock(held, fcntl.LOCK_UN)
        held.close()


def limit_runs(count):
    """Cap the ngspice runs at once at count; set before any run starts."""
    global _runs
    if count < 1:
        raise ValueError(f"a cap of {count} ngspice runs allows none")
    _runs = threading.BoundedSemaphore(count)


def cpu_spent(folder):
    """CPU seconds of the ngspice runs of this process in folder and the folders below it."""
    folder = Path(folder).resolve()
    with _spent_lock:
        return sum(seconds for place, seconds in _spent.items() if place == folder or folder in place.parents)


def _wait(process, timeout):
    """Exit code and CPU seconds of one child, and whether it ran out of time.

    We reap it with os.wait4, which gives its own usage: RUSAGE_CHILDREN adds up the runs
    of every thread, so it cannot tell which part of a bench spent what.
    """
    expired = threading.Event()

    def kill():
        expired.set()
        process.kill()

    timer = threading.Timer(timeout, kill) if timeout is not None else None
    if timer:
        timer.start()
    try:
        _pid, status, usage = os.wait4(process.pid, 0)
    except BaseException:
        process.kill()
        process.wait()
        raise
    finally:
        if timer:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, expired.is_set()


PAUSE = "condition met: stop"


def _pause(text):
    """Whether a run paused on its `stop when` condition, and its log without the pause's doAnalyses line.

    That line carries whatever message the solver left last, often a stale "Too many iterations
    without convergence", so it says nothing about the run.
    """
    at = text.find(PAUSE)
    if at < 0:
        return False, text
    cut = text.find("doAnalyses:", at)
    if cut < 0:
        return True, text
    end = text.find("\n", cut)
    return True, text[:cut] + (text[end:] if end >= 0 else "")


# ngspice's own progress, every quarter of a CPU second unless a deck sets norefvalue
REFERENCE = re.compile(rb" Reference value : *([-+0-9.eE]+)\r")
PROGRESS_STEP = 5

UNITS = ((1e-12, "ps"), (1e-9, "ns"), (1e-6, "us"), (1e-3, "ms"), (1.0, "s"))


def time_unit(seconds):
    """Scale and unit to show a time in."""
    for scale, unit in reversed(UNITS):
        if abs(seconds) >= scale:
            return scale, unit
    return UNITS[0]


class Progress:
    """Takes ngspice's output in pieces, keeps its "Reference value" lines out of the log and, given
    a label and an end time, reports a line every PROGRESS_STEP per cent of the way.

    A line has a colon and no equals sign, so measures() never takes it for a figure.
    """

    def __init__(self, label=None, end_time=None, report=None, step=PROGRESS_STEP):
        self.label = label
        self.end_time = end_time
        self.report = report or (lambda line: print(line, file=sys.stderr, flush=True))
        self.step = step
        self.shown = 0
        self.started = time.monotonic()
        self.pending = b""

    def feed(self, data):
        """The part of data that goes into the log; a line not yet ended waits for the next piece."""
        text = self.pending + data
        end = max(text.rfind(b"\r"), text.rfind(b"\n")) + 1
        whole, self.pending = text[:end], text[end:]
        for match in REFERENCE.finditer(whole):
            try:
                reached = float(match.group(1))
            except ValueError:
                continue
            self.advance(reached)
        return REFERENCE.sub(b"", whole)

    def close(self):
        rest, self.pending = self.pending, b""
        return rest

    def advance(self, reached):
        if not (self.label and self.end_time):
            return
        percent = 100 * reached / self.end_time
        if percent < (self.shown + 1) * self.step:
            return
        self.shown = int(percent // self.step)
        scale, unit = time_unit(self.end_time)
        self.report(f"{self.label}: {reached / scale:.2f} {unit} of {self.end_time / scale:.2f} {unit} "
                    f"({percent:.0f} %) after {time.monotonic() - self.started:.0f} s")


class _LogCopier(threading.Thread):
    """Copies a run's output into its log through a Progress."""

    def __init__(self, source, log, progress):
        super().__init__(daemon=True)
        self.source = source
        self.log = log
        self.progress = progress
        self.error = None

    def run(self):
        with self.source:
            while data := os.read(self.source.fileno(), 65536):
                self.write(self.progress.feed(data))
            self.write(self.progress.close())

    def write(self, data):
        # A log that can't be written is still read to the end, or ngspice would block on a full pipe.
        if self.error is None:
            try:
                self.log.write(data)
            except OSError as error:
                self.error = error


def run_with_steps(folder, name, steps, deck_at, stops=False):
    """Run deck_at(step)'s deck at each step in turn, until a run does not stop on "Timestep too small"
    within the transient; return what deck_at gave for the run that ended.

    deck_at returns the deck and its end time first. An operating point that fails is reported the
    same way, at the initial time point, and a shorter step can't help it, so it raises at once.
    """
    for step in steps:
        made = deck_at(step)
        try:
            run(made[0], folder, name, end_time=made[1], stops=stops)
            return made
        except SimError:
            log = Path(folder) / f"{name}.log"
            text = log.read_text() if log.is_file() else ""
            if step == steps[-1] or "Timestep too small" not in text or "initial timepoint" in text:
                raise
    raise SimError(f"{name}: no step to run at")


def run(deck, folder, name="run", end_time=None, timeout=None, stops=False, progress=None):
    """Run one deck in its folder and return its log.

    ngspice can abort a transient and still exit 0, so a run that names its end
    time must print `tran_end = <time>` from its control block to count as whole.
    A deck that ends itself with `stop when` passes stops: a run that paused there
    counts as whole, and the caller checks where it ended.

    A long transient passes progress, True or a label in place of the run's name, and
    prints on stderr how far it has come every PROGRESS_STEP per cent of end_time. ngspice
    gives the time only to a deck that does not set norefvalue.
    """
    if progress and end_time is None:
        raise ValueError(f"{name}: progress is shown against an end time, and the run names none")
    folder = prepare(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    label = name if progress is True else progress or None
    with _runs, slot(), open(log, "wb") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT)
        copier = _LogCopier(process.stdout, out, Progress(label, end_time))
        copier.start()
        try:
            returncode, seconds, expired = _wait(process, timeout)
        finally:
            copier.join()
    with _spent_lock:
        place = folder.resolve()
        _spent[place] = _spent.get(place, 0.0) + seconds
    if expired:
        raise subprocess.TimeoutExpired(process.args, timeout)
    if copier.error:
        raise SimError(f"{path}: log not written ({copier.error}), see {log}")
    text = log.read_text(errors="replace")
    if returncode != 0:
        raise SimError(f"{path}: ngspice exit {returncode}, see {log}")
    paused, checked = _pause(text) if stops else (False, text)
    for bad in ("Error:", "error:", "Timestep too small", "simulation(s) aborted", "doAnalyses:"):
        if bad in checked:
            raise SimError(f"{path}: '{bad}' in {log}")
    if end_time is not None and not paused:
        reached = measures(text).get("tran_end")
        if reached is None or reached < end_time * (1 - 1e-6):
            raise SimError(f"{path}: transient stopped at {reached} s of {end_time} s, see {log}")
    return text


DECKS = ROOT / "benches" / "decks"


def deck_call(deck, header, netlist, params=None, variables=None, generated=None, parts=()):
    """The text that runs a committed deck under benches/decks: the corner header and cells, the run's
    .param values and control variables, the parts in order, the deck itself by .include, then the
    run's generated lines if it has any.

    A part is a file included ahead of the deck: a committed one under benches/decks by name, or
    the path of one the bench wrote for this run.
    """
    lines = [f"* benches/decks/{deck}", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    if variables:
        lines += [".control"] + [f"set {key}={value}" for key, value in variables.items()] + [".endc"]
    lines += [f".include {(DECKS / part).resolve()}" for part in parts]
    lines.append(f".include {DECKS / deck}")
    if generated:
        lines.append(f".include {Path(generated).resolve()}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_deck(deck, folder, name, header, netlist, params=None, variables=None, generated=None, parts=(),
             **options):
    """Run a committed deck with run()'s checks; the control variable `name` holds the run's name
    so that the deck can name what it writes.

    ngspice takes ` $` in an included file for the start of a comment, so a deck writes a variable
    as {$name}, and a variable of several words (quoted) fits only where a command takes a list.
    generated holds the lines of the run that the deck can't take as values, such as a PWL source or
    a drawn copy of a cell; they go into <name>_lines.sp beside the run, included after the deck.

    ngspice rewrites each {param} as a 16-digit number and reads that back, which can land an ulp off
    the same number written plainly, so a run's numbers can move in their last digits against a deck
    that had them as literals. A control variable is read as written.
    """
    variables = {"name": name, **(variables or {})}
    path = generated_lines(folder, name, generated) if generated else None
    return run(deck_call(deck, header, netlist, params, variables, path, parts), folder, name, **options)


def write_part(folder, name, text):
    """A generated part of one run's deck, written into its run folder as <name>.sp for run_deck's parts."""
    path = prepare(folder).resolve() / f"{name}.sp"
    path.write_text(text)
    return path


def generated_lines(folder, name, text):
    """The file of a run's generated lines, for deck_call."""
    return write_part(folder, f"{name}_lines", text if text.endswith("\n") else text + "\n")


def quoted(words):
    """A control variable that holds several words, such as the vectors of a wrdata line."""
    return '"' + " ".join(words) + '"'


def measures(text):
    """Every `name = value` line of a log; a later line overrides an earlier one."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return found


def read_wrdata(path):
    """Columns of a `wrdata` file: time then one value for each vector."""
    import numpy as np
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 2:
        raise SimError(f"{path}: no waveform")
    time = data[:, 0]
    values = data[:, 1::2]
    return time, values
