import os
import subprocess

import numpy as np
import pytest

from trolleylink.measure import (compare_bits, crossings, energy_per_bit, eye_halves, eye_height, eye_levels,
                                 eye_opening, latency_ui,
                                 read_wrdata, sample, smallest, window_ends, worst_eye)
from trolleylink.stimulus import prbs7

UI = 62.5e-12

DIVIDER_DECK = """* wrdata reader check
v1 in 0 pulse(0 0.7 20p 10p 10p 50p 150p)
r1 in out 1k
r2 out 0 3k
.control
set wr_singlescale
set wr_vecnames
tran 1p 300p
wrdata single.txt v(in) v(out)
unset wr_singlescale
wrdata paired.txt v(in) v(out)
.endc
.end
"""

GOOD_FILE = """ time            v(a)            v(b)
 0.00000000e+00  0.00000000e+00  1.00000000e-01
 1.00000000e-12  3.50000000e-01  2.00000000e-01
 2.00000000e-12  7.00000000e-01  3.00000000e-01
"""


# Reader, on a real ngspice file

def test_read_wrdata_from_ngspice(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER_DECK)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "error" not in log.lower(), log

    waves = read_wrdata(tmp_path / "single.txt", ["v(in)", "v(out)"])
    assert set(waves) == {"time", "v(in)", "v(out)"}
    assert waves["time"][0] == 0.0
    assert waves["time"][-1] == pytest.approx(300e-12, abs=1e-15)
    assert sample(waves["time"], waves["v(in)"], [60e-12, 120e-12]) == pytest.approx([0.7, 0.0], abs=1e-6)
    assert sample(waves["time"], waves["v(out)"], [60e-12]) == pytest.approx([0.525], abs=1e-6)
    assert crossings(waves["time"], waves["v(in)"], 0.35, "rise") == pytest.approx([25e-12, 175e-12], abs=1e-15)
    assert crossings(waves["time"], waves["v(in)"], 0.35, "fall") == pytest.approx([85e-12, 235e-12], abs=1e-15)

    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "paired.txt", ["v(in)", "v(out)"])
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "single.txt", ["v(out)", "v(in)"])


# Reader, on garbled files

def test_read_wrdata_good_file(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD_FILE)
    waves = read_wrdata(path, ["V(a)", "v(b)"])
    assert list(waves["time"]) == [0.0, 1e-12, 2e-12]
    assert list(waves["V(a)"]) == [0.0, 0.35, 0.7]
    assert list(waves["v(b)"]) == [0.1, 0.2, 0.3]


@pytest.mark.parametrize("text", [
    "",
    GOOD_FILE.replace("v(b)", "v(c)"),
    GOOD_FILE.replace(" time ", " frequency "),
    GOOD_FILE.split("\n", 1)[1],
    GOOD_FILE.replace("3.50000000e-01", "abc"),
    GOOD_FILE.replace("3.50000000e-01", "nan"),
    GOOD_FILE.replace("2.00000000e-12", "1.00000000e-12"),
    GOOD_FILE.replace("2.00000000e-12", "0.50000000e-12"),
    "\n".join(GOOD_FILE.split("\n")[:2]),
    " time            v(a)            time            v(b)\n 0 0 0 0\n 1 1 1 1\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(a)", "v(b)"])


