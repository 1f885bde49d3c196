"""ngspice runs for the project's own benches: one thread, one folder a run."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import corners

ROOT = corners.ROOT
NETLISTS = ROOT / "build" / "netlists"
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open|Undefined parameter|no such (vector|command)|can't find", re.M)


class SimulationError(RuntimeError):
    pass


def init_folder():
    """A start-up file with the compact model and one thread, unless signoff has given its own."""
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given and os.environ.get("SIGNOFF_DIR"):
        return Path(given)
    folder = ROOT / "build" / "spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
    ]) + "\n"
    path = folder / ".spiceinit"
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return folder


def header_text(corner=None):
    """The corner's header: signoff's when it runs us, else one written from the limits."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and corner is None:
        return with_defaults(Path(given).read_text())
    return with_defaults(corners.header(corner or "tt"))


def with_defaults(header):
    """The header with the project's own parameters added where it leaves them out.

    A second .param of the same name overrides the first in ngspice, so a default is added only when
    the header has none: `signoff sim ... --at slicer_wire=2` then reaches every deck."""
    text = header if header.endswith("\n") or not header else header + "\n"
    for name, value in corners.DEFAULTS.items():
        if not re.search(rf"^\s*\.param\b.*\b{name}\s*=", text, re.M | re.I):
            text += f".param {name}={value}\n"
    return text


def header_vdd(header):
    """The supply voltage that a corner header sets."""
    found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header, re.M | re.I)
    if not found:
        raise ValueError("the corner header sets no vdd")
    return float(found.group(1))


def netlist_path():
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given)
    path = NETLISTS / "cells.spice"
    if not path.exists():
        raise SimulationError(f"{path} is missing; run 'make netlists' first")
    return path


def run(deck_text, folder, name="run", minutes=60):
    """Write the deck into its folder, run ngspice there in batch mode, and return the log.

    ngspice often exits 0 after an error, so the log is read as well."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return simulate(deck_text, folder, name, minutes)


def simulate(deck_text, folder, name, minutes):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init_folder()), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran out of its {minutes} minutes on {deck}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    faults = [line.strip() for line in text.split("\n") if FATAL.search(line)]
    if done.returncode != 0 or faults:
        raise SimulationError(f"ngspice failed on {deck}: {faults[:3] or ['exit code %d' % done.returncode]}")
    return text


def compose(body, corner=None, title="trolleylink bench", netlist=True):
    """A whole deck: title, corner header, the cells' netlist unless the body brings its own, then the body."""
    cells = f".include {netlist_path()}\n" if netlist else ""
    return f"* {title}\n{header_text(corner)}{cells}{body}\n.end\n"


def pulse(first, second, delay, rise, fall, width, period):
    """The value of a B source that follows ngspice's pulse(first second delay rise fall width period).

    A pulse source puts a breakpoint at each corner, where ngspice restarts at first order with a
    tenth of its step. Clock phases drawn this way have the same edges without those restarts."""
    if min(rise, fall, width) <= 0 or rise + width + fall > period or delay < 0:
        raise ValueError(f"a pulse of rise {rise}, width {width} and fall {fall} does not fit its period {period}")
    into = f"((time-{delay:.6e})-{period:.6e}*floor((time-{delay:.6e})/{period:.6e}))"
    shape = f"max(0, min(1, min({into}/{rise:.6e}, ({rise + width + fall:.6e}-{into})/{fall:.6e})))"
    return f"v = {first} + ({second} - ({first})) * (time < {delay:.6e} ? 0 : {shape})"


def pwl_source(name, node_plus, node_minus, points, width=78):
    """A B source B<name> through (time, volt) points, like a PWL voltage source but with no breakpoint at
    each corner.

    ngspice's pwl() function carries its last segment on past the last point, so a point one second later
    holds the last level."""
    if not re.fullmatch(r"\w+", str(name)):
        raise ValueError(f"the source name must be letters, digits or underscores, not {name!r}")
    points = [(float(time), float(volt)) for time, volt in points]
    times = [time for time, _ in points]
    if not points or times[0] != 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("B source points must start at 0 and increase strictly in time")
    if times[-1] >= 1:
        raise ValueError("B source points must end within a second")
    pairs = [f"{time:.9g}, {volt:.6g}" for time, volt in points + [(1.0, points[-1][1])]]
    lines = []
    line = f"B{name} {node_plus} {node_minus} v = pwl(time,"
    for pair in pairs:
        if len(line) + 2 + len(pair) > width and not line.endswith("+"):
            lines.append(line)
            line = "+"
        line += " " + pair + ","
    lines.append(line[:-1] + ")")
    return "\n".join(lines) + "\n"


def absolute_includes(lines):
    """A deck's .include and .lib paths made absolute from the project's root, for runs in any folder."""
    out = []
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".inc", ".lib") and not words[1].startswith(("/", "$")):
            words[1] = str(ROOT / words[1])
            line = " ".join(words)
        out.append(line)
    return out


def main():
    parser = argparse.ArgumentParser(description="Run a plain ngspice deck at one corner with the cells' netlists.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default=None, help="tt, ss or ff (default: signoff's header when it runs us, else tt)")
    parser.add_argument("--out", default=None, help="run folder (default build/runs/DECK/CORNER)")
    args = parser.parse_args()
    signed = bool(os.environ.get("SIGNOFF_HEADER")) and args.corner is None
    corner = None if signed else (args.corner or "tt")
    deck = Path(args.deck).resolve()
    lines = deck.read_text().split("\n")
    body = "\n".join(line for line in absolute_includes(lines[1:]) if line.strip().lower() != ".end")
    if args.out:
        folder = Path(args.out)
    elif signed:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "runs" / deck.stem / corner
    try:
        text = run(compose(body, corner, lines[0].lstrip("* ")), folder, deck.stem)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for line in text.split("\n"):
        if re.match(r"^\s*\w+\s*=\s*[-+0-9.]", line):
            print(line.strip())
    return 0

if __name__ == "__main__":
    sys.exit(main())
