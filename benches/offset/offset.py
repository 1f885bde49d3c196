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
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "model")]
from trolleylink import mismatch, sim  # noqa: E402
import characterise  # noqa: E402

UI = 62.5e-12
MAX_STEP = 3e-12
MODES = ("long", "short")
LEVELS = characterise.VREF   # pad and vref of each mode
PHASE_EDGE = 15e-12
# levels and start in UI of the four phase sources, each of which an inverter turns over
PHASE_SOURCES = ((("{vdd}", 0), 1.5), ((0, "{vdd}"), 0.5), ((0, "{vdd}"), 1.5), (("{vdd}", 0), 0.5))
RESET_END = 0.6e-9         # the reset request falls here, as the lane drives it
SETTLE = 2.0e-9            # first read; the bias settles within 1.3 ns of the request at ss
CLOCK_LAG = 0.1            # UI from a slicer's read to its logic clock edge
CALIBRATION_STEPS = 6      # side, then five magnitude bits, one vote each
CALIBRATION_SETTLE = 1     # windows the logic drops after its start and after every code change
CALIBRATION_WINDOWS = CALIBRATION_STEPS * (1 + CALIBRATION_SETTLE)
SEED_SPENT = 1             # windows spent at the start of each seed, before the logic's first step
TRIALS = 3                 # pad trials at the chosen code
SIDE_CODES = (0, 32)       # codes whose thresholds each seed reads after its trials, the side change
SIDE_READS = 4             # windows of each of those searches: one spent after the code change, then three
PATH_READS = 4             # windows of each block of the calibration path check
RANGE_CODES = (31, 0, 63, 32)
RANGE_GUESS = {31: 66.0, 0: 0.0, 63: -66.0, 32: 0.0}   # mV, a clear side bit raising the threshold
RANGE_READS = 5
FITTED = 3                 # last reads of a threshold search that its line goes through
RANGE_SPREAD = 3.0         # mV at the pad from the threshold estimate to a range search's last read
GAIN_GUESS = 3.0           # V/V, first slope of every search, and of the trials without range searches
WIDEN = 8.0                # mV at the integrator output, first widening of a one-sided bracket
BALANCED = 0.01            # mV at the integrator output, a range search that starts balanced
SETTLED = 5.0              # mV at the pad, the longest last secant step of a range search
UNKNOWN = 1e6
TIE = 0.5                  # mV at the integrator output, half of one window's scatter

# Codes whose thresholds the sweep reads, a chain a slicer: the first step of each side, the carries into
# bits 3 and 4 of the magnitude on both sides, and the steps near the top, where the pair's compression
# makes them largest. The short mode's chains keep the first steps, the carries into bit 4 and the top
# steps, and take 4 windows fewer.
SWEEP_CODES = (
    (0, 1, 7, 8, 15, 16),
    (23, 24, 28, 29, 30, 31),
    (32, 33, 39, 40, 47, 48),
    (55, 56, 60, 61, 62, 63),
)
SHORT_SWEEP_CODES = (
    (28, 29, 30, 31),
    (60, 61, 62, 63),
    (0, 1, 32, 33),
    (15, 16, 47, 48),
)
SWEEPS = {"long": SWEEP_CODES, "short": SHORT_SWEEP_CODES}

HARNESS = ROOT / "benches" / "offset" / "offset_harness.sv"
CALIBRATION = ROOT / "rtl" / "offset_calibration.sv"
SLICERS = ROOT / "spice" / "rx_slicers.sp"
READ = re.compile(r"^read (\S+) (cal|trial|range|sweep|tied|driven|side) ([0-3]) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")


# Each slicer gets its own pad and cal pins, so that its trials and calibration follow its own
# windows. Everything else of rx_slicers, the bias, its replica and every load, stays as drawn.

def split_pins(text, name="offset_slicers"):
    """rx_slicers with a pad and a cal pin per slicer, each wired to the instances of its own slicer."""
    header = re.search(r"^\.subckt\s+rx_slicers\s+pad\s+vref\s+cal\s+", text, re.M | re.I)
    if not header:
        raise ValueError("no rx_slicers subcircuit that starts with the pins pad, vref and cal")
    pins = " ".join(f"pad{k}" for k in range(4)) + " vref " + " ".join(f"cal{k}" for k in range(4)) + " "
    text = text[:header.start()] + f".subckt {name} {pins}" + text[header.end():]
    text, ends = re.subn(r"^\.ends\s+rx_slicers\b", f".ends {name}", text, flags=re.M | re.I)
    if ends != 1:
        raise ValueError("rx_slicers has no closing .ends rx_slicers")

    # continuation lines belong to the instance above them
    lines = text.split("\n")
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name}"))
    stop = next(index for index, line in enumerate(lines) if line.lower().startswith(f".ends {name}"))
    owner = None
    for index in range(start + 1, stop):
        line = lines[index]
        if not line.strip() or line.startswith("*"):
            continue
        if not line.startswith("+"):
            owner = line.split()[0]
        if not re.search(r"\b(pad|cal)\b", line):
            continue
        slicer = re.search(r"([0-3])$", owner or "")
        if not slicer:
            raise ValueError(f"{owner} uses pad or cal but belongs to no slicer")
        body = line if line.startswith("+") else line[len(owner):]
        body = re.sub(r"\bpad\b", f"pad{slicer.group(1)}", body)
        body = re.sub(r"\bcal\b", f"cal{slicer.group(1)}", body)
        lines[index] = body if line.startswith("+") else owner + body
    return "\n".join(lines)


# timing, in UI from t = 0: slicer k's window opens at k + 1.5 and its read comes 1.5 UI after it
# closes, at k modulo 4, with its logic clock CLOCK_LAG later

def read_time(slicer, cycle):
    return 4 * cycle + slicer


def first_cycle(settle=SETTLE):
    return math.ceil(settle / UI / 4)


class Schedule:
    """Pause times of one run, each with the .control lines that run there."""

    def __init__(self, max_step=MAX_STEP):
        self.events = {}
        self.max_step = max_step

    def at(self, when, *lines):
        self.events.setdefault(round(when, 6), []).extend(lines)

    def control(self):
        times = sorted(self.events)
        stop = (times[-1] + 0.5) * UI
        lines = []
        for index, when in enumerate(times):
            lines.append(f"stop when time > {when * UI:.6e}")
            lines.append(f"tran 1p {stop:.6e} 0 {self.max_step:.1e}" if index == 0 else "resume")
            lines.append("delete all")
            lines += self.events[when]
        lines.append("resume")
        return lines


# nutmeg snippets, one slicer at its read

