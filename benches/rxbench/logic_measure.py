"""Logic bench measurements: the model's figures, trace and sig_det edges, and the parameters and RTL constants they meet."""

import re
from pathlib import Path

import numpy as np

TRACE_COLUMNS = ("time_us", "state", "band", "count_error", "vctrl", "vcap", "lock", "pd_en", "fll_pulses")

# sequencer state codes
RESET, BIAS_WAIT, BAND_SEARCH, FLL, TRACK, LOCKED, IDLE, FAIL = range(8)

RING_KEYS = tuple(f"ring_f{band}" for band in range(8))
PARAMETER_KEYS = ("vdd", "ref_hz", "ring_vctrl", *RING_KEYS, "filter_park", "filter_park_tau", "filter_r", "filter_c",
                  "sampler_offset")
LISTS = ("ring_vctrl", *RING_KEYS, "sampler_offset")
# read when given; a case that needs one fails without it
OPTIONAL_KEYS = ("sigdet_threshold_low3", "sigdet_threshold_high3")
EDGE_COLUMNS = ("time_s", "sig_det")


class LogicMeasureError(RuntimeError):
    pass


def figures(text):
    """The model's `name = value` lines as a dict; any other line, or a name given twice, is an error."""
    values = {}
    for line in (text or "").splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals or not re.fullmatch(r"[a-z0-9_]+", name):
            raise LogicMeasureError(f"unparsed model line {line!r}")
        try:
            number = float(value)
        except ValueError:
            raise LogicMeasureError(f"{name}: '{value}' is not a number") from None
        if name in values:
            raise LogicMeasureError(f"{name} printed twice")
        values[name] = number
    if not values:
        raise LogicMeasureError("the model printed no figures")
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise LogicMeasureError(f"the model did not print {', '.join(missing)}")
    return [values[name] for name in names]


class Trace:
    """The model's trace: one array a column, time in seconds."""

    def __init__(self, columns):
        self.columns = columns
        self.time = columns["time_us"] * 1e-6

    def __getitem__(self, name):
        return self.columns[name]

    def between(self, start, end=np.inf):
        return (self.time >= start) & (self.time <= end)


