import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[1]), str(HERE)]

import offset  # noqa: E402
from trolleylink import codes, mismatch, sim  # noqa: E402

CASES = HERE.parents[1] / "tests" / "cases"
SEED = "offset00"


# the bench's copy of rx_slicers

def test_split_pins_gives_each_slicer_its_own_pad_and_cal():
    original = offset.SLICERS.read_text()
    split = offset.split_pins(original)
    assert re.search(r"^\.subckt offset_slicers pad0 pad1 pad2 pad3 vref cal0 cal1 cal2 cal3 rst ph0", split, re.M)
    for k in range(4):
        assert re.search(rf"^Xintegrator{k} pad{k} vref cal{k} bias ", split, re.M)
    assert "Xreplica vref vref vss bias" in split
    assert not re.search(r"\b(pad|cal)\b", split.split(".subckt offset_slicers", 1)[1])
    # nothing else moves
    assert len(split.split("\n")) == len(original.split("\n"))
    changed = [pair for pair in zip(original.split("\n"), split.split("\n")) if pair[0] != pair[1]]
    assert len(changed) == 6


def test_split_pins_refuses_what_it_cannot_place():
    original = offset.SLICERS.read_text()
    with pytest.raises(ValueError, match="belongs to no slicer"):
        offset.split_pins(original.replace("Xreplica vref vref vss bias", "Xreplica pad vref vss bias"))
    with pytest.raises(ValueError, match="pad, vref and cal"):
        offset.split_pins(original.replace("rx_slicers pad vref cal", "rx_slicers vref pad cal"))
    with pytest.raises(ValueError, match="ends"):
        offset.split_pins(original.replace(".ends rx_slicers", ".ends"))


# timing of the run

def events(schedule, pattern):
    return sorted(when for when, lines in schedule.events.items() if any(re.search(pattern, line) for line in lines))


def test_each_slicer_is_read_once_a_cycle_after_its_own_window():
    schedule = offset.Schedule()
    cycle = offset.seed_schedule(schedule, SEED, 20, mismatch.slicer_paths("xslicers", trims=True))
    side_reads = len(offset.SIDE_CODES) * offset.SIDE_READS
    # six steps of one vote, each after a dropped window
    assert offset.CALIBRATION_WINDOWS == 12
    assert cycle == 20 + offset.SEED_SPENT + 12 + offset.TRIALS + side_reads + 1
    for k in range(4):
        reads = events(schedule, rf"^meas tran close{k} ")
        assert len(reads) == 12 + offset.TRIALS + side_reads
        assert all(when % 4 == pytest.approx(k) for when in reads)
        assert [b - a for a, b in zip(reads, reads[1:])] == [4] * (len(reads) - 1)
        # the window read closes 1.5 UI before its read, the same slicer's next one opens 1.5 UI after
        close = [line for line in schedule.events[reads[0]] if line.startswith(f"meas tran close{k}")][0]
        start, stop = [float(value) / offset.UI for value in re.findall(r"(?:from|to)=(\S+)", close)]
        assert start < reads[0] - 1.5 < stop
        assert offset.CLOCK_LAG < 1.5


def test_start_cal_and_trials_follow_the_logic_steps():
    schedule = offset.Schedule()
    offset.seed_schedule(schedule, SEED, 20, mismatch.slicer_paths("xslicers", trims=True))
    for k in range(4):
        begin = offset.read_time(k, 20)
        first = begin + 4 * (1 + offset.SEED_SPENT)
        assert events(schedule, rf"alter vstart{k} dc = \$&supply") == [begin]
        assert events(schedule, rf"alter vcal{k} dc = \$&supply") == [begin]
        # start falls at the first calibration read, after the logic clock of the spent window and before
        # its own, which the logic drops
        assert events(schedule, rf"alter vstart{k} dc = 0") == [first]
        calibration = events(schedule, rf"^echo \"read {SEED} cal {k} ")
        assert calibration == [first + 4 * window for window in range(offset.CALIBRATION_WINDOWS)]
        # one window dropped a step: the side vote comes a window later, and the last step's vote, 11
        # windows on, releases cal and places the first trial
        assert offset.CALIBRATION_SETTLE == 1
        assert events(schedule, rf"^let zero{k} = decision{k}$") == [first + 4]
        assert events(schedule, rf"alter vcal{k} dc = 0") == [first + 44]
        assert events(schedule, rf"^let tied{k} = d{k}$") == [first + 44]
        for when, action in ((first + 4, f"let zero{k} = decision{k}"), (first + 44, f"alter vcal{k} dc = 0")):
            pause = schedule.events[when]
            assert pause.index(action) > index_of(pause, f'echo "read {SEED} cal {k} ')
        trials = events(schedule, rf"^echo \"read {SEED} trial {k} ")
        assert trials == [first + 48 + 4 * trial for trial in range(offset.TRIALS)]
        # every seed aims its trials on the slope that the range search found at code 0
        assert events(schedule, rf"^let g{k} = slope{k}_0$") == [begin]


def test_mismatch_moves_each_slicer_at_its_own_start_only():
    schedule = offset.Schedule()
    offset.seed_schedule(schedule, SEED, 20, mismatch.slicer_paths("xslicers", trims=True))
    for k in range(4):
        times = events(schedule, rf"^alter @n\.xslicers\.x(integrator|trim|strongarm){k}\.")
        assert times == [offset.read_time(k, 20)]
        lines = [line for line in schedule.events[times[0]] if line.startswith("alter @n")]
        assert len(lines) == sum(len(pairs) for pairs in mismatch.PAIRS.values())
        assert all(f"{k}." in line.split("xslicers.")[1][:14] for line in lines)


def index_of(lines, prefix):
    return next(index for index, line in enumerate(lines) if line.startswith(prefix))


def block_at(lines, block):
    """Index at which block stands whole in lines."""
    for index in range(len(lines) - len(block) + 1):
        if lines[index:index + len(block)] == block:
            return index
    raise AssertionError(f"{block[0]!r} and the {len(block) - 1} lines after it are not in the pause")


def test_side_searches_follow_the_trials_under_the_override():
    schedule = offset.Schedule()
    last_trial = 30
    end = offset.side_schedule(schedule, SEED, last_trial)
    assert offset.side_tag(SEED, 32) == f"{SEED}@32"
    held = offset.read_time(0, last_trial)
    release = offset.read_time(3, last_trial + 8)
    assert end == last_trial + 9
    assert events(schedule, r"alter voverride dc = \$&supply") == [held]
    assert events(schedule, r"alter voverride dc = 0") == [release]
    # the release follows slicer 3's last read in the same pause
    lines = schedule.events[release]
    assert lines.index("alter voverride dc = 0") > max(index for index, line in enumerate(lines)
                                                      if line.startswith(f'echo "read {SEED}@32 side 3 '))
    # every slicer's code lines take its pins before the override goes on
    lines = schedule.events[held]
    switch = lines.index("alter voverride dc = $&supply")
    for k in range(4):
        assert block_at(lines, offset.held_code_lines(k)) + len(offset.held_code_lines(k)) <= switch
        assert events(schedule, rf"^alter vcode{k}_\d dc = \$&level$") == [held]
    for k in range(4):
        zero = events(schedule, rf'^echo "read {SEED}@0 side {k} ')
        other = events(schedule, rf'^echo "read {SEED}@32 side {k} ')
        assert zero == [offset.read_time(k, last_trial + read) for read in (1, 2, 3, 4)]
        assert other == [offset.read_time(k, last_trial + read) for read in (5, 6, 7, 8)]
        # code 0 at the slicer's own last trial, code 32 at the last read of code 0, after that read
        own = offset.read_time(k, last_trial)
        assert events(schedule, rf"alter vcode{k}_5 dc = 0") == [own]
        assert events(schedule, rf"alter vcode{k}_0 dc = 0") == [own, zero[-1]]
        assert events(schedule, rf"alter vcode{k}_5 dc = \$&supply") == [zero[-1]]
        if own == held:
            lines = schedule.events[own]
            assert lines.index(f"alter vcode{k}_0 dc = 0") > lines.index(f"alter vcode{k}_5 dc = $&level")
        lines = schedule.events[zero[-1]]
        read_index = index_of(lines, f'echo "read {SEED}@0 side {k} ')
        assert lines.index(f"alter vcode{k}_5 dc = $&supply") > read_index
        # each search starts from its guess on the gain at code 0
        assert events(schedule, rf"^let chosen_side = floor\(pins{k} / 32\)$") == [own]
        assert events(schedule, rf"^let x{k} = x{k} \+ edge{k}_32 - edge{k}_0$") == [zero[-1]]
        assert lines.index(f"let x{k} = x{k} + edge{k}_32 - edge{k}_0") > read_index
        assert events(schedule, rf"^let range_slope{k} = slope{k}_0$") == [own, zero[-1]]
        # the pad moves at each start and after the second and third reads, never after the first or last
        assert events(schedule, rf"^alter voffset{k} ") == [own, zero[1], zero[2], zero[-1], other[1], other[2]]
        assert events(schedule, rf"^let x{k} = x{k} - d{k} / range_slope{k}$") == [zero[1], other[1]]
        assert events(schedule, rf"^let estimate = x{k} - d{k} / range_slope{k}$") == [zero[2], other[2]]
        for when in (zero[1], zero[2], other[1], other[2]):
            lines = schedule.events[when]
            first_step = index_of(lines, f"let previous_x{k}" if when in (zero[1], other[1]) else f"if abs(x{k} - ")
            assert first_step > index_of(lines, f'echo "read {SEED}@')


def test_each_slicer_leaves_its_code_after_its_own_last_trial():
    schedule = offset.Schedule()
    offset.seed_schedule(schedule, SEED, 20, mismatch.slicer_paths("xslicers", trims=True))
    last_trial = 20 + 1 + offset.SEED_SPENT + offset.CALIBRATION_WINDOWS + offset.TRIALS - 1
    held = offset.read_time(0, last_trial)
    lines = schedule.events[held]
    switch = lines.index("alter voverride dc = $&supply")
    for k in range(4):
        trials = events(schedule, rf'^echo "read {SEED} trial {k} ')
        assert trials[-1] == offset.read_time(k, last_trial)
        # the held pins are those of the slicer's last read, a trial at its chosen code
        before = [when for when in events(schedule, rf'^echo "read \S+ \w+ {k} ') if when <= held]
        assert before[-1] == trials[-1 if k == 0 else -2]
        start = block_at(lines, offset.held_code_lines(k))
        assert index_of(lines, f'echo "read {SEED} trial 0 ') < start < switch
        # code 0 and the guess after the slicer's own last trial, in that pause
        pause = schedule.events[trials[-1]]
        read_index = index_of(pause, f'echo "read {SEED} trial {k} ')
        assert pause.index(f"alter vcode{k}_5 dc = 0") > read_index
        assert pause.index(f"let chosen_side = floor(pins{k} / 32)") > read_index
        if k == 0:
            assert pause.index("alter vcode0_5 dc = 0") > start


