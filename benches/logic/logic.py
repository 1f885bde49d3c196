#!/usr/bin/env python3
"""Build and run every bench of the logic: Verilator lint, the Icarus module benches and reset test,
and the closed-loop slice cases on the real-number model, characterised at tt, on the slice bench that
'make verilator' built."""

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
MODEL_BENCHES = ROOT / "benches" / "model"
sys.path[:0] = [str(ROOT), str(MODEL_BENCHES)]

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

# Slice runs on the model: bench settings of die A and die B over the defaults, bench arguments, and
# the cases each run checks. Skews are in seconds, offsets in volts at a slicer's input.
UI = 62.5e-12
BEYOND_TRIM = 0.10          # the trim reaches 48 to 50 mV at tt, so slicer 22 keeps about 50 mV and still decides
CLOCK_AFTER_RESET = {"clock_start": 620e-9}
RUNS = {
    "long": ({}, {}, [], ["long", "phase_sweep", "two_bits_ui_apart", "deskew_closed_start", "eye_centre_low",
                          "eye_centre_high", "word_phases", "rx_reset_running", "timeout_align"]),
    "short": ({}, {}, [], ["short"]),
    "reset_staggered": ({}, CLOCK_AFTER_RESET, ["+por_b_ns=620"], ["reset_staggered"]),
    "cal_beyond_trim": ({"offset 22": BEYOND_TRIM}, {}, [], ["cal_beyond_trim", "timeout_lock"]),
    "clock_absent": ({"clock_absent": 1}, {}, [], ["clock_absent"]),
    "clock_late_within": ({"clock_start": 30e-9}, {}, [], ["clock_late_within"]),
    "clock_late_retrain": ({"clock_start": 150e-9}, {}, [], ["clock_late_retrain"]),
    "timeout_divider": ({}, {}, [], ["timeout_divider"]),
    "timeout_cal": ({}, {}, [], ["timeout_cal"]),
    "timeout_deskew": ({}, {}, [], ["timeout_deskew"]),
    "timeout_link": ({}, {"clock_absent": 1}, ["+por_b_ns=-1"], ["timeout_link"]),
}
CASES = [case for *_, cases in RUNS.values() for case in cases]

# Cases that fail for a known reason stay in the list and are printed, but are not counted as failures.
MISSES = {}

# Bits 0 to 14 of both dies sit at skews a 32nd of a UI apart, from 0 to 29/32 UI, and bit 15 of each
# die sits a UI after its bit 0. Each bit's divider restarts on its own 8 GHz cycle, which gives the
# bits of a die their own word-clock phases.
OFFSET_SIGMA = 10e-3
OFFSET_LIMIT = 30e-3
SEEDS = {"A": 11, "B": 12}
FIRST_STEP = {"A": 0, "B": 1}
RESTART_STRIDE = {"A": (7, 3), "B": (5, 11)}


def skew(die, bit):
    step = bit if bit < 15 else 0
    return (2 * step + FIRST_STEP[die]) * UI / 32 + (UI if bit == 15 else 0.0)


def die_settings(die, changes):
    """Lines of a die's settings file: every bit's skew and restart, every slicer's offset from the die's seed."""
    stride, first = RESTART_STRIDE[die]
    settings = {f"skew {b}": skew(die, b) for b in range(16)}
    settings |= {f"restart {b}": (stride * b + first) % 16 for b in range(16)}
    generator = random.Random(SEEDS[die])
    for slicer in range(64):
        settings[f"offset {slicer}"] = max(-OFFSET_LIMIT, min(OFFSET_LIMIT, generator.gauss(0.0, OFFSET_SIGMA)))
    settings.update(changes)
    lines = []
    for key, value in settings.items():
        name, _, index = key.partition(" ")
        lines.append(f"{name} {index or -1} {value:.6g}")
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


def case_checks(text):
    """Checks passed and run of each case named in a run's check lines."""
    found = {}
    for name, result in re.findall(r"^check ([a-z0-9_]+): .*?\s(pass|FAIL)$", text, re.MULTILINE):
        passed, run_count = found.get(name, (0, 0))
        found[name] = (passed + (result == "pass"), run_count + 1)
    return found


def training_times(text):
    """Training times in word clocks of the clean good cases, keyed by case and die."""
    times = {}
    for label, die, clocks in re.findall(r"^training (.+?) die ([AB]) word_clocks (\d+)", text,
                                         re.MULTILINE):
        times[(label, die)] = int(clocks)
    return times


def run(command, folder, log, environment=None):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, **environment) if environment else None)
    Path(log).write_text(result.stdout + result.stderr)
    return result


def tools_present(simulator=True):
    tools = ("iverilog", "vvp", "verilator") + (("ngspice",) if simulator else ())
    missing = [tool for tool in tools if shutil.which(tool) is None]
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


def slice_binary():
    """The slice bench that 'make verilator' built for the current sources, or None."""
    import sv
    try:
        return sv.binary(sv.SLICE)
    except sv.ModelRunError as error:
        print(f"logic: {error}")
        return None


