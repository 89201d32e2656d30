"""Drawn threshold mismatch on a copy of a cell."""

import re

import numpy as np

from .waveform import MeasureError

FINS = re.compile(r"\bnfin\s*=\s*([0-9]+)\b", re.IGNORECASE)


def mismatch_copy(cell, new_name, generator, sigma_one_fin, gates=None):
    """A copy of a flat subcircuit with a drawn delvtrand on its devices.

    Each drawn device gets a normal draw of sigma_one_fin / sqrt(nfin) from generator, in
    the order the devices appear. With gates given, only devices whose gate is one of those
    nets are drawn and the rest are copied as they are. A subcircuit instance inside the
    cell would escape the draw, so it raises.
    """
    wanted = None if gates is None else {net.lower() for net in gates}
    out = []
    drawn = 0
    for line in cell.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise MeasureError("a .subckt line without a name")
            if wanted is not None and not wanted <= {word.lower() for word in words[2:]}:
                raise MeasureError(f"{words[1]} has no port {sorted(wanted)}")
            words[1] = new_name
            out.append(" ".join(words))
        elif head.startswith("x"):
            raise MeasureError(f"instance {words[0]} would escape the mismatch draw")
        elif head.startswith("n"):
            if len(words) < 6:
                raise MeasureError(f"{words[0]} is not a four-terminal device")
            if wanted is not None and words[2].lower() not in wanted:
                out.append(line)
                continue
            if "delvtrand" in line.lower():
                raise MeasureError(f"{words[0]} already carries delvtrand")
            fins = FINS.search(line)
            if fins is None or int(fins.group(1)) < 1:
                raise MeasureError(f"{words[0]} has no fin count")
            sigma = sigma_one_fin / np.sqrt(int(fins.group(1)))
            out.append(f"{line.rstrip()} delvtrand={generator.normal(0.0, sigma):.6e}")
            drawn += 1
        else:
            out.append(line)
    if drawn == 0:
        raise MeasureError(f"no device of {new_name} to draw for")
    return "\n".join(out) + "\n"