def test_the_next_seed_calibrates_well_after_the_release():
    schedule = offset.Schedule()
    paths = mismatch.slicer_paths("xslicers", trims=True)
    cycle = offset.seed_schedule(schedule, SEED, 20, paths)
    offset.seed_schedule(schedule, "offset01", cycle, paths)
    releases = events(schedule, r"alter voverride dc = 0")
    assert len(releases) == 2
    gaps = []
    for k in range(4):
        trials = events(schedule, rf'^echo "read {SEED} trial {k} ')
        sides = events(schedule, rf'^echo "read {SEED}@(0|32) side {k} ')
        assert len(sides) == 2 * offset.SIDE_READS and min(sides) > max(trials)
        assert max(sides) <= releases[0]
        # the next seed's first calibration window opens 2.5 UI before its read, 6.5 UI after the release at least
        first = events(schedule, rf'^echo "read offset01 cal {k} ')[0]
        gaps.append(first - 2.5 - releases[0])
        assert events(schedule, rf"alter vstart{k} dc = \$&supply")[1] > releases[0]
    assert gaps == [6.5, 7.5, 8.5, 9.5]


# the side searches' nutmeg lines, run in ngspice

SUPPLY = 0.7
EDGES = {0: 1.0, 31: 63.0, 32: -1.5, 63: -58.5}   # mV, range thresholds of every slicer


def run_control(tmp_path, lines, name):
    """Run .control lines on the bench's code, pad and override sources alone, and return the log and
    every 'value <name> <number>' line that they echo."""
    nets = [f"code{k}_{bit}" for k in range(4) for bit in range(6)] + [f"offset{k}" for k in range(4)] + ["override"]
    deck = "\n".join(f"v{net} {net} 0 dc 0\nr{net} {net} 0 1k" for net in nets)
    deck += "\n.control\nop\n" + "\n".join([f"let supply = {SUPPLY}", "let half = supply / 2", *lines]) + "\n.endc\n"
    log = sim.run(sim.compose(deck, "tt", "side search lines", netlist=False), tmp_path, name)
    values = {name: float(number) for name, number in re.findall(r"^value (\S+) (\S+)$", log, re.M)}
    return log, values


def value_lines(name, expression):
    return [f"let shown = {expression}", f'echo "value {name} $&shown"']


def test_held_code_lines_carry_each_slicers_pins(tmp_path):
    pins = {0: 37, 1: 26, 2: 32, 3: 63}
    lines = [f"let pins{k} = {code}" for k, code in pins.items()]
    lines += [line for k in range(4) for line in offset.held_code_lines(k)]
    lines += [line for k in range(4) for bit in range(6)
              for line in value_lines(f"code{k}_{bit}", f"@vcode{k}_{bit}[dc]")]
    _, values = run_control(tmp_path, lines, "held")
    for k, code in pins.items():
        assert [values[f"code{k}_{bit}"] for bit in range(6)] == pytest.approx(
            [SUPPLY * level for level in codes.trim_pins(code)], abs=1e-9)
    # pin 0 first: 37 sets pins 0, 2 and 5, and 26 pins 1, 3 and 4
    assert [values[f"code0_{bit}"] > 0 for bit in range(6)] == [True, False, True, False, False, True]
    assert [values[f"code1_{bit}"] > 0 for bit in range(6)] == [False, True, False, True, True, False]


def test_side_guess_moves_the_trial_by_the_trims_shift_to_code_0(tmp_path):
    # trials at 4 mV with codes 5, 37, 32 and 0
    chosen = {0: 5, 1: 37, 2: 32, 3: 0}
    lines = [f"let edge{k}_{code} = {edge}" for k in range(4) for code, edge in EDGES.items()]
    for k, code in chosen.items():
        lines += [f"let pins{k} = {code}", f"let x{k} = 4.0", *offset.side_guess_lines(k),
                  *value_lines(f"x{k}", f"x{k}"), *value_lines(f"pad{k}", f"@voffset{k}[dc]")]
    _, values = run_control(tmp_path, lines, "guess")
    # code 5 lies 5/31 of the way from 1 to 63 mV, code 37 as far from -1.5 to -58.5 mV
    expected = {0: 4.0 + 1.0 - 11.0, 1: 4.0 + 1.0 + 1.5 + 57.0 * 5 / 31, 2: 4.0 + 1.0 + 1.5, 3: 4.0}
    for k, x in expected.items():
        assert values[f"x{k}"] == pytest.approx(x, abs=1e-4)
        assert values[f"pad{k}"] == pytest.approx(x / 1000, abs=1e-7)


def test_side_steps_end_beyond_the_estimate_on_the_far_side_from_the_read(tmp_path):
    # each slicer's output is 2.5 * (x - 10) mV, and the second read stands at x
    starts = {0: 4.0, 1: 16.0, 2: 4.0}
    lines = []
    for k, start in starts.items():
        lines += [f"let range_slope{k} = 3.0", f"let x{k} = {start}", f"let d{k} = 2.5 * (x{k} - 10)",
                  *offset.side_step_lines(k, 2), *value_lines(f"third{k}", f"x{k}")]
        # slicer 2's third read comes out 0.1 V/V from the second, too flat a slope to take
        third = f"let d{k} = 2.5 * (x{k} - 10)" if k < 2 else f"let d{k} = d{k} + 0.1 * (x{k} - previous_x{k})"
        lines += [third, *offset.side_step_lines(k, 3), *value_lines(f"last{k}", f"x{k}"),
                  *value_lines(f"pad{k}", f"@voffset{k}[dc]")]
    _, values = run_control(tmp_path, lines, "steps")
    # the second read steps on the gain at code 0, 15 mV / 3 from either side
    assert [values[f"third{k}"] for k in range(3)] == pytest.approx([9.0, 11.0, 9.0], abs=1e-4)
    # its own slope puts the estimate at 10 mV: a third read below ends above, one above ends below
    assert values["last0"] == pytest.approx(10.0 + offset.RANGE_SPREAD, abs=1e-4)
    assert values["last1"] == pytest.approx(10.0 - offset.RANGE_SPREAD, abs=1e-4)
    # on the gain at code 0, the estimate from 9 mV at -14.5 mV is 13.83 mV
    assert values["last2"] == pytest.approx(9.0 + 14.5 / 3 + offset.RANGE_SPREAD, abs=1e-4)
    for k in range(3):
        assert values[f"pad{k}"] == pytest.approx(values[f"last{k}"] / 1000, abs=1e-7)
    assert offset.side_step_lines(0, 1) == [] and offset.side_step_lines(0, 4) == []


def linear_read(slicer, tag, kind="side", codes=offset.SIDE_CODES, settling=(9.0,)):
    """A read line of a slicer whose output is gain{k}_<code> * (pad - threshold{k}_<code>) mV at each of
    codes, higher by settling[n] in window n after a code change. The done field carries the override."""
    k = slicer
    lines = [f"let pins{k} = 0"]
    for bit in range(6):
        lines += [f"let level = @vcode{k}_{bit}[dc]", "if level > half", f"  let pins{k} = pins{k} + {2 ** bit}", "end"]
    lines += [f"let threshold = threshold{k}_{codes[0]}", f"let gain = gain{k}_{codes[0]}"]
    for code in codes[1:]:
        lines += [f"if abs(pins{k} - {code}) < 0.5", f"  let threshold = threshold{k}_{code}",
                  f"  let gain = gain{k}_{code}", "end"]
    lines += [f"let d{k} = gain * (1000 * @voffset{k}[dc] - threshold)",
              f"let since{k} = since{k} + 1", f"if abs(pins{k} - last_pins{k}) > 0.5", f"  let since{k} = 0", "end",
              f"let last_pins{k} = pins{k}"]
    for window, extra in enumerate(settling):
        lines += [f"if since{k} = {window}", f"  let d{k} = d{k} + {extra}", "end"]
    lines += ["let override = 0", "if @voverride[dc] > half", "  let override = 1", "end",
              f'echo "read {tag} {kind} {k} $&pins{k} $&x{k} $&d{k} 0 $&override 0"']
    return lines


