#!/usr/bin/env python3
"""Build and run every bench of the logic: Verilator lint, the Icarus module benches and reset test,
and the closed-loop slice cases on one Verilator build."""

import argparse
import os
import random
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "logic"

RTL = ["rtl/trolleylink_pkg.sv"] + sorted(
    str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv")
    if path.name != "trolleylink_pkg.sv")

# module benches on Icarus, with the rtl each needs besides the package
MODULE_BENCHES = {
    "offset_calibration": ["rtl/offset_calibration.sv"],
    "prbs7": ["rtl/prbs7_generator.sv", "rtl/prbs7_checker.sv"],
    "synchronisers": ["rtl/synchroniser.sv", "rtl/reset_synchroniser.sv"],
    "tx_serialiser": ["rtl/reset_synchroniser.sv", "rtl/tx_serialiser.sv"],
    "tx_pattern": ["rtl/prbs7_generator.sv", "rtl/tx_pattern.sv"],
    "rx_deserialiser": ["rtl/reset_synchroniser.sv", "rtl/rx_deserialiser.sv"],
    "word_fifo": ["rtl/synchroniser.sv", "rtl/word_fifo.sv"],
    "clock_monitor": ["rtl/synchroniser.sv", "rtl/clock_monitor.sv"],
    "deskew": ["rtl/deskew.sv"],
    "word_alignment": ["rtl/word_alignment.sv"],
    "register_block": ["rtl/register_block.sv"],
    "bringup_sequencer": ["rtl/synchroniser.sv", "rtl/bringup_sequencer.sv"],
}

# slice cases, with stand-in settings of die A and die B over the defaults, and bench arguments
UI_PS = 62.5
CASES = {
    "long": ({}, {}, []),
    "short": ({}, {}, []),
    "cal_beyond_trim": ({"offset 22": 40.0}, {}, []),
    "clock_absent": ({}, {"clock_absent": 1}, []),
    "clock_late_within": ({}, {"clock_start_ns": 30.0}, []),
    "clock_late_retrain": ({}, {"clock_start_ns": 150.0}, []),
    "timeout_divider": ({"restart_after_reset": 0}, {}, []),
    "timeout_cal": ({}, {}, []),
    "timeout_deskew": ({}, {}, []),
    "timeout_lock": ({}, {}, []),
    "timeout_link": ({}, {}, ["+por_b_ns=-1"]),
    "timeout_align": ({}, {}, []),
    "reset_staggered": ({}, {}, ["+por_b_ns=620"]),
    "word_phases": ({**{f"word_phase {b}": (3 * b + 1) % 4 for b in range(16)},
                     **{f"byte_phase {b}": (b // 2) % 2 for b in range(16)}},
                    {**{f"word_phase {b}": (b * b) % 4 for b in range(16)},
                     **{f"byte_phase {b}": b % 2 for b in range(16)}}, []),
    "phase_sweep": ({}, {}, ["+steps=8"]),
    "rx_reset_running": ({}, {}, []),
    "deskew_closed_start": ({"skew_ps": 0.0}, {}, []),
    "eye_centre_low": ({"skew_ps": 25.25}, {}, []),
    "eye_centre_high": ({"skew_ps": 34.25}, {}, []),
    "two_bits_ui_apart": ({"bit_skew_ps 4": UI_PS}, {"bit_skew_ps 9": UI_PS}, []),
}

DIE_DEFAULTS = {
    "A": {"seed": 11, "skew_ps": 10.0},
    "B": {"seed": 12, "skew_ps": 40.0},
}


def die_settings(die, changes):
    """Lines of a stand-in settings file: offsets of 4 trim steps sigma from the die's seed."""
    settings = dict(DIE_DEFAULTS[die])
    generator = random.Random(settings["seed"])
    for slicer in range(64):
        settings[f"offset {slicer}"] = max(-25.0, min(25.0, generator.gauss(0.0, 4.0)))
    settings.update(changes)
    lines = []
    for key, value in settings.items():
        name, _, index = key.partition(" ")
        lines.append(f"{name} {index or -1} {value}")
    return "\n".join(lines) + "\n"


def summary(text):
    """failures and checks from a bench's output; None where the bench printed no summary."""
    failures = re.findall(r"^failures = (\d+)$", text, re.MULTILINE)
    checks = re.findall(r"^checks = (\d+)$", text, re.MULTILINE)
    if len(failures) != 1 or len(checks) != 1:
        return None
    return int(failures[0]), int(checks[0])


def missed_checks(text):
    return [line for line in text.splitlines() if line.startswith("check ") and line.endswith("FAIL")]


def training_times(text):
    """Training times in word clocks of the clean good cases, keyed by case and die."""
    times = {}
    for label, die, clocks in re.findall(r"^training (.+?) die ([AB]) word_clocks (\d+)", text,
                                         re.MULTILINE):
        times[(label, die)] = int(clocks)
    return times


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    return result


def tools_present():
    missing = [tool for tool in ("iverilog", "vvp", "verilator") if shutil.which(tool) is None]
    for tool in missing:
        print(f"logic: {tool} is not installed on this machine")
    return not missing


def lint(work):
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", "trolleylink_logic",
                  *[str(ROOT / path) for path in RTL]], work, work / "lint.log")
    findings = [line for line in (result.stdout + result.stderr).splitlines()
                if line.startswith("%Warning") or line.startswith("%Error")]
    return result.returncode == 0 and not findings, findings


def icarus(name, sources, work):
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    build = run(["iverilog", "-g2012", "-o", "bench.vvp", str(ROOT / "rtl/trolleylink_pkg.sv"),
                 *[str(ROOT / path) for path in sources], str(BENCHES / f"tb_{name}.sv")],
                folder, folder / "build.log")
    if build.returncode != 0:
        return None, build.stdout + build.stderr
    result = run(["vvp", "-n", "bench.vvp"], folder, folder / "run.log")
    return result.returncode, result.stdout + result.stderr


def verilator_build(work):
    sources = [str(ROOT / path) for path in RTL] + [str(BENCHES / "die_analog_standin.sv"),
                                                     str(BENCHES / "tb_slice.sv")]
    # -O1 on the model's hot code and -O0 elsewhere cost least in build and runs together
    result = run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint",
                  "-Wno-style", "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0", "--top-module", "tb_slice",
                  "-Mdir", str(work / "obj_slice"), "-o", "tb_slice", *sources], work,
                 work / "verilator_build.log")
    binary = work / "obj_slice" / "tb_slice"
    return result.returncode == 0 and binary.exists(), binary


