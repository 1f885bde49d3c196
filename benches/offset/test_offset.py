import re
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[1]), str(HERE)]

import offset  # noqa: E402
from trolleylink import sim  # noqa: E402

CASES = HERE.parents[1] / "tests" / "cases"
SEED = "offset00"


# window geometry

def test_window_start_known_answers():
    assert offset.window_start(0, 0) == pytest.approx(1.5)
    assert offset.window_start(0, 1.6) == pytest.approx(5.5)
    assert offset.window_start(3, 0) == pytest.approx(0.5)
    assert offset.window_start(2, 3.5) == pytest.approx(3.5)
    assert offset.next_edge(3.5) == pytest.approx(7.4)
    assert offset.next_edge(3.4) == pytest.approx(3.4)


def level_changes(schedule):
    return sorted(when for when, lines in schedule.events.items() if any("alter voffset" in line for line in lines))


def test_every_trial_holds_its_window_and_the_one_before():
    schedule = offset.Schedule()
    finish = offset.search(schedule, 10.0, 10.6, "x", 0.016, 6)
    changes = level_changes(schedule)
    assert len(changes) == 4 * 6
    for when, lines in schedule.events.items():
        trial = [line for line in lines if line.startswith("alter voffset")]
        if not trial:
            continue
        slicer = int(re.search(r"trial(\d)", trial[0]).group(1))
        own = offset.window_start(slicer, when + 0.7)
        later = [change for change in changes if change > when]
        # the next change comes after the own window closes, and a whole UI ahead of it is held
        assert not later or later[0] >= own + 1 + offset.LEVEL_DELAY - 1e-9
        assert own - when >= 0.7 - 1e-9
    assert finish > max(changes)


def test_decisions_are_read_after_the_window_and_before_the_next_one():
    schedule = offset.Schedule()
    offset.search(schedule, 10.0, 10.6, "x", 0.016, 6)
    for when, lines in schedule.events.items():
        for line in lines:
            read = re.match(r"let decision = v\(q(\d)\)", line)
            if read:
                slicer = int(read.group(1))
                last_end = offset.window_start(slicer, when - 4) + 1
                if last_end > when:
                    last_end -= 4
                assert 1.0 <= when - last_end <= 3.0


def test_calibration_steps_are_eight_ui_apart_on_clock_edges():
    schedule = offset.Schedule()
    offset.seed_schedule(schedule, SEED, 100.0, [])
    rises = sorted(when for when, lines in schedule.events.items() if "alter vvalid dc = $&supply" in lines)
    assert len(rises) == offset.CALIBRATION_STEPS
    for first, second in zip(rises, rises[1:]):
        assert second - first == pytest.approx(offset.STEP_SPACING)
    assert all((when + 1 - offset.EDGE) % 4 == pytest.approx(0, abs=1e-6) for when in rises)


# result lines

def log_lines(seed_values, ranges=((0, [-70.0] * 4), (1, [60.0] * 4)), nominal=(-2.0, 1.0, 0.0, 3.0)):
    lines = [f"result nominal untrimmed {k} = {value}" for k, value in enumerate(nominal)]
    lines.append("result trim direction 0 = -1")
    for seed, values in seed_values.items():
        for quantity, numbers in values.items():
            lines += [f"result {seed} {quantity} {k} = {number}" for k, number in enumerate(numbers)]
        lines.append(f"result {seed} done 0 = 0.7")
    for side, numbers in ranges:
        lines += [f"result range{side} threshold {k} = {number}" for k, number in enumerate(numbers)]
    return "\n".join(lines) + "\n"


