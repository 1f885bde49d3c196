"""Bit patterns and PWL sources for the lane's testbenches."""

import math
import numbers
import re

PRBS7_PERIOD = 127
NODE = re.compile(r"^[^\s(),=]+$")


def _whole(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def _bits(bits, name="bits"):
    try:
        bits = list(bits)
    except TypeError:
        raise ValueError(f"{name} must be a sequence of 0 and 1, not {bits!r}") from None
    if not bits:
        raise ValueError(f"{name} is empty")
    for index, bit in enumerate(bits):
        if not _whole(bit) or bit not in (0, 1):
            raise ValueError(f"{name}[{index}] is {bit!r}, not 0 or 1")
    return [int(bit) for bit in bits]


def _number(name, value, positive=False):
    if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return float(value)


def prbs7(count, seed=0x7F):
    """PRBS7 of x^7 + x^6 + 1, so that bit n is bit n-6 xor bit n-7.

    The seed holds the seven bits before the first one, the oldest in its bit 6."""
    if not _whole(count) or count < 1:
        raise ValueError(f"prbs7 needs a positive whole bit count, not {count!r}")
    if not _whole(seed) or not 0 < seed < 0x80:
        raise ValueError(f"the PRBS7 seed must be a nonzero 7-bit value, not {seed!r}")

    state = int(seed)
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def word_frames(bits, width=8):
    """Frames of a serial stream: bit i of frame n is bits[width*n + i], and bit 0 leaves first."""
    bits = _bits(bits)
    if not _whole(width) or width < 1:
        raise ValueError(f"the frame width must be a positive whole number, not {width!r}")
    if len(bits) % width:
        raise ValueError(f"{len(bits)} bits are not a whole number of {width}-bit frames")
    return [bits[first:first + width] for first in range(0, len(bits), width)]


def pwl_points(levels, period, start, edge, low, high):
    """(time, volt) points of an NRZ waveform whose bit k starts at start + k*period.

    The first level holds from t=0. Each transition is a straight ramp centred on its bit
    boundary, with a 10-90 % time of edge, so the whole ramp takes edge/0.8."""
    levels = _bits(levels, "levels")
    period = _number("period", period, positive=True)
    edge = _number("edge", edge, positive=True)
    start = _number("start", start)
    low = _number("low", low)
    high = _number("high", high)
    if start < 0:
        raise ValueError(f"start must not be negative, not {start!r}")
    if not low < high:
        raise ValueError(f"low ({low} V) must be below high ({high} V)")
    ramp = edge / 0.8
    if ramp >= period:
        raise ValueError(f"a {edge * 1e12:g} ps edge (10-90 %) does not fit in a {period * 1e12:g} ps bit")

    volts = (low, high)
    points = [(0.0, volts[levels[0]])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            centre = start + k * period
            points.append((centre - ramp / 2, volts[levels[k - 1]]))
            points.append((centre + ramp / 2, volts[levels[k]]))
    return points


def pwl_source(name, node_plus, node_minus, points, width=78):
    """The ngspice text of a PWL voltage source V<name>, wrapped onto continuation lines."""
    if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
        raise ValueError(f"the source name must be letters, digits or underscores, not {name!r}")
    for node in (node_plus, node_minus):
        if not isinstance(node, str) or not NODE.match(node):
            raise ValueError(f"{node!r} is not a node name")
    try:
        points = [(float(time), float(volt)) for time, volt in points]
    except (TypeError, ValueError):
        raise ValueError("points must be (time, volt) pairs of numbers") from None
    if not points:
        raise ValueError("a PWL source needs at least one point")
    times = [time for time, _ in points]
    if not all(math.isfinite(time) and math.isfinite(volt) for time, volt in points):
        raise ValueError("a PWL point is not finite")
    if times[0] < 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times must start at or after 0 and increase strictly")

    pairs = [f"{time:.9g} {volt:.6g}" for time, volt in points]
    pairs[-1] += ")"
    lines = []
    line = f"V{name} {node_plus} {node_minus} pwl("
    for pair in pairs:
        if len(line) + 1 + len(pair) > width and not line.endswith(("(", "+")):
            lines.append(line)
            line = "+"
        line += pair if line.endswith("(") else " " + pair
    lines.append(line)
    return "\n".join(lines) + "\n"
