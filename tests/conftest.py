import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path[:0] = [str(BENCHES / folder) for folder in ("", "signoff", "design", "plots", "sweeps")]

import numpy as np


def toggling(time, changes, high, initial=0.0, edge=20e-12):
    """A logic level that starts at initial and toggles between 0 and high at each change, with linear
    edges centred on the change times."""
    corners, values = [time[0]], [initial]
    level = initial
    for change in changes:
        corners += [change - edge / 2, change + edge / 2]
        values += [level, high - level]
        level = high - level
    corners.append(time[-1])
    values.append(level)
    return np.interp(time, corners, values)