def read_lines(slicer, when, tag, kind):
    """Window-end difference (outm - outp, mV) at the closing phase's falling crossing, the decision and
    the trim pins, echoed as one read line."""
    k = slicer
    closing = (slicer + 3) % 4
    lines = [f"let close{k} = -1",
             f"meas tran close{k} when v(ph{closing})=$&half fall=1 from={(when - 2) * UI:.6e} "
             f"to={(when - 1) * UI:.6e}",
             f"if close{k} < 0", f"  echo \"Error: no window end of slicer {k} before {when * UI:.4e}\"", "end",
             f"meas tran plus{k} find v(xslicers.outp{k}) at=close{k}",
             f"meas tran minus{k} find v(xslicers.outm{k}) at=close{k}",
             f"let d{k} = 1000 * (minus{k} - plus{k})",
             f"let decision{k} = 0", f"if v(q{k})[length(time)-1] > half", f"  let decision{k} = 1", "end",
             f"let finished{k} = 0", f"if v(done{k})[length(time)-1] > half", f"  let finished{k} = 1", "end",
             f"let failure{k} = 0", f"if v(failed{k})[length(time)-1] > half", f"  let failure{k} = 1", "end",
             f"let pins{k} = 0"]
    for bit in range(6):
        lines += [f"if v(t{k}_{bit})[length(time)-1] > half", f"  let pins{k} = pins{k} + {2 ** bit}", "end"]
    lines.append(f"echo \"read {tag} {kind} {k} $&pins{k} $&x{k} $&d{k} $&decision{k} $&finished{k} $&failure{k}\"")
    return lines


def bound_lines(slicer):
    """Tighten the bracket of the StrongARM's threshold at the integrator output: a decision of 1 puts it
    below the read, a 0 above. A read that contradicts the bracket drops its other side."""
    k = slicer
    return [f"if decision{k} > 0.5",
            f"  if d{k} < hi{k}", f"    let hi{k} = d{k}", f"    let hi_pins{k} = pins{k}", "  end",
            f"  if d{k} < lo{k}", f"    let lo{k} = -{UNKNOWN}", "  end",
            "else",
            f"  if d{k} > lo{k}", f"    let lo{k} = d{k}", f"    let lo_pins{k} = pins{k}", "  end",
            f"  if d{k} > hi{k}", f"    let hi{k} = {UNKNOWN}", "  end",
            "end"]


def set_pad(slicer):
    return [f"let volts = x{slicer} / 1000", f"alter voffset{slicer} dc = $&volts"]


def trial_lines(slicer, first):
    """Place the next pad trial where the integrator output should reach the middle of the bracket, or
    beyond a one-sided bracket by a width that doubles each time, on the slope at code 0.

    The first trial starts from the tied read at the chosen code, which bounds the bracket on the side
    of the decision at code 0, shifted by the difference between a driven pad and tied inputs that the
    slicer's last first trial showed. Later trials start from the last trial."""
    k = slicer
    known = f"lo{k} > -{UNKNOWN / 10} & hi{k} < {UNKNOWN / 10}"
    lines = [f"let target = 0",
             f"if {known}", f"  let target = (lo{k} + hi{k}) / 2", "else",
             f"  if hi{k} < {UNKNOWN / 10}", f"    let target = hi{k} - w{k}", f"    let w{k} = 2 * w{k}", "  end",
             f"  if lo{k} > -{UNKNOWN / 10}", f"    let target = lo{k} + w{k}", f"    let w{k} = 2 * w{k}", "  end",
             "end"]
    if first:
        # A slicer that flipped at every magnitude of side 1 ends at code 32, which calibration never
        # read, so its tied read is taken as the middle of the bracket.
        lines += [f"let tied{k} = d{k}", f"let tied_pins{k} = -1",
                  f"if zero{k} > 0.5 & hi{k} < {UNKNOWN / 10}", f"  let tied{k} = hi{k}",
                  f"  let tied_pins{k} = hi_pins{k}", "end",
                  f"if zero{k} < 0.5 & lo{k} > -{UNKNOWN / 10}", f"  let tied{k} = lo{k}",
                  f"  let tied_pins{k} = lo_pins{k}", "end",
                  f"if zero{k} < 0.5 & tied_pins{k} = 0", f"  let tied{k} = target", f"  let tied_pins{k} = -1", "end",
                  f"let x{k} = (target - tied{k} - shift{k}) / g{k}"]
    else:
        lines.append(f"let x{k} = x{k} + (target - d{k}) / g{k}")
    lines += [f"if x{k} > 100", f"  let x{k} = 100", "end",
              f"if x{k} < -100", f"  let x{k} = -100", "end"]
    return lines + set_pad(k)


def shift_lines(slicer):
    """After the first trial: the pad's shift of the integrator output against tied inputs, where the
    tied read was at the chosen code."""
    k = slicer
    return [f"if tied_pins{k} = pins{k}", f"  let shift{k} = d{k} - g{k} * x{k} - tied{k}", "end"]


def range_step_lines(slicer, first):
    """Secant step of a range search toward a zero integrator output. A search that starts balanced
    moves 1 mV all the same, so that its last reads give the slope."""
    k = slicer
    lines = [f"let range_slope{k} = {GAIN_GUESS}"] if first else []
    if not first:
        lines += [f"if abs(x{k} - previous_x{k}) > 0.01",
                  f"  let slope = (d{k} - previous_d{k}) / (x{k} - previous_x{k})",
                  "  if slope > 0.3 & slope < 30", f"    let range_slope{k} = slope", "  end",
                  "end"]
    lines += [f"let previous_x{k} = x{k}", f"let previous_d{k} = d{k}", f"let x{k} = x{k} - d{k} / range_slope{k}"]
    if first:
        lines += [f"if abs(d{k}) < {BALANCED}", f"  let x{k} = x{k} + 1", "end"]
    return lines + set_pad(k)


def code_lines(slicer, code):
    """Hold a slicer at a code through the harness override."""
    return [f"alter vcode{slicer}_{bit} dc = {'$&supply' if code >> bit & 1 else '0'}" for bit in range(6)]


# run schedule

def range_end_lines(slicer, code):
    """The last secant step of a range search, kept with its slope as the threshold estimate and gain of
    its code."""
    return range_step_lines(slicer, False) + [f"let edge{slicer}_{code} = x{slicer}",
                                              f"let slope{slicer}_{code} = range_slope{slicer}"]


