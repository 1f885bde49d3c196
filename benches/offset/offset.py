"""Slicer offset before and after the logic's calibration, with fixed mismatch seeds, in transistors."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from trolleylink import mismatch, sim  # noqa: E402

UI = 62.5e-12
SETTLE = 5.5e-9            # rx_bias start-up from the supply ramp
MAX_STEP = 2e-12
LEVEL = 0.1                # pad and vref, long mode
LEVEL_DELAY = 0.3          # UI after a window's nominal end at which the pad level moves
EDGE = 3.4                 # UI of the 4 UI cycle at which the logic's clock rises
CALIBRATION_STEPS = 6      # side, then five magnitude bits, one vote each
STEP_SPACING = 8           # UI between counted decisions, so every slicer decides on the new code

# searches: half span (V) and bisection steps
UNTRIMMED = (0.064, 6)
RESIDUAL = (0.016, 6)
RANGE = (0.16, 6)
GAIN_STEP = 0.01

HARNESS = ROOT / "benches" / "offset" / "offset_harness.sv"
CALIBRATION = ROOT / "rtl" / "offset_calibration.sv"
RESULT = re.compile(r"^result (\S+) (\w+) (\d) = (\S+)\s*$")


# window geometry, in UI from t = 0

def window_start(slicer, after):
    """Nominal start of the first window of a slicer at or after a time; window k opens at k + 1.5."""
    phase = (slicer + 1.5) % 4
    return phase + 4 * math.ceil((after - phase - 1e-9) / 4)


def next_edge(after):
    """The logic's first clock edge at or after a time."""
    return EDGE + 4 * math.ceil((after - EDGE - 1e-9) / 4)


class Schedule:
    """Pause times of one run, each with the .control lines that run there."""

    def __init__(self, max_step=MAX_STEP):
        self.events = {}
        self.max_step = max_step

    def at(self, when, *lines):
        self.events.setdefault(round(when, 6), []).extend(lines)

    def control(self):
        times = sorted(self.events)
        stop = (times[-1] + 2) * UI
        lines = []
        for index, when in enumerate(times):
            lines.append(f"stop when time > {when * UI:.6e}")
            lines.append(f"tran 1p {stop:.6e} 0 {self.max_step:.1e}" if index == 0 else "resume")
            lines.append("delete all")
            lines += self.events[when]
        lines.append("resume")
        return lines


def decision_update(slicer):
    return [f"let decision = v(q{slicer})[length(time)-1]",
            "if decision > half",
            f"  let high{slicer} = trial{slicer}",
            "else",
            f"  let low{slicer} = trial{slicer}",
            "end"]


def search(schedule, start, clean, tag, span, steps, centred=False):
    """Bisect the pad level of all four slicers at once; returns the time of the last read.

    A trial holds the pad for the slicer's own window and the window before it, because about a
    sixth of the level of the previous UI stays in the integrator. Slicers 0 and 2 go first, then
    1 and 3, so every UI carries a trial or a filler. A centred search starts around each slicer's
    last result."""
    order = [0, 2] * steps + [1, 3] * steps
    seen = set()
    previous_end = start
    last_end = {}
    for slicer in order:
        own = window_start(slicer, max(previous_end + 1, clean))
        lines = []
        if slicer in seen:
            lines += decision_update(slicer)
        else:
            centre = f"last{slicer} / 1000" if centred else "0"
            lines += [f"let low{slicer} = {centre} - {span}", f"let high{slicer} = {centre} + {span}"]
            seen.add(slicer)
        lines += [f"let trial{slicer} = (low{slicer} + high{slicer}) / 2", f"alter voffset dc = $&trial{slicer}"]
        schedule.at(previous_end + LEVEL_DELAY, *lines)
        previous_end = own + 1
        last_end[slicer] = own + 1
    finish = 0
    for slicer, own_end in last_end.items():
        when = own_end + 1.5
        schedule.at(when, *decision_update(slicer),
                    f"let last{slicer} = 500 * (low{slicer} + high{slicer})",
                    f"echo \"result {tag} {slicer} = $&last{slicer}\"")
        finish = max(finish, when)
    return finish