def slice_case(name, binary, work):
    folder = work / "cases" / name
    folder.mkdir(parents=True, exist_ok=True)
    changes_a, changes_b, arguments = CASES[name]
    (folder / "die_a.params").write_text(die_settings("A", changes_a))
    (folder / "die_b.params").write_text(die_settings("B", changes_b))
    result = run([str(binary), f"+case={name}", *arguments], folder, folder / "run.log")
    return result.returncode, result.stdout + result.stderr


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", nargs="*", default=list(CASES), help="slice cases to run")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/logic")))
    options = parser.parse_args()

    if not tools_present():
        return 2
    unknown = [name for name in options.cases if name not in CASES]
    if unknown:
        print(f"logic: unknown case {' '.join(unknown)}")
        return 2

    work = Path(options.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    rows = []
    failures = 0
    crashed = False

    passed, findings = lint(work)
    rows.append(("lint", "Verilator -Wall on rtl", passed, f"{len(findings)} findings"))
    failures += 0 if passed else 1

    # Icarus benches, two at a time
    icarus_names = list(MODULE_BENCHES) + ["reset"]
    icarus_sources = dict(MODULE_BENCHES, reset=RTL[1:])
    with ThreadPoolExecutor(max_workers=2) as pool:
        outcomes = list(pool.map(lambda name: icarus(name, icarus_sources[name], work), icarus_names))
    for name, (code, text) in zip(icarus_names, outcomes):
        counts = summary(text)
        if code is None or counts is None:
            crashed = True
            failures += 1
            rows.append((name, "Icarus", False, "did not build or run to its summary"))
            continue
        failures += counts[0]
        rows.append((name, "Icarus", counts[0] == 0 and code == 0,
                     f"{counts[1] - counts[0]} of {counts[1]} checks"))
        for line in missed_checks(text) + [line for line in text.splitlines() if "FAIL" in line
                                           and not line.startswith("check ")]:
            print(f"  {name}: {line.strip()}")

    # slice cases, one Verilator build, two runs at a time
    built, binary = verilator_build(work)
    times = {}
    if not built:
        crashed = True
        failures += 1
        rows.append(("slice build", "Verilator", False, "build failed, see verilator_build.log"))
    else:
        with ThreadPoolExecutor(max_workers=2) as pool:
            outcomes = list(pool.map(lambda name: slice_case(name, binary, work), options.cases))
        for name, (code, text) in zip(options.cases, outcomes):
            counts = summary(text)
            if code != 0 or counts is None:
                crashed = True
                failures += 1
                rows.append((name, "slice", False, f"exit code {code}, no summary"))
                continue
            failures += counts[0]
            rows.append((name, "slice", counts[0] == 0, f"{counts[1] - counts[0]} of {counts[1]} checks"))
            for line in missed_checks(text):
                print(f"  {name}: {line[6:].strip()}")
            times.update(training_times(text))

    print()
    print(f"{'case':24s} {'bench':24s} {'result':6s} checks")
    for name, bench, passed, detail in rows:
        print(f"{name:24s} {bench:24s} {'pass' if passed else 'FAIL':6s} {detail}")
    if times:
        print()
        print("training time of the clean good cases, in word clocks")
        for (label, die), clocks in sorted(times.items()):
            print(f"  {label:36s} die {die}  {clocks}")
        for trace in ("long", "short"):
            worst = [clocks for (label, _), clocks in times.items() if label == trace]
            if worst:
                print(f"training_{trace}_word_clocks = {max(worst)}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"cases = {len(rows)}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