def test_side_searches_find_both_thresholds_of_a_linear_slicer(tmp_path):
    # chosen code, last trial, thresholds at codes 0 and 32, and gain of each slicer
    slicers = {0: (5, 11.2, 3.0, 2.2, 2.5), 1: (37, -8.0, 2.0, -0.5, 2.5), 2: (32, 1.0, 1.0, 1.6, 4.0),
               3: (0, -0.6, -0.4, -1.0, 3.3)}
    lines = []
    for k, (code, trial, zero, side, gain) in slicers.items():
        lines += [*(f"let edge{k}_{range_code} = {edge}" for range_code, edge in EDGES.items()),
                  f"let slope{k}_0 = 3.0", f"let pins{k} = {code}", f"let last_pins{k} = {code}", f"let since{k} = 9",
                  f"let x{k} = {trial}", *offset.set_pad(k), f"let threshold{k}_0 = {zero}",
                  f"let threshold{k}_32 = {side}", f"let gain{k}_0 = {gain}", f"let gain{k}_32 = {gain}"]
    schedule = offset.Schedule()
    offset.side_schedule(schedule, SEED, 30)
    for when in sorted(schedule.events):
        pause = list(schedule.events[when])
        for k in range(4):
            for code in offset.SIDE_CODES:
                block = offset.read_lines(k, when, offset.side_tag(SEED, code), "side")
                if block[-1] in pause:
                    start = block_at(pause, block)
                    pause[start:start + len(block)] = linear_read(k, offset.side_tag(SEED, code))
        lines += pause
    lines += value_lines("override", "@voverride[dc]")
    log, values = run_control(tmp_path, lines, "searches")
    groups = {}
    for read in offset.parse(log):
        groups.setdefault((read.tag, read.slicer), []).append(read)
    assert values["override"] == 0
    for k, (code, trial, zero, side, gain) in slicers.items():
        first, second = groups[(offset.side_tag(SEED, 0), k)], groups[(offset.side_tag(SEED, 32), k)]
        assert [read.code for read in first] == [0] * 4 and [read.code for read in second] == [32] * 4
        assert all(read.done == 1 for read in first + second)
        # code 0 starts at the trial moved by its code's edge, code 32 from the end of code 0 moved by theirs
        magnitude = code & 31
        edge = EDGES[32] + (EDGES[63] - EDGES[32]) * magnitude / 31 if code & 32 else EDGES[0] + 62.0 * magnitude / 31
        assert first[0].x == first[1].x == pytest.approx(trial + EDGES[0] - edge, abs=1e-4)
        assert second[0].x == second[1].x == pytest.approx(first[3].x + EDGES[32] - EDGES[0], abs=1e-4)
        for reads, threshold in ((first, zero), (second, side)):
            assert reads[2].x == pytest.approx(reads[1].x - reads[1].d / 3.0, abs=1e-4)
            far = 1 if reads[2].x < threshold else -1
            assert reads[3].x == pytest.approx(threshold + far * offset.RANGE_SPREAD, abs=1e-4)
        lines_found = offset.side_lines(groups, SEED, k)
        assert lines_found[0] == pytest.approx((-gain * zero, gain), abs=1e-3)
        assert lines_found[32] == pytest.approx((-gain * side, gain), abs=1e-3)
        # the window after a code change reads 9 mV high, which a fit of all four reads would take in
        for reads, threshold, changed in ((first, zero, code != 0), (second, side, True)):
            assert reads[0].d - gain * (reads[0].x - threshold) == pytest.approx(9.0 if changed else 0.0, abs=1e-4)
            if changed:
                assert abs(offset.line_fit([(read.x, read.d) for read in reads])[1] - gain) > 0.5
    # slicers 0 and 1 read below and above their threshold at code 0, slicer 2 overshoots it on a gain of 4
    assert [groups[(offset.side_tag(SEED, 0), k)][3].x for k in range(4)] == pytest.approx([6.0, -1.0, 4.0, -3.4],
                                                                                          abs=1e-4)
    assert [groups[(offset.side_tag(SEED, 32), k)][3].x for k in range(4)] == pytest.approx([-0.8, 2.5, -1.4, -4.0],
                                                                                           abs=1e-4)


def test_range_rounds_hold_codes_through_the_override_and_spend_a_window_after():
    schedule = offset.Schedule()
    last = offset.range_schedule(schedule, 8, [0, 1])
    assert last == 8 + 2 * offset.RANGE_READS
    assert offset.release_schedule(schedule, last) == last + 1
    assert events(schedule, r"alter voverride dc = \$&supply") == [offset.read_time(0, 8)]
    assert events(schedule, r"alter voverride dc = 0") == [offset.read_time(3, last)]
    for k in range(4):
        assert len(events(schedule, rf"^echo \"read range0 range {k} ")) == offset.RANGE_READS
        assert len(events(schedule, rf"^echo \"read range1 range {k} ")) == offset.RANGE_READS
        # a round's first read moves nothing, and its last stands aside for the slope
        first = offset.read_time(k, 8 + 1)
        assert not any(line.startswith(f"let previous_x{k}") for line in schedule.events[first])
        aside = events(schedule, rf"^let x{k} = x{k} \+ {offset.RANGE_SPREAD}$")
        assert aside == [offset.read_time(k, 8 + offset.RANGE_READS - 1), offset.read_time(k, 8 + 2 * offset.RANGE_READS - 1)]
        # each round starts at its code's guess and takes three secant steps, the first on GAIN_GUESS, and
        # the step after its last read gives its estimate
        for number in range(2):
            start = 8 + number * offset.RANGE_READS
            code = offset.RANGE_CODES[(k + number) % 4]
            assert offset.read_time(k, start) in events(schedule, rf"^let x{k} = {offset.RANGE_GUESS[code]}$")
        steps = events(schedule, rf"^let x{k} = x{k} - d{k} / range_slope{k}$")
        assert steps == [offset.read_time(k, 8 + number * offset.RANGE_READS + read) for number in range(2)
                         for read in (2, 3, 4, 5)]
        guessed = events(schedule, rf"^let range_slope{k} = {offset.GAIN_GUESS}$")
        assert guessed == [offset.read_time(k, 8 + 2), offset.read_time(k, 8 + offset.RANGE_READS + 2)]
        # the end of each round keeps its threshold for the sweep
        code = offset.RANGE_CODES[(k + 1) % 4]
        assert events(schedule, rf"^let edge{k}_{code} = x{k}$") == [offset.read_time(k, last)]
        assert events(schedule, rf"^let slope{k}_{code} = range_slope{k}$") == [offset.read_time(k, last)]


def test_range_rounds_find_the_thresholds_of_a_linear_slicer(tmp_path):
    # threshold and gain at each range code, moved by k / 2 mV and k / 10 V/V on slicer k
    thresholds = {31: 58.0, 0: 1.0, 63: -61.0, 32: -2.0}
    gains = {31: 2.0, 0: 3.0, 63: 2.5, 32: 3.5}
    lines = []
    for k in range(4):
        lines += [f"let last_pins{k} = -1", f"let since{k} = 9"]
        for code in offset.RANGE_CODES:
            lines += [f"let threshold{k}_{code} = {thresholds[code] + k / 2}",
                      f"let gain{k}_{code} = {gains[code] + k / 10}"]
    schedule = offset.Schedule()
    rounds = [0, 1, 2, 3]
    offset.range_schedule(schedule, 8, rounds)
    for when in sorted(schedule.events):
        pause = list(schedule.events[when])
        for k in range(4):
            for number in rounds:
                block = offset.read_lines(k, when, f"range{number}", "range")
                if block[-1] in pause:
                    start = block_at(pause, block)
                    pause[start:start + len(block)] = linear_read(k, f"range{number}", "range", offset.RANGE_CODES,
                                                                  (9.0, 4.0))
        lines += pause
    for k in range(4):
        for code in offset.RANGE_CODES:
            for name in (f"edge{k}_{code}", f"slope{k}_{code}"):
                lines += value_lines(name, name)
    log, values = run_control(tmp_path, lines, "ranges")
    groups = offset.grouped(offset.parse(log), [], rounds)
    searches = offset.range_reads(groups)
    assert len(searches) == 16
    for (k, code), reads in searches.items():
        threshold, gain = thresholds[code] + k / 2, gains[code] + k / 10
        assert all(read.done == 1 for read in reads)
        # two windows at the guess, off by 9 and 4 mV after the code change, then the steps, the third
        # on the slope of two clean reads and RANGE_SPREAD beyond the threshold
        assert reads[0].x == reads[1].x == pytest.approx(offset.RANGE_GUESS[code], abs=1e-4)
        assert [read.d - gain * (read.x - threshold) for read in reads] == pytest.approx([9.0, 4.0, 0.0, 0.0, 0.0],
                                                                                         abs=1e-4)
        assert reads[2].x == pytest.approx(reads[1].x - reads[1].d / offset.GAIN_GUESS, abs=1e-4)
        assert reads[4].x == pytest.approx(threshold + offset.RANGE_SPREAD, abs=1e-4)
        assert offset.range_threshold(reads) == (code, pytest.approx(threshold, abs=1e-3))
        assert offset.range_slope(reads) == pytest.approx(gain, abs=1e-3)
        assert values[f"edge{k}_{code}"] == pytest.approx(threshold, abs=1e-3)
        assert values[f"slope{k}_{code}"] == pytest.approx(gain, abs=1e-3)
        # a fit that took in the second read would miss
        intercept, slope = offset.line_fit([(read.x, read.d) for read in reads[1:]])
        assert abs(-intercept / slope - threshold) > 0.1
    # side 0 spans 58 - (1 - 2) / 2 mV from the middle, side 1 61 - 0.5 mV
    found = offset.range_figures(groups)
    assert found["trim_range_mv"] == pytest.approx(58.5, abs=1e-3)
    assert found["trim_side_for_ones"] == 0


def test_sweep_reads_each_code_in_the_second_window_after_its_change():
    schedule = offset.Schedule()
    end = offset.sweep_schedule(schedule, 40)
    assert end == 40 + 2 * max(len(chain) for chain in offset.SWEEP_CODES)
    for k, chain in enumerate(offset.SWEEP_CODES):
        reads = events(schedule, rf"^echo \"read sweep sweep {k} ")
        spent = events(schedule, rf"^echo \"read spent sweep {k} ")
        assert reads == [offset.read_time(k, 40 + 2 * index + 2) for index in range(len(chain))]
        assert spent == [when - 4 for when in reads]
        # the code read at each sweep read was set two windows earlier
        changes = events(schedule, rf"^alter vcode{k}_0 ")
        assert changes == [offset.read_time(k, 40 + 2 * index) for index in range(len(chain))]
    assert offset.sweep_schedule(offset.Schedule(), 40, offset.SHORT_SWEEP_CODES) == 40 + 8
    lines = offset.estimate_lines(2, 40)
    assert lines[0] == "let x2 = edge2_32 + (edge2_63 - edge2_32) * 0.258065"
    with pytest.raises(ValueError, match="every range round"):
        offset.bench_body(Path("x.vvp"), [SEED], [0, 1], sweep=offset.SWEEP_CODES)
    with pytest.raises(ValueError, match="every range round"):
        offset.bench_body(Path("x.vvp"), [SEED], [0, 1, 2], path=True)


def test_the_control_block_pauses_in_order_and_runs_one_transient():
    schedule = offset.Schedule()
    schedule.at(12, "echo b")
    schedule.at(8, "echo a")
    lines = schedule.control()
    assert lines[0] == f"stop when time > {8 * offset.UI:.6e}"
    assert lines[1].startswith("tran 1p ")
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert lines.index("echo a") < lines.index("echo b")
    assert lines[-1] == "resume"