def seed_values(untrimmed, residual, codes=(3, 35, 0, 40), gains=(3.1, 3.0, 2.9, 2.5), zero_gain=3.2,
                neighbour_codes=None, steps=(2.0, 2.0, 2.0, 2.0)):
    """Result lines of one seed whose integrator has no offset of its own beyond the pad's."""
    tied = [-gain * value for gain, value in zip(gains, residual)]
    return {"code": codes, "failed": [0, 0, 0, 0.7], "residual": residual,
            "neighbour_code": neighbour_codes or codes,
            "zero_plus": [zero_gain * (10 - value) for value in untrimmed],
            "zero_minus": [zero_gain * (-10 - value) for value in untrimmed],
            "chosen_plus": [gain * (10 - value) for gain, value in zip(gains, residual)],
            "chosen_minus": [gain * (-10 - value) for gain, value in zip(gains, residual)],
            "tied_zero": [-zero_gain * value for value in untrimmed],
            "tied_chosen": tied,
            "tied_neighbour": [value + gain * step for value, gain, step in zip(tied, gains, steps)]}


def test_figures_known_answer():
    values = {SEED: seed_values([5.0, -12.5, 3.0, 1.0], [0.5, -2.25, 1.0, 0.25],
                                neighbour_codes=(2, 36, 1, 40), steps=(2.0, 4.0, 2.0, 9.0)),
              "offset01": seed_values([-20.0, 2.0, 0.0, 4.0], [-1.0, 0.5, 3.5, -0.25], codes=(9, 0, 1, 2),
                                      neighbour_codes=(8, 1, 0, 3), steps=(2.0, 1.5, 3.0, 3.0))}
    found = offset.parse(log_lines(values), [SEED, "offset01"], [0, 1])
    figures, rows = offset.figures([(found, [SEED, "offset01"], [0, 1])], 0.7)
    assert figures["residual_mv"] == pytest.approx(3.5)
    assert figures["untrimmed_mv"] == pytest.approx(20.0)
    assert figures["samples"] == 2
    assert figures["failed_slicers"] == 2
    assert figures["largest_trim"] == 9
    assert figures["gain_largest_trim_v_per_v"] == pytest.approx(3.1)
    assert figures["gain_trimmed_min_v_per_v"] == pytest.approx(2.5)
    assert figures["gain_untrimmed_min_v_per_v"] == pytest.approx(3.2)
    # a slicer held at its own code has no step to the next
    assert figures["trim_step_max_mv"] == pytest.approx(4.0)
    # the range is taken against the offsets at code 0 before any mismatch
    assert figures["trim_range_mv"] == pytest.approx(57.0)
    assert figures["trim_side_for_ones"] == 1
    assert figures["searches_at_bound"] == 0
    assert len(rows) == 8


def test_untrimmed_keeps_an_offset_that_the_integrator_does_not_see():
    # 3 mV of StrongARM offset moves the residual but not the tied outputs
    values = seed_values([5.0, -12.5, 3.0, 1.0], [0.5, -2.25, 1.0, 0.25])
    values["residual"] = [value + 3.0 for value in values["residual"]]
    found = offset.parse(log_lines({SEED: values}), [SEED], [0, 1])
    rows = offset.figures([(found, [SEED], [0, 1])], 0.7)[1]
    assert [row["untrimmed"] for row in rows] == pytest.approx([8.0, -9.5, 6.0, 4.0])


def test_worst_is_found_in_both_orders():
    for residual in ([7.0, 0.5, -1.0, 0.0], [0.0, -1.0, 0.5, -7.0]):
        values = {SEED: seed_values([1.0, 2.0, 3.0, 4.0], residual)}
        found = offset.parse(log_lines(values), [SEED], [0, 1])
        assert offset.figures([(found, [SEED], [0, 1])], 0.7)[0]["residual_mv"] == pytest.approx(7.0)
    for untrimmed in ([-30.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0, 30.0]):
        values = {SEED: seed_values(untrimmed, [0.0] * 4)}
        found = offset.parse(log_lines(values), [SEED], [0, 1])
        assert offset.figures([(found, [SEED], [0, 1])], 0.7)[0]["untrimmed_mv"] == pytest.approx(30.0)
    for codes, gain in (((40, 1, 0, 2), 3.1), ((1, 2, 0, 40), 2.5)):
        values = {SEED: seed_values([1.0, 2.0, 3.0, 4.0], [0.0] * 4, codes=codes)}
        found = offset.parse(log_lines(values), [SEED], [0, 1])
        assert offset.figures([(found, [SEED], [0, 1])], 0.7)[0]["gain_largest_trim_v_per_v"] == pytest.approx(gain)
    for steps in ((-3.0, 0.5, 0.5, 0.5), (0.5, 0.5, 0.5, 3.0)):
        values = {SEED: seed_values([1.0] * 4, [0.0] * 4, codes=(1, 1, 1, 1), neighbour_codes=(2, 2, 2, 2),
                                    steps=steps)}
        found = offset.parse(log_lines(values), [SEED], [0, 1])
        assert offset.figures([(found, [SEED], [0, 1])], 0.7)[0]["trim_step_max_mv"] == pytest.approx(3.0)


