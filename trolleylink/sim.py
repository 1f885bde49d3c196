"""ngspice runs for the project's own benches: one thread, one folder a run."""

import argparse
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import corners

ROOT = corners.ROOT
NETLISTS = ROOT / "build" / "netlists"
SHARED = ROOT / "build" / "decks"
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)", re.I | re.M)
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


def file_key(path, digest, seen):
    """Feed a file's text and, in place of each include, the text of the file it names."""
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    if not path.is_file():
        raise SimulationError(f"{path} is included but missing")
    text = path.read_text(errors="replace")
    digest.update(str(len(text)).encode() + b"\0" + text.encode())
    for match in INCLUDE.finditer(text):
        file_key(path.parent / os.path.expandvars(match.group(2).strip("'\"")), digest, seen)


def deck_key(deck_text, folder):
    """One hash of everything a run's result follows: ngspice, its start-up file, the deck and its includes."""
    digest = hashlib.sha256()
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    digest.update(version.stdout.encode())
    digest.update((init_folder() / ".spiceinit").read_bytes())
    body = INCLUDE.sub(lambda match: f".{match.group(1)} <file>", deck_text)
    digest.update(body.encode())
    seen = set()
    for match in INCLUDE.finditer(deck_text):
        file_key(Path(folder) / os.path.expandvars(match.group(2).strip("'\"")), digest, seen)
    return digest.hexdigest()[:24]


def run(deck_text, folder, name="run", minutes=60, shared=False):
    """Write the deck into its folder, run ngspice there in batch mode, and return the log.

    ngspice often exits 0 after an error, so the log is read as well. A shared run is kept under
    build/decks by the hash of its deck and includes, and a bench that asks for the same run again
    (the model's characterisation at one corner, from the model, logic and lane benches) copies it
    from there; the benches of a sign-off run start side by side, so the first takes a lock and runs
    while the others wait."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not shared:
        return simulate(deck_text, folder, name, minutes)
    key = deck_key(deck_text, folder)
    store = SHARED / key
    SHARED.mkdir(parents=True, exist_ok=True)
    with open(SHARED / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (store / "done").exists():
            before = {path.name: path.stat().st_mtime_ns for path in folder.iterdir()}
            simulate(deck_text, folder, name, minutes)
            written = [path for path in folder.iterdir() if path.is_file() and path.name != f"{name}.sp"
                       and before.get(path.name) != path.stat().st_mtime_ns]
            if store.exists():
                shutil.rmtree(store)
            store.mkdir()
            for path in written:
                shutil.copy2(path, store / path.name)
            (store / "done").write_text("\n".join(path.name for path in written) + "\n")
            return (folder / f"{name}.log").read_text()
    (folder / f"{name}.sp").write_text(deck_text)
    for kept in (store / "done").read_text().split():
        if not (store / kept).is_file():
            raise SimulationError(f"the shared run {store} has lost {kept}")
        shutil.copy2(store / kept, folder / kept)
    return (folder / f"{name}.log").read_text()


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
