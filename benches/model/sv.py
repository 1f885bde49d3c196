"""Builds and runs of the SystemVerilog model with Verilator, one thread."""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
MODEL = ROOT / "model"
BENCHES = ("window_bench", "lane_bench", "training_bench")
TOP = "model_benches"
CACHE = ROOT / "build" / "verilator"
# the package first, then the blocks from the lines up to the die
SOURCES = ("model_parameters.sv", "model_serialiser.sv", "model_clock_receiver.sv", "model_delay_line.sv",
           "model_channel.sv", "model_integrator.sv", "model_strongarm.sv", "model_retimer.sv", "model_rx_bit.sv",
           "die_analog.sv")
FAILED = re.compile(r"^%(Error|Fatal)|\$fatal|^\[\d+\] %Fatal|^FATAL|Assertion failed", re.M)
built = {}


class ModelRunError(RuntimeError):
    pass


def sources():
    paths = [MODEL / name for name in SOURCES]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise ModelRunError(f"model sources missing: {', '.join(missing)}")
    return paths


def logic_sources():
    rtl = ROOT / "rtl"
    package = rtl / "trolleylink_pkg.sv"
    if not package.exists():
        raise ModelRunError(f"{package} is missing, so the link cannot be built")
    return [str(package)] + sorted(str(path) for path in rtl.glob("*.sv") if path != package)


def build(folder, top, bench_files=(), minutes=10, logic=False):
    """The bench top of the model, as a link in folder to the one binary that holds every bench.

    The binary holds the model, the slice logic of rtl/ (its package first), the link top and each bench,
    and is built once for its sources in build/verilator, shared by every bench and corner that asks;
    run() names the bench to start.
    bench_files and logic are taken for callers that list a bench's own file."""
    if top not in BENCHES:
        raise ModelRunError(f"there is no model bench {top}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = logic_sources() + [str(path) for path in sources()] + [str(MODEL / "trolleylink_link.sv")]
    files += [str(HERE / f"{name}.sv") for name in BENCHES + (TOP,)]
    missing = [path for path in list(files) + [str(Path(path).resolve()) for path in bench_files]
               if not Path(path).exists()]
    if missing:
        raise ModelRunError(f"bench sources missing: {', '.join(missing)}")
    key = tuple(files)
    if key not in built:
        built[key] = shared_build(files, minutes)
    link = folder / top
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(built[key])
    return link


def source_key(tool, files):
    """Hash of the Verilator version and every source's name and text, which name one build."""
    digest = hashlib.sha256()
    version = subprocess.run([tool, "--version"], capture_output=True, text=True)
    if version.returncode != 0 or not version.stdout.strip():
        raise ModelRunError("verilator --version printed nothing")
    digest.update(version.stdout.encode())
    for path in files:
        digest.update(Path(path).name.encode() + b"\0" + Path(path).read_bytes() + b"\0")
    return digest.hexdigest()[:20]


def shared_build(files, minutes, cache=CACHE):
    """The executable of these sources, built once under build/ for every bench and corner that asks.

    The benches of a sign-off run start side by side, so the first takes a lock and builds while the
    others wait for it, and a changed source gives another folder."""
    tool = shutil.which("verilator")
    if tool is None:
        raise ModelRunError("verilator is not on the PATH")
    folder = Path(cache) / source_key(tool, files)
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / "obj_dir" / TOP
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (folder / "built").exists():
            if (folder / "obj_dir").exists():
                shutil.rmtree(folder / "obj_dir")
            compile_benches(folder, files, minutes)
            (folder / "built").write_text("\n".join(str(path) for path in files) + "\n")
    if not executable.exists():
        raise ModelRunError(f"the shared build in {folder} has no {TOP}")
    return executable


def compile_benches(folder, files, minutes):
    tool = shutil.which("verilator")
    if tool is None:
        raise ModelRunError("verilator is not on the PATH")
    # Loops stay rolled and the C++ is compiled at -O1: every one of the 128 windows of a die gets its own
    # copy of the window code, and unrolled, optimised copies took ten CPU minutes to compile.
    command = [tool, "--binary", "--timing", "-j", "1", "-O2", "--unroll-count", "1", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
               "--top-module", TOP, "-o", TOP, "--Mdir", str(folder / "obj_dir")] + files
    environment = dict(os.environ, MAKEFLAGS="-j1")
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60,
                              env=environment)
    except subprocess.TimeoutExpired:
        raise ModelRunError(f"verilator did not finish within {minutes} minutes") from None
    (folder / "build.log").write_text(done.stdout + done.stderr)
    executable = folder / "obj_dir" / TOP
    if done.returncode != 0 or not executable.exists():
        errors = [line for line in (done.stdout + done.stderr).split("\n") if line.startswith("%Error")]
        raise ModelRunError(f"verilator failed on the model's benches: {errors[:3] or ['exit code %d' % done.returncode]}")
    return executable


def run(executable, arguments, folder, name, minutes=20):
    """Run a bench that build() gave; its output is the log, and a failed run or a fatal message raises."""
    folder = Path(folder).resolve()
    try:
        done = subprocess.run([str(executable), f"+bench={Path(executable).name}"] + list(arguments), cwd=folder,
                              capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise ModelRunError(f"{name} did not finish within {minutes} minutes") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or FAILED.search(text):
        lines = [line for line in text.split("\n") if FAILED.search(line)]
        raise ModelRunError(f"{name} failed: {lines[:3] or ['exit code %d' % done.returncode]}")
    return text