def test_trim_sides_swapped_give_the_other_convention():
    values = {SEED: seed_values([0.0] * 4, [0.0] * 4)}
    found = offset.parse(log_lines(values, ((0, [55.0] * 4), (1, [-65.0] * 4)), nominal=(0.0,) * 4), [SEED], [0, 1])
    figures = offset.figures([(found, [SEED], [0, 1])], 0.7)[0]
    assert figures["trim_side_for_ones"] == 0
    assert figures["trim_range_mv"] == pytest.approx(55.0)


def test_results_at_the_end_of_a_search_are_counted():
    assert offset.at_bound(15.75, offset.RESIDUAL)
    assert offset.at_bound(-15.75, offset.RESIDUAL)
    assert not offset.at_bound(15.25, offset.RESIDUAL)
    values = {SEED: seed_values([1.0] * 4, [15.75, 0.0, 0.0, -15.75])}
    found = offset.parse(log_lines(values, ((0, [-157.5] * 4), (1, [60.0] * 4))), [SEED], [0, 1])
    assert offset.figures([(found, [SEED], [0, 1])], 0.7)[0]["searches_at_bound"] == 6


def test_a_slicer_with_no_gain_fails():
    values = seed_values([1.0] * 4, [0.0] * 4)
    values["chosen_plus"] = list(values["chosen_minus"])
    found = offset.parse(log_lines({SEED: values}), [SEED], [0, 1])
    with pytest.raises(ValueError, match="no gain"):
        offset.figures([(found, [SEED], [0, 1])], 0.7)


def test_signed_code():
    assert offset.signed_code(5) == 5
    assert offset.signed_code(32 + 5) == -5
    assert offset.signed_code(63) == -31
    with pytest.raises(ValueError):
        offset.signed_code(64)


def test_missing_garbled_or_repeated_results_fail():
    text = log_lines({SEED: seed_values([1.0] * 4, [0.0] * 4)})
    assert f"result {SEED} tied_neighbour 3 = " in text
    with pytest.raises(ValueError, match="residual"):
        offset.parse(text.replace(f"result {SEED} residual 2 = 0.0\n", ""), [SEED], [0, 1])
    with pytest.raises(ValueError, match="range1"):
        offset.parse(text.replace("result range1 threshold 0 = 60.0\n", ""), [SEED], [0, 1])
    with pytest.raises(ValueError, match="garbled"):
        offset.parse(text.replace(f"result {SEED} code 1 = 35", f"result {SEED} code 1 = x35"), [SEED], [0, 1])
    with pytest.raises(ValueError):
        offset.parse(text.replace(f"result {SEED} code 1 = 35", f"result {SEED} code 1 = nan"), [SEED], [0, 1])
    with pytest.raises(ValueError, match="twice"):
        offset.parse(text + f"result {SEED} residual 0 = 2.0\n", [SEED], [0, 1])
    with pytest.raises(ValueError, match="done"):
        offset.parse(text.replace(f"result {SEED} done 0 = 0.7\n", ""), [SEED], [0, 1])
    with pytest.raises(ValueError, match="direction"):
        offset.parse(text.replace("result trim direction 0 = -1\n", ""), [SEED], [0, 1])
    with pytest.raises(ValueError, match="tied_neighbour"):
        offset.parse(re.sub(rf"result {SEED} tied_neighbour 3 = .*\n", "", text), [SEED], [0, 1])
    with pytest.raises(ValueError, match="searched"):
        offset.parse(text, [SEED], [0, 1], searched=True)
    with pytest.raises(ValueError):
        offset.parse("", [SEED], [0, 1])