def read_codes(seed):
    lines = []
    for slicer in range(mismatch.SLICERS):
        lines.append(f"let code{slicer} = 0")
        for bit in range(6):
            lines += [f"let level = v(trim_drive{slicer}_{bit})[length(time)-1]",
                      "if level > half", f"  let code{slicer} = code{slicer} + {2 ** bit}", "end"]
        lines += [f"echo \"result {seed} code {slicer} = $&code{slicer}\"",
                  f"let level = v(failed_drive{slicer})[length(time)-1]",
                  f"echo \"result {seed} failed {slicer} = $&level\""]
    lines += ["let level = v(done_drive)[length(time)-1]", f"echo \"result {seed} done 0 = $&level\""]
    return lines


def hold_codes(codes):
    """Lines that hold each slicer at a code through the override: [(slicer, nutmeg expression)]."""
    lines = ["alter voverride dc = $&supply"]
    for slicer, code in codes:
        lines.append(f"let rest = {code}")
        for bit in range(6):
            lines += ["let level = supply * (rest - 2 * floor(rest / 2))", "let rest = floor(rest / 2)",
                      f"alter vcode{slicer}_{bit} dc = $&level"]
    return lines


def neighbour_codes(seed):
    """The code one step from each slicer's chosen code, on the other side of its residual."""
    lines = []
    for slicer in range(mismatch.SLICERS):
        lines += [f"let signed = code{slicer}",
                  f"if code{slicer} > 31.5", f"  let signed = 32 - code{slicer}", "end",
                  f"if last{slicer} > 0", "  let signed = signed - direction", "else",
                  "  let signed = signed + direction", "end",
                  "if signed > 31", "  let signed = 31", "end",
                  "if signed < -31", "  let signed = -31", "end",
                  f"let next{slicer} = abs(signed)",
                  "if signed < 0", f"  let next{slicer} = abs(signed) + 32", "end",
                  f"echo \"result {seed} neighbour_code {slicer} = $&next{slicer}\""]
    return lines + hold_codes([(slicer, f"next{slicer}") for slicer in range(mismatch.SLICERS)])


def window_reads(measures, tag, after):
    """Read the integrator difference (outm - outp, mV) at the end of each slicer's first window that
    opens at or after a time; returns the latest nominal window end."""
    ends = []
    for slicer in range(mismatch.SLICERS):
        end = window_start(slicer, after) + 1
        closing = (slicer + 3) % 4
        name = f"{tag.replace(' ', '_')}_{slicer}"
        measures += [f"meas tran end_{name} when v(ph{closing})=$&half fall=1 from={(end - 0.4) * UI:.6e} "
                     f"to={(end + 0.6) * UI:.6e}",
                     f"meas tran outp_{name} find v(xslicers.outp{slicer}) at=end_{name}",
                     f"meas tran outm_{name} find v(xslicers.outm{slicer}) at=end_{name}",
                     f"let difference = 1000 * (outm_{name} - outp_{name})",
                     f"echo \"result {tag} {slicer} = $&difference\""]
        ends.append(end)
    return max(ends)


def gain_schedule(schedule, measures, tag, start):
    """Pad at +GAIN_STEP, then at -GAIN_STEP, each read once every slicer has a window whose previous
    UI was at the same level; returns the time after the last read."""
    for sign, value in (("plus", GAIN_STEP), ("minus", -GAIN_STEP)):
        schedule.at(start, f"alter voffset dc = {value}")
        start = window_reads(measures, f"{tag}_{sign}", start + 0.7) + LEVEL_DELAY
    return start


