"""Builds and runs of the SystemVerilog model with Verilator, one thread."""

import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
MODEL = ROOT / "model"
BENCHES = ("window_bench", "lane_bench", "training_bench")
TOP = "model_benches"
SLICE = "tb_slice"
BUILDS = ROOT / "build" / "verilator"
# the package first, then the blocks from the lines up to the die
SOURCES = ("model_parameters.sv", "model_serialiser.sv", "model_clock_receiver.sv", "model_delay_line.sv",
           "model_channel.sv", "model_integrator.sv", "model_strongarm.sv", "model_retimer.sv", "model_rx_bit.sv",
           "die_analog.sv")
FAILED = re.compile(r"^%(Error|Fatal)|\$fatal|^\[\d+\] %Fatal|^FATAL|Assertion failed", re.M)
MAKE_TARGET = "make verilator"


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


def top_files(top):
    """Every source of a top in Verilator's order: the slice logic (its package first), the model, the benches."""
    files = logic_sources() + [str(path) for path in sources()]
    if top == TOP:
        files += [str(MODEL / "trolleylink_link.sv")] + [str(HERE / f"{name}.sv") for name in BENCHES + (TOP,)]
    elif top == SLICE:
        files += [str(ROOT / "benches" / "logic" / f"{SLICE}.sv")]
    else:
        raise ModelRunError(f"there is no Verilator top {top}")
    missing = [path for path in files if not Path(path).exists()]
    if missing:
        raise ModelRunError(f"bench sources missing: {', '.join(missing)}")
    return files


def top_options(top):
    # Loops stay rolled and the model's C++ is compiled at -O1: every one of the 128 windows of a die gets
    # its own copy of the window code, and unrolled, optimised copies took ten CPU minutes to compile.
    # The slice bench's scheduler is compiled at -O2, which halves the time of every slice run.
    scheduler = "-O2" if top == SLICE else "-O0"
    return ["--binary", "--timing", "-j", "1", "-O2", "--unroll-count", "1", "-Wno-fatal", "-Wno-lint",
            "-Wno-style", "-MAKEFLAGS", f"OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL={scheduler}", "--top-module", top,
            "-o", top]


def verilator():
    tool = shutil.which("verilator")
    if tool is None:
        raise ModelRunError("verilator is not on the PATH")
    return tool


def source_key(tool, files, options=()):
    """Hash of the Verilator version, its options and every source's name and text, which names one build."""
    digest = hashlib.sha256()
    version = subprocess.run([tool, "--version"], capture_output=True, text=True)
    if version.returncode != 0 or not version.stdout.strip():
        raise ModelRunError("verilator --version printed nothing")
    digest.update(version.stdout.encode())
    digest.update("\0".join(options).encode() + b"\0")
    for path in files:
        digest.update(Path(path).name.encode() + b"\0" + Path(path).read_bytes() + b"\0")
    return digest.hexdigest()[:20]


def build_folder(top, builds=None):
    return Path(builds or BUILDS) / source_key(verilator(), top_files(top), top_options(top))


def binary(top, builds=None):
    """The executable of a top for the current sources, which 'make verilator' builds before any bench runs."""
    folder = build_folder(top, builds)
    executable = folder / "obj_dir" / top
    if not (folder / "built").exists() or not executable.exists():
        raise ModelRunError(f"no Verilator build of {top} for the current sources in {folder}; "
                            f"run '{MAKE_TARGET}' first")
    return executable


def build(folder, top, bench_files=(), minutes=10, logic=False):
    """The bench top of the model, as a link in folder to the one built binary that holds every bench.

    run() names the bench to start. bench_files, minutes and logic are taken for callers that list a
    bench's own file."""
    if top not in BENCHES:
        raise ModelRunError(f"there is no model bench {top}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    missing = [str(path) for path in bench_files if not Path(path).exists()]
    if missing:
        raise ModelRunError(f"bench sources missing: {', '.join(missing)}")
    executable = binary(TOP)
    link = folder / top
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(executable)
    return link


def compile_top(top, builds=None, minutes=30):
    """Build a top into the folder of its source key, unless a finished build is there already."""
    tool = verilator()
    files = top_files(top)
    options = top_options(top)
    folder = Path(builds or BUILDS) / source_key(tool, files, options)
    executable = folder / "obj_dir" / top
    if (folder / "built").exists() and executable.exists():
        return executable, False

    # a build that stopped half-way leaves no 'built' file, and its objects are not reused
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [tool] + options + ["--Mdir", str(folder / "obj_dir")] + files
    environment = dict(os.environ, MAKEFLAGS="-j1")
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60,
                              env=environment)
    except subprocess.TimeoutExpired:
        raise ModelRunError(f"verilator did not finish {top} within {minutes} minutes") from None
    (folder / "build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not executable.exists():
        errors = [line for line in (done.stdout + done.stderr).split("\n") if line.startswith("%Error")]
        raise ModelRunError(f"verilator failed on {top}: {errors[:3] or ['exit code %d' % done.returncode]}")

    # Keep the executable alone, because the C++ and objects take about 180 MB a top and every planted
    # fault's copy of the project carries build/ with it.
    for path in (folder / "obj_dir").iterdir():
        if path != executable:
            shutil.rmtree(path) if path.is_dir() else path.unlink()
    (folder / "built").write_text("\n".join(files) + "\n")
    return executable, True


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the Verilator tops of the model and slice benches.")
    parser.add_argument("tops", nargs="*", default=[TOP, SLICE])
    arguments = parser.parse_args(argv)
    for top in arguments.tops:
        try:
            executable, made = compile_top(top)
        except ModelRunError as error:
            print(f"verilator: {error}", file=sys.stderr)
            return 1
        print(f"{top}: {'built' if made else 'up to date'} {executable.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