def characterise_tt(work):
    """The model's parameter file from schematic runs at tt, or None with the reason."""
    import characterise
    from trolleylink import sim
    import extract
    settings = argparse.Namespace(corner="tt", folder=str(work / "model"), out=None,
                                  swing_long=characterise.SWING_LONG, swing_short=characterise.SWING_SHORT,
                                  vref_long=characterise.VREF["long"], vref_short=characterise.VREF["short"],
                                  mismatch_seed=None)
    try:
        path, _ = characterise.characterise(settings)
    except (characterise.CharacterisationError, sim.SimulationError, extract.ExtractionError, ValueError) as error:
        return None, str(error)
    return path, ""


def slice_run(name, binary, parameters, work):
    folder = work / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    changes_a, changes_b, arguments, _ = RUNS[name]
    (folder / "die_a.settings").write_text(die_settings("A", changes_a))
    (folder / "die_b.settings").write_text(die_settings("B", changes_b))
    result = run([str(binary), f"+run={name}", f"+model_params={parameters}", *arguments], folder,
                 folder / "run.log")
    return result.returncode, result.stdout + result.stderr


def case_rows(cases, results):
    """Table rows of the slice cases and the failures they count. A listed miss that ran and failed
    counts none, but one that did not run counts as any other case."""
    rows = []
    failures = 0
    for case in cases:
        passed_checks, run_checks = results.get(case, (0, 0))
        passed = run_checks > 0 and passed_checks == run_checks
        detail = f"{passed_checks} of {run_checks} checks" if run_checks else "did not run to its checks"
        if not passed and run_checks and case in MISSES:
            rows.append((case, "slice on the model", False, f"{detail}, listed miss: {MISSES[case]}"))
            continue
        failures += (run_checks - passed_checks) if run_checks else 1
        rows.append((case, "slice on the model", passed, detail))
    return rows, failures


def worst_training(times, trace):
    """The longer training of the two dies in the trace's own case, or None."""
    clocks = [value for (label, _), value in times.items() if label == trace]
    return max(clocks) if clocks else None


def run_seconds(text):
    """CPU seconds that a Verilator run reports at its end, or None."""
    found = re.findall(r"^- Verilator: cpu ([0-9.]+) s on", text, re.MULTILINE)
    return float(found[-1]) if len(found) == 1 else None


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", nargs="*", default=list(RUNS), help="slice runs on the model")
    parser.add_argument("--params", default=None,
                        help="the model's parameter file, instead of characterising tt in this run")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/logic")))
    options = parser.parse_args()

    if not tools_present(simulator=options.params is None):
        return 2
    unknown = [name for name in options.runs if name not in RUNS]
    if unknown:
        print(f"logic: unknown run {' '.join(unknown)}")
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

    # the slice build, then the model's parameters at tt
    binary = slice_binary()
    parameters = None
    if binary is not None:
        parameters, reason = (Path(options.params).resolve(), "") if options.params else characterise_tt(work)
        if parameters is None or not parameters.exists():
            print(f"logic: no model parameters: {reason or parameters}")
    ready = binary is not None and parameters is not None and parameters.exists()

    # slice runs, two at a time, each case's checks counted under its name
    cases = [case for name in options.runs for case in RUNS[name][3]]
    times = {}
    results = {}
    if ready:
        with ThreadPoolExecutor(max_workers=2) as pool:
            outcomes = list(pool.map(lambda name: slice_run(name, binary, parameters, work), options.runs))
        for name, (code, text) in zip(options.runs, outcomes):
            counts = summary(text)
            found = case_checks(text)
            seconds = run_seconds(text)
            print(f"  run {name}: {'%.1f CPU s' % seconds if seconds is not None else 'no CPU report'}")
            for line in missed_checks(text):
                print(f"  {line[6:].strip()}")
            if code != 0 or counts is None:
                crashed = True
                print(f"  {name}: exit code {code}, no summary")
                continue
            for case in RUNS[name][3]:
                if case in found:
                    results[case] = found[case]
            times.update({key: clocks for key, clocks in training_times(text).items()
                          if key[0] in found and found[key[0]][0] == found[key[0]][1]})

    case_table, case_failures = case_rows(cases, results)
    rows += case_table
    failures += case_failures

    print()
    print(f"{'case':24s} {'bench':24s} {'result':6s} checks")
    for name, bench, passed, detail in rows:
        print(f"{name:24s} {bench:24s} {'pass' if passed else 'FAIL':6s} {detail}")
    if times:
        print()
        print("training time of the good cases that passed, in word clocks")
        for (label, die), clocks in sorted(times.items()):
            print(f"  {label:36s} die {die}  {clocks}")
        for trace in ("long", "short"):
            worst = worst_training(times, trace)
            if worst is not None:
                print(f"training_{trace}_word_clocks = {worst}")

    print(f"failures = {failures}")
    print(f"cases = {len(rows)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 1 if crashed or not ready else 0


if __name__ == "__main__":
    sys.exit(main())