def range_schedule(schedule, cycle, rounds):
    """Each slicer searches its threshold at one range code a round, a round of RANGE_READS windows, with
    the codes held through the override; returns the cycle of the last read. The first window after a
    change of code and pad can be off by several mV at the pad at ss, so a round's first read only goes
    into the log. The last read stands RANGE_SPREAD beyond the search's estimate, so that the reads
    give the slope as well."""
    schedule.at(read_time(0, cycle), "alter voverride dc = $&supply")
    for number, round_index in enumerate(rounds):
        start = cycle + number * RANGE_READS
        for k in range(4):
            code = RANGE_CODES[(k + round_index) % 4]
            tag = f"range{round_index}"
            if number:
                previous = RANGE_CODES[(k + rounds[number - 1]) % 4]
                schedule.at(read_time(k, start), *read_lines(k, read_time(k, start), f"range{rounds[number - 1]}",
                                                             "range"), *range_end_lines(k, previous))
            schedule.at(read_time(k, start), *code_lines(k, code), f"let x{k} = {RANGE_GUESS[code]}", *set_pad(k))
            for read in range(1, RANGE_READS):
                when = read_time(k, start + read)
                steps = range_step_lines(k, read == 2) if read > 1 else []
                if read == RANGE_READS - 1:
                    steps += [f"let x{k} = x{k} + {RANGE_SPREAD}", *set_pad(k)]
                schedule.at(when, *read_lines(k, when, tag, "range"), *steps)
    last = cycle + len(rounds) * RANGE_READS
    for k in range(4):
        previous = RANGE_CODES[(k + rounds[-1]) % 4]
        schedule.at(read_time(k, last), *read_lines(k, read_time(k, last), f"range{rounds[-1]}", "range"),
                    *range_end_lines(k, previous))
    return last


def estimate_lines(slicer, code):
    """Pad level for a code, on the line between the range thresholds at both ends of its side."""
    k = slicer
    base = code & 32
    top = base + 31
    share = (code & 31) / 31
    return [f"let x{k} = edge{k}_{base} + (edge{k}_{top} - edge{k}_{base}) * {share:.6f}",
            f"if x{k} > 100", f"  let x{k} = 100", "end",
            f"if x{k} < -100", f"  let x{k} = -100", "end", *set_pad(k)]


def sweep_schedule(schedule, cycle, chains=SWEEP_CODES):
    """Each slicer reads its chain of codes with the pad near each code's threshold. The window after a
    code change carries some of the trim's switching, so each code is read in the window after that.
    Returns the cycle by which every chain has read its last code."""
    for k, chain in enumerate(chains):
        schedule.at(read_time(k, cycle), *code_lines(k, chain[0]), *estimate_lines(k, chain[0]))
        for index, code in enumerate(chain):
            spent = read_time(k, cycle + 2 * index + 1)
            schedule.at(spent, *read_lines(k, spent, "spent", "sweep"))
            when = read_time(k, cycle + 2 * index + 2)
            lines = read_lines(k, when, "sweep", "sweep")
            if index + 1 < len(chain):
                lines += [*code_lines(k, chain[index + 1]), *estimate_lines(k, chain[index + 1])]
            schedule.at(when, *lines)
    return cycle + 2 * max(len(chain) for chain in chains)


def release_schedule(schedule, cycle):
    """Back to code 0 and the logic's own codes. A window keeps a few percent of the input of the
    window before, and the last range windows ran with the pad up to 60 mV from vref, so one window is
    spent before calibration starts."""
    for k in range(4):
        schedule.at(read_time(k, cycle), *code_lines(k, 0), f"let x{k} = 0", *set_pad(k))
    schedule.at(read_time(3, cycle), "alter voverride dc = 0")
    return cycle + 1


def path_schedule(schedule, cycle):
    """Calibration path against data path, with no mismatch, every slicer at code 0 and the pad at vref:
    PATH_READS windows with cal asserted, then as many with the pad driven, each block after a spent
    window. Cal is asserted with the release at cycle, whose spent window serves both. Returns the cycle
    of the last read."""
    for k in range(4):
        schedule.at(read_time(k, cycle), f"alter vcal{k} dc = $&supply")
        for read in range(PATH_READS):
            when = read_time(k, cycle + 2 + read)
            lines = read_lines(k, when, "path", "tied")
            if read == PATH_READS - 1:
                lines.append(f"alter vcal{k} dc = 0")
            schedule.at(when, *lines)
        for read in range(PATH_READS):
            when = read_time(k, cycle + PATH_READS + 3 + read)
            schedule.at(when, *read_lines(k, when, "path", "driven"))
    return cycle + 2 * PATH_READS + 2


def seed_schedule(schedule, seed, cycle, paths):
    """One seed from cycle on: mismatch, calibration with cal asserted, then the pad trials at the chosen
    code. Returns the cycle of the last read, where the next seed starts.

    Start stays asserted through the first SEED_SPENT windows. Where the seed before ended on side 1,
    the first window read 15 to 18 mV higher at the integrator output than the settled one at ss, which
    is enough to choose the side. The logic then drops CALIBRATION_SETTLE windows after its start and
    after every code change, as its settle count does on the chip (8 word clocks there), so each step
    votes on the second window at its code, 5.4 UI after the change. A trim unit that goes off leaves
    its sink's source node floating, which draws on the drain for a few windows."""
    first = cycle + 1 + SEED_SPENT
    for k in range(4):
        own = [(None, None, None)] * 4
        own[k] = paths[k]
        begin = read_time(k, cycle)
        schedule.at(begin, *mismatch.alter_lines(seed, own), f"alter vcal{k} dc = $&supply",
                    f"alter vstart{k} dc = $&supply", f"let x{k} = 0", *set_pad(k), f"let g{k} = slope{k}_0",
                    f"let lo{k} = -{UNKNOWN}", f"let hi{k} = {UNKNOWN}", f"let w{k} = {WIDEN}",
                    f"let lo_pins{k} = -1", f"let hi_pins{k} = -1")
        for window in range(CALIBRATION_WINDOWS):
            when = read_time(k, first + window)
            lines = read_lines(k, when, seed, "cal") + bound_lines(k)
            if window == 0:
                lines.append(f"alter vstart{k} dc = 0")
            if window == CALIBRATION_SETTLE:
                lines.append(f"let zero{k} = decision{k}")
            if window == CALIBRATION_WINDOWS - 1:
                lines += [f"alter vcal{k} dc = 0", *trial_lines(k, True)]
            schedule.at(when, *lines)
        for trial in range(TRIALS):
            when = read_time(k, first + CALIBRATION_WINDOWS + trial)
            lines = read_lines(k, when, seed, "trial") + bound_lines(k)
            if trial == 0:
                lines += shift_lines(k)
            if trial < TRIALS - 1:
                lines += trial_lines(k, False)
            schedule.at(when, *lines)
    return side_schedule(schedule, seed, cycle + 1 + SEED_SPENT + CALIBRATION_WINDOWS + TRIALS - 1)


def side_tag(seed, code):
    return f"{seed}@{code}"