def test_path_check_ties_then_drives_every_slicer_at_code_0():
    schedule = offset.Schedule()
    last = offset.path_schedule(schedule, 30)
    assert last == 30 + 2 * offset.PATH_READS + 2
    for k in range(4):
        tied = events(schedule, rf"^echo \"read path tied {k} ")
        driven = events(schedule, rf"^echo \"read path driven {k} ")
        # cal goes up with the release at cycle 30, whose spent window serves the tied block too
        assert events(schedule, rf"alter vcal{k} dc = \$&supply") == [offset.read_time(k, 30)]
        assert tied == [offset.read_time(k, 32 + read) for read in range(offset.PATH_READS)]
        assert events(schedule, rf"alter vcal{k} dc = 0") == [tied[-1]]
        assert driven == [tied[-1] + 8 + 4 * read for read in range(offset.PATH_READS)]
        assert driven[-1] == offset.read_time(k, last)
    assert not events(schedule, r"^alter vcode|^alter voffset")


def test_bench_body_runs_at_the_mode_level_and_checks_the_path_before_the_seeds():
    for mode in offset.MODES:
        body = offset.bench_body(Path("x.vvp"), [SEED], [0, 1, 2, 3], offset.SWEEPS[mode], path=True,
                                 level=offset.LEVELS[mode])
        level = offset.LEVELS[mode]
        assert f"vbase base 0 dc {level}" in body and f"vreference reference 0 dc {level}" in body
        lines = body.split("\n")
        path = max(index for index, line in enumerate(lines) if line.startswith('echo "read path driven'))
        seed = min(index for index, line in enumerate(lines) if line.startswith(f'echo "read {SEED} '))
        sweep = max(index for index, line in enumerate(lines) if line.startswith('echo "read sweep'))
        assert sweep < path < seed
    assert offset.LEVELS == {"long": 0.08, "short": 0.23}


# codes

def test_pins_carry_every_code_as_it_is():
    for code in range(64):
        pins = codes.trim_pins(code)
        assert offset.pins_code(sum(level << bit for bit, level in enumerate(pins))) == code
    assert offset.pins_code(37) == 37 and offset.pins_code(32.2) == 32
    for pins in (64, -1):
        with pytest.raises(ValueError):
            offset.pins_code(pins)


def test_positions_follow_the_trim_order():
    assert offset.position(0) == 0 and offset.position(32) == 0
    assert offset.position(1) == 1 and offset.position(33) == -1
    assert offset.position(31) == 31 and offset.position(63) == -31
    assert offset.position(37) == -5
    assert offset.signed_code(37) == -5 and offset.signed_code(5) == 5


# results

def read(kind, code, d, q, x=0.0, tag=SEED, slicer=0, done=0, failed=0):
    return offset.Read(tag, kind, slicer, code, x, d, q, done, failed)


def seed_reads(offset_mv, step=2.0, gain=3.0, threshold=0.0, shift=0.0, trials=None):
    """Reads of a linear slicer through the logic's search: the tied output at a code is
    gain * (-offset - step * place), a driven pad adds gain * x plus shift, and the StrongARM decides 1
    above threshold (all mV). Each step holds its code for CALIBRATION_SETTLE dropped windows and then
    the one it votes on. Unless given, the trials stand 0.6 and 0.2 mV below the pad's threshold at the
    chosen code and 0.3 mV above it."""
    reads = []
    side, magnitude = 0, 0
    for step_index in range(offset.CALIBRATION_STEPS):
        if step_index == 1:
            magnitude = 16
        code = side << 5 | magnitude
        d = gain * (-offset_mv - step * offset.position(code))
        reads += [read("cal", code, d, int(d > threshold)) for _ in range(1 + offset.CALIBRATION_SETTLE)]
        if step_index == 0:
            zero = d > threshold
            side = 0 if zero else 1
            continue
        bit = 5 - step_index
        if (d > threshold) != zero:
            magnitude &= ~(1 << bit)
        if bit:
            magnitude |= 1 << (bit - 1)
    final = side << 5 | magnitude
    level = offset_mv + step * offset.position(final) + (threshold - shift) / gain
    for x in trials or (level - 0.6, level - 0.2, level + 0.3):
        d = gain * (-offset_mv - step * offset.position(final) + x) + shift
        reads.append(read("trial", final, d, int(d > threshold), x=x, done=1))
    return reads


def test_seed_reads_hold_each_code_for_its_dropped_window_and_vote():
    # 7.3 mV above zero: side 0, then 16, 8 and 4 flip the slicer, 2 and 3 do not
    reads = seed_reads(-7.3)
    assert [r.code for r in reads if r.kind == "cal"] == [0, 0, 16, 16, 8, 8, 4, 4, 2, 2, 3, 3]
    assert [r.q for r in reads if r.kind == "cal"] == [1, 1, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1]
    assert [r.code for r in reads if r.kind == "trial"] == [3] * offset.TRIALS
    # 3.1 mV below zero: side 1, where 48, 40, 36 and 34 flip the slicer and 33 does not
    reads = seed_reads(3.1)
    assert [r.code for r in reads if r.kind == "cal"] == [0, 0, 48, 48, 40, 40, 36, 36, 34, 34, 33, 33]
    assert [r.q for r in reads if r.kind == "cal"] == [0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0]


def side_searches(offset_mv, side_change=0.0, gain=3.0, shift=0.0, tag=SEED, slicer=0, contamination=9.0):
    """Searches at codes 0 and 32 of the slicer of seed_reads, whose threshold at code 32 lies side_change
    below the one at code 0: two reads 4 mV above the zero of each code's output, the first of which
    follows the code change and stands contamination mV off the line, then reads 1 mV below and
    RANGE_SPREAD above that zero."""
    groups = {}
    for code, level in ((0, offset_mv), (32, offset_mv - side_change)):
        name = offset.side_tag(tag, code)
        reads = []
        for x, off in ((level + 4.0, contamination), (level + 4.0, 0.0), (level - 1.0, 0.0),
                       (level + offset.RANGE_SPREAD, 0.0)):
            d = gain * (x - level) + shift + off
            reads.append(offset.Read(name, "side", slicer, code, x, d, int(d > 0), 1, 0))
        groups[(name, slicer)] = reads
    return groups


def slopes_of(gain=3.0, slicers=range(4)):
    """Range gains of every slicer and range code."""
    return {(k, code): gain for k in slicers for code in offset.RANGE_CODES}


def test_slicer_row_known_answer():
    reads = seed_reads(-7.3)
    sides = offset.side_lines(side_searches(-7.3, 0.4), SEED, 0)
    row = offset.slicer_row(SEED, 0, reads, slopes_of(), sides)
    # 7.3 mV above zero is trimmed by three steps of 2 mV
    assert row["code"] == 3
    assert row["gain"] == pytest.approx(3.0)
    assert row["middle"] == pytest.approx(-1.3, abs=row["uncertainty"] + 1e-9)
    assert row["residual"] == pytest.approx(row["middle"] - row["uncertainty"])
    assert row["uncertainty"] == pytest.approx(0.25)
    assert row["untrimmed"] == pytest.approx(-7.3, abs=row["uncertainty"] + 1e-9)
    assert row["side_change"] == pytest.approx(0.4)
    assert row["conflicts"] == 0
    plain = offset.slicer_row(SEED, 0, reads, slopes_of())
    assert plain["untrimmed"] is None and plain["side_change"] is None


def far_end_reads(intercept, xs, contamination=1.5, flip=1):
    """Trials at code 3 of a slicer whose output is 3 * x + intercept (mV), the first moved by contamination,
    deciding 1 above zero; flip = -1 mirrors pad, output and decisions."""
    reads = [read("cal", 0, flip * 20.0, int(flip > 0))]
    for index, x in enumerate(xs):
        d = 3.0 * x + intercept + (contamination if index == 0 else 0.0)
        reads.append(read("trial", 3, flip * d, int(flip * d > 0), x=flip * x, done=1))
    return reads


def test_residual_is_the_far_end_of_the_bracket():
    # bracket (-3, 1.5) at the output, the settled trials on 3 * x - 6: ends at 1.0 and 2.5 mV at the pad
    row = offset.slicer_row(SEED, 0, far_end_reads(-6.0, (0.0, 1.0, 2.5)), slopes_of())
    assert (row["residual"], row["middle"], row["uncertainty"]) == pytest.approx((2.5, 1.75, 0.75))
    mirrored = offset.slicer_row(SEED, 0, far_end_reads(-6.0, (0.0, 1.0, 2.5), flip=-1), slopes_of())
    assert (mirrored["residual"], mirrored["middle"]) == pytest.approx((-2.5, -1.75))
    # a bracket across zero is judged at its end of larger size, here the negative one
    across = offset.slicer_row(SEED, 0, far_end_reads(1.0, (-2.0, -1.0, 0.5)), slopes_of())
    assert (across["residual"], across["middle"]) == pytest.approx((-1.0, -0.25))
    # the first trial is left out of the line, and the gain is the range search's
    clean = offset.slicer_row(SEED, 0, far_end_reads(-6.0, (0.0, 1.0, 2.5), contamination=0.0), slopes_of())
    assert clean["residual"] == pytest.approx(2.5)
    doubled = offset.slicer_row(SEED, 0, far_end_reads(-6.0, (0.0, 1.0, 2.5)), slopes_of(6.0))
    assert doubled["residual"] == pytest.approx(2.125)


def test_the_gain_is_the_range_gain_at_the_chosen_code():
    slopes = {(0, 0): 3.0, (0, 31): 2.0, (0, 32): 3.0, (0, 63): 2.0}
    row = offset.slicer_row(SEED, 0, seed_reads(-7.3), slopes)
    assert row["gain"] == pytest.approx(3.0 - 3 / 31)
    with pytest.raises(ValueError, match="no range search"):
        offset.slicer_row(SEED, 1, seed_reads(-7.3), slopes)
    with pytest.raises(ValueError, match="no gain"):
        offset.slicer_row(SEED, 0, seed_reads(-7.3), slopes_of(0.0))
    with pytest.raises(ValueError, match="too few"):
        offset.slicer_row(SEED, 0, [r for r in seed_reads(-7.3) if r.kind == "cal"], slopes)


@pytest.mark.parametrize("offset_mv, threshold, side_change", [(-7.3, 3.0, 0.8), (3.1, -3.0, -1.7)])
def test_untrimmed_and_side_change_of_a_known_slicer(offset_mv, threshold, side_change):
    sides = offset.side_lines(side_searches(offset_mv, side_change, slicer=1), SEED, 1)
    assert sides[0] == pytest.approx((-3.0 * offset_mv, 3.0))
    assert sides[32] == pytest.approx((-3.0 * (offset_mv - side_change), 3.0))
    row = offset.slicer_row(SEED, 1, seed_reads(offset_mv, threshold=threshold), slopes_of(), sides)
    # the StrongARM's threshold, referred to the pad, is part of the offset before trim
    assert row["untrimmed"] == pytest.approx(offset_mv + threshold / 3.0, abs=row["uncertainty"] + 1e-9)
    assert row["side_change"] == pytest.approx(side_change)


