"""Register codes as the levels on the cells' pins: the delay line's code lines, the slicers' trim pins
and the swing codes' reset values."""

import re
from pathlib import Path

DELAY_CODES = 128
PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "trolleylink_pkg.sv"
TRIM_CODES = 64


def _code(name, code, count):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < count:
        raise ValueError(f"{name} code {code!r} is not an integer in 0..{count - 1}")
    return code


def delay_lines(code):
    """b0 and b1 binary, t1..t31 thermometer of a 7-bit delay code, as 0 or 1 by line name."""
    _code("delay", code, DELAY_CODES)
    lines = {"b0": code & 1, "b1": (code >> 1) & 1}
    lines |= {f"t{j}": int((code >> 2) >= j) for j in range(1, 32)}
    return lines


def trim_pins(code):
    """The six trim pins of a slicer for a trim code, pin 0 first.

    Bit 5 of the code is the side and bits 4:0 the magnitude, and rx_trim takes both as they are, as the
    logic drives them."""
    _code("trim", code, TRIM_CODES)
    return [code >> bit & 1 for bit in range(6)]


def register_default(name, package=PACKAGE):
    """A swing code's reset value as the logic's package sets it, so that benches run the chip's default."""
    found = re.findall(rf"localparam\s+logic\s*\[3:0\]\s*{name}\s*=\s*4'd(\d+)\s*;", Path(package).read_text())
    if len(found) != 1:
        raise ValueError(f"{package} sets {name} {len(found)} times, not once")
    return int(found[0])