def side_schedule(schedule, seed, cycle):
    """Threshold searches at each of SIDE_CODES under the seed's mismatch, after its trials, which read
    last at cycle. The override goes on at slicer 0's last trial with every slicer's code lines at the
    code it has, and each slicer moves to code 0 after its own last trial, so every search starts as a
    range search does. The search at code 0 starts at the last trial's pad level moved by the trim's
    shift from the chosen code, the one at code 32 where the one at code 0 ended. Each spends its first
    window, takes a secant step on the gain at code 0, a second on the slope of its own two reads,
    and reads once more RANGE_SPREAD beyond that estimate on the far side from its last read. The
    threshold comes from the line through its last FITTED reads. The override is released after slicer 3's
    last read, and the next seed starts a cycle later, so that its first calibration read comes at least
    6.5 UI after the release."""
    schedule.at(read_time(0, cycle), *[line for k in range(4) for line in held_code_lines(k)],
                "alter voverride dc = $&supply")
    start = cycle
    for number, code in enumerate(SIDE_CODES):
        for k in range(4):
            guess = side_guess_lines(k) if number == 0 else [f"let x{k} = x{k} + edge{k}_32 - edge{k}_0", *set_pad(k)]
            schedule.at(read_time(k, start), *code_lines(k, code), f"let range_slope{k} = slope{k}_0", *guess)
            for read in range(1, SIDE_READS + 1):
                when = read_time(k, start + read)
                schedule.at(when, *read_lines(k, when, side_tag(seed, code), "side"), *side_step_lines(k, read))
        start += SIDE_READS
    schedule.at(read_time(3, start), "alter voverride dc = 0")
    return start + 1


def side_guess_lines(slicer):
    """Pad level for the search at code 0: the last trial's, moved by the trim's shift from the chosen code
    to code 0 on the line between the slicer's range thresholds of that side."""
    k = slicer
    return ["let chosen_side = floor(pins{k} / 32)".format(k=k),
            f"let chosen_magnitude = pins{k} - 32 * chosen_side",
            f"let chosen_edge = edge{k}_0 + (edge{k}_31 - edge{k}_0) * chosen_magnitude / 31",
            "if chosen_side > 0.5",
            f"  let chosen_edge = edge{k}_32 + (edge{k}_63 - edge{k}_32) * chosen_magnitude / 31",
            "end",
            f"let x{k} = x{k} + edge{k}_0 - chosen_edge", *set_pad(k)]


def held_code_lines(slicer):
    """The override's code lines of a slicer at the pins of its last read."""
    k = slicer
    lines = [f"let rest = pins{k}"]
    for bit in range(6):
        lines += ["let level = supply * (rest - 2 * floor(rest / 2))", f"alter vcode{k}_{bit} dc = $&level",
                  "let rest = floor(rest / 2)"]
    return lines


def side_step_lines(slicer, read):
    """The pad's next level after read number read (1 to SIDE_READS) of a side search."""
    k = slicer
    if read == 2:
        return [f"let previous_x{k} = x{k}", f"let previous_d{k} = d{k}", f"let x{k} = x{k} - d{k} / range_slope{k}",
                *set_pad(k)]
    if read == 3:
        return [f"if abs(x{k} - previous_x{k}) > 0.01",
                f"  let slope = (d{k} - previous_d{k}) / (x{k} - previous_x{k})",
                "  if slope > 0.3 & slope < 30", f"    let range_slope{k} = slope", "  end",
                "end",
                f"let estimate = x{k} - d{k} / range_slope{k}",
                f"if x{k} < estimate", f"  let x{k} = estimate + {RANGE_SPREAD}", "else",
                f"  let x{k} = estimate - {RANGE_SPREAD}", "end", *set_pad(k)]
    return []


def bench_body(harness, seeds, rounds, sweep=(), path=False, level=LEVELS["long"], slicers=SLICERS, settle=SETTLE,
               max_step=MAX_STEP):
    """The deck's body: sweep is the chains of codes to sweep, if any."""
    full = sorted(rounds) == list(range(len(RANGE_CODES)))
    if (sweep or path) and not full:
        raise ValueError("the sweep and the calibration path check need every range round before them")
    schedule = Schedule(max_step)
    cycle = first_cycle(settle)
    if rounds:
        cycle = range_schedule(schedule, cycle, rounds)
        if sweep:
            cycle = sweep_schedule(schedule, cycle, sweep)
        release = cycle
        cycle = release_schedule(schedule, cycle)
        if path:
            cycle = path_schedule(schedule, release)
    paths = mismatch.slicer_paths("xslicers", trims=True)
    for seed in seeds:
        cycle = seed_schedule(schedule, seed, cycle, paths)

    saved = "ph0 ph1 ph2 ph3 " + " ".join(f"q{k} done{k} failed{k} xslicers.outp{k} xslicers.outm{k} "
                                           + " ".join(f"t{k}_{bit}" for bit in range(6)) for k in range(4))
    control = [".control", "set xtrtol=7", "let supply = @vsupply[dc]", "let half = supply / 2",
               *[f"let x{k} = 0" for k in range(4)], *[f"let slope{k}_0 = {GAIN_GUESS}" for k in range(4)],
               *[f"let shift{k} = 0" for k in range(4)],
               f"save {saved}", *schedule.control(), ".endc"]
    return "\n".join(circuit(harness, Path(slicers), level) + control)


