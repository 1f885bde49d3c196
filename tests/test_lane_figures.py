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


# Eye at each slicer's threshold

def test_eye_figures_about_thresholds_of_both_signs():
    # slicer 0 sits 30 mV high with its threshold at +20 mV, slicer 1 30 mV low with its threshold at -20 mV
    levels = {0: (0.130, -0.070), 1: (0.070, -0.130)}
    heights, worst = lane_figures.eye_figures(levels, {0: 0.020, 1: -0.020})
    assert heights == pytest.approx({0: 180.0, 1: 180.0})
    heights, worst = lane_figures.eye_figures(levels, {0: -0.020, 1: 0.020})
    assert heights == pytest.approx({0: 100.0, 1: 100.0})
    assert (worst["eye_ones_mv"], worst["eye_zeros_mv"]) == pytest.approx((150.0, 50.0))
    assert worst["eye_opening_mv"] == pytest.approx(200.0)


def test_eye_figures_off_centre_eye():
    # 200 mV open and centred 44.5 mV below zero, threshold at -14 mV: the ones' half sets the height
    levels = {0: (0.0555, -0.1445)}
    heights, worst = lane_figures.eye_figures(levels, {0: -0.014})
    assert worst["eye_ones_mv"] == pytest.approx(69.5)
    assert worst["eye_zeros_mv"] == pytest.approx(130.5)
    assert worst["eye_mv"] == pytest.approx(139.0)
    assert lane_figures.eye_figures(levels, {0: 0.0})[1]["eye_mv"] == pytest.approx(111.0)


def test_eye_figures_worst_slicer_both_orders():
    levels = {0: (0.060, -0.050), 1: (0.030, -0.090)}
    thresholds = {0: 0.0, 1: 0.010}
    heights, worst = lane_figures.eye_figures(levels, thresholds)
    assert heights == pytest.approx({0: 100.0, 1: 40.0})
    assert worst["eye_slicer"] == 1
    assert worst["eye_mv"] == pytest.approx(40.0)
    assert worst["eye_opening_mv"] == pytest.approx(120.0)
    assert (worst["eye_ones_mv"], worst["eye_zeros_mv"]) == pytest.approx((20.0, 100.0))
    swapped = lane_figures.eye_figures({0: levels[1], 1: levels[0]}, {0: thresholds[1], 1: thresholds[0]})
    assert swapped[1]["eye_slicer"] == 0 and swapped[1]["eye_mv"] == pytest.approx(40.0)


def test_eye_figures_closed_side():
    heights, worst = lane_figures.eye_figures({0: (-0.010, -0.120), 1: (0.030, -0.030)}, {0: 0.0, 1: 0.0})
    assert worst["eye_slicer"] == 0
    assert worst["eye_mv"] == pytest.approx(-20.0)


@pytest.mark.parametrize("levels, thresholds", [
    ({}, {}),
    ({0: (0.01, -0.01)}, {}),
    ({0: (0.01, -0.01), 1: (0.01, -0.01)}, {0: 0.0}),
    ({0: (0.01, float("nan"))}, {0: 0.0}),
    ({0: (0.01, -0.01)}, {0: float("nan")}),
])
def test_eye_figures_bad_input(levels, thresholds):
    with pytest.raises(ValueError):
        lane_figures.eye_figures(levels, thresholds)


# Residual at the pad

INPUTS = np.linspace(-0.15, 0.15, 25)


def linear(gain=4.0):
    return INPUTS, gain * INPUTS


def compressive(full=0.28, knee=0.06, offset=0.025):
    """A pair that leaves its linear range within tens of mV, its mismatch offset at its input."""
    return INPUTS, full * np.tanh((INPUTS + offset) / knee)


def at_output(transfer, pad, shift, ratio):
    inputs, outputs = transfer
    return ratio * np.interp(pad, inputs, outputs) + shift


def test_residual_of_an_off_centre_eye():
    # pad levels: worst one +40 mV, worst zero -50 mV, threshold +3 mV, so the centre is 8 mV below it
    transfer, shift, ratio = linear(), -0.100, 0.9
    slicer = lane_figures.Slicer(at_output(transfer, 0.003, shift, ratio), *transfer, shift, ratio)
    one, zero = at_output(transfer, [0.040, -0.050], shift, ratio)
    assert 1e3 * slicer.residual(one, zero) == pytest.approx(-8.0, abs=1e-6)
    # the mirrored eye is centred 5 mV above zero, 2 mV above the threshold
    one, zero = at_output(transfer, [0.050, -0.040], shift, ratio)
    assert 1e3 * slicer.residual(one, zero) == pytest.approx(2.0, abs=1e-6)
    assert slicer.pad(one) == pytest.approx([0.050])


def test_residual_takes_the_trim_ratio_and_shift():
    transfer = linear()
    plain = lane_figures.Slicer(0.0, *transfer, 0.0, 1.0)
    trimmed = lane_figures.Slicer(0.0, *transfer, -0.100, 0.8)
    # the same output levels mean other pad levels once the trim has scaled and shifted the transfer
    assert plain.pad(0.060) == pytest.approx([0.015])
    assert trimmed.pad(0.060) == pytest.approx([(0.060 + 0.100) / 0.8 / 4.0])


