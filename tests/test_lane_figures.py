import numpy as np
import pytest

from trolleylink import lane_figures, measure, stimulus

UI = lane_figures.UI
VDD = 0.7


def waveform(levels, period, start, low, high, stop, edge=10e-12, step=0.5e-12):
    points = stimulus.pwl_points(levels, period, start, edge, low, high)
    times = np.arange(0.0, stop, step)
    return times, np.interp(times, [t for t, _ in points], [v for _, v in points])


# pad alignment

def test_pad_alignment_finds_bit_zero():
    sent = stimulus.prbs7(300)
    bit0 = 0.3e-9 + 7.3e-12
    time, pad = waveform(sent, UI, bit0, 0.0, 0.2, 300 * UI)
    found, errors, compared = lane_figures.pad_alignment(time, pad, np.full(time.size, 0.1), sent, after=1e-9)
    assert abs(found - bit0) < 1e-12
    assert errors == 0 and compared > 100


def test_pad_alignment_sees_a_later_start():
    sent = stimulus.prbs7(300)
    early, late = 0.30e-9, 0.30e-9 + 3 * UI
    time, pad = waveform(sent, UI, late, 0.0, 0.2, 300 * UI)
    found, _, _ = lane_figures.pad_alignment(time, pad, np.full(time.size, 0.1), sent, after=1e-9)
    assert abs(found - late) < 1e-12 and abs(found - early) > 2 * UI


def test_pad_alignment_rejects_an_inverted_pad():
    sent = stimulus.prbs7(300)
    time, pad = waveform(sent, UI, 0.3e-9, 0.0, 0.2, 300 * UI)
    with pytest.raises(ValueError):
        lane_figures.pad_alignment(time, 0.2 - pad, np.full(time.size, 0.1), sent, after=1e-9)


def test_pad_alignment_rejects_a_quiet_pad():
    sent = stimulus.prbs7(300)
    time = np.arange(0.0, 300 * UI, 1e-12)
    with pytest.raises(ValueError):
        lane_figures.pad_alignment(time, np.zeros(time.size), np.full(time.size, 0.1), sent, after=1e-9)


# retimed stream

def retimer_outputs(bits, frames, first_edge):
    """rc2 falls at first_edge + 8 UI * m; rd_i holds bit 8m + i through each frame."""
    stop = first_edge + (frames + 1) * 8 * UI
    clock_levels = [1, 0] * (frames + 2)
    time, clock = waveform(clock_levels, 4 * UI, first_edge - 4 * UI, 0.0, VDD, stop)
    outputs = []
    for i in range(8):
        levels = [bits[8 * m + i] for m in range(frames + 1)]
        outputs.append(waveform(levels, 8 * UI, first_edge - 4 * UI, 0.0, VDD, stop)[1])
    return time, clock, outputs


def test_received_stream_keeps_serial_order():
    bits = stimulus.prbs7(200)
    time, clock, outputs = retimer_outputs(bits, 20, 1e-9)
    received, edges = lane_figures.received_stream(time, clock, outputs, VDD, after=0.9e-9)
    assert received[:64] == bits[:64]
    assert abs(edges[0] - 1e-9) < 1e-12


def test_received_stream_shows_swapped_outputs():
    bits = stimulus.prbs7(200)
    time, clock, outputs = retimer_outputs(bits, 20, 1e-9)
    outputs[0], outputs[1] = outputs[1], outputs[0]
    received, _ = lane_figures.received_stream(time, clock, outputs, VDD, after=0.9e-9)
    assert received[:64] != bits[:64]


def test_received_stream_needs_eight_outputs():
    bits = stimulus.prbs7(200)
    time, clock, outputs = retimer_outputs(bits, 20, 1e-9)
    with pytest.raises(ValueError):
        lane_figures.received_stream(time, clock, outputs[:7], VDD, after=0.9e-9)


def test_compare_stream_counts_one_flip_at_the_right_offset():
    sent = stimulus.prbs7(400)
    received = list(sent[150:300])
    received[10] ^= 1
    errors, compared, offset = lane_figures.compare_stream(sent, received, 100e-12 + 160 * UI, 100e-12)
    assert (errors, compared, offset) == (1, 150, 150)


def test_compare_stream_rejects_garbage():
    sent = stimulus.prbs7(400)
    received = [1, 0] * 75
    with pytest.raises(ValueError):
        lane_figures.compare_stream(sent, received, 100e-12 + 160 * UI, 100e-12)


# windows and their bits

def test_window_bits_maps_each_window_to_the_bit_before_its_end():
    bit0 = 0.2e-9
    ends = [bit0 + (n + 1) * UI + 3e-12 for n in (10, 14, 18)]
    assert lane_figures.window_bits(ends, bit0, 100) == [10, 14, 18]


def test_window_bits_rejects_windows_outside_the_run():
    with pytest.raises(ValueError):
        lane_figures.window_bits([0.1e-9], 0.2e-9, 100)