def circuit(harness, slicers, level):
    clocks = [f"clock{k}" for k in reversed(range(4))]
    starts = [f"start{k}" for k in reversed(range(4))]
    decisions = [f"q{k}" for k in reversed(range(4))]
    controls = clocks + starts + decisions + ["reset_n", "valid", "override"]
    code_nets = [f"code{k}_{bit}" for k in reversed(range(4)) for bit in reversed(range(6))]
    inputs = controls + code_nets
    drives = [f"trim_drive{k}_{bit}" for k in reversed(range(4)) for bit in reversed(range(6))]
    outputs = drives + [f"done{k}" for k in reversed(range(4))] + [f"failed{k}" for k in reversed(range(4))]
    trims = " ".join(f"t{k}_{bit}" for k in range(4) for bit in range(6))
    return [
        ".option rshunt=1e10",
        ".options klu vntol=1e-3 abstol=1e-9",
        split_pins(slicers.read_text()),
        "",
        "* supplies ramp up from 0 V, as in the lane",
        "vsupply vdd 0 dc {vdd} pwl(0 0 50p {vdd})",
        "vbench bench 0 dc {vdd} pwl(0 0 50p {vdd})",
        "",
        "* phases into inverters sized like the phase buffer's output stage; phase k rises at (k+1.5) UI",
        "* B sources draw the pulses without breakpoints, which cost a fifth of the time points",
        *[f"bsource{k} source{k} 0 " + sim.pulse(*levels, start * UI - PHASE_EDGE / 2, PHASE_EDGE, PHASE_EDGE,
                                                 2 * UI - PHASE_EDGE, 4 * UI)
          for k, (levels, start) in enumerate(PHASE_SOURCES)],
        ".subckt bench_inverter a y vdd vss",
        "Np y a vdd vdd pmos_lvt l=21n nfin=12 asej=10.8e-15 adej=10.8e-15 psej=390e-9 pdej=390e-9",
        "Nn y a vss vss nmos_lvt l=21n nfin=9 asej=8.1e-15 adej=8.1e-15 psej=309e-9 pdej=309e-9",
        ".ends",
        *[f"Xphase{k} source{k} ph{k} bench 0 bench_inverter" for k in range(4)],
        "",
        "* reset request from the supply ramp to 0.6 ns, as the lane sends it",
        f"vrequest request 0 pwl(0 0 50p {{vdd}} {RESET_END:.4e} {{vdd}} {RESET_END + 20e-12:.4e} 0)",
        "rrequest request rst 1k",
        "",
        "* each slicer's pad at the mode's level plus its own trial, through 25 ohm and the pad capacitance",
        f"vbase base 0 dc {level}",
        *[line for k in range(4) for line in (f"voffset{k} offset{k} base dc 0", f"rpad{k} offset{k} pad{k} 25",
                                              f"cpad{k} pad{k} 0 150f")],
        f"vreference reference 0 dc {level}",
        "rvref reference vref 200",
        "cvref vref 0 1p",
        *[line for k in range(4) for line in (f"vcal{k} cal_source{k} 0 dc 0", f"rcal{k} cal_source{k} cal{k} 1k")],
        "",
        "Xslicers pad0 pad1 pad2 pad3 vref cal0 cal1 cal2 cal3 rst ph0 ph1 ph2 ph3",
        f"+ {trims}",
        "+ q0 q1 q2 q3 vdd 0 offset_slicers",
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
        "* Each slicer's logic clock rises through vdd/2 just after its read, every 4 UI. The clocks are",
        "* sines, which unlike pulses put no breakpoints into the analog time steps.",
        *[f"vclock{k} clock{k} 0 sin({{vdd/2}} {{vdd/2}} {1 / (4 * UI):.6e} {(k + CLOCK_LAG) * UI:.6e})"
          for k in range(4)],
        "vreset_n reset_n 0 pwl(0 0 0.5n 0 0.52n {vdd})",
        "vvalid valid 0 dc {vdd} pwl(0 0 50p {vdd})",
        "voverride override 0 dc 0",
        *[f"v{name} {name} 0 dc 0" for name in starts + code_nets],
        "",
        "* the calibration logic in Icarus, its pins through 1 kohm into the trim inputs",
        f"ainputs [{' '.join(inputs)}] [{' '.join('digital_' + name for name in inputs)}] bridge_in",
        ".model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f"aharness [{' '.join('digital_' + name for name in inputs)}] "
        f"[{' '.join('digital_' + name for name in outputs)}] harness",
        f".model harness d_cosim simulation=\"ivlng\" sim_args=[\"{harness}\"] delay=1p",
        f"aoutputs [{' '.join('digital_' + name for name in outputs)}] [{' '.join(outputs)}] bridge_out",
        ".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p",
        *[f"rtrim{k}_{bit} trim_drive{k}_{bit} t{k}_{bit} 1k" for k in range(4) for bit in range(6)],
        "",
    ]


# results

@dataclass
class Read:
    tag: str
    kind: str
    slicer: int
    code: int
    x: float
    d: float
    q: int
    done: int
    failed: int


def pins_code(pins):
    """The trim code that a pin pattern carries, the inverse of codes.trim_pins."""
    pins = int(round(pins))
    if not 0 <= pins < 64:
        raise ValueError(f"trim pins {pins} out of range")
    return pins


def position(code):
    """A code's place in the trim's order, in steps: the magnitude, negative on side 1, so that codes 0
    and 32 share place 0."""
    return -(code & 31) if code & 32 else code & 31


def parse(log):
    """Every read line of a run's log, in order."""
    reads = []
    for line in log.split("\n"):
        line = line.strip()
        if not line.startswith("read "):
            continue
        match = READ.match(line)
        if not match:
            raise ValueError(f"garbled read line: {line!r}")
        tag, kind, slicer, *numbers = match.groups()
        try:
            pins, x, d, q, done, failed = (float(number) for number in numbers)
        except ValueError:
            raise ValueError(f"garbled read line: {line!r}") from None
        if not all(math.isfinite(value) for value in (pins, x, d, q, done, failed)):
            raise ValueError(f"read is not a number: {line!r}")
        reads.append(Read(tag, kind, int(slicer), pins_code(pins), x, d, int(q > 0.5), int(done > 0.5),
                          int(failed > 0.5)))
    return reads


def grouped(reads, seeds, rounds, sweep=(), path=False):
    """Reads by (tag, slicer), checked complete: CALIBRATION_WINDOWS calibration reads and TRIALS trials
    a seed, RANGE_READS a range round, a read of every code of the slicer's sweep, and PATH_READS tied
    and then PATH_READS driven reads of the calibration path check."""
    groups = {}
    for read in reads:
        groups.setdefault((read.tag, read.slicer), []).append(read)
    missing = []
    for seed in seeds:
        for k in range(4):
            kinds = [read.kind for read in groups.get((seed, k), [])]
            if kinds != ["cal"] * CALIBRATION_WINDOWS + ["trial"] * TRIALS:
                missing.append(f"{seed} slicer {k}")
            for code in SIDE_CODES:
                reads = groups.get((side_tag(seed, code), k), [])
                if [read.kind for read in reads] != ["side"] * SIDE_READS or any(read.code != code for read in reads):
                    missing.append(f"{seed} slicer {k} at code {code}")
    for round_index in rounds:
        for k in range(4):
            kinds = [read.kind for read in groups.get((f"range{round_index}", k), [])]
            if kinds != ["range"] * RANGE_READS:
                missing.append(f"range{round_index} slicer {k}")
    if sweep:
        for k, chain in enumerate(sweep):
            for tag in ("spent", "sweep"):
                found = [read.code for read in groups.get((tag, k), []) if read.kind == "sweep"]
                if found != list(chain):
                    missing.append(f"{tag} slicer {k}")
    if path:
        for k in range(4):
            kinds = [read.kind for read in groups.get(("path", k), [])]
            if kinds != ["tied"] * PATH_READS + ["driven"] * PATH_READS:
                missing.append(f"path slicer {k}")
    if missing:
        raise ValueError(f"the run's reads are incomplete for {', '.join(missing[:6])}")
    return groups