@pytest.mark.parametrize("threshold_pad", [0.004, -0.004])
def test_compressive_transfer_parts_from_the_linear_referral(threshold_pad):
    # The offset puts the pad's zero near the transfer's steep middle and its ones on the flat top, and the
    # trim shifts the output back. The output eye then sits far off the threshold although the pad eye does not.
    transfer = compressive()
    shift, ratio = -float(np.interp(0.0, *transfer)), 0.98
    threshold = at_output(transfer, threshold_pad, shift, ratio)
    slicer = lane_figures.Slicer(threshold, *transfer, shift, ratio)
    one, zero = at_output(transfer, [0.050, -0.045], shift, ratio)
    residual = slicer.residual(one, zero)
    assert 1e3 * residual == pytest.approx(2.5 - 1e3 * threshold_pad, abs=1e-6)
    gain = float(np.interp(0.00625, *transfer) - np.interp(-0.00625, *transfer)) / 0.0125
    linear_residual = ((one + zero) / 2 - threshold) / ratio / gain
    assert linear_residual < residual - 0.008


def test_residual_figures_worst_magnitude_both_orders():
    transfer = linear()
    slicers = {k: lane_figures.Slicer(0.0, *transfer, 0.0, 1.0) for k in range(2)}
    # slicer 0: pad centre -6 mV, slicer 1: +4 mV
    levels = {0: tuple(4.0 * np.array([0.044, -0.056])), 1: tuple(4.0 * np.array([0.054, -0.046]))}
    residuals, worst = lane_figures.residual_figures(levels, slicers)
    assert residuals == pytest.approx({0: -6.0, 1: 4.0})
    assert worst == {"residual_mv": pytest.approx(6.0), "residual_slicer": 0}
    residuals, worst = lane_figures.residual_figures({0: levels[1], 1: levels[0]}, slicers)
    assert worst == {"residual_mv": pytest.approx(6.0), "residual_slicer": 1}


def test_residual_outside_the_measured_transfer_fails():
    slicer = lane_figures.Slicer(0.0, *linear(), 0.0, 1.0)
    with pytest.raises(ValueError):
        slicer.residual(0.7, -0.1)
    with pytest.raises(ValueError):
        lane_figures.residual_figures({0: (0.1, -0.1)}, {1: slicer})


@pytest.mark.parametrize("inputs, outputs", [
    (INPUTS, 4.0 * INPUTS[:-1]),
    (INPUTS, np.where(INPUTS > 0.1, 0.4, 4.0 * INPUTS)),
    (INPUTS, -4.0 * INPUTS),
    (INPUTS, np.where(INPUTS > 0.1, np.nan, 4.0 * INPUTS)),
    (INPUTS[:1], INPUTS[:1]),
])
def test_slicer_refuses_a_garbled_transfer(inputs, outputs):
    with pytest.raises(ValueError):
        lane_figures.Slicer(0.0, inputs, outputs, 0.0, 1.0)


# Trim and the parameter file's names

CODES = [0, 1, 8, 16, 24, 31, 32, 33, 40, 48, 56, 63]
SHIFTS = [0.0, -0.006, -0.050, -0.100, -0.150, -0.190, 0.007, 0.015, 0.060, 0.110, 0.160, 0.200]
RATIOS = [1.0, 1.0, 1.0, 0.98, 0.92, 0.83, 1.0, 1.0, 0.98, 0.98, 0.84, 0.84]


def test_trim_effect_interpolates_within_its_side():
    assert lane_figures.trim_effect(16, CODES, SHIFTS, RATIOS) == pytest.approx((-0.100, 0.98))
    assert lane_figures.trim_effect(20, CODES, SHIFTS, RATIOS) == pytest.approx((-0.125, 0.95))
    # code 36 is magnitude 4 on the upper side, between codes 33 and 40, not between 32 and 40 of the other side
    assert lane_figures.trim_effect(36, CODES, SHIFTS, RATIOS) == pytest.approx((0.015 + 3 / 7 * 0.045, 0.98 + 4 / 7 * 0.02))


@pytest.mark.parametrize("code, codes", [(64, CODES), (-1, CODES), (0, CODES[1:]), (40, [0, 31, 63]), (3.0, CODES)])
def test_trim_effect_refuses_codes_beyond_the_table(code, codes):
    shifts, ratios = [0.0] * len(codes), [1.0] * len(codes)
    with pytest.raises(ValueError):
        lane_figures.trim_effect(code, codes, shifts, ratios)


def parameter_values(mode="long"):
    transfer = np.concatenate([4.0 * INPUTS + 0.001 * k for k in range(4)])
    return {f"{mode}_threshold": np.array([0.004, -0.002, -0.014, 0.001]), f"{mode}_transfer_input": INPUTS,
            f"{mode}_transfer_output": transfer, f"{mode}_trim_code": np.array(CODES, dtype=float),
            f"{mode}_trim_output": np.array(SHIFTS), f"{mode}_trim_ratio": np.array(RATIOS)}


def test_slicers_of_reads_each_slicer_on_its_own_trim():
    slicers = lane_figures.slicers_of(parameter_values(), "long", [0, 33, 16, 3])
    assert [slicers[k].threshold for k in range(4)] == pytest.approx([0.004, -0.002, -0.014, 0.001])
    assert (slicers[2].shift, slicers[2].ratio) == pytest.approx((-0.100, 0.98))
    assert slicers[3].outputs[0] == pytest.approx(4.0 * INPUTS[0] + 0.003)
    with pytest.raises(ValueError):
        lane_figures.slicers_of(parameter_values("short"), "long", [0, 0, 0, 0])


@pytest.mark.parametrize("name, value", [
    ("long_threshold", None),
    ("long_threshold", np.array([0.004, -0.002, -0.014])),
    ("long_transfer_output", np.zeros(99)),
    ("long_trim_ratio", np.array(RATIOS[:-1])),
    ("long_trim_code", np.array(CODES[::-1], dtype=float)),
])
def test_slicers_of_refuses_a_missing_threshold_or_garbled_table(name, value):
    values = parameter_values()
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(ValueError):
        lane_figures.slicers_of(values, "long", [0, 33, 16, 3])
