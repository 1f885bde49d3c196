import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[1]), str(HERE)]

import seeds  # noqa: E402


def package(tmp_path, text):
    path = tmp_path / "pkg.sv"
    path.write_text(text)
    return path


def test_status_bits_by_name_from_the_package(tmp_path):
    path = package(tmp_path, "  localparam int STATUS_CAL_FAILED = 3;\n  localparam int STATUS_CLOCK_TIMEOUT = 0;\n"
                             "  localparam int STATUS_BITS = 12;\n")
    names = seeds.status_names(path)
    assert names == {0: "clock_timeout", 3: "cal_failed"}
    assert seeds.status_text(0, names) == "clean"
    assert seeds.status_text(0x008, names) == "cal_failed"
    assert seeds.status_text(0x009, names) == "clock_timeout+cal_failed"
    with pytest.raises(ValueError):
        seeds.status_text(0x010, names)
    with pytest.raises(ValueError):
        seeds.status_names(package(tmp_path, "  localparam int STATUS_BITS = 12;\n"))
    with pytest.raises(ValueError):
        seeds.status_names(package(tmp_path, "  localparam int STATUS_A = 3;\n  localparam int STATUS_B = 3;\n"))


def test_the_project_package_names_the_calibration_failure():
    assert seeds.status_names()[3] == "cal_failed"


def parameters(offsets, thresholds, mode="long", gain=3.0):
    inputs = np.linspace(-0.15, 0.15, 25)
    outputs = np.concatenate([0.3 * np.tanh(gain * (inputs + offset) / 0.3) for offset in offsets])
    return {f"{mode}_transfer_input": inputs, f"{mode}_transfer_output": outputs,
            f"{mode}_threshold": np.array(thresholds, float)}


def test_decision_offsets_take_the_threshold_through_each_transfer():
    values = parameters([0.0, 0.02, -0.03, 0.0], [0.0, 0.0, 0.0, 0.03])
    found = seeds.decision_offsets(values, "long")
    # a 30 mV threshold on a gain of 3 sits 10 mV up the input, and reads as a -10 mV offset
    assert found == pytest.approx([0.0, 0.02, -0.03, -0.0100], abs=2e-4)
    flipped = seeds.decision_offsets(parameters([0.0, -0.02, 0.03, 0.0], [0.0, 0.0, 0.0, -0.03]), "long")
    assert flipped == pytest.approx([0.0, -0.02, 0.03, 0.0100], abs=2e-4)


@pytest.mark.parametrize("values", [
    parameters([0.0] * 4, [0.0] * 3),
    parameters([0.0] * 4, [0.0, 0.0, 0.0, 0.5]),
    {**parameters([0.0] * 4, [0.0] * 4), "long_transfer_output": -parameters([0.0] * 4, [0.0] * 4)["long_transfer_output"]},
])
def test_decision_offsets_refuse_what_they_cannot_read(values):
    with pytest.raises(ValueError):
        seeds.decision_offsets(values, "long")
    with pytest.raises(KeyError):
        seeds.decision_offsets(values, "short")


def record(seed, long_offset, short_offset, long_clean=True, short_clean=True):
    return {"seed": seed, "offset": {"long": [long_offset, 0.0, 0.0, 0.0], "short": [0.0, short_offset, 0.0, 0.0]},
            "long": {"cycles": 900 if long_clean else None}, "short": {"cycles": 901 if short_clean else None}}


@pytest.mark.parametrize("order", [1, -1])
def test_lane_seeds_take_the_largest_clean_offset_of_each_trace(order):
    records = [record("a", 0.010, -0.030), record("b", -0.020, 0.005), record("c", 0.040, 0.050, long_clean=False,
                                                                             short_clean=False)][::order]
    assert seeds.lane_seeds(records) == {"long": "b", "short": "a"}
    # the short trace takes another seed than the long one where one is left
    records = [record("a", 0.010, 0.030), record("b", -0.020, 0.040)][::order]
    assert seeds.lane_seeds(records) == {"long": "b", "short": "a"}


def test_lane_seeds_fall_back_when_nothing_trained_clean():
    records = [record("a", 0.010, 0.030, long_clean=False), record("b", 0.020, 0.005, long_clean=False),
               {"seed": "c", "error": "characterisation: broken"}]
    assert seeds.lane_seeds(records)["long"] == "b"
    with pytest.raises(ValueError):
        seeds.lane_seeds([{"seed": "c", "error": "characterisation: broken"}])


def test_lane_figures_need_errors_and_bits():
    text = "note: settings\nerrors = 0\nbits = 128\neye_mv = 201.5\neye_slicer = 2\nlane: done\n"
    assert seeds.lane_figures(text) == {"errors": 0.0, "bits": 128.0, "eye_mv": 201.5, "eye_slicer": 2.0}
    with pytest.raises(ValueError):
        seeds.lane_figures("errors = 0\neye_mv = 201.5\n")
    with pytest.raises(ValueError):
        seeds.lane_figures("")


def test_die_statuses_from_the_training_lines():
    text = ("die 0 ended 1 clean 1 status 000 stage 9 done_clocks 901 lock_clocks 5 mode_long 1\n"
            "die 1 ended 1 clean 0 status 008 stage 9 done_clocks 0 lock_clocks 0 mode_long 1\n")
    assert seeds.die_statuses(text) == {0: 0, 1: 8}
    with pytest.raises(ValueError):
        seeds.die_statuses(text.split("\n")[0])


def test_summary_shows_each_trace_and_a_stopped_seed():
    names = {3: "cal_failed"}
    found = record("offset03", 0.012, -0.02, short_clean=False)
    found["long"] |= {"status": {0: 0, 1: 0}, "delay": 50, "trims": [32, 1, 40, 3]}
    found["short"] |= {"status": {0: 8, 1: 8}, "delay": 20, "trims": [32, 1, 40, 31]}
    found["cal_difference"] = {"long": [1e-4, -2e-4, 0.0, 0.0], "short": [0.0] * 4}
    found["cpu_s"] = 300.0
    lines = seeds.summary([found, {"seed": "offset04", "error": "characterisation: no", "cpu_s": 1.0}],
                          [{"trace": "long", "seed": "offset03", "figures": {"errors": 0.0, "bits": 128.0}}], names)
    assert lines[0].startswith("offset03 long: die 0 clean; die 1 clean; 900 word clocks; delay 50")
    assert "untrimmed offset 12.0 mV; tie 0.20 mV" in lines[0]
    assert lines[1].startswith("offset03 short: die 0 cal_failed; die 1 cal_failed; no training time")
    assert lines[2] == "offset04: stopped: characterisation: no"
    assert lines[3] == "lane long offset03: errors 0, bits 128"


def test_more_than_three_jobs_is_refused(capsys):
    assert seeds.main(["--jobs", "4", "--seeds", "offset00"]) == 1
    assert "three" in capsys.readouterr().err