def bracket(reads):
    """The StrongARM's threshold at the integrator output lies between the highest read that decided 0
    and the lowest that decided 1. Reads that cross by no more than TIE decided on one threshold, which
    lies between them: an untrimmed slicer with no mismatch sits within 0.03 mV of balance with its
    inputs tied, and at ss two slicers decided both ways on reads 0.11 mV apart at the output. Otherwise trials come first; a calibration read that contradicts them is left out and
    counted."""
    def bounds(chosen):
        low = max((read.d for read in chosen if not read.q), default=-math.inf)
        high = min((read.d for read in chosen if read.q), default=math.inf)
        return low, high

    low, high = bounds(reads)
    if low < high:
        return low, high, 0
    if low - high <= TIE:
        return high, low, 0
    trials = [read for read in reads if read.kind == "trial"]
    low, high = bounds(trials)
    kept = [read for read in reads if read.kind != "trial" and (read.d > low if read.q else read.d < high)]
    low, high = bounds(trials + kept)
    if low >= high:
        low, high = bounds(trials)
    return low, high, len(reads) - len(trials) - len(kept)


def line_fit(points):
    """Least-squares intercept and slope of (x, y) points."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if count < 2 or spread <= 0:
        raise ValueError("the trials give no slope")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return mean_y - slope * mean_x, slope


def signed_code(code):
    """A trim code as a signed magnitude, side 1 counting negative."""
    return -(code & 31) if code & 32 else code & 31


def slicer_row(seed, slicer, reads, slopes, sides=None):
    """One slicer's figures for one seed (mV and V/V).

    The trials after the first give the integrator output with the pad at vref, on the gain that the
    range searches give at the chosen code (slopes, by slicer and code). The first trial follows the last
    code change and the release of cal, which moved its output by 0.2 mV at the pad on average and by up
    to 0.6 mV at ss, so it only bounds the bracket. The residual is the pad level at which the output reaches the end of the
    bracket farther from zero, the middle the level at its middle, and the uncertainty half the bracket.
    The offset before trim is the pad level at which the output at code 0 reaches the middle of the
    bracket, on the line of the search at code 0 under the seed's mismatch, and the side change that
    level less the one at code 32 (sides, lines by code, from side_lines). Both take the StrongARM's own
    threshold from the bracket, so they need a closed one."""
    calibration = [read for read in reads if read.kind == "cal"]
    trials = [read for read in reads if read.kind == "trial"]
    if not calibration or len(trials) < 2:
        raise ValueError(f"{seed} slicer {slicer}: too few calibration reads or trials")
    chosen = trials[0].code
    if any(read.code != chosen for read in trials):
        raise ValueError(f"{seed} slicer {slicer}: the code moved during the trials")
    if calibration[0].code != 0:
        raise ValueError(f"{seed} slicer {slicer}: calibration did not start at code 0")
    gain = along_side(slopes, slicer, chosen)
    if gain <= 0:
        raise ValueError(f"{seed} slicer {slicer}: no gain ({gain:.3f} at code {chosen})")
    intercept = mean([read.d - gain * read.x for read in trials[1:]])
    low, high, conflicts = bracket(reads)
    row = {"seed": seed, "slicer": slicer, "trim": chosen, "code": signed_code(chosen), "gain": gain,
           "failed": trials[-1].failed, "done": trials[0].done, "conflicts": conflicts,
           "residual": None, "middle": None, "uncertainty": None, "untrimmed": None, "side_change": None}
    if not (math.isfinite(low) and math.isfinite(high)):
        return row
    row["residual"] = max(((low - intercept) / gain, (high - intercept) / gain), key=abs)
    row["middle"] = ((low + high) / 2 - intercept) / gain
    row["uncertainty"] = (high - low) / (2 * gain)
    if sides:
        level = {code: ((low + high) / 2 - intercept_code) / slope for code, (intercept_code, slope) in sides.items()}
        row["untrimmed"] = level[0]
        row["side_change"] = level[0] - level[32]
    return row


def side_lines(groups, seed, slicer):
    """Intercept (mV at the output) and slope (V/V) of a slicer's output against the pad at each of
    SIDE_CODES under a seed's mismatch, each through its search's last FITTED reads, which must have
    settled near the output's zero."""
    found = {}
    for code in SIDE_CODES:
        reads = groups.get((side_tag(seed, code), slicer))
        if not reads or len(reads) < SIDE_READS:
            raise ValueError(f"{seed} slicer {slicer} has too few reads at code {code}")
        range_threshold(reads)
        found[code] = (line_fit([(read.x, read.d) for read in reads[-FITTED:]])[0], range_slope(reads))
    return found


def along_side(values, slicer, code):
    """A value at a code on the line between its side's values at magnitudes 0 and 31, by slicer and code."""
    base, top = code & 32, (code & 32) + 31
    if (slicer, base) not in values or (slicer, top) not in values:
        raise ValueError(f"slicer {slicer} has no range search at code {base} or {top}")
    return values[(slicer, base)] + (values[(slicer, top)] - values[(slicer, base)]) * (code & 31) / 31


def range_threshold(reads):
    """Code and threshold (mV) of one threshold search at a held code: the zero of the line through its
    last three reads, which the steps before bring near the threshold. The output bends by half its slope
    over 20 mV near the top codes, so the reads before only steer the search. Successive windows scatter
    by about 1 mV at the output, so reads a fraction of a mV apart give no slope of their own."""
    code = reads[0].code
    if any(read.code != code for read in reads):
        raise ValueError("the code moved during a range search")
    last = reads[-FITTED:]
    intercept, _ = line_fit([(read.x, read.d) for read in last])
    threshold = -intercept / range_slope(reads)
    nearest = min(abs(threshold - read.x) for read in last)
    if nearest > SETTLED:
        raise ValueError(f"the search at code {code} did not settle ({threshold:.2f} mV, {nearest:.2f} mV "
                         "from its nearest read)")
    return code, threshold


def range_slope(reads):
    """Slope of the integrator output against the pad (V/V), fitted to the last FITTED reads of a search."""
    if len(reads) <= FITTED:
        raise ValueError(f"the search at code {reads[0].code} has {len(reads)} reads, too few to fit")
    try:
        slope = line_fit([(read.x, read.d) for read in reads[-FITTED:]])[1]
    except ValueError:
        slope = 0
    if slope <= 0:
        raise ValueError(f"the range search at code {reads[0].code} gives no slope")
    return slope


def range_reads(groups):
    """Range reads by (slicer, code)."""
    found = {}
    for (tag, slicer), reads in groups.items():
        if tag.startswith("range"):
            found[(slicer, reads[0].code)] = reads
    return found