def read_trace(text):
    """Parse a trace CSV; the header must name every column, and every row must be complete and numeric."""
    lines = [line for line in (text or "").splitlines() if line.strip()]
    if not lines:
        raise LogicMeasureError("empty trace")
    header = lines[0].split(",")
    missing = [name for name in TRACE_COLUMNS if name not in header]
    if missing:
        raise LogicMeasureError(f"trace lacks the columns {', '.join(missing)}")
    if len(lines) < 3:
        raise LogicMeasureError("trace has fewer than two rows")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split(",")
        if len(cells) != len(header):
            raise LogicMeasureError(f"trace line {number} has {len(cells)} cells, not {len(header)}")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError:
            raise LogicMeasureError(f"trace line {number} is not numeric: {line!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise LogicMeasureError("trace holds a value that is not finite")
    columns = {name: table[:, header.index(name)] for name in TRACE_COLUMNS}
    if np.any(np.diff(columns["time_us"]) <= 0):
        raise LogicMeasureError("trace time does not rise")
    return Trace(columns)


def load_trace(path):
    path = Path(path)
    if not path.is_file():
        raise LogicMeasureError(f"no trace {path}")
    return read_trace(path.read_text())


class Edges:
    """sig_det's edges, time in seconds; the detector starts low."""

    def __init__(self, time, level):
        self.time = time
        self.level = level

    def level_at(self, t):
        rows = np.flatnonzero(self.time <= t)
        return int(self.level[rows[-1]]) if rows.size else 0

    def between(self, start, end=np.inf):
        """Times and levels of the edges in [start, end]."""
        rows = (self.time >= start) & (self.time <= end)
        return self.time[rows], self.level[rows]

    def first(self, level, after=-np.inf):
        rows = np.flatnonzero((self.level == level) & (self.time >= after))
        return float(self.time[rows[0]]) if rows.size else None


def read_edges(text):
    """Parse the model's sig_det edges; levels must alternate from a first rise, times must rise."""
    lines = [line for line in (text or "").splitlines() if line.strip()]
    if not lines or tuple(lines[0].split(",")) != EDGE_COLUMNS:
        raise LogicMeasureError(f"sig_det edges need the header {','.join(EDGE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split(",")
        try:
            time, level = float(cells[0]), int(cells[1])
        except (ValueError, IndexError):
            raise LogicMeasureError(f"sig_det edge line {number} does not parse: {line!r}") from None
        if len(cells) != 2 or not np.isfinite(time) or level not in (0, 1):
            raise LogicMeasureError(f"sig_det edge line {number} does not parse: {line!r}")
        rows.append((time, level))
    time = np.array([row[0] for row in rows])
    level = np.array([row[1] for row in rows], dtype=int)
    if np.any(np.diff(time) < 0):
        raise LogicMeasureError("sig_det edge times do not rise")
    if np.any(level != (np.arange(level.size) + 1) % 2):
        raise LogicMeasureError("sig_det edges do not alternate from a first rise")
    return Edges(time, level)


def load_edges(path):
    path = Path(path)
    if not path.is_file():
        raise LogicMeasureError(f"no sig_det edges {path}")
    return read_edges(path.read_text())


def first_time(trace, mask, after=-np.inf):
    """Time of the first row at or after `after` where mask holds, or None."""
    rows = np.flatnonzero(np.asarray(mask) & (trace.time >= after))
    return float(trace.time[rows[0]]) if rows.size else None


def band_search(trace, after=-np.inf):
    """Start, end and the state that follows the first band search at or after `after`."""
    state = trace["state"]
    start = first_time(trace, state == BAND_SEARCH, after)
    if start is None:
        raise LogicMeasureError("no band search in the trace")
    rows = np.flatnonzero((trace.time > start) & (state != BAND_SEARCH))
    if not rows.size:
        raise LogicMeasureError("the band search never ends in the trace")
    return start, float(trace.time[rows[0]]), int(state[rows[0]])


def fll_windows(trace, after=-np.inf):
    """FLL windows until the first FLL run at or after `after` hands over to TRACK or IDLE.

    Every window out of range ends in one pump, and the last one is in range, so the windows are
    the pumps of that run plus one.
    """
    state = trace["state"]
    start = first_time(trace, state == FLL, after)
    if start is None:
        raise LogicMeasureError("no FLL run in the trace")
    rows = np.flatnonzero((trace.time > start) & (state != FLL))
    if not rows.size:
        raise LogicMeasureError("the FLL run never ends in the trace")
    end = rows[0]
    if int(state[end]) not in (TRACK, IDLE):
        raise LogicMeasureError(f"the FLL run ends in state {int(state[end])}, not TRACK or IDLE")
    first = np.flatnonzero(trace.time >= start)[0]
    pulses = trace["fll_pulses"]
    return int(pulses[end] - pulses[first]) + 1


def state_visits(trace, start=-np.inf, end=np.inf):
    """States in the order the trace visits them over [start, end], each once a visit."""
    state = trace["state"][trace.between(start, end)].astype(int)
    if not state.size:
        raise LogicMeasureError(f"no trace rows between {start * 1e6:.3f} and {end * 1e6:.3f} us")
    return [int(code) for k, code in enumerate(state) if k == 0 or code != state[k - 1]]


def fll_pumps(trace, start, end=np.inf):
    """FLL pumps that start after the first row in [start, end] and by its last row."""
    pulses = trace["fll_pulses"][trace.between(start, end)]
    if not pulses.size:
        raise LogicMeasureError(f"no trace rows between {start * 1e6:.3f} and {end * 1e6:.3f} us")
    return int(pulses[-1] - pulses[0])


def longest_span(trace, mask, start=-np.inf, end=np.inf):
    """Longest time that mask holds row after row in [start, end]: from a run's first row to the row
    that ends it, or to the last row in the span."""
    rows = trace.between(start, end)
    if not rows.any():
        raise LogicMeasureError(f"no trace rows between {start * 1e6:.3f} and {end * 1e6:.3f} us")
    held = np.asarray(mask)[rows]
    time = trace.time[rows]
    longest = 0.0
    begin = None
    for k in range(time.size):
        if held[k] and begin is None:
            begin = time[k]
        elif not held[k] and begin is not None:
            longest = max(longest, time[k] - begin)
            begin = None
    if begin is not None:
        longest = max(longest, time[-1] - begin)
    return float(longest)


def lock_held(trace, since):
    """True when the lock flag is set in every row from `since` to the end, and there is such a row."""
    rows = trace.time >= since
    return bool(rows.any() and np.all(trace["lock"][rows] == 1))


def excursion(trace, column, start, end):
    """Largest departure of a column from its value at the first row at or after start, over [start, end]."""
    rows = trace.between(start, end)
    if not rows.any():
        raise LogicMeasureError(f"no trace rows between {start * 1e6:.3f} and {end * 1e6:.3f} us")
    values = trace[column][rows]
    return float(np.max(np.abs(values - values[0])))


def count_rows(trace, mask, start, end=np.inf):
    return int(np.count_nonzero(np.asarray(mask) & trace.between(start, end)))


def read_parameters(path):
    """The keys of a model parameter file that the bench computes with, strictly read."""
    path = Path(path)
    if not path.is_file():
        raise LogicMeasureError(f"no parameter file {path}")
    values = {}
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        key, equals, value = line.partition("=")
        key = key.strip()
        if not equals or not key:
            raise LogicMeasureError(f"{path}:{number}: unparsed line {raw!r}")
        if key in values:
            raise LogicMeasureError(f"{path}:{number}: {key} given twice")
        values[key] = value.split()
    missing = [key for key in PARAMETER_KEYS if key not in values]
    if missing:
        raise LogicMeasureError(f"{path}: missing {', '.join(missing)}")
    parsed = {}
    for key in PARAMETER_KEYS + tuple(key for key in OPTIONAL_KEYS if key in values):
        try:
            numbers = np.array([float(word) for word in values[key]])
        except ValueError:
            raise LogicMeasureError(f"{path}: {key} does not parse") from None
        if numbers.size == 0 or not np.all(np.isfinite(numbers)):
            raise LogicMeasureError(f"{path}: {key} does not parse")
        if key in LISTS:
            parsed[key] = numbers
        elif numbers.size == 1:
            parsed[key] = float(numbers[0])
        else:
            raise LogicMeasureError(f"{path}: {key} takes one number")
    axis = parsed["ring_vctrl"]
    if axis.size < 2 or np.any(np.diff(axis) <= 0):
        raise LogicMeasureError(f"{path}: ring_vctrl does not rise")
    for key in RING_KEYS:
        if parsed[key].size != axis.size:
            raise LogicMeasureError(f"{path}: {key} has {parsed[key].size} points, ring_vctrl {axis.size}")
    if parsed["sampler_offset"].size != 8:
        raise LogicMeasureError(f"{path}: sampler_offset has {parsed['sampler_offset'].size} values, not 8")
    for key in OPTIONAL_KEYS:
        if key in parsed and not parsed[key] > 0:
            raise LogicMeasureError(f"{path}: {key} must be positive")
    return parsed


def parameter(parameters, key):
    """A key that only some cases need: a case without it can't run."""
    if key not in parameters:
        raise LogicMeasureError(f"the parameters have no {key}")
    return parameters[key]


def static_pumps(offsets, toggling):
    """Up and down units of the PD with a silent input, each sampler decided by the sign of its offset.

    offsets are in the order d0 e0 d1 e1 d2 e2 d3 e3; data sampler `toggling` is at zero offset, so we
    return the units for each of its two decisions, (up, down) for 0 and then for 1.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (8,) or not 0 <= toggling <= 3:
        raise LogicMeasureError("static_pumps needs eight offsets and a data sampler 0 to 3")
    units = []
    for value in (False, True):
        data = [bool(offsets[2 * k] > 0) for k in range(4)]
        edge = [bool(offsets[2 * k + 1] > 0) for k in range(4)]
        data[toggling] = value
        up = down = 0
        for k in range(4):
            following = data[(k + 1) % 4]
            transition = data[k] != following
            up += transition and data[k] != edge[k]
            down += transition and edge[k] != following
        units.append((up, down))
    return units


def ring_frequency(parameters, band, vctrl, scale=1.0, kvco_scale=1.0):
    """f(band, vctrl) as the model takes it: the table, held at its ends, its slope about vdd/2 scaled."""
    table = parameters[f"ring_f{band}"]
    axis = parameters["ring_vctrl"]
    centre = np.interp(parameters["vdd"] / 2, axis, table)
    return scale * (centre + kvco_scale * (np.interp(vctrl, axis, table) - centre))


def target_frequency(parameters):
    """Ring frequency that puts 8 clk1g cycles in a reference cycle."""
    return 32 * parameters["ref_hz"]


def count_error(parameters, trace, column="vcap"):
    """Each row's count error of a 128-tick FLL window (a count is 0.1 %) at the ring frequency that
    a column gives in the row's band. vcap leaves out the step that a pump puts on vctrl through R."""
    band = trace["band"].astype(int)
    frequency = np.zeros(band.size)
    for code in np.unique(band):
        rows = band == code
        frequency[rows] = ring_frequency(parameters, int(code), trace[column][rows])
    return 1024 * (frequency / target_frequency(parameters) - 1)


def parked_counts(parameters, scale=1.0, kvco_scale=1.0, ticks=32):
    """Each band's band-search count with vctrl parked: clk1g cycles over `ticks` reference cycles."""
    park = parameters["filter_park"]
    return np.array([ring_frequency(parameters, band, park, scale, kvco_scale) / 4 * ticks / parameters["ref_hz"]
                     for band in range(8)])


def nearest_bands(parameters, scale=1.0, ticks=32, tolerance=2.0):
    """Bands whose parked count is nearest the target; two when they are within `tolerance` counts of a tie."""
    counts = parked_counts(parameters, scale, ticks=ticks)
    target = 8 * ticks
    distance = np.abs(counts - target)
    order = np.argsort(distance)
    bands = [int(order[0])]
    if distance[order[1]] - distance[order[0]] < tolerance:
        bands.append(int(order[1]))
    return bands


def rtl_constant(path, name):
    """Value of a localparam (decimal, or sized decimal such as 8'd200) declared once in an RTL file."""
    path = Path(path)
    if not path.is_file():
        raise LogicMeasureError(f"no RTL file {path}")
    pattern = re.compile(r"localparam\s+(?:int\s+|logic\s*(?:\[[^\]]*\]\s*)?)?" + re.escape(name) +
                         r"\s*=\s*(?:\d*'[dD])?(\d+)\s*;")
    found = pattern.findall(path.read_text())
    if len(found) != 1:
        raise LogicMeasureError(f"{path.name}: expected one decimal localparam {name}, found {len(found)}")
    return int(found[0])
