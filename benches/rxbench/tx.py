"""Bench transmitter: NRZ with raised-cosine edges from 50 ohm legs."""

import math
from pathlib import Path

UI = 62.5e-12
PPM = 200
LEG_OHMS = 50
COMMON_MODE = 0.35

# 800 mVppd open circuit, so 400 mVppd into a matched 100 ohm load
LEG_AMPLITUDE = 0.2

EDGE_20_80 = 20e-12
POINT_SPACING = 1e-12
START = 100e-12

# A raised-cosine edge spends this share of its length between 20 and 80 %.
SHARE_20_80 = (math.acos(-0.6) - math.acos(0.6)) / math.pi
EDGE = EDGE_20_80 / SHARE_20_80

CHANNEL = Path(__file__).resolve().parents[1] / "decks" / "channel.sp"


def unit_interval(ppm=PPM):
    """The UI of data sent ppm fast against the 16 Gb/s reference."""
    return UI / (1 + ppm * 1e-6)


def _checked_bits(bits):
    bits = list(bits)
    if not bits:
        raise ValueError("no bits to send")
    for bit in bits:
        if bit not in (0, 1):
            raise ValueError(f"{bit!r} is not a bit")
    return [int(bit) for bit in bits]


def points(levels, ui, start=START, initial=0.0):
    """PWL corners of the normalised differential level, one UI a level.

    Each change of level is a raised-cosine edge centred on the boundary of its
    UI, cut into equal steps of about 1 ps. The level is `initial` before `start`.
    """
    steps = math.ceil(EDGE / POINT_SPACING)
    if start - EDGE / 2 <= 0:
        raise ValueError("the first edge must begin after time zero")
    if ui <= EDGE:
        raise ValueError("edges of adjacent bits would overlap")
    corners = [(0.0, float(initial))]
    previous = float(initial)
    for k, level in enumerate(levels):
        level = float(level)
        if level == previous:
            continue
        begin = start + k * ui - EDGE / 2
        for i in range(steps + 1):
            shape = (1 - math.cos(math.pi * i / steps)) / 2
            corners.append((begin + i * EDGE / steps, previous + (level - previous) * shape))
        previous = level
    return corners


def bit_times(bits, ui, start=START):
    """Each bit sent, with the middle of its UI at the transmitter pins."""
    return [(start + (k + 0.5) * ui, bit) for k, bit in enumerate(_checked_bits(bits))]


def _pwl(name, node, corners, sign, common_mode, ac=0.0):
    values = [f"{t * 1e12:.4f}p {common_mode + sign * LEG_AMPLITUDE * level:.6f}" for t, level in corners]
    small_signal = ""
    if ac:
        start = common_mode + sign * LEG_AMPLITUDE * corners[0][1]
        small_signal = f"dc {start:.6f} ac {abs(ac):g} {0 if sign * ac > 0 else 180} "
    lines = [f"V{name} {node} 0 {small_signal}PWL("]
    for i in range(0, len(values), 6):
        lines.append("+ " + " ".join(values[i:i + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def source(corners, positive="txp", negative="txn", common_mode=COMMON_MODE, name="tx", ac=0.0):
    """ngspice lines of the two legs driving the given PWL corners onto two nodes.

    A non-zero ac gives each leg that AC magnitude, in opposite phases, for an .ac or .noise run.
    """
    lines = [
        "* bench transmitter",
        _pwl(f"{name}p", f"{positive}_source", corners, +1, common_mode, ac),
        _pwl(f"{name}n", f"{negative}_source", corners, -1, common_mode, ac),
        f"R{name}p {positive}_source {positive} {LEG_OHMS}",
        f"R{name}n {negative}_source {negative} {LEG_OHMS}",
    ]
    return "\n".join(lines) + "\n"


def transmitter(bits, ui=None, positive="txp", negative="txn", start=START, common_mode=COMMON_MODE):
    """ngspice lines that send the bits on positive/negative, idle (zero differential) before start.

    The idle start keeps the AC-coupling capacitors free of a differential charge at
    the operating point, which would otherwise offset the whole run.
    """
    ui = unit_interval() if ui is None else ui
    levels = [1.0 if bit else -1.0 for bit in _checked_bits(bits)]
    return source(points(levels, ui, start), positive, negative, common_mode)


def link(bits, ui=None, padp="padp", padn="padn", start=START):
    """Transmitter, channel and module pads up to the receiver's pads, with the channel included."""
    return link_levels([1.0 if bit else -1.0 for bit in _checked_bits(bits)], ui, padp, padn, start)


def link_levels(levels, ui=None, padp="padp", padn="padn", start=START, ac=0.0):
    """As link, for normalised levels: 1 and -1 are the two bits, 0 the common mode (zero differential)."""
    ui = unit_interval() if ui is None else ui
    return (f".include {CHANNEL}\n"
            + source(points(levels, ui, start), "txp", "txn", ac=ac)
            + "Xchannel txp txn farp farn channel\n"
            + f"Xpads farp farn {padp} {padn} module_pads\n")


def b_pwl(name, nodes, points):
    """A B source holding a PWL of time.

    Every corner of a PWL source is a breakpoint, and after each one ngspice cuts the step to a
    tenth of the way to the next, so the 1 ps corners of the TX edges more than doubled the lane's
    time points. A B source of the same corners sets no breakpoints.
    """
    values = [f"{t * 1e12:.4f}p, {v:.6f}" for t, v in points]
    lines = [f"B{name} {nodes} V = pwl(time,"]
    lines += ["+ " + ", ".join(values[i:i + 6]) + ("," if i + 6 < len(values) else ")")
              for i in range(0, len(values), 6)]
    return lines


def b_link(levels, ui, hold_until=None):
    """link_levels with each leg a B source of the same corners.

    A B source's pwl carries its last segment on past its last corner, so with hold_until we
    end it on a flat corner there.
    """
    corners = points(levels, ui)
    if hold_until is not None:
        corners.append((max(hold_until, corners[-1][0] + ui), corners[-1][1]))
    lines = [f".include {CHANNEL}", "* bench transmitter"]
    for leg, sign in (("p", 1), ("n", -1)):
        legs = [(t, COMMON_MODE + sign * LEG_AMPLITUDE * level) for t, level in corners]
        lines += b_pwl(f"tx{leg}", f"tx{leg}_source 0", legs)
        lines.append(f"Rtx{leg} tx{leg}_source tx{leg} {LEG_OHMS}")
    lines += ["Xchannel txp txn farp farn channel", "Xpads farp farn padp padn module_pads"]
    return "\n".join(lines) + "\n"