def test_side_lines_fit_the_last_three_reads():
    groups = side_searches(-7.3, 0.4, gain=2.5)
    sides = offset.side_lines(groups, SEED, 0)
    assert sides[0] == pytest.approx((2.5 * 7.3, 2.5))
    assert sides[32] == pytest.approx((2.5 * 7.7, 2.5))
    # a fit of all four reads would take in the first read's 9 mV
    reads = groups[(offset.side_tag(SEED, 0), 0)]
    assert offset.FITTED == offset.SIDE_READS - 1
    spoiled = offset.line_fit([(read.x, read.d) for read in reads])
    assert abs(spoiled[1] - 2.5) > 0.5 and abs(spoiled[0] - 2.5 * 7.3) > 3.0
    clean = offset.side_lines(side_searches(-7.3, 0.4, gain=2.5, contamination=0.0), SEED, 0)
    assert clean[0] == pytest.approx(sides[0]) and clean[32] == pytest.approx(sides[32])
    # the second read counts: 1 mV more there lifts the line by 1/3 mV at the mean of the fitted reads,
    # 2 mV above the zero, and turns it by 1/7 V/V
    key = (offset.side_tag(SEED, 32), 0)
    moved = dict(groups)
    moved[key] = groups[key][:1] + [replace(groups[key][1], d=groups[key][1].d + 1.0)] + groups[key][2:]
    assert offset.side_lines(moved, SEED, 0)[32] == pytest.approx((2.5 * 7.7 + 1 / 3 + (7.7 - 2.0) / 7, 2.5 + 1 / 7))
    # and so does the last, 1 mV from the mean of the fitted reads, with half the turn
    moved[key] = groups[key][:3] + [replace(groups[key][3], d=groups[key][3].d + 1.0)]
    assert offset.side_lines(moved, SEED, 0)[32] == pytest.approx((2.5 * 7.7 + 1 / 3 + (7.7 - 2.0) / 14,
                                                                   2.5 + 1 / 14))


def test_side_lines_missing_too_few_or_unsettled_fail():
    groups = side_searches(-7.3, 0.4)
    for code in (0, 32):
        key = (offset.side_tag(SEED, code), 0)
        short = dict(groups)
        short[key] = groups[key][:offset.SIDE_READS - 1]
        with pytest.raises(ValueError, match=f"too few reads at code {code}"):
            offset.side_lines(short, SEED, 0)
        del short[key]
        with pytest.raises(ValueError, match=f"too few reads at code {code}"):
            offset.side_lines(short, SEED, 0)
    with pytest.raises(ValueError, match="too few"):
        offset.side_lines(groups, SEED, 1)
    # reads on the right line, but 19 mV and more from its zero
    far = {key: [offset.Read(r.tag, r.kind, r.slicer, r.code, r.x + 20.0, r.d + 60.0, 1, 1, 0) for r in reads]
           for key, reads in groups.items()}
    with pytest.raises(ValueError, match="did not settle"):
        offset.side_lines(far, SEED, 0)
    # a first read right at the zero does not settle the search
    key = (offset.side_tag(SEED, 0), 0)
    far[key] = [replace(far[key][0], x=-7.3, d=0.0)] + far[key][1:]
    with pytest.raises(ValueError, match="search at code 0 did not settle"):
        offset.side_lines(far, SEED, 0)
    # the last three reads at one pad level give no line, whatever the first read's level
    key = (offset.side_tag(SEED, 32), 0)
    flat = dict(groups)
    flat[key] = groups[key][:1] + [replace(groups[key][3], d=groups[key][3].d + change) for change in (-0.5, 0.0, 0.5)]
    with pytest.raises(ValueError, match="slope"):
        offset.side_lines(flat, SEED, 0)


def test_slicer_row_other_side_and_the_pad_shift():
    row = offset.slicer_row(SEED, 1, seed_reads(3.1, shift=-3.0, trials=(1.5, 2.0, 2.5)), slopes_of())
    assert row["code"] == -1
    # the pad's shift moves the residual by shift / gain
    assert row["middle"] == pytest.approx(3.1 - 2.0 + 1.0, abs=row["uncertainty"] + 1e-9)
    assert row["uncertainty"] == pytest.approx(0.25)


def test_a_strongarm_threshold_moves_the_residual():
    # both keep code 34, whose threshold at the pad is 0.5 mV
    plain = offset.slicer_row(SEED, 0, seed_reads(4.5, trials=(0.0, 0.25, 0.75)), slopes_of())
    moved = offset.slicer_row(SEED, 0, seed_reads(4.5, threshold=3.0, trials=(1.0, 1.25, 1.75)), slopes_of())
    assert plain["code"] == moved["code"] == -2
    assert plain["middle"] == pytest.approx(0.5, abs=plain["uncertainty"] + 1e-9)
    assert moved["middle"] == pytest.approx(1.5, abs=moved["uncertainty"] + 1e-9)
    assert max(plain["uncertainty"], moved["uncertainty"]) == pytest.approx(0.25)


def test_bracket_of_the_strongarm_threshold():
    reads = [read("cal", 0, -10.0, 0), read("cal", 16, 20.0, 1), read("trial", 3, 2.0, 1), read("trial", 3, -1.0, 0)]
    assert offset.bracket(reads) == (-1.0, 2.0, 0)
    assert offset.bracket(list(reversed(reads))) == (-1.0, 2.0, 0)
    # a calibration read that contradicts the trials is left out and counted
    contradicting = reads + [read("cal", 4, 4.0, 0)]
    assert offset.bracket(contradicting) == (-1.0, 2.0, 1)
    low, high, _ = offset.bracket([read("trial", 3, 2.0, 1)])
    assert low == -float("inf") and high == 2.0


def test_reads_that_cross_within_a_tie_bracket_the_threshold_between_them():
    # an untrimmed slicer at balance: 0 at +0.0008 mV, 1 at -0.0221 mV, trials below both
    reads = [read("cal", 0, 0.0008, 0), read("cal", 0, -0.0221, 1), read("trial", 0, -3.16, 0),
             read("trial", 0, -0.91, 0)]
    assert offset.bracket(reads) == (-0.0221, 0.0008, 0)
    assert offset.bracket(list(reversed(reads))) == (-0.0221, 0.0008, 0)
    # a crossing wider than the tie is a contradiction, so the trials alone bracket, and the calibration
    # read beyond them is counted
    wide = [read("cal", 0, offset.TIE + 0.05, 0), read("cal", 0, 0.0, 1), read("trial", 0, -3.0, 0),
            read("trial", 0, 2.0, 1), read("cal", 16, 5.0, 0)]
    assert offset.bracket(wide) == (-3.0, 2.0, 1)
    assert offset.TIE == pytest.approx(0.5)


def test_line_fit_known_answer_and_no_slope():
    assert offset.line_fit([(0.0, 1.0), (2.0, 7.0), (1.0, 4.0)]) == pytest.approx((1.0, 3.0))
    assert offset.line_fit([(2.0, -5.0), (0.0, 1.0)]) == pytest.approx((1.0, -3.0))
    with pytest.raises(ValueError):
        offset.line_fit([(1.0, 1.0), (1.0, 2.0)])


def test_an_open_bracket_gives_no_residual():
    reads = [r for r in seed_reads(-7.3) if r.kind == "cal"]
    reads += [read("trial", 3, 5.0 + x, 1, x=x, done=1) for x in (0.0, 1.0, 2.0)]
    reads = [r if r.kind == "trial" else offset.Read(r.tag, r.kind, r.slicer, r.code, r.x, r.d, 1, 0, 0) for r in reads]
    row = offset.slicer_row(SEED, 0, reads, slopes_of(), offset.side_lines(side_searches(-7.3, 0.4), SEED, 0))
    assert row["residual"] is None
    assert row["untrimmed"] is None and row["side_change"] is None


def group(offsets, side_changes=None, **kwargs):
    """Seed reads and side searches of four slicers, by (tag, slicer)."""
    side_changes = side_changes or [0.0] * len(offsets)
    groups = {}
    for k, (value, change) in enumerate(zip(offsets, side_changes)):
        groups[(SEED, k)] = [offset.Read(r.tag, r.kind, k, r.code, r.x, r.d, r.q, r.done, r.failed)
                             for r in seed_reads(value, **kwargs)]
        groups.update(side_searches(value, change, kwargs.get("gain", 3.0), kwargs.get("shift", 0.0), slicer=k))
    return groups


def ranged(groups, step=2.0):
    """Range searches of a linear trim added to the groups; slicer k has a gain of 3 + k/10 at magnitude 0
    and 2 + k/10 at magnitude 31."""
    for k in range(4):
        for number, code in enumerate(offset.RANGE_CODES):
            gain = (3.0 if code & 31 == 0 else 2.0) + k / 10
            groups[(f"range{number}", k)] = range_reads(k, code, step * offset.position(code), gain=gain,
                                                        tag=f"range{number}")
    return groups


def test_figures_pick_the_worst_in_either_order():
    offsets, changes = (3.1, -12.9, 7.3, -0.4), (0.3, -1.2, 0.7, 0.1)
    for order in ([0, 1, 2, 3], [3, 2, 1, 0]):
        groups = ranged(group([offsets[i] for i in order], [changes[i] for i in order]))
        found, rows, open_rows = offset.figures(groups, [SEED])
        assert open_rows == []
        assert found["samples"] == 1
        # 7.3 mV less three steps of 2 mV, in a bracket from 0.2 mV below to 0.3 mV above
        worst = rows[order.index(2)]
        assert found["residual_mv"] == pytest.approx(abs(worst["residual"]))
        assert all(abs(row["residual"]) < found["residual_mv"] for row in rows if row is not worst)
        assert worst["middle"] == pytest.approx(1.3, abs=worst["uncertainty"] + 0.02)
        assert found["residual_mv"] == pytest.approx(1.6, abs=0.02)
        # the largest offset before trim and the largest side change are both negative
        assert found["untrimmed_mv"] == pytest.approx(12.9, abs=found["residual_uncertainty_mv"] + 0.02)
        assert found["side_change_mv"] == pytest.approx(1.2)
        assert [row["side_change"] for row in rows] == pytest.approx([changes[i] for i in order])
        assert found["largest_trim"] == 6
        # the gain of the slicer that took magnitude 6, on the line to its top
        assert found["gain_largest_trim_v_per_v"] == pytest.approx(3.0 + order.index(1) / 10 - 6 / 31)
        assert found["gain_untrimmed_v_per_v"] == pytest.approx(3.0)
        assert found["failed_slicers"] == 0