def seed_schedule(schedule, seed, start, measures, searched=False):
    """One seed: mismatch, the gain at code 0, calibration with cal asserted, then at the chosen code
    the residual and the gain, and the tied integrator at the next code across the residual.

    The offset at code 0 is the residual less the trim's shift, which the integrator's tied outputs at
    code 0 and at the chosen code give through each code's gain. The StrongARM and the pad's path add
    the same offset at both codes, so they drop out of the shift."""
    paths = mismatch.slicer_paths("xslicers")
    edge = next_edge(start + 2)
    schedule.at(edge - 2, *mismatch.alter_lines(seed, paths), "alter vstart dc = $&supply")
    schedule.at(edge + 1, "alter vstart dc = 0")
    finish = edge + 1
    if searched:
        finish = search(schedule, finish, edge + 0.6, f"{seed} searched", *UNTRIMMED)
    finish = gain_schedule(schedule, measures, f"{seed} zero", finish + LEVEL_DELAY)

    # calibration, with the tied outputs at code 0 before it and at the chosen code after it
    schedule.at(finish, "alter vcal_source dc = $&supply", "alter voffset dc = 0")
    last = window_reads(measures, f"{seed} tied_zero", finish + 1.5)
    first = next_edge(max(finish + 6, last + LEVEL_DELAY))
    for step in range(CALIBRATION_STEPS):
        schedule.at(first + STEP_SPACING * step - 1, "alter vvalid dc = $&supply")
        schedule.at(first + STEP_SPACING * step + 1, "alter vvalid dc = 0")
    final = first + STEP_SPACING * (CALIBRATION_STEPS - 1)
    schedule.at(final + 1.5, *read_codes(seed))
    release = window_reads(measures, f"{seed} tied_chosen", final + 0.6) + LEVEL_DELAY
    schedule.at(release, "alter vcal_source dc = 0")

    finish = search(schedule, release, release + 1, f"{seed} residual", *RESIDUAL)
    finish = gain_schedule(schedule, measures, f"{seed} chosen", finish + LEVEL_DELAY)

    schedule.at(finish, *neighbour_codes(seed), "alter vcal_source dc = $&supply", "alter voffset dc = 0")
    finish = window_reads(measures, f"{seed} tied_neighbour", finish + 1.5) + LEVEL_DELAY
    schedule.at(finish, "alter voverride dc = 0", "alter vcal_source dc = 0")
    return finish


def trim_schedule(schedule, start, sides):
    """Before any mismatch: the offset at code 0, then every slicer held at the largest code of each
    side. The first side's shift gives the trim's direction, +1 when a clear bit 5 raises the threshold."""
    finish = search(schedule, start, start + 1, "nominal untrimmed", *UNTRIMMED)
    schedule.at(finish, *[f"let zero{k} = last{k}" for k in range(mismatch.SLICERS)])
    for index, side in enumerate(sides):
        schedule.at(finish, *hold_codes([(k, (side << 5) | 31) for k in range(mismatch.SLICERS)]))
        finish = search(schedule, finish, finish + 1, f"range{side} threshold", *RANGE)
        if index == 0:
            schedule.at(finish, "let shift = " + " + ".join(f"last{k} - zero{k}" for k in range(mismatch.SLICERS)),
                        f"let direction = {1 if side == 0 else -1}",
                        "if shift < 0", "  let direction = -direction", "end",
                        "echo \"result trim direction 0 = $&direction\"")
    schedule.at(finish, "alter voverride dc = 0")
    return finish


# deck

def bench_body(harness, seeds, sides, slicers=ROOT / "spice" / "rx_slicers.sp", settle=SETTLE, max_step=MAX_STEP,
               searched=False):
    schedule = Schedule(max_step)
    measures = []
    schedule.at(4, "alter vreset_n dc = $&supply")
    start = trim_schedule(schedule, settle / UI, sides)
    for seed in seeds:
        start = seed_schedule(schedule, seed, start, measures, searched)

    saved = ["q0 q1 q2 q3 ph0 ph1 ph2 ph3 done_drive"]
    saved += [" ".join(f"xslicers.outp{k} xslicers.outm{k} failed_drive{k}" for k in range(4))]
    saved += [" ".join(f"trim_drive{k}_{bit}" for bit in range(6)) for k in range(4)]
    control = [".control", "set xtrtol=7", "let supply = @vsupply[dc]", "let half = supply / 2",
               *[f"save {line}" for line in saved], *schedule.control(), *measures, ".endc"]
    return "\n".join(circuit(harness, slicers) + control)