@pytest.mark.parametrize("text", [
    GOOD_FILE.replace("  1.00000000e-01\n", "\n"),
    GOOD_FILE.replace("2.00000000e-01", "2.0e-01  1.0"),
])
def test_read_wrdata_wrong_column_count(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(path, ["v(a)", "v(b)"])


@pytest.mark.parametrize("names", [[], "v(a)", ["v(a)", "v(a)"], ["time", "v(a)"], ["v(a)", None]])
def test_read_wrdata_bad_names(tmp_path, names):
    path = tmp_path / "good.txt"
    path.write_text(GOOD_FILE)
    with pytest.raises(ValueError):
        read_wrdata(path, names)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    with pytest.raises(ValueError):
        read_wrdata(None, ["v(a)"])


# Crossings and sampling

TRAPEZOID_TIME = np.array([0, 1, 2, 3, 4]) * 1e-10
TRAPEZOID = np.array([0.0, 0.7, 0.7, 0.0, 0.0])


def test_crossings_known_times():
    rises = crossings(TRAPEZOID_TIME, TRAPEZOID, 0.175, "rise")
    falls = crossings(TRAPEZOID_TIME, TRAPEZOID, 0.175, "fall")
    assert rises == pytest.approx([0.25e-10], abs=1e-20)
    assert falls == pytest.approx([2.75e-10], abs=1e-20)
    assert crossings(TRAPEZOID_TIME, TRAPEZOID, 0.9, "rise").size == 0


def test_crossings_sample_on_level():
    time = np.array([0, 1, 2, 3, 4]) * 1e-12
    values = [0.0, 0.35, 0.7, 0.35, 0.0]
    assert crossings(time, values, 0.35, "rise") == pytest.approx([1e-12], abs=1e-24)
    assert crossings(time, values, 0.35, "fall") == pytest.approx([3e-12], abs=1e-24)


@pytest.mark.parametrize("time, values, level, edge", [
    (TRAPEZOID_TIME, TRAPEZOID, 0.35, "up"),
    (TRAPEZOID_TIME, TRAPEZOID, 0.35, "both"),
    (TRAPEZOID_TIME, TRAPEZOID[:4], 0.35, "rise"),
    (TRAPEZOID_TIME[::-1], TRAPEZOID, 0.35, "rise"),
    (TRAPEZOID_TIME, [0.0, np.nan, 0.7, 0.0, 0.0], 0.35, "rise"),
    (TRAPEZOID_TIME, TRAPEZOID, float("nan"), "rise"),
    ([0.0], [0.0], 0.35, "rise"),
    ([], [], 0.35, "rise"),
])
def test_crossings_bad_input(time, values, level, edge):
    with pytest.raises(ValueError):
        crossings(time, values, level, edge)


def test_sample_known_values():
    time = [0.0, 1e-10, 2e-10]
    values = [0.0, 0.7, 0.1]
    assert sample(time, values, [0.5e-10, 1.5e-10, 0.0, 2e-10]) == pytest.approx([0.35, 0.4, 0.0, 0.1])


@pytest.mark.parametrize("at_times", [[-1e-12], [2.01e-10], [1e-10, 3e-10], [], [np.nan]])
def test_sample_outside_or_garbled(at_times):
    with pytest.raises(ValueError):
        sample([0.0, 1e-10, 2e-10], [0.0, 0.7, 0.1], at_times)


def test_window_ends():
    time = np.array([0, 100, 110, 200, 210, 300, 310]) * 1e-12
    clock = [0.0, 0.0, 0.7, 0.7, 0.0, 0.0, 0.7]
    assert window_ends(time, clock, 0.7) == pytest.approx([105e-12, 305e-12], abs=1e-18)
    assert window_ends(time, clock, 0.7, "fall") == pytest.approx([205e-12], abs=1e-18)
    with pytest.raises(ValueError):
        window_ends(time, [0.0] * 7, 0.7)
    with pytest.raises(ValueError):
        window_ends(time, clock, 0.7, "either")
    with pytest.raises(ValueError):
        window_ends(time, clock, 0.0)


# Bit comparison

SENT = prbs7(200)


def test_compare_bits_known_lag():
    received = [1, 0, 1] + SENT[:150]
    assert compare_bits(SENT, received, 8) == (0, 150, 3)


def test_compare_bits_ends_of_window():
    assert compare_bits(SENT, SENT[:160], 8) == (0, 160, 0)
    assert compare_bits(SENT, [0] * 8 + SENT[:160], 8) == (0, 160, 8)


def test_compare_bits_outside_window_fails():
    with pytest.raises(ValueError):
        compare_bits(SENT, [0] * 9 + SENT[:160], 8)
    with pytest.raises(ValueError):
        compare_bits(SENT, SENT[2:160], 8)


def test_compare_bits_one_error():
    received = [0, 1] + SENT[:140]
    received[70] ^= 1
    assert compare_bits(SENT, received, 5) == (1, 140, 2)


def test_compare_bits_inverted_stream_fails():
    with pytest.raises(ValueError, match="no alignment"):
        compare_bits(SENT, [1 - bit for bit in SENT[:150]], 8)


def test_compare_bits_garbage_fails():
    noise = np.random.default_rng(7).integers(0, 2, 150)
    with pytest.raises(ValueError):
        compare_bits(SENT, noise, 8)


def test_compare_bits_two_periods_ambiguous():
    sent = prbs7(400)
    with pytest.raises(ValueError, match="ambiguous"):
        compare_bits(sent, sent[:260], 130)


@pytest.mark.parametrize("sent, received, max_lag", [
    (SENT, SENT[:10], 3),
    (SENT[:7], SENT[:20], 0),
    ([], SENT, 0),
    (SENT, SENT[:40], -1),
    (SENT, SENT[:40], 1.0),
    (SENT[:40], [2] + SENT[1:40], 2),
    (SENT[:40], [0.0] + SENT[1:40], 2),
])
def test_compare_bits_bad_input(sent, received, max_lag):
    with pytest.raises(ValueError):
        compare_bits(sent, received, max_lag)


# Eye height

def test_eye_height_open_and_closed():
    values = [0.05, -0.04, 0.08, -0.07, 0.06]
    bits = [1, 0, 1, 0, 1]
    assert eye_halves(values, bits) == pytest.approx((0.05, 0.04), abs=1e-12)
    assert eye_height(values, bits) == pytest.approx(0.08, abs=1e-12)
    assert eye_opening(values, bits) == pytest.approx(0.09, abs=1e-12)
    assert eye_height(values, [1 - bit for bit in bits]) == pytest.approx(-0.16, abs=1e-12)


def test_eye_height_off_threshold():
    # an eye 100 mV open that sits 40 mV above zero: the zeros' half sets the height
    values = [0.14, 0.01, 0.15, 0.01, 0.11]
    bits = [1, 0, 1, 0, 1]
    assert eye_opening(values, bits) == pytest.approx(0.10, abs=1e-12)
    assert eye_halves(values, bits) == pytest.approx((0.11, -0.01), abs=1e-12)
    assert eye_height(values, bits) == pytest.approx(-0.02, abs=1e-12)
    # the same eye below zero: the ones' half sets it
    lowered = [value - 0.12 for value in values]
    assert eye_height(lowered, bits) == pytest.approx(2 * (0.11 - 0.12), abs=1e-12)
    assert eye_halves(lowered, bits)[1] == pytest.approx(0.11, abs=1e-12)


@pytest.mark.parametrize("threshold", [0.03, -0.03])
def test_eye_about_a_threshold_of_either_sign(threshold):
    # lowest one 110 mV, highest zero 10 mV: centred 60 mV, so a threshold 30 mV either side of zero moves
    # each half by 30 mV in opposite directions and leaves the opening alone
    values = [0.14, 0.01, 0.15, -0.02, 0.11]
    bits = [1, 0, 1, 0, 1]
    assert eye_levels(values, bits) == pytest.approx((0.11, 0.01), abs=1e-12)
    assert eye_halves(values, bits, threshold) == pytest.approx((0.11 - threshold, threshold - 0.01), abs=1e-12)
    assert eye_height(values, bits, threshold) == pytest.approx(2 * min(0.11 - threshold, threshold - 0.01), abs=1e-12)
    assert eye_opening(values, bits) == pytest.approx(0.10, abs=1e-12)


@pytest.mark.parametrize("threshold", [float("nan"), None, "0.01"])
def test_eye_refuses_a_bad_threshold(threshold):
    with pytest.raises(ValueError):
        eye_halves([0.05, -0.05], [1, 0], threshold)


@pytest.mark.parametrize("values, bits", [
    ([0.05, 0.06], [1, 1]),
    ([-0.05, -0.06], [0, 0]),
    ([0.05, -0.06, 0.01], [1, 0]),
    ([], []),
    ([0.05, float("nan")], [1, 0]),
    ([0.05, -0.06], [1, 3]),
])
def test_eye_height_bad_input(values, bits):
    with pytest.raises(ValueError):
        eye_height(values, bits)


def test_worst_eye_both_orders():
    assert worst_eye({"slicer0": 0.031, "slicer1": 0.045}) == ("slicer0", 0.031)
    assert worst_eye({"slicer0": 0.045, "slicer1": 0.031}) == ("slicer1", 0.031)
    assert worst_eye({"slicer0": 0.02, "slicer1": -0.01, "slicer2": 0.04}) == ("slicer1", -0.01)


@pytest.mark.parametrize("eyes", [{}, None, {"slicer0": float("nan")}, {"slicer0": None}])
def test_worst_eye_bad_input(eyes):
    with pytest.raises(ValueError):
        worst_eye(eyes)



def test_smallest_margin_both_orders():
    assert smallest({"rank1_setup_ps": 52.0, "rank1_hold_ps": 61.0}) == ("rank1_setup_ps", 52.0)
    assert smallest({"rank1_setup_ps": 61.0, "rank1_hold_ps": 52.0}) == ("rank1_hold_ps", 52.0)
    assert smallest({"setup0_ps": 90.0, "hold2_ps": -3.0, "hold3_ps": 84.0}) == ("hold2_ps", -3.0)


@pytest.mark.parametrize("figures", [{}, [("setup0_ps", 1.0)], {"hold0_ps": float("inf")}, {"hold0_ps": "52"}])
def test_smallest_bad_input(figures):
    with pytest.raises(ValueError):
        smallest(figures, "margin")

# Energy

def test_energy_per_bit_known_values():
    total, parts = energy_per_bit({"tx_data": (0.7, -1.6e-3)}, 16e9)
    assert total == pytest.approx(0.07, rel=1e-9)
    assert parts == {"tx_data": pytest.approx(0.07, rel=1e-9)}

    total, parts = energy_per_bit({"tx_data": (0.7, -1.6e-3), "rx_data": (0.7, -3.2e-3)}, 16e9)
    assert total == pytest.approx(0.21, rel=1e-9)
    assert parts["rx_data"] == pytest.approx(2 * parts["tx_data"], rel=1e-9)


@pytest.mark.parametrize("supplies, bitrate", [
    ({"tx_data": (0.7, 1.6e-3)}, 16e9),
    ({"tx_data": (0.7, -1.6e-3), "rx_data": (0.7, 2e-6)}, 16e9),
    ({}, 16e9),
    (None, 16e9),
    ({"tx_data": (0.7, float("nan"))}, 16e9),
    ({"tx_data": (float("inf"), -1e-3)}, 16e9),
    ({"tx_data": (0.0, -1e-3)}, 16e9),
    ({"tx_data": (0.7,)}, 16e9),
    ({"tx_data": (0.7, -1e-3)}, 0.0),
])
def test_energy_per_bit_bad_input(supplies, bitrate):
    with pytest.raises(ValueError):
        energy_per_bit(supplies, bitrate)


# Latency

PADS = np.array([0, 4, 12, 16, 24, 32]) * UI + 40e-12
DELAYS = np.array([1.50, 1.52, 1.48, 1.55, 1.50, 1.45])
DECISIONS = PADS + DELAYS * UI


def test_latency_known_delay():
    mean, spread = latency_ui(PADS, DECISIONS, UI)
    assert mean == pytest.approx(1.5, abs=1e-9)
    assert spread == pytest.approx(0.10, abs=1e-9)

    extra = np.sort(np.concatenate([DECISIONS, PADS[:3] - 0.1 * UI, PADS[3:4]]))
    assert latency_ui(PADS, extra, UI)[0] == pytest.approx(1.5, abs=1e-9)


def test_latency_swapped_lists_fail():
    with pytest.raises(ValueError):
        latency_ui(DECISIONS, PADS, UI)


@pytest.mark.parametrize("pads, decisions", [
    ([], DECISIONS),
    (PADS, []),
    (PADS[:3], DECISIONS[:3]),
    (PADS, np.concatenate([DECISIONS[:5], [PADS[5] + 4.5 * UI]])),
    (np.arange(6) * 8 * UI, np.arange(6) * 8 * UI + 4.2 * UI),
    (np.sort(np.append(PADS, PADS[2] + 0.1 * UI)), DECISIONS),
    (np.sort(np.concatenate([PADS, PADS + UI])), DECISIONS),
    (PADS, np.where(np.arange(6) == 2, DECISIONS + 0.6 * UI, DECISIONS)),
    (PADS[::-1], DECISIONS),
    (PADS, [np.nan] * 6),
])
def test_latency_bad_input(pads, decisions):
    with pytest.raises(ValueError):
        latency_ui(pads, decisions, UI)


def test_latency_bad_ui():
    with pytest.raises(ValueError):
        latency_ui(PADS, DECISIONS, 0.0)