def test_figures_without_range_searches_or_side_searches_fail():
    with pytest.raises(ValueError, match="no range search"):
        offset.figures(group((-7.3, 3.1, 12.9, -0.4)), [SEED])
    groups = ranged(group((-7.3, 3.1, 12.9, -0.4)))
    del groups[(offset.side_tag(SEED, 32), 3)]
    with pytest.raises(ValueError, match="slicer 3 has too few reads at code 32"):
        offset.figures(groups, [SEED])


def test_figures_count_failed_and_unfinished_slicers():
    groups = ranged(group((-7.3, 3.1, 12.9, -0.4)))
    groups[(SEED, 2)] = [offset.Read(r.tag, r.kind, 2, r.code, r.x, r.d, r.q, 0 if r.kind == "trial" else r.done,
                                     1 if r.kind == "trial" else 0) for r in groups[(SEED, 2)]]
    found = offset.figures(groups, [SEED])[0]
    assert found["failed_slicers"] == 1
    assert found["calibrations_unfinished"] == 1


def range_reads(slicer, code, threshold, gain=3.0, xs=None, tag="range0"):
    """A range search on a straight line: two reads at the guess, 6 mV below the threshold, then three
    secant steps, the last RANGE_SPREAD beyond it."""
    xs = xs or (threshold - 6.0, threshold - 6.0, threshold - 1.5, threshold - 0.5, threshold + offset.RANGE_SPREAD)
    return [offset.Read(tag, "range", slicer, code, x, gain * (x - threshold), 0, 0, 0) for x in xs]


def test_range_known_answer_and_smaller_side():
    groups = {}
    thresholds = {31: 62.0, 0: 1.0, 63: -58.0, 32: -1.0}
    for k in range(4):
        for number, code in enumerate(offset.RANGE_CODES):
            groups[(f"range{number}", k)] = range_reads(k, code, thresholds[code] + k, tag=f"range{number}")
    found = offset.range_figures(groups)
    assert found["trim_range_mv"] == pytest.approx(58.0)
    assert found["trim_side_for_ones"] == 0
    # swapped sides read as the other convention
    swapped = {key: [offset.Read(r.tag, r.kind, r.slicer, r.code, -r.x, r.d, r.q, 0, 0) for r in reads]
               for key, reads in groups.items()}
    swapped = {key: [offset.Read(r.tag, r.kind, r.slicer, r.code, r.x, -r.d, r.q, 0, 0) for r in reads]
               for key, reads in swapped.items()}
    found = offset.range_figures(swapped)
    assert found["trim_range_mv"] == pytest.approx(58.0)
    assert found["trim_side_for_ones"] == 1


def sweep_groups(thresholds, gain=3.0, miss=lambda code: 0.8, spent_shift=0.0, chains=offset.SWEEP_CODES):
    """Range and sweep reads of four slicers whose threshold at a code is thresholds(code); each sweep
    read stands miss(code) mV below its threshold, and each spent read spent_shift further."""
    groups = {}
    for k in range(4):
        for number, code in enumerate(offset.RANGE_CODES):
            groups[(f"range{number}", k)] = range_reads(k, code, thresholds(code), gain=gain, tag=f"range{number}")
        for tag, shift in (("sweep", 0.0), ("spent", spent_shift)):
            groups[(tag, k)] = [offset.Read(tag, "sweep", k, code, thresholds(code) - miss(code) - shift,
                                            -gain * miss(code), 0, 0, 0) for code in chains[k]]
    return groups


def linear(step=2.0, direction=1):
    return lambda code: direction * step * offset.position(code)


def test_sweep_known_answer():
    found = offset.sweep_figures(sweep_groups(linear()), 1)
    assert found["trim_step_max_mv"] == pytest.approx(2.0)
    assert found["trim_reversals"] == 0
    assert found["trim_steps_swept"] == 14
    assert found["trim_spent_shift_max_mv"] == pytest.approx(0.0)
    shifted = offset.sweep_figures(sweep_groups(linear(), spent_shift=1.5), 1)
    assert shifted["trim_spent_shift_max_mv"] == pytest.approx(1.5)
    groups = sweep_groups(linear())
    first = groups[("spent", 2)][0]
    groups[("spent", 2)][0] = offset.Read(first.tag, first.kind, 2, first.code, first.x - 9.0, first.d, 0, 0, 0)
    assert offset.sweep_figures(groups, 1)["trim_spent_shift_max_mv"] == pytest.approx(0.0)
    # the other side convention
    assert offset.sweep_figures(sweep_groups(linear(direction=-1)), -1)["trim_reversals"] == 0
    assert offset.sweep_figures(sweep_groups(linear()), -1)["trim_reversals"] == 14


def test_short_sweep_keeps_the_first_steps_the_carries_into_bit_4_and_the_top():
    found = offset.sweep_figures(sweep_groups(linear(), chains=offset.SHORT_SWEEP_CODES), 1, offset.SHORT_SWEEP_CODES)
    assert found["trim_steps_swept"] == 11
    assert found["trim_step_max_mv"] == pytest.approx(2.0)

    # code 32 0.8 mV above code 0: side 1's first step is taken from code 32's own threshold
    def lifted(code):
        return linear()(code) + (0.8 if code == 32 else 0.0)

    found = offset.sweep_figures(sweep_groups(lifted, chains=offset.SHORT_SWEEP_CODES), 1, offset.SHORT_SWEEP_CODES)
    assert found["trim_step_max_mv"] == pytest.approx(2.8)
    assert found["trim_step_max_codes"] == "32-33"

    # code 48 a millivolt and a half further out than a linear trim puts it
    def thresholds(code):
        return linear()(code) - (1.5 if code == 48 else 0.0)

    found = offset.sweep_figures(sweep_groups(thresholds, chains=offset.SHORT_SWEEP_CODES), 1, offset.SHORT_SWEEP_CODES)
    assert found["trim_step_max_mv"] == pytest.approx(3.5)
    assert found["trim_step_max_codes"] == "47-48"
    with pytest.raises(ValueError, match="the sweep of slicer 0"):
        offset.sweep_figures(sweep_groups(linear(), chains=offset.SHORT_SWEEP_CODES), 1)


def test_sweep_picks_the_largest_step_in_either_chain():
    for wide in (16, 63):
        def thresholds(code, wide=wide):
            place, edge = offset.position(code), offset.position(wide)
            extra = 1.6 if place * edge > 0 and abs(place) >= abs(edge) else 0.0
            return 2.0 * place + (extra if place > 0 else -extra)
        found = offset.sweep_figures(sweep_groups(thresholds), 1)
        assert found["trim_step_max_mv"] == pytest.approx(3.6)
        assert found["trim_step_max_codes"] == ("15-16" if wide == 16 else "62-63")


def test_sweep_finds_a_reversal_and_corrects_each_read_by_the_gain():
    def thresholds(code):
        return -3.0 if code == 29 else linear()(code)
    found = offset.sweep_figures(sweep_groups(thresholds), 1)
    assert found["trim_reversals"] == 1
    # reads that miss their thresholds by +-1 mV in turn give the exact step only through the right gain
    found = offset.sweep_figures(sweep_groups(linear(), miss=lambda code: 1.0 if code % 2 else -1.0), 1)
    assert found["trim_step_max_mv"] == pytest.approx(2.0)
    groups = sweep_groups(linear(), miss=lambda code: 1.0 if code % 2 else -1.0)
    for key in [key for key in groups if key[0].startswith("range")]:
        groups[key] = [offset.Read(r.tag, r.kind, r.slicer, r.code, r.x, 2 * r.d, 0, 0, 0) for r in groups[key]]
    assert offset.sweep_figures(groups, 1)["trim_step_max_mv"] == pytest.approx(3.0)


def test_sweep_missing_or_garbled_fails():
    # code 32 of slicer 2, whose chain runs on side 1
    groups = sweep_groups(linear())
    del groups[("range3", 2)]
    with pytest.raises(ValueError, match="slicer 2 has no range search"):
        offset.sweep_figures(groups, 1)
    groups = sweep_groups(linear())
    groups[("sweep", 1)] = groups[("sweep", 1)][:-1]
    with pytest.raises(ValueError, match="the sweep of slicer 1"):
        offset.sweep_figures(groups, 1)
    reads = [read for reads in sweep_groups(linear()).values() for read in reads]
    assert offset.grouped(reads, [], [0, 1, 2, 3], sweep=offset.SWEEP_CODES)
    with pytest.raises(ValueError, match="incomplete for spent slicer 3"):
        offset.grouped([read for read in reads if not (read.tag == "spent" and read.slicer == 3)], [], [0, 1, 2, 3],
                       sweep=offset.SWEEP_CODES)


def test_range_threshold_through_scattered_reads():
    # the third and fourth reads alone would give a negative slope, and the second stands 4 mV off the line
    reads = [offset.Read("range1", "range", 3, 31, x, 3.0 * (x - 55.0) + noise, 0, 0, 0)
             for x, noise in ((66.0, 9.0), (66.0, 4.0), (55.63, -1.1), (55.36, 1.0), (58.3, 0.0))]
    code, threshold = offset.range_threshold(reads)
    assert code == 31 and threshold == pytest.approx(55.0, abs=0.1)
    assert offset.range_slope(reads) == pytest.approx(3.0, rel=0.02)
    spoiled = offset.line_fit([(read.x, read.d) for read in reads[1:]])
    assert abs(spoiled[1] - 3.0) > 0.3


