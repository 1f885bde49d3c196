import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[1]), str(HERE)]

import tx_timing  # noqa: E402


# crossings in both directions

def test_changes_merges_both_directions_in_order():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert tx_timing.changes(time, values, 0.5) == pytest.approx([0.5, 2.5])


# setup and hold to windows

def test_window_margins_known_answer():
    setup, hold = tx_timing.window_margins([4.0, 25.0, 42.0, 70.0], [10.0, 50.0], [20.0, 60.0])
    assert setup == pytest.approx(6.0)
    assert hold == pytest.approx(5.0)


def test_window_margins_takes_the_worst_window_in_either_order():
    early = tx_timing.window_margins([7.0, 30.0, 42.0, 62.0], [10.0, 50.0], [20.0, 60.0])
    late = tx_timing.window_margins([2.0, 22.0, 47.0, 80.0], [10.0, 50.0], [20.0, 60.0])
    assert early == pytest.approx((3.0, 2.0))
    assert late == pytest.approx((3.0, 2.0))


def test_window_margins_change_inside_a_window_is_negative():
    setup, hold = tx_timing.window_margins([2.0, 15.0, 40.0], [10.0], [20.0])
    assert setup == pytest.approx(-5.0)
    assert hold == pytest.approx(-5.0)


def test_window_margins_swapped_edges_give_another_answer():
    right = tx_timing.window_margins([4.0, 25.0], [10.0], [20.0])
    swapped = tx_timing.window_margins([4.0, 25.0], [20.0], [30.0])
    assert right == pytest.approx((6.0, 5.0))
    assert swapped != pytest.approx(right)


def test_window_margins_point_sample_is_a_flop_margin():
    assert tx_timing.window_margins([1.0, 13.0], [10.0], [10.0]) == pytest.approx((9.0, 3.0))


@pytest.mark.parametrize("changes, openings, closings", [
    ([], [10.0], [20.0]),
    ([5.0], [10.0], [20.0]),
    ([30.0, 20.0], [10.0], [20.0]),
    ([5.0, float("nan")], [10.0], [20.0]),
    ([5.0, 25.0], [10.0], [5.0]),
])
def test_window_margins_refuses_what_it_cannot_measure(changes, openings, closings):
    with pytest.raises(ValueError):
        tx_timing.window_margins(changes, openings, closings)


# clock to output

def test_select_delay_worst_in_either_order():
    assert tx_timing.select_delay([30.0, 120.0], [0.0, 100.0], 50.0) == pytest.approx(30.0)
    assert tx_timing.select_delay([20.0, 130.0], [0.0, 100.0], 50.0) == pytest.approx(30.0)


def test_select_delay_ignores_changes_out_of_reach():
    assert tx_timing.select_delay([10.0, 180.0], [0.0, 100.0], 50.0) == pytest.approx(10.0)


def test_select_delay_without_a_change_fails():
    with pytest.raises(ValueError):
        tx_timing.select_delay([80.0], [0.0], 50.0)
    with pytest.raises(ValueError):
        tx_timing.select_delay([10.0], [0.0], 0.0)


# 20-80 edges

def ramps(rise, fall):
    time = np.array([0.0, 100.0, 100.0 + rise, 300.0, 300.0 + fall, 500.0])
    values = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    fine = np.linspace(0.0, 500.0, 50001)
    return fine, np.interp(fine, time, values)


def test_edge_times_known_answer_and_no_swap():
    rises, falls = tx_timing.edge_times(*ramps(10.0, 20.0), 0.0, 1.0)
    assert rises == pytest.approx([6.0], abs=0.02)
    assert falls == pytest.approx([12.0], abs=0.02)


def test_edge_times_scale_with_the_levels():
    time, values = ramps(10.0, 10.0)
    rises, _ = tx_timing.edge_times(time, 0.2 + 0.4 * values, 0.2, 0.6)
    assert rises == pytest.approx([6.0], abs=0.02)


def test_edge_times_fail_on_a_flat_or_inverted_input():
    time = np.linspace(0.0, 10.0, 11)
    with pytest.raises(ValueError):
        tx_timing.edge_times(time, np.zeros(11), 0.0, 1.0)
    with pytest.raises(ValueError):
        tx_timing.edge_times(*ramps(10.0, 10.0), 1.0, 0.0)


# clock duty and skew

def test_duty_error_sign():
    rises = [0.0, 100.0, 200.0]
    assert tx_timing.duty_error(rises, [60.0, 160.0, 260.0]) == pytest.approx(10.0)
    assert tx_timing.duty_error(rises, [40.0, 140.0, 240.0]) == pytest.approx(-10.0)


def test_duty_error_needs_whole_cycles():
    with pytest.raises(ValueError):
        tx_timing.duty_error([0.0, 100.0], [60.0])


def test_skews_sign_and_size():
    found = tx_timing.skews([10.5, 29.0], [10.0, 20.0, 30.0], 4.0)
    assert found == pytest.approx([0.5, -1.0])


def test_skews_fail_when_the_pads_do_not_share_edges():
    with pytest.raises(ValueError):
        tx_timing.skews([15.0], [10.0, 20.0], 4.0)
    with pytest.raises(ValueError):
        tx_timing.skews([], [10.0, 20.0], 4.0)
