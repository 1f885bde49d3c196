"""The model's parameter file: one named list of numbers a line, read by the SystemVerilog model."""

import math
import re
from pathlib import Path

import numpy as np

NAME = re.compile(r"^[a-z][a-z0-9_]*$")
LONGEST_NAME = 40


def write(path, values, first_line):
    """Write {name: number or sequence} after a first line that says what made the file.

    Each line is the name, the count and the numbers; SystemVerilog reads it with %s %d %g."""
    if not first_line.startswith("#") or "\n" in first_line:
        raise ValueError("the first line must be a single comment line")
    lines = [first_line]
    for name, value in values.items():
        if not NAME.match(name) or len(name) > LONGEST_NAME:
            raise ValueError(f"parameter name {name!r} is not lower-case letters, digits and underscores")
        numbers = np.atleast_1d(np.asarray(value, dtype=float))
        if numbers.ndim != 1 or numbers.size == 0:
            raise ValueError(f"parameter {name} must be a number or a flat list of numbers")
        if not np.all(np.isfinite(numbers)):
            raise ValueError(f"parameter {name} holds a value that is not finite")
        lines.append(f"{name} {numbers.size} " + " ".join(f"{number:.9g}" for number in numbers))
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """{name: array} of a parameter file; anything malformed raises ValueError."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read the parameter file {path}: {error}") from None
    lines = text.rstrip("\n").split("\n")
    if not lines or not lines[0].startswith("#"):
        raise ValueError(f"{path}: the first line must say what made the file")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) < 3:
            raise ValueError(f"{path}:{number}: a line needs a name, a count and numbers")
        name, count = fields[0], fields[1]
        if not NAME.match(name) or len(name) > LONGEST_NAME:
            raise ValueError(f"{path}:{number}: {name!r} is not a parameter name")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} is given twice")
        if not count.isdigit() or int(count) != len(fields) - 2:
            raise ValueError(f"{path}:{number}: {name} says {count} numbers but has {len(fields) - 2}")
        try:
            numbers = np.array([float(field) for field in fields[2:]])
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} holds something that is not a number") from None
        if not np.all(np.isfinite(numbers)):
            raise ValueError(f"{path}:{number}: {name} holds a value that is not finite")
        values[name] = numbers
    return values


def scalar(values, name):
    """One number of a parameter set; a missing name or a list raises."""
    if name not in values:
        raise ValueError(f"the parameters have no {name}")
    if values[name].size != 1:
        raise ValueError(f"{name} holds {values[name].size} numbers, not one")
    number = float(values[name][0])
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number