def test_range_slope_from_the_last_three_reads():
    assert offset.range_slope(range_reads(0, 31, 60.0)) == pytest.approx(3.0)
    assert offset.range_slope(range_reads(0, 31, 60.0, gain=6.0)) == pytest.approx(6.0)
    # a search that starts balanced moves 1 mV, then steps back onto the threshold
    balanced = range_reads(0, 31, 60.0, xs=(60.0, 60.0, 61.0, 60.0, 63.0))
    assert offset.range_slope(balanced) == pytest.approx(3.0)
    # the two windows after the change of code are never used, though a fit through the second would move
    spoiled = range_reads(0, 31, 60.0)
    spoiled[:2] = [replace(read, d=read.d + off) for read, off in zip(spoiled, (20.0, -6.0))]
    assert offset.range_slope(spoiled) == pytest.approx(3.0)
    assert offset.range_threshold(spoiled) == (31, pytest.approx(60.0))
    moved = offset.line_fit([(read.x, read.d) for read in spoiled[1:]])
    assert abs(moved[1] - 3.0) > 0.3 and abs(-moved[0] / moved[1] - 60.0) > 0.1
    # pad levels that moved before the last three reads give no slope of their own
    with pytest.raises(ValueError, match="no slope"):
        offset.range_slope(range_reads(0, 31, 60.0, xs=(50.0, 57.0, 60.0, 60.0, 60.0)))
    with pytest.raises(ValueError, match="no slope"):
        offset.range_slope(range_reads(0, 31, 60.0, gain=-3.0))
    # one read ahead of the fitted ones at least
    assert offset.range_slope(range_reads(0, 31, 60.0)[-offset.FITTED - 1:]) == pytest.approx(3.0)
    with pytest.raises(ValueError, match="3 reads, too few"):
        offset.range_slope(range_reads(0, 31, 60.0)[-offset.FITTED:])


def test_a_range_search_that_starts_balanced_still_moves():
    lines = offset.range_step_lines(1, True)
    assert lines.index(f"if abs(d1) < {offset.BALANCED}") < lines.index("  let x1 = x1 + 1")
    assert not any("x1 + 1" in line for line in offset.range_step_lines(1, False))


def test_range_search_that_never_settled_is_short_or_missing_fails():
    with pytest.raises(ValueError, match="settle"):
        offset.range_threshold(range_reads(0, 31, 60.0, xs=(0.0, 0.0, 1.0, 2.0, 3.0)))
    # reads at the threshold ahead of the last three do not settle the search
    with pytest.raises(ValueError, match="search at code 31 did not settle"):
        offset.range_threshold(range_reads(0, 31, 60.0, xs=(60.0, 60.0, 1.0, 2.0, 3.0)))
    with pytest.raises(ValueError, match="no slope"):
        offset.range_threshold(range_reads(0, 31, 60.0, xs=(0.0, 0.0, 2.0, 2.0, 2.0)))
    # the nearest fitted read may lie up to SETTLED from the threshold, on either side
    for near, far in ((6.9, 7.1), (-2.9, -3.1)):
        sign = 1 if near > 0 else -1
        xs = (20.0 * sign, 20.0 * sign, near, near + sign, near + 2 * sign)
        assert offset.range_threshold(range_reads(0, 31, 2.0, xs=xs)) == (31, pytest.approx(2.0))
        with pytest.raises(ValueError, match="settle"):
            offset.range_threshold(range_reads(0, 31, 2.0, xs=(xs[0], xs[1], far, near + sign, near + 2 * sign)))
    with pytest.raises(ValueError, match="3 reads, too few"):
        offset.range_threshold(range_reads(0, 31, 2.0, xs=(0.0, 1.0, 2.0)))
    moved = range_reads(0, 31, 2.0)
    moved[-1] = replace(moved[-1], code=30)
    with pytest.raises(ValueError, match="code moved"):
        offset.range_threshold(moved)
    with pytest.raises(ValueError, match="missing"):
        offset.range_figures({("range0", 0): range_reads(0, 31, 1.0)})
    # a round one read short
    reads = [read for reads in ranged({}).values() for read in reads]
    assert offset.grouped(reads, [], [0, 1, 2, 3])
    dropped = [index for index, read in enumerate(reads) if read.tag == "range2" and read.slicer == 1]
    assert len(dropped) == offset.RANGE_READS
    with pytest.raises(ValueError, match="incomplete for range2 slicer 1"):
        offset.grouped(reads[:dropped[2]] + reads[dropped[2] + 1:], [], [0, 1, 2, 3])


# the run's log

def log_text(groups):
    return "\n".join(f"read {r.tag} {r.kind} {r.slicer} {sum(b << i for i, b in enumerate(codes.trim_pins(r.code)))} "
                     f"{r.x} {r.d} {r.q} {r.done} {r.failed}" for reads in groups.values() for r in reads) + "\n"


def test_parse_and_group_a_whole_log():
    groups = group((-7.3, 3.1, 12.9, -0.4))
    parsed = offset.grouped(offset.parse("note\n" + log_text(groups)), [SEED], [])
    assert parsed == groups