def sweep_figures(groups, direction, chains=SWEEP_CODES):
    """Largest step of the trim between neighbouring codes, referred to the pad, and the steps against the
    trim's order. Each sweep read's threshold is its pad level less its output over the gain, where the
    gain runs linearly from the range search at the middle of its side to the one at its end. The spent
    windows give the largest shift of a threshold in the window right after a step of the sweep; the
    first code of a chain follows the range searches' large pad levels and is left out of that."""
    slopes = {key: range_slope(reads) for key, reads in range_reads(groups).items()}
    steps, spent_shifts = [], []
    for k, chain in enumerate(chains):
        thresholds = {}
        for tag in ("sweep", "spent"):
            reads = groups.get((tag, k), [])
            if [read.code for read in reads] != list(chain):
                raise ValueError(f"the sweep of slicer {k} read codes {[read.code for read in reads]}, not {list(chain)}")
            thresholds[tag] = [read.x - read.d / along_side(slopes, k, read.code) for read in reads]
        spent_shifts += [abs(spent - settled) for spent, settled in zip(thresholds["spent"][1:], thresholds["sweep"][1:])]
        for (first, low), (second, high) in zip(zip(chain, thresholds["sweep"]), zip(chain[1:], thresholds["sweep"][1:])):
            apart = position(second) - position(first)
            if abs(apart) == 1:
                steps.append((direction * (high - low) * (1 if apart > 0 else -1), first, second))
    if not steps:
        raise ValueError("the sweep gives no step")
    largest = max(steps, key=lambda step: abs(step[0]))
    return {"trim_step_max_mv": abs(largest[0]), "trim_step_max_codes": f"{largest[1]}-{largest[2]}",
            "trim_reversals": sum(1 for step in steps if step[0] <= 0), "trim_steps_swept": len(steps),
            "trim_spent_shift_max_mv": max(spent_shifts)}


def range_figures(groups):
    """Smaller side of the trim's range over the slicers, against the middle of codes 0 and 32, before any
    mismatch, and the side that lowers the threshold of a slicer deciding 1."""
    thresholds = {}
    for (tag, slicer), reads in groups.items():
        if tag.startswith("range"):
            code, threshold = range_threshold(reads)
            thresholds[(slicer, code)] = threshold
    slicers = sorted({slicer for slicer, _ in thresholds})
    incomplete = [k for k in slicers if any((k, code) not in thresholds for code in RANGE_CODES)]
    if incomplete or not slicers:
        raise ValueError(f"range searches are missing for slicers {incomplete or 'all'}")
    high, low = [], []
    for k in slicers:
        middle = (thresholds[(k, 0)] + thresholds[(k, 32)]) / 2
        high.append(thresholds[(k, 31)] - middle)
        low.append(middle - thresholds[(k, 63)])
    direction = 1 if sum(high) > 0 else -1
    return {
        "trim_range_mv": min(min(direction * value for value in high), min(direction * value for value in low)),
        "trim_side_for_ones": 0 if direction > 0 else 1,
    }


def path_errors(groups, slopes):
    """Threshold with the pad driven at vref less the threshold with the inputs tied, referred to the pad
    through the gain at code 0, of each slicer with no mismatch (mV, by slicer), with the standard error
    of each from the scatter of its reads."""
    errors = {}
    for k in range(4):
        reads = groups.get(("path", k), [])
        tied = [read.d for read in reads if read.kind == "tied"]
        driven = [read.d for read in reads if read.kind == "driven"]
        if len(tied) < 2 or len(driven) < 2:
            raise ValueError(f"slicer {k} has too few calibration path reads")
        if any(read.code != 0 for read in reads):
            raise ValueError(f"slicer {k} left code 0 during the calibration path reads")
        if (k, 0) not in slopes:
            raise ValueError(f"slicer {k} has no range search at code 0")
        gain = slopes[(k, 0)]
        spread = math.sqrt(variance(tied) / len(tied) + variance(driven) / len(driven))
        errors[k] = ((mean(tied) - mean(driven)) / gain, spread / gain)
    return errors


def mean(values):
    return sum(values) / len(values)


def variance(values):
    middle = mean(values)
    return sum((value - middle) ** 2 for value in values) / (len(values) - 1)


def path_figures(groups):
    """The largest calibration path error of the slicers (mV) with its slicer and sign, and the largest
    standard error."""
    slopes = {key: range_slope(reads) for key, reads in range_reads(groups).items()}
    errors = path_errors(groups, slopes)
    worst = max(errors, key=lambda k: abs(errors[k][0]))
    return {"cal_path_error_mv": abs(errors[worst][0]), "cal_path_uncertainty_mv": max(error for _, error in errors.values()),
            "cal_path_slicer": worst, "cal_path_signed_mv": errors[worst][0]}


def figures(groups, seeds):
    """The bench's figures and one row a slicer and seed. Every gain comes from the range searches, which
    run before any mismatch."""
    ranges = range_reads(groups)
    slopes = {key: range_slope(reads) for key, reads in ranges.items()}
    rows = [slicer_row(seed, k, groups[(seed, k)], slopes, side_lines(groups, seed, k))
            for seed in seeds for k in range(4)]
    if not rows:
        raise ValueError("no seed was run")
    open_rows = [f"{row['seed']} slicer {row['slicer']}" for row in rows if row["residual"] is None]
    measured = [row for row in rows if row["residual"] is not None]
    untrimmed = [abs(row["untrimmed"]) for row in rows if row["untrimmed"] is not None]
    side_changes = [abs(row["side_change"]) for row in rows if row["side_change"] is not None]
    found = {"residual_mv": max(abs(row["residual"]) for row in measured) if measured else None,
             "untrimmed_mv": max(untrimmed) if untrimmed else None,
             "side_change_mv": max(side_changes) if side_changes else None,
             "samples": len(rows) // 4,
             "failed_slicers": sum(row["failed"] for row in rows),
             "calibrations_unfinished": sum(1 - row["done"] for row in rows),
             "residual_uncertainty_mv": max((row["uncertainty"] for row in measured), default=None),
             "residuals_unbracketed": len(open_rows),
             "bracket_conflicts": sum(row["conflicts"] for row in rows)}
    largest = max(rows, key=lambda row: (abs(row["code"]), -row["gain"]))
    found.update({"largest_trim": abs(largest["code"]), "gain_largest_trim_v_per_v": largest["gain"],
                  "gain_untrimmed_v_per_v": min(along_side(slopes, k, 0) for k in range(4))})
    return found, rows, open_rows


