import re

import numpy as np
import pytest

from trolleylink.stimulus import prbs7, pwl_points, pwl_source, word_frames

UI = 62.5e-12


def midpoint_times(points, low, high):
    """50 % crossing of every ramp, from the points alone."""
    middle = (low + high) / 2
    times = []
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if v1 != v2:
            times.append(t1 + (middle - v1) / (v2 - v1) * (t2 - t1))
    return times


def level_time(t1, v1, t2, v2, volt):
    return t1 + (volt - v1) / (v2 - v1) * (t2 - t1)


# PRBS7

def test_prbs7_first_bits():
    # From bit n = bit n-6 xor bit n-7 with the seven bits before bit 0 all ones
    assert prbs7(16) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert bits[127:254] == bits[:127]
    assert bits[254:] == bits[:127]
    assert sum(bits[:127]) == 64
    windows = {tuple((bits[:127] * 2)[n:n + 7]) for n in range(127)}
    assert len(windows) == 127


def test_prbs7_other_seed_is_a_shifted_copy():
    reference = prbs7(127)
    other = prbs7(127, seed=0x35)
    shifts = [k for k in range(127) if reference[k:] + reference[:k] == other]
    assert len(shifts) == 1
    assert shifts[0] != 0


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.5, True, None])
def test_prbs7_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


@pytest.mark.parametrize("count", [0, -3, 2.0, "8"])
def test_prbs7_bad_count(count):
    with pytest.raises(ValueError):
        prbs7(count)


# Frames

def test_word_frames_order():
    bits = [1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1]
    assert word_frames(bits) == [[1, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 0, 0, 0, 0, 1]]
    bits = prbs7(64)
    frames = word_frames(bits)
    assert len(frames) == 8
    assert all(frames[n][i] == bits[8 * n + i] for n in range(8) for i in range(8))
    assert word_frames([1, 0, 1, 1], width=2) == [[1, 0], [1, 1]]


@pytest.mark.parametrize("bits, width", [(prbs7(31), 8), ([], 8), ([0, 2, 1, 0], 2), (prbs7(8), 0)])
def test_word_frames_bad_input(bits, width):
    with pytest.raises(ValueError):
        word_frames(bits, width)


# NRZ points

def test_pwl_points_crossings_levels_and_edges():
    levels = [0, 1, 1, 0, 1, 0, 0, 0, 1]
    start, edge, low, high = 100e-12, 15e-12, 0.05, 0.65
    points = pwl_points(levels, UI, start, edge, low, high)
    times = [time for time, _ in points]

    assert points[0] == (0.0, low)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert len(points) == 1 + 2 * 5

    expected = [start + k * UI for k in (1, 3, 4, 5, 8)]
    assert midpoint_times(points, low, high) == pytest.approx(expected, abs=1e-18)

    centres = [start + (k + 0.5) * UI for k in range(len(levels))]
    volts = np.interp(centres, times, [volt for _, volt in points])
    assert volts == pytest.approx([high if level else low for level in levels], abs=1e-12)
    assert np.interp(start / 2, times, [volt for _, volt in points]) == pytest.approx(low)

    swing = high - low
    for (t1, v1), (t2, v2) in zip(points[1::2], points[2::2]):
        rise = v2 > v1
        ten = level_time(t1, v1, t2, v2, low + (0.1 if rise else 0.9) * swing)
        ninety = level_time(t1, v1, t2, v2, low + (0.9 if rise else 0.1) * swing)
        assert ninety - ten == pytest.approx(edge, rel=1e-9)


def test_pwl_points_first_level_high():
    points = pwl_points([1, 1, 0], UI, 0.0, 10e-12, 0.0, 0.7)
    assert points[0] == (0.0, 0.7)
    assert midpoint_times(points, 0.0, 0.7) == pytest.approx([2 * UI], abs=1e-18)
    assert points[-1][1] == 0.0


@pytest.mark.parametrize("arguments", [
    ([0, 1], UI, 0.0, 0.8 * UI, 0.0, 0.7),
    ([0, 1], UI, 0.0, 10e-12, 0.7, 0.0),
    ([0, 1], UI, 0.0, 10e-12, 0.3, 0.3),
    ([], UI, 0.0, 10e-12, 0.0, 0.7),
    ([0, 2], UI, 0.0, 10e-12, 0.0, 0.7),
    ([0, 1], -UI, 0.0, 10e-12, 0.0, 0.7),
    ([0, 1], UI, -1e-12, 10e-12, 0.0, 0.7),
    ([0, 1], UI, 0.0, 0.0, 0.0, 0.7),
    ([0, 1], UI, 0.0, 10e-12, float("nan"), 0.7),
])
def test_pwl_points_bad_input(arguments):
    with pytest.raises(ValueError):
        pwl_points(*arguments)


# Source text

def test_pwl_source_text():
    points = pwl_points(prbs7(60), UI, 50e-12, 12e-12, 0.0, 0.7)
    text = pwl_source("data", "d_in", "0", points)
    lines = text.rstrip("\n").split("\n")

    assert lines[0].startswith("Vdata d_in 0 pwl(")
    assert len(lines) > 3
    assert all(line.startswith("+ ") for line in lines[1:])
    assert all(len(line) <= 78 for line in lines)
    assert text.count("(") == 1 and text.rstrip().endswith(")")

    body = re.search(r"pwl\((.*)\)", " ".join(line.lstrip("+") for line in lines)).group(1)
    numbers = [float(field) for field in body.split()]
    assert numbers[0::2] == pytest.approx([time for time, _ in points], rel=1e-8, abs=1e-21)
    assert numbers[1::2] == pytest.approx([volt for _, volt in points], abs=1e-9)


@pytest.mark.parametrize("name, plus, points", [
    ("da ta", "d", [(0, 0), (1e-12, 0.7)]),
    ("data", "d(1)", [(0, 0), (1e-12, 0.7)]),
    ("data", "d", []),
    ("data", "d", [(0, 0), (0, 0.7)]),
    ("data", "d", [(2e-12, 0), (1e-12, 0.7)]),
    ("data", "d", [(-1e-12, 0), (1e-12, 0.7)]),
    ("data", "d", [(0, 0), (1e-12, float("inf"))]),
    ("data", "d", [(0, 0), (1e-12,)]),
])
def test_pwl_source_bad_input(name, plus, points):
    with pytest.raises(ValueError):
        pwl_source(name, plus, "0", points)