def test_window_samples_reads_difference_and_late_decision():
    time = np.arange(0.0, 4e-9, 0.5e-12)
    closing = VDD * (((time - 0.5e-9) % (4 * UI)) < 2 * UI) * (time > 0.5e-9)
    plus = 0.3 + 0.05 * np.sin(time * 1e9)
    minus = np.full(time.size, 0.3)
    decision = VDD * (time > 2e-9)
    ends, values, decided = lane_figures.window_samples(time, closing, plus, minus, decision, VDD, after=1e-9)
    assert np.allclose(np.diff(ends), 4 * UI, atol=1e-12)
    assert np.allclose(values, 0.05 * np.sin(ends * 1e9), atol=1e-4)
    assert decided == [int(t + 2 * UI > 2e-9) for t in ends]


def test_decision_errors_counts_and_checks_lengths():
    assert lane_figures.decision_errors([1, 0, 1, 1], [1, 1, 1, 0]) == 2
    with pytest.raises(ValueError):
        lane_figures.decision_errors([1, 0], [1])


# latency

def test_latency_pairs_give_the_known_delay():
    sent = stimulus.prbs7(400)
    bit0 = 0.2e-9
    delay = 1.6 * UI
    time, pad = waveform(sent, UI, bit0, 0.0, 0.2, 400 * UI)
    vref = np.full(time.size, 0.1)
    slicer_bits = sent[2::4]
    _, decision = waveform(slicer_bits, 4 * UI, bit0 + 2 * UI + delay, 0.0, VDD, 400 * UI, edge=5e-12)
    indices = list(range(2, 390, 4))
    ends = [bit0 + (n + 1) * UI for n in indices]
    pads, decisions = lane_figures.latency_pairs(time, pad, vref, decision, VDD, ends, indices, sent, bit0)
    mean, spread = measure.latency_ui(pads, decisions, UI)
    assert abs(mean - 1.6) < 0.02 and spread < 0.05



def pairs_of(latencies_ui, start=1e-9):
    pads = [start + 8 * index * UI for index in range(len(latencies_ui))]
    return pads, [pad + latency * UI for pad, latency in zip(pads, latencies_ui)]


def test_slowest_latency_joins_short_runs():
    # two pairs a run, too few for one run alone
    runs = [({0: pairs_of([1.4, 1.4])}, 2e-9), ({0: pairs_of([1.4, 1.4])}, 2e-9)]
    slicer, latency = lane_figures.slowest_latency(runs)
    assert slicer == 0 and latency == pytest.approx(1.4, abs=1e-9)
    with pytest.raises(ValueError):
        lane_figures.slowest_latency(runs[:1])


@pytest.mark.parametrize("first, second", [(1.3, 1.6), (1.6, 1.3)])
def test_slowest_latency_takes_the_slower_slicer_in_either_order(first, second):
    runs = [({0: pairs_of([first] * 4), 1: pairs_of([second] * 4)}, 4e-9)]
    slicer, latency = lane_figures.slowest_latency(runs)
    assert latency == pytest.approx(1.6, abs=1e-9)
    assert slicer == (0 if first > second else 1)


@pytest.mark.parametrize("runs", [[], [({}, 1e-9)], [({0: pairs_of([1.4] * 4)}, 4e-9), ({1: pairs_of([1.4] * 4)}, 4e-9)]])
def test_slowest_latency_refuses_missing_slicers(runs):
    with pytest.raises(ValueError):
        lane_figures.slowest_latency(runs)

def test_latency_pairs_skip_bits_that_do_not_toggle_the_slicer():
    sent = [0, 1, 0, 1, 0, 1, 1, 1, 0, 0]
    time = np.arange(0.0, 2e-9, 1e-12)
    flat = np.zeros(time.size)
    pads, decisions = lane_figures.latency_pairs(time, flat, flat + 0.1, flat, VDD, [0.5e-9], [6], sent, 0.1e-9)
    assert pads == [] and decisions == []


# Eye at the threshold over the slicers

def test_eye_figures_worst_slicer_both_orders():
    halves = {0: (0.060, 0.050), 1: (0.020, 0.090)}
    heights, worst = lane_figures.eye_figures(halves)
    assert heights == pytest.approx({0: 100.0, 1: 40.0})
    assert worst["eye_slicer"] == 1
    assert worst["eye_mv"] == pytest.approx(40.0)
    assert worst["eye_opening_mv"] == pytest.approx(110.0)
    assert (worst["eye_ones_mv"], worst["eye_zeros_mv"]) == pytest.approx((20.0, 90.0))
    swapped = {0: halves[1], 1: halves[0]}
    assert lane_figures.eye_figures(swapped)[1]["eye_slicer"] == 0


def test_eye_figures_closed_side():
    heights, worst = lane_figures.eye_figures({0: (-0.010, 0.120), 1: (0.030, 0.030)})
    assert worst["eye_slicer"] == 0
    assert worst["eye_mv"] == pytest.approx(-20.0)


@pytest.mark.parametrize("halves", [{}, {0: (0.01,)}, {0: (0.01, float("nan"))}])
def test_eye_figures_bad_input(halves):
    with pytest.raises((ValueError, TypeError)):
        lane_figures.eye_figures(halves)