# runs

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def build_harness(folder, calibration):
    if not shutil.which("iverilog"):
        raise SystemExit("iverilog is not on the PATH; the offset bench needs Icarus Verilog for the calibration logic")
    if not Path(calibration).exists():
        raise SystemExit(f"{calibration} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    target = (folder / "offset_harness.vvp").resolve()
    done = subprocess.run(["iverilog", "-g2012", f"-Poffset_harness.SETTLE={CALIBRATION_SETTLE}", "-o", str(target),
                           str(HARNESS), str(calibration)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise SystemExit(f"iverilog failed on the offset harness:\n{done.stdout}{done.stderr}")
    return target


def run_mode(folder, harness, mode, seeds, corner, max_step):
    """One mode's whole run (range searches, sweep, calibration path check and seeds), its reads grouped."""
    rounds = list(range(len(RANGE_CODES)))
    body = bench_body(harness, seeds, rounds, SWEEPS[mode], path=True, level=LEVELS[mode], max_step=max_step)
    log = sim.run(sim.compose(body, corner, f"offset bench, {mode} mode"), folder, "offset", minutes=60)
    return grouped(parse(log), seeds, rounds, SWEEPS[mode], path=True)


def mode_figures(groups, seeds, chains):
    """Every figure of one mode's run, its rows and the slicers whose trials left the bracket open."""
    found, rows, open_rows = figures(groups, seeds)
    found.update(range_figures(groups))
    found.update(sweep_figures(groups, 1 if found["trim_side_for_ones"] == 0 else -1, chains))
    found.update(path_figures(groups))
    return found, rows, open_rows


# The figures judged in both modes, each with the choice that gives the worse mode
WORSE = {"residual_mv": max, "untrimmed_mv": max, "side_change_mv": max, "trim_step_max_mv": max, "trim_range_mv": min, "samples": min,
         "cal_path_error_mv": max}


def worse_mode(by_mode):
    """Each figure of WORSE from the worse mode, and that mode by figure."""
    found, modes = {}, {}
    for name, choose in WORSE.items():
        missing = [mode for mode, figures in by_mode.items() if figures.get(name) is None]
        if missing or not by_mode:
            raise ValueError(f"{name} is missing in the {' and '.join(missing) or 'no'} mode run")
        value, mode = choose((figures[name], mode) for mode, figures in by_mode.items())
        found[name] = value
        modes[name] = mode
    return found, modes


def mode_name(name, mode):
    """A figure's name with its mode, before its unit: residual_mv in long mode is residual_long_mv."""
    for unit in ("_mv", "_v_per_v"):
        if name.endswith(unit):
            return f"{name[:-len(unit)]}_{mode}{unit}"
    return f"{name}_{mode}"


def table(rows):
    columns = ("seed", "slicer", "untrimmed", "side_change", "code", "residual", "middle", "uncertainty", "gain",
               "failed", "conflicts")
    text = " ".join(columns) + "\n"
    for row in rows:
        text += " ".join("-" if row[name] is None else f"{row[name]:.3f}" if isinstance(row[name], float)
                         else str(row[name]) for name in columns) + "\n"
    return text


def main():
    parser = argparse.ArgumentParser(description="Slicer offset with mismatch seeds, calibrated by the logic, in transistors.")
    parser.add_argument("--corner", default=None, help="tt, ss or ff (default: signoff's header, else tt)")
    parser.add_argument("--seeds", type=int, default=len(mismatch.OFFSET_SEEDS), help="how many of the named seeds")
    parser.add_argument("--mode", choices=("both",) + MODES, default="both", help="the modes' levels to run at")
    parser.add_argument("--calibration", default=str(CALIBRATION), help="the logic's offset calibration module")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step (s)")
    parser.add_argument("--out", default=None, help="run folder")
    args = parser.parse_args()

    signed = bool(os.environ.get("SIGNOFF_HEADER")) and args.corner is None
    corner = None if signed else (args.corner or "tt")
    if signed:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = Path(args.out) if args.out else ROOT / "build" / "runs" / "offset" / corner
    if not 2 <= args.seeds <= len(mismatch.OFFSET_SEEDS):
        raise SystemExit(f"--seeds must be 2 to {len(mismatch.OFFSET_SEEDS)}")
    netlist = sim.netlist_path()
    missing = mismatch.missing_devices(netlist)
    if missing:
        raise SystemExit(f"the netlist lacks the matched devices {', '.join(missing)}")

    began = time.process_time()
    harness = build_harness(folder, Path(args.calibration))
    seeds = list(mismatch.OFFSET_SEEDS[:args.seeds]) + list(mismatch.CASES)
    modes = MODES if args.mode == "both" else (args.mode,)

    # one ngspice run a mode, side by side
    try:
        with ThreadPoolExecutor(max_workers=len(modes)) as pool:
            parts = list(pool.map(lambda mode: run_mode(folder / mode, harness, mode, seeds, corner, args.max_step),
                                  modes))
        results = {mode: mode_figures(groups, seeds, SWEEPS[mode]) for mode, groups in zip(modes, parts)}
        by_mode = {mode: found for mode, (found, _, _) in results.items()}
        worse, worse_modes = worse_mode(by_mode)
    except (sim.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1

    for mode, (_, rows, _) in results.items():
        (folder / f"offset_table_{mode}.txt").write_text(table(rows))
    slicers = sum(len(rows) for _, rows, _ in results.values())
    print(f"note: {slicers} slicers, {mismatch.SIGMA * 1e3:.0f} mV sigma on one device of every matched pair of the "
          f"integrator, trim and StrongARM; {' and '.join(f'{mode} mode at {LEVELS[mode]} V' for mode in modes)}; "
          f"calibration by {Path(args.calibration).name} with one vote a step, {CALIBRATION_SETTLE} window dropped "
          "after each code change")
    for name in mismatch.CASES:
        for mode, (_, rows, _) in results.items():
            case_rows = [row for row in rows if row["seed"] == name and row["residual"] is not None]
            if case_rows:
                worst = max(case_rows, key=lambda row: abs(row["residual"]))
                print(f"note: named case {name}, {mode} mode: worst residual {worst['residual']:+.2f} mV on slicer "
                      f"{worst['slicer']} at code {worst['trim']}")
        absent = mismatch.case_devices_absent(name)
        if absent:
            print(f"note: named case {name} lists {', '.join(absent)}, which the cells do not hold")
    worst_path = by_mode[worse_modes["cal_path_error_mv"]]
    print(f"note: the largest calibration path error is {worst_path['cal_path_signed_mv']:+.3f} mV, "
          f"{worse_modes['cal_path_error_mv']} mode, slicer {worst_path['cal_path_slicer']}")
    for name in ("residual_mv", "trim_step_max_mv", "trim_range_mv"):
        print(f"note: {name} from the {worse_modes[name]} mode")
    for mode, found in by_mode.items():
        print(f"note: the largest trim step of the {mode} mode lies between codes {found['trim_step_max_codes']}")
    for name, value in worse.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    for mode, found in by_mode.items():
        for name, value in found.items():
            if value is not None and name not in ("trim_step_max_codes", "cal_path_slicer", "cal_path_signed_mv"):
                label = mode_name(name, mode)
                print(f"{label} = {value:.3f}" if isinstance(value, float) else f"{label} = {value}")
    print(f"cpu_s = {time.process_time() - began + child_seconds():.0f}")

    open_rows = [f"{mode} mode {row}" for mode, (_, _, rows) in results.items() for row in rows]
    if open_rows:
        print(f"the pad trials did not bracket the threshold of {', '.join(open_rows[:8])}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