def test_missing_or_garbled_reads_fail():
    text = log_text(group((-7.3, 3.1, 12.9, -0.4)))
    lines = text.split("\n")
    with pytest.raises(ValueError, match="incomplete"):
        offset.grouped(offset.parse("\n".join(lines[:5] + lines[6:])), [SEED], [])
    with pytest.raises(ValueError, match="incomplete"):
        offset.grouped(offset.parse(text), [SEED, "offset01"], [])
    with pytest.raises(ValueError, match="incomplete"):
        offset.grouped(offset.parse(text), [SEED], [0])
    # a calibration of one window a step, or one window more, is not the logic's
    calibration = [index for index, line in enumerate(lines) if line.startswith(f"read {SEED} cal 2 ")]
    assert len(calibration) == offset.CALIBRATION_WINDOWS
    voted = [line for index, line in enumerate(lines) if index not in calibration[::2]]
    with pytest.raises(ValueError, match=f"incomplete for {SEED} slicer 2$"):
        offset.grouped(offset.parse("\n".join(voted)), [SEED], [])
    longer = lines[:calibration[-1]] + [lines[calibration[-1]]] + lines[calibration[-1]:]
    with pytest.raises(ValueError, match=f"incomplete for {SEED} slicer 2$"):
        offset.grouped(offset.parse("\n".join(longer)), [SEED], [])
    # every seed's side searches, each whole and at its own code
    side = [index for index, line in enumerate(lines) if line.startswith(f"read {SEED}@32 side 1 ")]
    assert len(side) == offset.SIDE_READS
    with pytest.raises(ValueError, match=f"incomplete for {SEED} slicer 1 at code 32"):
        offset.grouped(offset.parse("\n".join(lines[:side[-1]] + lines[side[-1] + 1:])), [SEED], [])
    moved = [line.replace(f"read {SEED}@0 side 2 0 ", f"read {SEED}@0 side 2 32 ") for line in lines]
    assert moved != lines
    with pytest.raises(ValueError, match=f"incomplete for {SEED} slicer 2 at code 0"):
        offset.grouped(offset.parse("\n".join(moved)), [SEED], [])
    with pytest.raises(ValueError, match="garbled"):
        offset.parse(lines[0].replace(" cal ", " calibration ") + "\n")
    with pytest.raises(ValueError, match="garbled"):
        offset.parse(re.sub(r" 0 0$", " x 0", lines[0]) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        offset.parse(lines[0].replace(f"read {SEED} cal 0 0 0.0 ", f"read {SEED} cal 0 0 nan ") + "\n")
    with pytest.raises(ValueError):
        offset.figures({}, [])


def test_path_reads_parse_and_must_be_whole():
    groups = path_groups({k: 0.0 for k in range(4)})
    text = log_text(groups)
    assert offset.grouped(offset.parse(text), [], [0, 1, 2, 3], path=True) == groups
    lines = [line for line in text.split("\n") if line and not line.startswith("read path driven 2 ")]
    with pytest.raises(ValueError, match="incomplete for path slicer 2"):
        offset.grouped(offset.parse("\n".join(lines)), [], [0, 1, 2, 3], path=True)
    with pytest.raises(ValueError, match="garbled"):
        offset.parse("read path tie 0 0 0.0 1.0 0 0 0\n")


# the calibration path against the data path

def path_groups(errors, gain=3.0, scatter=(0.3, -0.3)):
    """Range searches and path reads of four slicers whose tied output stands errors[k] mV at the pad above
    the driven one, at code 0 with the pad at vref; successive reads alternate by the scatter (mV at the output)."""
    groups = {}
    for k in range(4):
        for number, code in enumerate(offset.RANGE_CODES):
            groups[(f"range{number}", k)] = range_reads(k, code, 2.0 * offset.position(code), gain=gain,
                                                        tag=f"range{number}")
        driven = -gain * 1.0
        groups[("path", k)] = (
            [offset.Read("path", "tied", k, 0, 0.0, driven + gain * errors[k] + scatter[read % 2], 0, 0, 0)
             for read in range(offset.PATH_READS)]
            + [offset.Read("path", "driven", k, 0, 0.0, driven + scatter[read % 2], 0, 0, 0)
               for read in range(offset.PATH_READS)])
    return groups


def test_path_error_known_answer_and_sign():
    errors = offset.path_errors(path_groups({0: 0.2, 1: -0.4, 2: 0.0, 3: 0.1}), {(k, 0): 3.0 for k in range(4)})
    assert [errors[k][0] for k in range(4)] == pytest.approx([0.2, -0.4, 0.0, 0.1])
    # reads alternating by 0.3 mV at the output: variance 0.12 a block of four, so 0.1 mV at the pad
    spread = (0.3 ** 2 * offset.PATH_READS / (offset.PATH_READS - 1) * 2 / offset.PATH_READS) ** 0.5 / 3.0
    assert errors[1][1] == pytest.approx(spread)
    # the gain at code 0 refers the output to the pad
    halved = offset.path_errors(path_groups({0: 0.2, 1: -0.4, 2: 0.0, 3: 0.1}), {(k, 0): 6.0 for k in range(4)})
    assert halved[1][0] == pytest.approx(-0.2)


def test_path_figures_pick_the_largest_error_of_either_sign():
    for errors, worst in (({0: 0.2, 1: -0.4, 2: 0.0, 3: 0.1}, 1), ({0: 0.1, 1: 0.0, 2: 0.2, 3: -0.45}, 3),
                          ({0: 0.3, 1: 0.0, 2: -0.2, 3: 0.1}, 0)):
        found = offset.path_figures(path_groups(errors))
        assert found["cal_path_error_mv"] == pytest.approx(abs(errors[worst]))
        assert found["cal_path_slicer"] == worst
        assert found["cal_path_signed_mv"] == pytest.approx(errors[worst])


def test_path_check_missing_or_moved_fails():
    groups = path_groups({k: 0.0 for k in range(4)})
    del groups[("path", 2)]
    with pytest.raises(ValueError, match="slicer 2 has too few"):
        offset.path_figures(groups)
    groups = path_groups({k: 0.0 for k in range(4)})
    groups[("path", 1)][-1] = offset.Read("path", "driven", 1, 5, 0.0, -3.0, 0, 0, 0)
    with pytest.raises(ValueError, match="slicer 1 left code 0"):
        offset.path_figures(groups)
    groups = path_groups({k: 0.0 for k in range(4)})
    del groups[("range1", 3)]
    with pytest.raises(ValueError, match="slicer 3 has no range search at code 0"):
        offset.path_figures(groups)


# both modes

def figure_set(residual, untrimmed, side_change, step, trim_range, samples, path):
    return {"residual_mv": residual, "untrimmed_mv": untrimmed, "side_change_mv": side_change,
            "trim_step_max_mv": step, "trim_range_mv": trim_range, "samples": samples, "cal_path_error_mv": path,
            "failed_slicers": 0}


def test_worse_mode_in_either_order():
    long = figure_set(4.0, 30.0, 0.9, 3.0, 60.0, 16, 0.1)
    short = figure_set(6.0, 20.0, 0.5, 3.5, 55.0, 15, 0.2)
    for by_mode in ({"long": long, "short": short}, {"short": short, "long": long}):
        found, modes = offset.worse_mode(by_mode)
        assert found == {"residual_mv": 6.0, "untrimmed_mv": 30.0, "side_change_mv": 0.9, "trim_step_max_mv": 3.5,
                         "trim_range_mv": 55.0, "samples": 15, "cal_path_error_mv": 0.2}
        assert modes["residual_mv"] == "short" and modes["untrimmed_mv"] == "long"
        assert modes["side_change_mv"] == "long"
        assert modes["trim_range_mv"] == "short" and modes["trim_step_max_mv"] == "short"
    # the same figures the other way round
    found, modes = offset.worse_mode({"long": short, "short": long})
    assert modes == {"residual_mv": "long", "untrimmed_mv": "short", "side_change_mv": "short",
                     "trim_step_max_mv": "long", "trim_range_mv": "long", "samples": "long",
                     "cal_path_error_mv": "long"}


def test_worse_mode_of_a_missing_figure_fails():
    long = figure_set(4.0, 30.0, 0.9, 3.0, 60.0, 16, 0.1)
    short = dict(figure_set(6.0, 20.0, 0.5, 3.5, 55.0, 16, 0.2), residual_mv=None)
    with pytest.raises(ValueError, match="residual_mv is missing in the short mode"):
        offset.worse_mode({"long": long, "short": short})
    short = dict(figure_set(6.0, 20.0, 0.5, 3.5, 55.0, 16, 0.2), side_change_mv=None)
    with pytest.raises(ValueError, match="side_change_mv is missing in the short mode"):
        offset.worse_mode({"long": long, "short": short})
    del long["trim_range_mv"]
    with pytest.raises(ValueError, match="trim_range_mv is missing in the long mode"):
        offset.worse_mode({"long": long})
    with pytest.raises(ValueError, match="missing"):
        offset.worse_mode({})


def test_mode_names_keep_the_unit_last():
    assert offset.mode_name("residual_mv", "long") == "residual_long_mv"
    assert offset.mode_name("gain_untrimmed_v_per_v", "short") == "gain_untrimmed_short_v_per_v"
    assert offset.mode_name("samples", "short") == "samples_short"


# the calibration logic as the bench builds it

# Drives the harness from a second root module, every slicer on one clock with valid held high, and
# prints the harness output after start and after each valid.
DRIVE = """`timescale 1ps / 1ps
module drive;
  logic [3:0] clock = '0;
  logic [3:0] start = '0;
  logic       rst_n = 1'b0;
  wire [14:0] control = {clock, start, 4'b0101, rst_n, 1'b1, 1'b0};

  // Icarus evaluates a forced expression once, so the force takes a net
  initial begin
    force offset_harness.control = control;
    force offset_harness.code = '0;
    #100 rst_n = 1'b1;
    start = 4'hf;
    #100 clock = 4'hf;
    #100 clock = 4'h0;
    start = 4'h0;
    $display("slicers start %0d", offset_harness.slicers);
    repeat (VALIDS) begin
      #100 clock = 4'hf;
      #100 clock = 4'h0;
      $display("slicers valid %0d", offset_harness.slicers);
    end
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("settle", [offset.CALIBRATION_SETTLE, offset.CALIBRATION_SETTLE + 1])
def test_the_harness_drops_the_bench_settle_count(tmp_path, monkeypatch, settle):
    valids = 2 * (settle + 1)
    drive = tmp_path / "drive.sv"
    drive.write_text(DRIVE.replace("VALIDS", str(valids)))
    commands = []
    compile_run = subprocess.run

    def with_drive(command, **kwargs):
        commands.append(command)
        return compile_run([*command, str(drive)], **kwargs)

    monkeypatch.setattr(offset, "CALIBRATION_SETTLE", settle)
    monkeypatch.setattr(subprocess, "run", with_drive)
    target = offset.build_harness(tmp_path / "build", offset.CALIBRATION)
    monkeypatch.undo()
    assert len(commands) == 1 and commands[0].count(f"-Poffset_harness.SETTLE={settle}") == 1
    done = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    found = [(kind, int(value)) for kind, value in re.findall(r"^slicers (start|valid) (\d+)$", done.stdout, re.M)]
    assert [kind for kind, _ in found] == ["start"] + ["valid"] * valids
    # codes of slicers 0 to 3; slicers 0 and 2 decide 1 at code 0 and keep deciding 1
    trims = [tuple(value >> 8 + 6 * k & 63 for k in range(4)) for _, value in found]
    assert trims == [(0,) * 4] * (settle + 1) + [(16, 48, 16, 48)] * (settle + 1) + [(24, 56, 24, 56)]
    assert all(value & 0xff == 0 for _, value in found)


# the whole bench on a stand-in with known offsets, trim and gain

def run_standin(tmp_path, direction, mode, cal_shift="0"):
    standin = (CASES / "offset_slicers_standin.sp").read_text()
    assert "trim_direction=1" in standin and ".param cal_shift=0\n" in standin
    slicers = tmp_path / "slicers.sp"
    slicers.write_text(standin.replace("trim_direction=1", f"trim_direction={direction}")
                       .replace(".param cal_shift=0\n", f".param cal_shift={cal_shift}\n"))
    harness = offset.build_harness(tmp_path, offset.CALIBRATION)
    chains = offset.SWEEPS[mode]
    body = offset.bench_body(harness, [SEED], [0, 1, 2, 3], chains, True, level=offset.LEVELS[mode], slicers=slicers,
                             settle=0.5e-9, max_step=10e-12)
    log = sim.run(sim.compose(body, "tt", "offset bench on a stand-in", netlist=False), tmp_path, "standin")
    groups = offset.grouped(offset.parse(log), [SEED], [0, 1, 2, 3], chains, True)
    return groups, *offset.mode_figures(groups, [SEED], chains)


def assert_calibration_follows_the_logic(groups, tied, step):
    """Each slicer's calibration reads carry the codes and decisions of seed_reads for its tied input
    (mV at the pad, by slicer) on a trim of step mV, window by window."""
    for k, level in enumerate(tied):
        expected = [(r.code, r.q) for r in seed_reads(-level, step=step) if r.kind == "cal"]
        assert [(r.code, r.q) for r in groups[(SEED, k)] if r.kind == "cal"] == expected, f"slicer {k}"


def test_standin_calibrates_to_the_known_codes(tmp_path):
    groups, found, rows, open_rows = run_standin(tmp_path, 1, "long")
    assert open_rows == []
    assert [row["code"] for row in rows] == [3, -1, -6, 0]
    assert_calibration_follows_the_logic(groups, (7.3, -3.1, -12.9, 0.4), 2.0)
    # offsets -7.3, 3.1, 12.9 and -0.4 mV less their codes' steps of 2 mV; the last stays at code 0
    for row, residual in zip(rows, (-1.3, 1.1, 0.9, -0.4)):
        assert row["middle"] == pytest.approx(residual, abs=row["uncertainty"] + 1e-6)
        assert abs(row["residual"]) == pytest.approx(abs(row["middle"]) + row["uncertainty"])
        assert row["uncertainty"] <= 0.25
        assert row["gain"] == pytest.approx(3.0, rel=0.01)
    # codes 0 and 32 share their threshold
    for row, untrimmed in zip(rows, (-7.3, 3.1, 12.9, -0.4)):
        assert row["untrimmed"] == pytest.approx(untrimmed, abs=row["uncertainty"] + 0.02)
        assert row["side_change"] == pytest.approx(0.0, abs=0.02)
    assert found["untrimmed_mv"] == pytest.approx(12.9, abs=0.25)
    assert found["trim_range_mv"] == pytest.approx(62.0, abs=0.1)
    assert found["trim_step_max_mv"] == pytest.approx(2.0, abs=0.01)
    assert found["trim_reversals"] == 0
    assert found["trim_steps_swept"] == 14
    assert found["gain_largest_trim_v_per_v"] == pytest.approx(3.0, rel=0.01)
    assert found["trim_side_for_ones"] == 0
    assert found["failed_slicers"] == 0
    assert found["calibrations_unfinished"] == 0
    assert found["cal_path_error_mv"] < 0.01


def test_standin_with_the_other_side_convention_and_a_tied_shift(tmp_path):
    # a tied input 0.4 mV above the pad's level puts the driven threshold 0.4 mV above the tied one
    groups, found, rows, open_rows = run_standin(tmp_path, -1, "short", cal_shift="0.4m")
    # every slicer runs away from its threshold to magnitude 31
    assert_calibration_follows_the_logic(groups, (7.7, -2.7, -12.5, 0.8), -2.0)
    assert [row["trim"] for row in rows] == [31, 63, 63, 31]
    assert found["cal_path_error_mv"] == pytest.approx(0.4, abs=0.01)
    assert found["cal_path_signed_mv"] == pytest.approx(0.4, abs=0.01)
    assert found["failed_slicers"] == 4
    assert found["residual_mv"] > 15
    assert found["trim_side_for_ones"] == 1
    # the side searches do not depend on the trim's direction
    for row, untrimmed in zip(rows, (-7.3, 3.1, 12.9, -0.4)):
        assert row["untrimmed"] == pytest.approx(untrimmed, abs=row["uncertainty"] + 0.02)
    assert found["side_change_mv"] < 0.02