def circuit(harness, slicers):
    controls = ["clock", "reset_n", "start", "valid", "override"]
    codes = [f"code{k}_{bit}" for k in reversed(range(4)) for bit in reversed(range(6))]
    trims = [f"trim_drive{k}_{bit}" for k in reversed(range(4)) for bit in reversed(range(6))]
    outputs = trims + ["busy_drive", "done_drive"] + [f"failed_drive{k}" for k in reversed(range(4))]
    lines = [
        ".option rshunt=1e10",
        f".include {slicers}",
        "",
        "* supplies ramp up from 0 V, as in the lane",
        "vsupply vdd 0 dc {vdd} pwl(0 0 50p {vdd})",
        "vbench bench 0 dc {vdd} pwl(0 0 50p {vdd})",
        "",
        "* phases into inverters sized like the phase buffer's output stage; phase k rises at (k+1.5) UI",
        ".param ui=62.5p edge=15p",
        "vsource0 source0 0 pulse({vdd} 0 {1.5*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})",
        "vsource1 source1 0 pulse(0 {vdd} {0.5*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})",
        "vsource2 source2 0 pulse(0 {vdd} {1.5*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})",
        "vsource3 source3 0 pulse({vdd} 0 {0.5*ui-edge/2} {edge} {edge} {2*ui-edge} {4*ui})",
        ".subckt bench_inverter a y vdd vss",
        "Np y a vdd vdd pmos_lvt l=21n nfin=12 asej=10.8e-15 adej=10.8e-15 psej=390e-9 pdej=390e-9",
        "Nn y a vss vss nmos_lvt l=21n nfin=9 asej=8.1e-15 adej=8.1e-15 psej=309e-9 pdej=309e-9",
        ".ends",
        *[f"Xphase{k} source{k} ph{k} bench 0 bench_inverter" for k in range(4)],
        "",
        "* pad: the long mode's level plus the searched offset, through 25 ohm and the pad capacitance",
        f"vbase base 0 dc {LEVEL}",
        "voffset offset base dc 0",
        "rpad offset pad 25",
        "cpad pad 0 150f",
        f"vreference reference 0 dc {LEVEL}",
        "rvref reference vref 200",
        "cvref vref 0 1p",
        "vcal_source cal_source 0 dc 0",
        "rcal cal_source cal 1k",
        "",
        "Xslicers pad vref cal ph0 ph1 ph2 ph3",
        "+ " + " ".join(f"trim{k}_{bit}" for k in range(4) for bit in range(6)),
        "+ q0 q1 q2 q3 vdd 0 rx_slicers",
        "",
        "* retimer sampling inputs on the slicer outputs",
        ".subckt bench_sample d vdd vss",
        "Np m vss d vdd pmos_rvt l=21n nfin=1 asej=0.9e-15 adej=0.9e-15 psej=93e-9 pdej=93e-9",
        "Nn m vdd d vss nmos_rvt l=21n nfin=1 asej=0.9e-15 adej=0.9e-15 psej=93e-9 pdej=93e-9",
        "Nip y m vdd vdd pmos_rvt l=21n nfin=2 asej=1.8e-15 adej=1.8e-15 psej=120e-9 pdej=120e-9",
        "Nin y m vss vss nmos_rvt l=21n nfin=1 asej=0.9e-15 adej=0.9e-15 psej=93e-9 pdej=93e-9",
        "Cm m vss 0.3f",
        "Cy y vss 0.15f",
        ".ends",
        *[f"Xload{k} q{k} bench 0 bench_sample" for k in range(4)],
        "",
        "* logic clock, 4 UI, rising at 3.4 UI of the cycle; bench controls as static levels",
        f"vclock clock 0 pulse(0 {{vdd}} {EDGE * UI - 5e-12:.4e} 10p 10p {2 * UI - 10e-12:.4e} {4 * UI:.4e})",
        *[f"v{name} {name} 0 dc 0" for name in controls[1:]],
        *[f"v{name} {name} 0 dc 0" for name in codes],
        "",
        "* the calibration logic in Icarus, its codes through 1 kohm into the trim inputs",
        "ainputs [" + " ".join(controls + [f"q{k}" for k in reversed(range(4))] + codes) + "] ["
        + " ".join(f"digital_{name}" for name in controls + [f"q{k}" for k in reversed(range(4))] + codes)
        + "] bridge_in",
        ".model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "aharness [" + " ".join(f"digital_{name}" for name in controls + [f"q{k}" for k in reversed(range(4))] + codes)
        + "] [" + " ".join(f"digital_{name}" for name in outputs) + "] harness",
        f".model harness d_cosim simulation=\"ivlng\" sim_args=[\"{harness}\"] delay=1p",
        "aoutputs [" + " ".join(f"digital_{name}" for name in outputs) + "] [" + " ".join(outputs) + "] bridge_out",
        ".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p",
        *[f"rtrim{k}_{bit} trim_drive{k}_{bit} trim{k}_{bit} 1k" for k in range(4) for bit in range(6)],
        "",
    ]
    return lines


# results

SEED_RESULTS = ("code", "failed", "residual", "neighbour_code", "zero_plus", "zero_minus", "chosen_plus",
                "chosen_minus", "tied_zero", "tied_chosen", "tied_neighbour")


def parse(log, seeds, sides, searched=False):
    """Every result line of a run's log, checked complete: {(name, quantity): [one value a slicer]}."""
    found = {}
    for line in log.split("\n"):
        match = RESULT.match(line.strip())
        if not match:
            if line.strip().startswith("result "):
                raise ValueError(f"garbled result line: {line.strip()!r}")
            continue
        name, quantity, slicer, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"garbled result line: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"result is not a number: {line.strip()!r}")
        values = found.setdefault((name, quantity), [None] * mismatch.SLICERS)
        if values[int(slicer)] is not None:
            raise ValueError(f"result given twice: {line.strip()!r}")
        values[int(slicer)] = number

    quantities = SEED_RESULTS + (("searched",) if searched else ())
    wanted = [(seed, quantity) for seed in seeds for quantity in quantities]
    wanted += [("nominal", "untrimmed")] + [(f"range{side}", "threshold") for side in sides]
    missing = [f"{name} {quantity}" for name, quantity in wanted
               if (name, quantity) not in found or None in found[(name, quantity)]]
    missing += [f"{name} {quantity}" for name, quantity in [(seed, "done") for seed in seeds] + [("trim", "direction")]
                if (name, quantity) not in found or found[(name, quantity)][0] is None]
    if missing:
        raise ValueError(f"the run printed no result for {', '.join(missing[:6])}")
    return found


def signed_code(code):
    """Trim code as a signed magnitude, bit 5 set counting negative."""
    code = int(round(code))
    if not 0 <= code < 64:
        raise ValueError(f"trim code {code} out of range")
    return -(code & 31) if code & 32 else code & 31


def at_bound(value, search, centre=0.0):
    """Whether a search result sits in the last bin at either end of its span (mV)."""
    span, steps = search
    return abs(value - centre) >= 1000 * span * (1 - 2.0 ** (1 - steps))


def slicer_row(found, seed, slicer, half):
    """One slicer's figures: the gains from the two pad levels, and the offset at code 0 and the step to
    the next code from the tied outputs, each referred to the pad through its code's gain (mV)."""
    value = {quantity: found[(seed, quantity)][slicer] for quantity in SEED_RESULTS}
    zero_gain = (value["zero_plus"] - value["zero_minus"]) / (2000 * GAIN_STEP)
    gain = (value["chosen_plus"] - value["chosen_minus"]) / (2000 * GAIN_STEP)
    if zero_gain <= 0 or gain <= 0:
        raise ValueError(f"{seed} slicer {slicer}: no gain ({zero_gain:.3f} at code 0, {gain:.3f} at its code)")
    code = signed_code(value["code"])
    neighbour = signed_code(value["neighbour_code"])
    step = abs(value["tied_neighbour"] - value["tied_chosen"]) / gain if neighbour != code else None
    # a slicer left far from balance, one that calibration failed, drives its integrator out of the
    # range where the gain holds, so its offset at code 0 is not taken
    untrimmed = None
    if abs(value["tied_chosen"] / gain) <= 1000 * RESIDUAL[0]:
        untrimmed = value["residual"] + value["tied_chosen"] / gain - value["tied_zero"] / zero_gain
    return {"seed": seed, "slicer": slicer, "code": code, "residual": value["residual"], "untrimmed": untrimmed,
            "gain_zero": zero_gain, "gain": gain, "failed": int(value["failed"] > half),
            "neighbour": neighbour, "step": step}


def figures(results, supply):
    """The bench's figures from every worker's results: [(found, seeds, sides)]."""
    half = supply / 2
    rows = []
    shifts = {0: [], 1: []}
    bound = undone = 0
    checks = []
    for found, seeds, sides in results:
        for seed in seeds:
            if found[(seed, "done")][0] < half:
                undone += 1
            for slicer in range(mismatch.SLICERS):
                row = slicer_row(found, seed, slicer, half)
                rows.append(row)
                bound += at_bound(row["residual"], RESIDUAL)
                if (seed, "searched") in found:
                    searched = found[(seed, "searched")][slicer]
                    bound += at_bound(searched, UNTRIMMED)
                    if row["untrimmed"] is not None:
                        checks.append(abs(searched - row["untrimmed"]))
        reference = found[("nominal", "untrimmed")]
        bound += sum(at_bound(value, UNTRIMMED) for value in reference)
        for side in sides:
            threshold = found[(f"range{side}", "threshold")]
            shifts[side] += [threshold[k] - reference[k] for k in range(mismatch.SLICERS)]
            bound += sum(at_bound(value, RANGE) for value in threshold)
    if not rows:
        raise ValueError("no seed was run")

    largest = max(rows, key=lambda row: (abs(row["code"]), -row["gain"]))
    steps = [row["step"] for row in rows if row["step"] is not None]
    untrimmed = [abs(row["untrimmed"]) for row in rows if row["untrimmed"] is not None]
    figures = {"residual_mv": max(abs(row["residual"]) for row in rows)}
    if untrimmed:
        figures["untrimmed_mv"] = max(untrimmed)
    figures.update({
        "untrimmed_unmeasured": len(rows) - len(untrimmed),
        "samples": len(rows) // mismatch.SLICERS,
        "failed_slicers": sum(row["failed"] for row in rows),
        "calibrations_unfinished": undone,
        "trim_step_max_mv": max(steps) if steps else 0.0,
        "largest_trim": abs(largest["code"]),
        "gain_largest_trim_v_per_v": largest["gain"],
        "gain_trimmed_min_v_per_v": min(row["gain"] for row in rows),
        "gain_untrimmed_min_v_per_v": min(row["gain_zero"] for row in rows),
    })
    if shifts[0] and shifts[1]:
        # the measured direction decides which side moves a slicer that decides 1 toward 0
        direction = 1 if sum(shifts[0]) > 0 else -1
        figures["trim_range_mv"] = min(min(shift * direction for shift in shifts[0]),
                                       min(-shift * direction for shift in shifts[1]))
        figures["trim_side_for_ones"] = 0 if direction > 0 else 1
    figures["searches_at_bound"] = bound
    if checks:
        figures["untrimmed_check_mv"] = max(checks)
    return figures, rows


# runs

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def build_harness(folder, calibration):
    if not shutil.which("iverilog"):
        raise SystemExit("iverilog is not on the PATH; the offset bench needs Icarus Verilog for the calibration logic")
    if not calibration.exists():
        raise SystemExit(f"{calibration} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    target = (folder / "offset_harness.vvp").resolve()
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), str(HARNESS), str(calibration)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise SystemExit(f"iverilog failed on the offset harness:\n{done.stdout}{done.stderr}")
    return target


def run_worker(folder, harness, seeds, sides, corner, max_step, searched):
    deck = sim.compose(bench_body(harness, seeds, sides, max_step=max_step, searched=searched), corner, "offset bench")
    log = sim.run(deck, folder, "offset", minutes=120)
    return parse(log, seeds, sides, searched), seeds, sides


def main():
    parser = argparse.ArgumentParser(description="Slicer offset with mismatch seeds, calibrated by the logic, in transistors.")
    parser.add_argument("--corner", default=None, help="tt, ss or ff (default: signoff's header, else tt)")
    parser.add_argument("--seeds", type=int, default=len(mismatch.OFFSET_SEEDS), help="how many of the named seeds")
    parser.add_argument("--workers", type=int, choices=(1, 2), default=2)
    parser.add_argument("--calibration", default=str(CALIBRATION), help="the logic's offset calibration module")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step (s)")
    parser.add_argument("--search-untrimmed", action="store_true",
                        help="also search each slicer's offset at code 0 and print the largest difference")
    parser.add_argument("--out", default=None, help="run folder")
    args = parser.parse_args()

    signed = bool(os.environ.get("SIGNOFF_HEADER")) and args.corner is None
    corner = None if signed else (args.corner or "tt")
    if signed:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = Path(args.out) if args.out else ROOT / "build" / "runs" / "offset" / corner
    if not 1 <= args.seeds <= len(mismatch.OFFSET_SEEDS):
        raise SystemExit(f"--seeds must be 1 to {len(mismatch.OFFSET_SEEDS)}")
    missing = mismatch.missing_devices(sim.netlist_path())
    if missing:
        raise SystemExit(f"the netlist lacks the matched devices {', '.join(missing)}")

    began = time.process_time()
    harness = build_harness(folder, Path(args.calibration))
    seeds = list(mismatch.OFFSET_SEEDS[:args.seeds])
    if args.workers == 1:
        jobs = [(folder / "worker0", seeds, [0, 1])]
    else:
        middle = (len(seeds) + 1) // 2
        jobs = [(folder / "worker0", seeds[:middle], [0]), (folder / "worker1", seeds[middle:], [1])]
        jobs = [job for job in jobs if job[1]]
        if len(jobs) == 1:
            jobs = [(jobs[0][0], jobs[0][1], [0, 1])]
    try:
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            results = list(pool.map(lambda job: run_worker(job[0], harness, job[1], job[2], corner, args.max_step,
                                                           args.search_untrimmed), jobs))
        found, rows = figures(results, sim.header_vdd(sim.header_text(corner)))
    except (sim.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1

    columns = ("seed", "slicer", "untrimmed", "code", "residual", "gain_zero", "gain", "failed", "neighbour", "step")
    (folder / "offset_table.txt").write_text(
        " ".join(columns) + "\n" + "".join(" ".join("-" if row[name] is None else f"{row[name]:.3f}"
                                                       if isinstance(row[name], float) else str(row[name])
                                                       for name in columns) + "\n" for row in rows))
    print(f"note: {len(rows)} slicers, {mismatch.SIGMA * 1e3:.0f} mV sigma on one device of every matched pair; "
          f"long-mode levels; calibration by {Path(args.calibration).name} with one vote a step")
    if found["untrimmed_unmeasured"]:
        print(f"note: {found['untrimmed_unmeasured']} slicers were left too far from balance to give their "
              "offset at code 0")
    if found["searches_at_bound"]:
        print("note: searches that ended at their bound give a bound, not a value (offset_table.txt; "
              "a range at its bound is at least that)")
    for name, value in found.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {time.process_time() - began + child_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
