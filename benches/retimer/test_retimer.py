import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[1]), str(HERE)]

import margins  # noqa: E402
import retimer  # noqa: E402
import timing  # noqa: E402

PS = 1e-12


def square(levels, period, edge=2 * PS, low=0.0, high=0.7):
    """Time and value arrays of an NRZ waveform with linear edges at k * period."""
    time, value = [0.0], [high if levels[0] else low]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            time += [k * period - edge / 2, k * period + edge / 2]
            value += [value[-1], high if levels[k] else low]
    time.append(len(levels) * period)
    value.append(value[-1])
    return np.array(time), np.array(value)


# Data changes

def test_changes_finds_both_directions_in_order():
    time, value = square([0, 1, 1, 0, 1], 100 * PS)
    assert margins.changes(time, value, 0.35) == pytest.approx([100 * PS, 300 * PS, 400 * PS], abs=1e-15)


# Setup and hold

def test_setup_hold_known_answer():
    changes = np.array([10, 52, 95]) * PS
    edges = np.array([30, 70]) * PS
    setup, hold = margins.setup_hold(changes, edges, 0, 1)
    assert setup == pytest.approx(18 * PS)
    assert hold == pytest.approx(22 * PS)


def test_setup_hold_worst_edge_in_either_order():
    edges = np.array([30, 70]) * PS
    first_worst = margins.setup_hold(np.array([25, 40, 100]) * PS, edges, 0, 1)
    second_worst = margins.setup_hold(np.array([0, 35, 66, 75]) * PS, edges, 0, 1)
    assert first_worst == pytest.approx((5 * PS, 10 * PS))
    assert second_worst == pytest.approx((4 * PS, 5 * PS))


def test_setup_and_hold_are_not_swapped():
    setup, hold = margins.setup_hold(np.array([0, 45]) * PS, np.array([40]) * PS, 0, 1)
    assert setup == pytest.approx(40 * PS)
    assert hold == pytest.approx(5 * PS)


def test_setup_hold_only_counts_edges_in_the_window():
    changes = np.array([10, 52, 95, 99]) * PS
    edges = np.array([30, 70, 97]) * PS
    assert margins.setup_hold(changes, edges, 0, 80 * PS) == pytest.approx((18 * PS, 22 * PS))


@pytest.mark.parametrize("changes, edges", [
    ([10, 50], []),
    ([], [30]),
    ([10, 20], [30]),
    ([40, 50], [30]),
])
def test_setup_hold_without_something_to_measure_raises(changes, edges):
    with pytest.raises(ValueError):
        margins.setup_hold(np.array(changes) * PS, np.array(edges) * PS, 0, 1)


# Captures

def test_capture_errors_counts_wrong_outputs():
    period = 100 * PS
    levels = [0, 1, 1, 0, 1, 0, 0, 1]
    time, data = square(levels, period)
    grid = np.linspace(0, time[-1], 8001)
    edges = (np.arange(1, 7) + 0.5) * period
    captured = np.interp(grid - 0.5 * period - 20 * PS, time, data)
    flopped = np.interp(grid, time, data)
    assert margins.capture_errors(grid, flopped, captured, edges, 0.35, 40 * PS) == 0
    assert margins.capture_errors(grid, flopped, 0.7 - captured, edges, 0.35, 40 * PS) == 6
    late = np.interp(grid - 1.5 * period - 20 * PS, time, data)
    assert margins.capture_errors(grid, flopped, late, edges, 0.35, 40 * PS) == 4


def test_capture_errors_needs_edges():
    time, data = square([0, 1], 100 * PS)
    with pytest.raises(ValueError):
        margins.capture_errors(time, data, data, [], 0.35, 10 * PS)


# Words in serial order

def test_word_errors_serial_order():
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1]
    words = [bits[2:10], bits[10:18]]
    assert margins.word_errors(words, [2, 10], bits) == 0
    assert margins.word_errors(words, [3, 10], bits) > 0
    assert margins.word_errors([bits[2:10][::-1]], [2], bits) > 0