# the whole bench on a stand-in with known offsets, trim and gain

def run_standin(tmp_path, direction):
    standin = (CASES / "offset_slicers_standin.sp").read_text()
    assert "trim_direction=1" in standin
    slicers = tmp_path / "slicers.sp"
    slicers.write_text(standin.replace("trim_direction=1", f"trim_direction={direction}"))
    harness = offset.build_harness(tmp_path, offset.CALIBRATION)
    body = offset.bench_body(harness, [SEED], [0, 1], slicers=slicers, settle=0.5e-9, max_step=10e-12)
    log = sim.run(sim.compose(body, "tt", "offset bench on a stand-in", netlist=False), tmp_path, "standin")
    found = offset.parse(log, [SEED], [0, 1])
    return found, offset.figures([(found, [SEED], [0, 1])], 0.7)[0]


def test_standin_calibrates_to_the_known_codes(tmp_path):
    found, figures = run_standin(tmp_path, -1)
    assert found[("nominal", "untrimmed")] == pytest.approx([-7.0, 3.0, 13.0, -1.0], abs=1e-6)
    assert found[(SEED, "code")] == pytest.approx([3, 33, 38, 0])
    assert found[(SEED, "residual")] == pytest.approx([-1.25, 1.25, 0.75, -0.25], abs=1e-6)
    assert found[(SEED, "failed")] == pytest.approx([0, 0, 0, 0])
    assert found[(SEED, "neighbour_code")] == pytest.approx([4, 34, 39, 1])
    rows = offset.figures([(found, [SEED], [0, 1])], 0.7)[1]
    assert [row["gain"] for row in rows] == pytest.approx([3.0] * 4, rel=0.01)
    assert [row["gain_zero"] for row in rows] == pytest.approx([3.0] * 4, rel=0.01)
    assert [row["untrimmed"] for row in rows] == pytest.approx([-7.3, 3.1, 12.9, -0.4], abs=0.3)
    assert [row["step"] for row in rows] == pytest.approx([2.0] * 4, abs=0.05)
    assert figures["residual_mv"] == pytest.approx(1.25)
    assert figures["untrimmed_mv"] == pytest.approx(12.9, abs=0.3)
    assert figures["trim_range_mv"] == pytest.approx(62.0, abs=3.0)
    assert figures["trim_side_for_ones"] == 0
    assert figures["largest_trim"] == 6
    assert figures["trim_step_max_mv"] == pytest.approx(2.0, abs=0.05)
    assert figures["searches_at_bound"] == 0


def test_standin_with_the_other_side_convention_fails_every_slicer(tmp_path):
    found, figures = run_standin(tmp_path, 1)
    assert figures["failed_slicers"] == 4
    assert figures["residual_mv"] > 15
    assert figures["trim_side_for_ones"] == 1


def test_a_slicer_left_far_from_balance_gives_no_offset_at_code_0():
    values = seed_values([5.0, -12.5, 3.0, 40.0], [0.5, -2.25, 1.0, 0.25])
    values["tied_chosen"][3] = -2.5 * 30.0
    found = offset.parse(log_lines({SEED: values}), [SEED], [0, 1])
    figures, rows = offset.figures([(found, [SEED], [0, 1])], 0.7)
    assert rows[3]["untrimmed"] is None
    assert figures["untrimmed_unmeasured"] == 1
    assert figures["untrimmed_mv"] == pytest.approx(12.5)
    for row in rows:
        values["tied_chosen"][row["slicer"]] = -100.0
    found = offset.parse(log_lines({SEED: values}), [SEED], [0, 1])
    figures = offset.figures([(found, [SEED], [0, 1])], 0.7)[0]
    assert "untrimmed_mv" not in figures
    assert figures["untrimmed_unmeasured"] == 4