@pytest.mark.parametrize("words, firsts", [
    ([[0] * 7], [0]),
    ([[0] * 8], [0, 8]),
    ([[0] * 8], [12]),
    ([[0] * 8], [-1]),
    ([], []),
])
def test_word_errors_garbled_input_raises(words, firsts):
    with pytest.raises(ValueError):
        margins.word_errors(words, firsts, [0] * 16)


# Bench helpers

def test_nodes_of_ports_and_internal_nets():
    assert retimer.node("q2", "late") == "v(q2_late)"
    assert retimer.node("c2b", "early") == "v(c2b_early)"
    assert retimer.node("hold3", "early") == "v(xearly.hold3)"


# Flop timing sweeps


def wave(grid, start, *changes):
    """0/0.7 V waveform that starts at start (0 or 1) and toggles at each time, with 4 ps ramps."""
    level = float(start)
    value = np.full(grid.shape, 0.7 * level)
    for when in changes:
        new = 1.0 - level
        ramp = np.clip((grid - when) / (4 * PS) + 0.5, 0, 1)
        value = np.where(grid >= when - 2 * PS, 0.7 * (level + (new - level) * ramp), value)
        level = new
    return value


def flop_waves(clock, port, data, output, data_start=0, output_start=0, domain="ph0"):
    grid = np.arange(0, timing.STOP, 0.25 * PS)
    flop = {"ph0": ("sample0", "q0"), "ph2": ("sample2", "q2")}[domain]
    return {
        "time": grid,
        f"v(xretimer.{domain}_buf)": wave(grid, 0, clock, clock + 2 * retimer.UI),
        f"v({domain})": wave(grid, 0, port, port + 2 * retimer.UI),
        f"v({flop[1]})": wave(grid, data_start, *data),
        f"v(xretimer.{flop[0]})": wave(grid, output_start, *output),
    }


def test_setup_outcome_known_answer():
    edge = timing.EDGE
    waves = flop_waves(edge, edge - 20 * PS, [edge - 30 * PS], [edge + 25 * PS])
    right, margin, local, port = timing.outcome(waves, 0.7, "setup_rise")
    assert right
    assert margin == pytest.approx(30 * PS, abs=0.1 * PS)
    assert local == pytest.approx(25 * PS, abs=0.1 * PS)
    assert port == pytest.approx(45 * PS, abs=0.1 * PS)
    missed = flop_waves(edge, edge - 20 * PS, [edge - 30 * PS], [edge + 300 * PS])
    assert not timing.outcome(missed, 0.7, "setup_rise")[0]


def test_hold_outcome_keeps_or_loses_the_old_value():
    edge = timing.EDGE + 2 * retimer.UI
    kept = flop_waves(edge, edge - 20 * PS, [edge + 10 * PS], [], data_start=1, output_start=1, domain="ph2")
    right, margin, _, _ = timing.outcome(kept, 0.7, "hold_fall")
    assert right
    assert margin == pytest.approx(10 * PS, abs=0.1 * PS)
    lost = flop_waves(edge, edge - 20 * PS, [edge - 5 * PS], [edge + 25 * PS], data_start=1, output_start=1,
                      domain="ph2")
    right, margin, _, _ = timing.outcome(lost, 0.7, "hold_fall")
    assert not right
    assert margin == pytest.approx(-5 * PS, abs=0.1 * PS)


def test_outcome_without_a_data_edge_raises():
    edge = timing.EDGE
    waves = flop_waves(edge, edge - 20 * PS, [], [edge + 25 * PS])
    with pytest.raises(ValueError):
        timing.outcome(waves, 0.7, "setup_rise")


def test_first_c2_start_and_width():
    grid = np.arange(0, timing.STOP, 0.25 * PS)
    rise = timing.EDGE + 70 * PS
    waves = {"time": grid, "v(c2)": wave(grid, 0, rise, rise + 250 * PS)}
    start, width = timing.first_c2(waves, 0.7)
    assert start == pytest.approx(70 * PS, abs=0.1 * PS)
    assert width == pytest.approx(250 * PS, abs=0.1 * PS)
    with pytest.raises(ValueError):
        timing.first_c2({"time": grid, "v(c2)": np.zeros(grid.shape)}, 0.7)
