import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[1]), str(HERE)]

import extract  # noqa: E402
import lane_model  # noqa: E402
import params  # noqa: E402
import tables  # noqa: E402
import window  # noqa: E402

UI = 62.5e-12


# Window-offset width and eye

def window_rows(rows):
    columns = np.array(rows, dtype=float)
    return {name: columns[:, index] for index, name in enumerate(window.COLUMNS)}


def one_window(difference=0.15, crosstalk=0.01, bound=0.005, gain=3.0, slope_open=0.0, slope_close=0.0, threshold=0.0,
               skew=0.0, slicer=0, average=0.05):
    return [0, skew, slicer, 0.0, 62.5, average, crosstalk, bound, gain, slope_open, slope_close, threshold, difference]


def test_margin_over_noise_has_a_known_answer():
    found = window_rows([one_window(), one_window(slope_open=6e-3), one_window()])
    quality = window.margins(found, [1, 1, 0], noise=1e-3, jitter=1.0)
    # at the output: 0.15 less 3 x 0.01 of crosstalk and 3 x 0.005 of bound, over 3 mV, and over sqrt(9 + 36)
    # mV with a 6 mV/ps slope
    assert quality[0] == pytest.approx(35.0)
    assert quality[1] == pytest.approx(105.0 / np.sqrt(45.0))
    # a zero sent where the victim's part is positive is a wrong decision
    assert quality[2] == pytest.approx(-45.0)


def test_margin_counts_both_edges_and_the_threshold():
    found = window_rows([one_window(slope_open=3e-3, slope_close=-3e-3, threshold=0.06, crosstalk=0.0, bound=0.0)])
    quality = window.margins(found, [1], noise=1e-3, jitter=2.0)
    assert quality[0] == pytest.approx(0.09 / np.sqrt(9e-6 + 2 * 36e-6))
    # a threshold above the difference turns the margin over
    found = window_rows([one_window(threshold=0.2, crosstalk=0.0, bound=0.0)])
    assert window.margins(found, [1], noise=1e-3, jitter=1.0)[0] == pytest.approx(-50.0 / 3.0)
    with pytest.raises(ValueError):
        window.margins(found, [1], noise=0.0, jitter=1.0)


def test_margin_of_a_window_with_no_gain():
    # no gain and no slope: decided with no noise, either way
    found = window_rows([one_window(gain=0.0), one_window(gain=0.0, slope_close=3e-3), one_window(gain=0.0)])
    quality = window.margins(found, [1, 1, 0], noise=1e-3, jitter=1.0)
    assert quality[0] == np.inf and quality[2] == -np.inf
    assert quality[1] == pytest.approx(50.0)
    for gain in (-3.0, np.nan):
        with pytest.raises(ValueError):
            window.margins(window_rows([one_window(), one_window(gain=gain)]), [1, 1], noise=1e-3, jitter=1.0)


def test_widest_run_goes_round_the_end():
    assert window.widest_run([True, True, False, True, True, True, False]) == (3, 3)
    assert window.widest_run([True, False, False, True]) == (2, 3)
    assert window.widest_run([True, False, False, True], circular=False) == (1, 0)
    assert window.widest_run([False, False]) == (0, 0)
    assert window.widest_run([True, True, True]) == (3, 0)
    with pytest.raises(ValueError):
        window.widest_run([])


def test_window_width_counts_the_passing_steps():
    rows = []
    for step in range(10):
        good = step in (2, 3, 4, 5)
        for slicer in range(2):
            rows.append(one_window(skew=step * 6.25, slicer=slicer, difference=0.15 if good else 0.0))
    found = window_rows(rows)
    width, centre = window.window_width(found, [1] * len(rows), 1e-3, 1.0, 6.25, 62.5, expected=2)
    assert width == pytest.approx(0.4)
    assert centre == pytest.approx(4 * 6.25)
    with pytest.raises(ValueError):
        window.window_width(found, [1] * len(rows), 1e-3, 1.0, 5.0, 62.5)
    # none passes: the step whose worst window comes nearest
    rows = [one_window(skew=step * 31.25, difference=0.03 * step - 0.15) for step in range(2)]
    assert window.window_width(window_rows(rows), [1, 1], 1e-3, 1.0, 31.25, 62.5) == (0.0, 31.25)
    with pytest.raises(ValueError):
        window.window_width(found, [1] * len(rows), 1e-3, 1.0, 6.25, 62.5, expected=3)


def test_one_failing_window_fails_its_step():
    rows = [one_window(skew=0.0), one_window(skew=0.0, slicer=1, difference=0.0), one_window(skew=31.25)]
    found = window_rows(rows)
    _, passed = window.passing_steps(found, window.margins(found, [1, 1, 1], 1e-3, 1.0))
    assert list(passed) == [False, True]


def test_half_eyes_about_zero_and_the_opening():
    assert window.half_eyes([0.1, 0.2, -0.05, -0.3], [1, 1, 0, 0]) == pytest.approx((0.1, 0.05, 0.15))
    assert window.eye([-0.3, 0.2, -0.05, 0.1], [0, 1, 0, 1]) == pytest.approx(0.1)
    # an eye off zero: open by 0.15, but the zeros lie above zero, so the project's eye is closed
    assert window.half_eyes([0.3, 0.25, 0.1, 0.05], [1, 1, 0, 0]) == pytest.approx((0.25, -0.1, 0.15))
    assert window.eye([0.3, 0.25, 0.1, 0.05], [1, 1, 0, 0]) == pytest.approx(-0.2)


def test_half_eyes_refuse_bad_input():
    for values, bits in (([0.1, 0.2], [1]), ([0.1, np.nan], [1, 0]), ([0.1, 0.2], [1, 2]), ([0.1, 0.2], [1, 1]),
                         ([], [])):
        with pytest.raises(ValueError):
            window.half_eyes(values, bits)


def test_worst_slicer_eye_in_both_orders():
    rows = [one_window(slicer=0, difference=0.2), one_window(slicer=0, difference=-0.2),
            one_window(slicer=1, difference=0.05), one_window(slicer=1, difference=-0.2)]
    sent = [1, 0, 1, 0]
    assert window.worst_slicer_eye(window_rows(rows), sent, 0.0)[::4] == pytest.approx((0.1, 1))
    reordered = [rows[2], rows[3], rows[0], rows[1]]
    assert window.worst_slicer_eye(window_rows(reordered), [1, 0, 1, 0], 0.0)[::4] == pytest.approx((0.1, 1))


def test_labels_take_the_nearest_pad_crossing():
    found = {"opened": np.array([10 + 2 * 62.5 + 20, 10 + 3 * 62.5 - 20]), "skew": np.array([0.0, 0.0])}
    assert list(window.labels(found, [0, 1, 1, 0], 0.0, 62.5, 10.0)) == [1, 0]
    found["skew"] = np.array([62.5, 62.5])
    assert list(window.labels(found, [0, 1, 1, 0], 0.0, 62.5, 10.0)) == [1, 1]


def test_window_file_must_be_whole(tmp_path):
    good = tmp_path / "windows.txt"
    good.write_text(" ".join(window.COLUMNS) + "\n" + " ".join(str(v) for v in one_window()) + "\n")
    assert window.read_windows(good)["average"][0] == pytest.approx(0.05)
    for name, text in (("header", "segment skew\n1 2\n"), ("short", " ".join(window.COLUMNS) + "\n1 2 3\n"),
                       ("garbled", " ".join(window.COLUMNS) + "\n" + "x " * 13 + "\n"),
                       ("empty", " ".join(window.COLUMNS) + "\n")):
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(ValueError):
            window.read_windows(path)
    with pytest.raises(ValueError):
        window.read_windows(tmp_path / "missing.txt")


# Parameter file

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "p.txt"
    params.write(path, {"ui": 62.5e-12, "long_offset": [1e-3, -2e-3]}, "# made by a test")
    values = params.read(path)
    assert params.scalar(values, "ui") == pytest.approx(62.5e-12)
    assert list(values["long_offset"]) == pytest.approx([1e-3, -2e-3])
    with pytest.raises(ValueError):
        params.scalar(values, "long_offset")
    with pytest.raises(ValueError):
        params.scalar(values, "missing")


@pytest.mark.parametrize("text", ["ui 1 6.25e-11\n", "# c\nui 2 6.25e-11\n", "# c\nui 1 x\n", "# c\nui 1 nan\n",
                                  "# c\nUi 1 1\n", "# c\nui 1 1\nui 1 2\n", "# c\nui\n"])
def test_parameters_refuse_a_garbled_file(tmp_path, text):
    path = tmp_path / "p.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        params.read(path)


def test_parameters_refuse_bad_values(tmp_path):
    for values, first in (({"Ui": 1}, "# c"), ({"ui": float("inf")}, "# c"), ({"ui": []}, "# c"), ({"ui": 1}, "c")):
        with pytest.raises(ValueError):
            params.write(tmp_path / "p.txt", values, first)


# Slicer extraction

def square(time, rise, period, high=0.7):
    return np.where(((time - rise) % period) < period / 2, high, 0.0)


def test_windows_open_and_close_on_the_phases():
    time = np.arange(0, 2e-9, 0.25e-12)
    phases = [square(time, 100e-12 + k * UI, 4 * UI) for k in range(4)]
    plus = [np.zeros_like(time) for _ in range(4)]
    minus = [np.full_like(time, 0.01 * (k + 1)) for k in range(4)]
    found = extract.windows(time, phases, plus, minus, 0.7)
    first = [window for window in found if window[0] == 2][0]
    assert first[1] == pytest.approx(100e-12 + 2 * UI, abs=0.3e-12)
    assert first[2] - first[1] == pytest.approx(UI, abs=0.3e-12)
    assert first[3] == pytest.approx(0.03)
    with pytest.raises(extract.ExtractionError):
        extract.windows(time, phases[:3], plus, minus, 0.7)


def test_slicer_transfers_and_lines():
    levels = (-0.05, -0.01, 0.0, 0.01, 0.05)
    samples = [(k, x, 3.0 * x + 0.001 * k) for k in range(4) for x in levels]
    samples += [(1, 0.0102, 3.0 * 0.0102 + 0.001)]
    curves = extract.slicer_transfers(samples, levels)
    assert list(curves[0][0]) == pytest.approx(levels)
    assert curves[3][1][4] == pytest.approx(0.15 + 0.003)
    # two samples of one level are averaged
    assert curves[1][0][3] == pytest.approx(0.0101)
    lines = extract.slicer_lines(samples, -0.01, 0.01)
    assert lines[2] == pytest.approx((0.002, 3.0))
    falling = [(k, x, -x) for k in range(4) for x in (-0.01, 0.01)]
    with pytest.raises(extract.ExtractionError, match="does not rise"):
        extract.slicer_transfers(falling, (-0.01, 0.01))
    # slicer 2 never met the top level
    with pytest.raises(extract.ExtractionError, match="slicer 2"):
        extract.slicer_transfers([sample for sample in samples if sample[:2] != (2, 0.05)], levels)


@pytest.mark.parametrize("end", [0, -1])
def test_slicer_transfers_pool_a_small_fall_at_a_flat_end(end):
    levels = (-0.15, -0.1, -0.05, -0.01, 0.0, 0.01, 0.05, 0.1, 0.15)
    # slicer 0 sits 40 mV off centre and lies flat at one end, where its outer level reads 2.4 mV
    # against the trend; the others are straight
    sign = 1.0 if end == 0 else -1.0
    flat = 0.3 * np.tanh((np.array(levels) + sign * 0.04) / 0.02)
    flat[end] += sign * 0.0024
    samples = [(0, x, y) for x, y in zip(levels, flat)]
    samples += [(k, x, 2.0 * x) for k in range(1, 4) for x in levels]
    inputs, outputs = extract.slicer_transfers(samples, levels)[0]
    assert np.all(np.diff(outputs) > 0)
    pair = slice(0, 2) if end == 0 else slice(-2, None)
    # the two outer levels are pooled to their mean, a microvolt apart, and the rest is untouched
    assert outputs[pair] == pytest.approx([np.mean(flat[pair]) - 0.5e-6, np.mean(flat[pair]) + 0.5e-6], abs=1e-9)
    rest = slice(2, None) if end == 0 else slice(None, -2)
    assert list(outputs[rest]) == pytest.approx(list(flat[rest]))
    # a fall of a tenth of the span is no flat end
    flat[end] += sign * 0.06
    with pytest.raises(extract.ExtractionError, match="does not rise"):
        extract.slicer_transfers([(0, x, y) for x, y in zip(levels, flat)] + samples[len(levels):], levels)


def test_rising_pools_adjacent_violators():
    assert list(extract.rising([1.0, 3.0, 2.0, 4.0], step=0.0)) == [1.0, 2.5, 2.5, 4.0]
    assert list(extract.rising([3.0, 1.0, 2.0], step=0.0)) == [2.0, 2.0, 2.0]
    assert list(extract.rising([1.0, 2.0], step=0.0)) == [1.0, 2.0]
    assert list(extract.rising([2.0, 1.0], step=0.2)) == pytest.approx([1.4, 1.6])


def test_slicer_tables_follow_a_compressing_curve():
    def curve(x):
        return 0.3 * np.tanh(x / 0.08)

    levels = np.array([-0.15, -0.1, -0.05, -0.025, -0.01, 0.0, 0.01, 0.025, 0.05, 0.1, 0.15])
    # slicer 3 sits 30 mV high at the input and its held levels read 1 mV low
    offsets = {0: 0.0, 1: -0.004, 2: 0.002, 3: 0.03}
    curves = {k: (levels - 0.001 * (k == 3), curve(levels - 0.001 * (k == 3) + offsets[k])) for k in range(4)}
    inputs, transfers = extract.slicer_tables(curves, step=0.01)
    assert inputs.size == 31
    assert inputs[0] == pytest.approx(-0.15) and inputs[-1] == pytest.approx(0.149)
    # between the levels the cubic stays within 2 mV of the curve, where straight pieces miss by 5 mV
    for k in range(4):
        assert transfers[k] == pytest.approx(curve(inputs + offsets[k]), abs=2e-3)
        assert extract.balance(inputs, transfers[k]) == pytest.approx(-offsets[k], abs=2e-4)
    assert np.max(np.abs(np.interp(inputs, *curves[0]) - curve(inputs))) > 5e-3
    with pytest.raises(extract.ExtractionError):
        extract.balance(inputs, transfers[0] + 1.0)
    with pytest.raises(extract.ExtractionError):
        extract.slicer_tables({0: (levels, curve(levels)), 1: (levels + 0.4, curve(levels))})


@pytest.mark.parametrize("offset", [0.04, -0.04])
def test_gain_about_the_balance_of_an_offset_slicer(offset):
    inputs = np.linspace(-0.15, 0.15, 61)
    outputs = 0.3 * np.tanh((inputs + offset) / 0.08)
    # 3.75 V/V at the balance, whichever side the offset lies; at zero input the slope reads 3.0
    assert extract.balance_gain(inputs, outputs, 0.01) == pytest.approx(3.75, rel=0.01)
    assert np.diff(np.interp([-0.01, 0.01], inputs, outputs))[0] / 0.02 < 3.1
    with pytest.raises(extract.ExtractionError):
        extract.balance_gain(inputs, 0.3 * np.tanh((inputs + 0.145) / 0.08), 0.01)


def test_cal_difference_against_the_driven_zero_of_each_slicer():
    def curve(x):
        return 0.3 * np.tanh(x / 0.08)

    # the held zero level's mean input sits 0.3 mV off zero, on a transfer that compresses
    levels = np.array([-0.05, -0.01, 0.0003, 0.01, 0.05])
    offsets = {0: 0.0, 1: -0.02, 2: 0.03, 3: 0.005}
    curves = {k: (levels, curve(levels + offsets[k])) for k in range(4)}
    tied = {0: 0.0005, 1: -0.0015, 2: 0.002, 3: -0.0001}
    samples = [(k, 1e-4 * n, curve(offsets[k]) + tied[k] + 1e-4 * (n - 1)) for k in range(4) for n in range(3)]
    found = extract.cal_differences(samples, curves)
    for k in range(4):
        assert found[k] == pytest.approx(tied[k], abs=2e-5)


def test_cal_difference_refuses_what_it_cannot_read():
    levels = np.array([-0.05, 0.0, 0.05])
    curves = {k: (levels, 3.0 * levels) for k in range(2)}
    with pytest.raises(extract.ExtractionError, match="slicer 1"):
        extract.cal_differences([(0, 0.0, 0.001)], curves)
    with pytest.raises(extract.ExtractionError, match="no transfer"):
        extract.cal_differences([(0, 0.0, 0.001), (1, 0.0, 0.0), (2, 0.0, 0.0)], curves)
    with pytest.raises(extract.ExtractionError, match="zero input"):
        extract.cal_differences([(0, 0.0, 0.001)], {0: (levels + 0.06, 3.0 * levels)})


def aperture_fraction(times, opening=-5e-12, opening_width=4e-12, closing=58e-12, closing_width=6e-12):
    from scipy.stats import norm

    def integral(t, width):
        z = t / width
        return width * (z * norm.cdf(z) + norm.pdf(z))
    return (integral(times - opening, opening_width) - integral(times - closing, closing_width)) / (closing - opening)


def test_aperture_fit_finds_its_edges():
    times = np.linspace(-30e-12, 90e-12, 40)
    fit, rms = extract.aperture_fit(list(zip(times, aperture_fraction(times), np.full(times.size, 0.07))))
    assert np.array(fit) * 1e12 == pytest.approx([-5.0, 4.0, 58.0, 6.0], abs=0.05)
    assert rms < 1e-5
    noisy = list(zip(times, np.random.default_rng(1).uniform(0, 1, times.size), np.full(times.size, 0.07)))
    with pytest.raises(extract.ExtractionError):
        extract.aperture_fit(noisy)
    with pytest.raises(extract.ExtractionError):
        extract.aperture_fit(list(zip(times, aperture_fraction(times), np.zeros(times.size))))


@pytest.mark.parametrize("bias", [0.05, -0.05])
def test_aperture_fit_leans_on_the_slicers_that_swing(bias):
    # every other window comes from a slicer on the flat of its transfer, whose fractions read 0.05 off
    times = np.linspace(-30e-12, 90e-12, 40)
    flat = np.arange(times.size) % 2 == 1
    fractions = aperture_fraction(times) + bias * flat
    swings = np.where(flat, 0.005, 0.07)
    fit, rms = extract.aperture_fit(list(zip(times, fractions, swings)))
    assert np.array(fit) * 1e12 == pytest.approx([-5.0, 4.0, 58.0, 6.0], abs=0.5)
    # the same windows counted alike move the closing edge by over a picosecond
    even, _ = extract.aperture_fit(list(zip(times, fractions, np.full(times.size, 0.07))), largest_rms=1.0)
    assert abs(even[2] - 58e-12) > 1e-12


def test_aperture_points_from_steps():
    inputs = np.linspace(-0.05, 0.05, 11)
    curves = {k: (inputs, 2.0 * inputs) for k in range(4)}
    # a step from -10 to +10 mV 20 ps after the window opened; the output shows a quarter of the weight before
    found = [(0, 1e-9, 1e-9 + UI, 2.0 * (0.25 * -0.01 + 0.75 * 0.01))] * 8
    points = extract.aperture_points(found, [(1e-9 + 20e-12, -0.01, 0.01)], curves)
    assert points[0] == pytest.approx((20e-12, 0.25, 0.04))
    with pytest.raises(extract.ExtractionError):
        extract.aperture_points(found[:7], [(1e-9 + 20e-12, -0.01, 0.01)], curves)


def test_slicer_inverses_undo_a_curved_transfer():
    inputs = np.array([-0.15, -0.1, -0.05, -0.01, 0.0, 0.01, 0.05, 0.1, 0.15])
    curves = {0: (inputs, 0.3 * np.tanh((inputs + 0.004) / 0.08)), 1: (inputs, 2.0 * inputs)}
    inverses = extract.slicer_inverses(curves)
    assert inverses[0](0.3 * np.tanh(0.014 / 0.08)) == pytest.approx(0.010, abs=2e-4)
    assert inverses[0](0.3 * np.tanh(-0.006 / 0.08)) == pytest.approx(-0.010, abs=2e-4)
    assert inverses[1](0.02) == pytest.approx(0.01, abs=1e-6)
    with pytest.raises(extract.ExtractionError):
        inverses[1](0.31)


def transfer_curve():
    inputs = np.linspace(-0.15, 0.15, 13)
    return inputs, 0.3 * np.tanh(inputs / 0.08)


def test_trim_effect_has_a_known_answer():
    inputs, outputs = transfer_curve()
    # slicer 1 sits 5 mV high at the input, on its own curve
    transfers = {0: outputs, 1: np.interp(inputs + 0.005, inputs, outputs)}

    def curve(k, x):
        return np.interp(x, inputs, transfers[k])

    # the code adds 120 mV at the output and keeps 0.8 of the swing, read at three levels
    points = {k: [(x, 0.8 * curve(k, x) + 0.12) for x in (-0.01, 0.0, 0.01)] for k in range(2)}
    effect = extract.trim_effect({40: points}, inputs, transfers)
    assert effect[40] == pytest.approx((0.12, 0.8), abs=1e-6)
    # the other side and a gain above one
    points = {k: [(x, 1.15 * curve(k, x) - 0.09) for x in (-0.01, 0.01)] for k in range(2)}
    assert extract.trim_effect({8: points}, inputs, transfers)[8] == pytest.approx((-0.09, 1.15), abs=1e-6)
    # an input shift of the same size reads differently: its output shift grows with the slope
    points = {0: [(x, curve(0, x + 0.03)) for x in (-0.01, 0.01)]}
    shift, ratio = extract.trim_effect({8: points}, inputs, {0: outputs})[8]
    assert shift == pytest.approx(float(curve(0, 0.03)), rel=0.1) and ratio < 0.95


def test_trim_effect_refuses_what_it_cannot_read():
    inputs, outputs = transfer_curve()
    transfers = {0: outputs}
    with pytest.raises(extract.ExtractionError):
        extract.trim_effect({1: {0: [(0.01, 0.05), (0.01, 0.06)]}}, inputs, transfers)
    with pytest.raises(extract.ExtractionError):
        extract.trim_effect({1: {0: [(-0.01, 0.05), (0.01, 0.04)]}}, inputs, transfers)
    with pytest.raises(extract.ExtractionError):
        extract.trim_effect({1: {0: [(-0.01, -0.5), (0.01, 0.5)]}}, inputs, {0: outputs[::-1]})


def test_crossing_delay_goes_round_the_ui():
    time = np.arange(0, 40 * UI, 0.25e-12)
    bits = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0]
    first = 100e-12
    # each crossing 70 ps after its launch, the falls 2 ps later than the rises
    pad = np.zeros_like(time)
    for n, bit in enumerate(bits):
        late = 72e-12 if not bit else 70e-12
        pad[time >= first + n * UI + late] = 0.16 * bit
    pad = np.convolve(pad, np.ones(9) / 9, mode="same")
    found = extract.crossing_delay(time, pad, 0.08, first, first + len(bits) * UI, first, 60e-12)
    assert found == pytest.approx(71e-12, abs=0.3e-12)
    # the same phase a UI later when the nominal delay says so
    assert extract.crossing_delay(time, pad, 0.08, first, first + len(bits) * UI, first, 120e-12) == pytest.approx(
        71e-12 + UI, abs=0.3e-12)
    with pytest.raises(extract.ExtractionError):
        extract.crossing_delay(time, pad, 0.5, first, first + len(bits) * UI, first, 60e-12)


# Input load

def driven_pad(levels, load, ohms=25.0, farads=150e-15, kick=0.0, seed=3):
    """Source and pad of a held-level schedule through ohms into farads plus load, on an uneven grid, with
    a current of kick amperes at the windows' rate drawn from the pad. Returns (time, source, pad, steps)."""
    generator = np.random.default_rng(seed)
    time = np.cumsum(np.concatenate([[0.0], generator.uniform(0.05e-12, 0.25e-12, 40000)]))
    steps, before = [], 0.0
    source = np.zeros(time.size)
    for number, level in enumerate(levels):
        at = (5 * number + 1.5) * UI
        steps.append((at, before, level))
        source += (level - before) * np.clip((time - at) / 10e-12, 0.0, 1.0)
        before = level
    injected = kick * np.sin(2 * np.pi * time / UI)
    pad = np.zeros(time.size)
    total = farads + load
    for n in range(1, time.size):
        step = time[n] - time[n - 1]
        flow = (source[n - 1] - pad[n - 1]) / ohms - injected[n - 1] + source[n] / ohms - injected[n]
        pad[n] = (total * pad[n - 1] + step / 2 * flow) / (total + step / (2 * ohms))
    return time, source, pad, steps


@pytest.mark.parametrize("levels", [(-0.15, -0.1, 0.05, 0.1, 0.15), (0.15, 0.1, -0.05, -0.1, -0.15)])
def test_input_load_of_a_known_capacitor(levels):
    time, source, pad, steps = driven_pad(levels, 15e-15)
    assert extract.input_load(time, source, pad, steps, 25.0, 150e-15) == pytest.approx(15e-15, rel=0.01)
    time, source, pad, steps = driven_pad(levels, 30e-15)
    assert extract.input_load(time, source, pad, steps, 25.0, 150e-15) == pytest.approx(30e-15, rel=0.01)


def test_input_load_cancels_what_the_windows_draw():
    time, source, pad, steps = driven_pad((-0.15, -0.1, 0.05, 0.1, 0.15), 15e-15, kick=20e-6)
    assert extract.input_load(time, source, pad, steps, 25.0, 150e-15) == pytest.approx(15e-15, rel=0.01)
    # against a reference half a UI away the same current reads several fF off
    assert abs(extract.input_load(time, source, pad, steps, 25.0, 150e-15, ui=UI / 2) - 15e-15) > 2e-15


def test_input_load_refuses_what_it_cannot_read():
    time, source, pad, steps = driven_pad((-0.15, -0.1, 0.05, 0.1, 0.15), 15e-15)
    with pytest.raises(extract.ExtractionError):
        extract.input_load(time, source, pad, steps[:3], 25.0, 150e-15)
    with pytest.raises(extract.ExtractionError):
        extract.input_load(time, source, pad, [(at, before, before + 0.01) for at, before, _ in steps], 25.0, 150e-15)
    with pytest.raises(extract.ExtractionError):
        extract.input_load(time, source, np.zeros(pad.size), steps, 25.0, 150e-15)
    garbled = pad.copy()
    garbled[100] = np.nan
    with pytest.raises(extract.ExtractionError):
        extract.input_load(time, source, garbled, steps, 25.0, 150e-15)
    with pytest.raises(extract.ExtractionError):
        extract.input_load(time, source, pad, steps + [(time[-1], 0.15, 0.0)], 25.0, 150e-15)
    with pytest.raises(extract.ExtractionError):
        extract.input_load(time, source[:-1], pad, steps, 25.0, 150e-15)


# Transmit extraction

def test_levels_and_steps_of_a_pad():
    bits = [0] * 6 + [1] * 8 + [0] * 8 + [1, 0]
    time = np.arange(0, 40 * UI, 0.5e-12)
    pad = np.zeros_like(time)
    for n, bit in enumerate(bits):
        pad[(time >= (n + 1) * UI) & (time < (n + 2) * UI)] = 0.02 + 0.14 * bit

    def start(n):
        return n * UI

    assert extract.settled_levels(time, pad, bits, start) == pytest.approx((0.02, 0.16))
    assert extract.isolated_steps(bits, 4, 8) == [6, 14]
    with pytest.raises(extract.ExtractionError):
        extract.settled_levels(time, pad, [0, 1] * 12, start)


def test_seen_code_notices_a_change_inside_a_cell():
    cells = [(f"t{2 * i + 2}", f"t{2 * i + 2}", f"t{2 * i + 2}", f"t{2 * i + 3}") for i in range(15)]
    cells += [("b0", "vss", "b1", "t1")]

    def passing(enter):
        return [(enter + 10e-12 * i, enter + 10e-12 * (i + 1)) for i in range(len(cells))]

    # code 0 to 7 moves b0, b1 and t1, all in the last cell
    changes = [(0.0, 0), (500e-12, 7)]
    assert extract.seen_code(cells, passing(0.0), changes) == 0
    assert extract.seen_code(cells, passing(600e-12), changes) == 7
    assert extract.seen_code(cells, passing(350e-12), changes) is None
    # the edge left the last cell before the change, so it met code 0 everywhere
    assert extract.seen_code(cells, passing(300e-12), changes) == 0
    with pytest.raises(extract.ExtractionError):
        extract.seen_code(cells[:-1], passing(0.0)[:-1], changes)


def test_clock_delays_by_sense_code_and_phase():
    records = []
    for code in (0, 24, 48, 72, 96, 120, 127):
        line = 170e-12 + 1.25e-12 * code
        for n, sense in enumerate(("rise", "fall", "rise", "fall")):
            pad = n * UI
            records.append((sense, pad, pad + 22e-12, pad + 22e-12 + line + (1e-12 if sense == "fall" else 0),
                            n, pad + 22e-12 + line + 49e-12, code))
    receiver, line, divider, senses = extract.clock_delays(records)
    assert receiver == pytest.approx({"rise": 22e-12, "fall": 22e-12})
    assert line["fall"][0] == [0, 24, 48, 72, 96, 120, 127]
    assert line["fall"][1][-1] == pytest.approx(170e-12 + 1.25e-12 * 127 + 1e-12)
    assert divider[1] == pytest.approx(48e-12) and divider[0] == pytest.approx(49e-12)
    assert senses == {0: "rise", 1: "fall", 2: "rise", 3: "fall"}
    assert extract.clock_delays(records[::-1])[1]["rise"][1][1] == pytest.approx(200e-12)
    with pytest.raises(extract.ExtractionError):
        extract.clock_delays([record for record in records if record[6] != 127])
    with pytest.raises(extract.ExtractionError):
        extract.clock_delays([record for record in records if record[6] not in (24, 48)])


# Tables

def test_edge_tables_integrate_a_ramp_exactly():
    fit = (0.0, 2e-12, UI, 2e-12)
    density, opening, opening_start, closing, closing_start = tables.aperture_edges(fit)
    assert density == pytest.approx(1 / UI)
    ramp = np.clip(np.arange(0, tables.SPAN, tables.GRID) / 50e-12, 0, 1) * 0.1
    open_table = tables.edge_table(ramp, 0.1, opening, opening_start, density)
    close_table = tables.edge_table(ramp, 0.1, closing, closing_start, density)
    taus = tables.table_taus()
    # a window opening 20 ps after the ramp starts: the mean of the ramp over 20..82.5 ps, less 0.1
    at = np.argmin(np.abs(taus - 20e-12))
    value = open_table[at] - close_table[np.argmin(np.abs(taus - 82.5e-12))]
    t = np.linspace(20e-12, 82.5e-12, 2001)
    expected = np.mean(np.clip(t / 50e-12, 0, 1) * 0.1) - 0.1
    assert value == pytest.approx(expected, abs=3e-4)
    assert open_table[-1] == pytest.approx(0.0, abs=1e-9)


def test_settled_step_ends_at_one():
    step = tables.settled_step([0.0, 0.5, 0.9])
    assert step[-1] == pytest.approx(1.0)
    assert step[:3] == pytest.approx([0.0, 0.5, 0.9])
    with pytest.raises(ValueError):
        tables.settled_step([0.5])


# Lane entry point

def test_launches_and_eye_error():
    assert lane_model.launches([0, 1, 1, 0], 1.0, 0.5) == [(1.5, 1), (2.5, 0)]
    assert lane_model.eye_error_pct(0.12, 0.1) == pytest.approx(20.0)
    assert lane_model.eye_error_pct(0.08, 0.1) == pytest.approx(-20.0)
    with pytest.raises(ValueError):
        lane_model.eye_error_pct(0.1, -0.01)


def model_windows(first_bits, count=6):
    """Windows as window_ends returns them: slicer k on bits first_bits[k], +4, +8 and so on."""
    slicers = np.repeat(np.arange(4), count)
    bits = np.concatenate([first + 4 * np.arange(count) for first in first_bits])
    return {"slicer": slicers, "bit": bits, "difference": np.where(bits % 3 == 0, -0.1, 0.1) + 0.001 * bits}


@pytest.mark.parametrize("model_first, lane_first, shift", [
    ((1, 2, 3, 4), (1, 2, 3, 4), 0), ((1, 2, 3, 4), (3, 4, 5, 6), 2), ((3, 4, 5, 6), (9, 10, 11, 12), 2)])
def test_bit_shift_between_model_and_lane_windows(model_first, lane_first, shift):
    lane_bits = {k: list(first + 4 * np.arange(3)) for k, first in enumerate(lane_first)}
    assert lane_model.bit_shift(model_windows(model_first), lane_bits) == shift


@pytest.mark.parametrize("lane_first", [(2, 3, 4, 5), (1, 2, 5, 6), (1, 2, 3, 5)])
def test_bit_shift_refuses_odd_or_mixed_shifts(lane_first):
    lane_bits = {k: list(first + 4 * np.arange(3)) for k, first in enumerate(lane_first)}
    with pytest.raises(ValueError):
        lane_model.bit_shift(model_windows((1, 2, 3, 4)), lane_bits)


def test_model_eye_levels_over_the_lane_bits_alone():
    found = model_windows((1, 2, 3, 4))
    sent = [int(bit % 3 != 0) for bit in range(40)]
    # slicer 0 judges bits 5 and 13 (ones) and 9 (zero); bit 1 (a one at 0.101) and bit 21 (a zero) stay out
    levels = lane_model.eye_levels(found, sent, {0: [5, 9, 13]})
    assert levels == {0: pytest.approx((0.105, -0.091))}
    with pytest.raises(ValueError):
        lane_model.eye_levels(found, sent, {0: [5, 9, 13, 29]})
    with pytest.raises(ValueError):
        lane_model.eye_levels(found, sent, {0: [5, 13]})


def test_lane_entry_point_refuses_bad_codes(tmp_path):
    for code, trims in ((128, [0] * 4), (10, [0] * 3), (10, [64, 0, 0, 0])):
        with pytest.raises(ValueError):
            lane_model.window_ends(tmp_path / "p.txt", "long", code, trims, [0, 1], [[0], [1]], 0.0, tmp_path, 1.0)


def test_trace_clock_follows_each_edge_to_its_phase():
    time = np.arange(0, 1.2e-9, 0.25e-12)
    vdd = 0.7

    def delayed(delay, period=2 * UI, start=50e-12, high=vdd):
        return high * (np.tanh(np.sin(2 * np.pi * (time - start - delay) / period) * 20) + 1) / 2

    cells = [(f"t{2 * i + 2}", f"t{2 * i + 2}", f"t{2 * i + 2}", f"t{2 * i + 3}") for i in range(15)]
    cells += [("b0", "vss", "b1", "t1")]
    pad = delayed(0.0, high=0.2)
    nodes = [delayed(20e-12 + 10e-12 * n) for n in range(len(cells) + 1)]
    out = 20e-12 + 10e-12 * len(cells)
    # ph0 and ph2 rise 40 ps after alternate rising outputs, ph1 and ph3 after the falling ones
    phases = [delayed(out + 40e-12 + k * UI, period=4 * UI) for k in range(4)]
    records = extract.trace_clock(time, pad, 0.1, nodes, phases, vdd, cells, [(0.0, 0)], 0.3e-9)
    assert len(records) >= 8
    for sense, pad_time, entered, left, phase, phase_time, code in records:
        assert entered - pad_time == pytest.approx(20e-12, abs=0.5e-12)
        assert left - entered == pytest.approx(160e-12, abs=0.5e-12)
        assert phase_time - left == pytest.approx(40e-12, abs=0.5e-12)
        assert (phase % 2 == 0) == (sense == "rise")
        assert code == 0
    with pytest.raises(extract.ExtractionError):
        extract.trace_clock(time, pad, 0.1, nodes[:-1], phases, vdd, cells, [(0.0, 0)], 0.3e-9)


# The model's own equations, on a parameter set made here

MODEL = HERE.parents[1] / "model"


def synthetic_parameters(path, rise_open=0.0, rise_close=0.0, thresholds=None, tied=None, transfer=None, step=False):
    """A parameter set whose every table is flat, so each window has a known answer.

    transfer is (inputs, outputs) shared by the four slicers. With step the line's rise is a sharp step of
    its whole swing at its launch, with an aperture of sharp edges, and its tables follow from that."""
    points = 400 if step else 8
    thresholds = thresholds or {"long": [0.0] * 4, "short": [0.0] * 4}
    tied = tied or {"long": [0.0] * 4, "short": [0.0] * 4}
    taus = -200e-12 + np.arange(points) * 1e-12
    before = np.maximum(-taus, 0.0) / UI
    values = {"ui": UI, "grid": 1e-12, "tau_first": -200e-12, "decision_delay": 30e-12, "swing": [13, 8], "divider": [50e-12] * 4, "phase_sense": [1, 0, 1, 0],
              "line_rise_code": [0, 127], "line_fall_code": [0, 127], "line_rise_delay": [170e-12, 330e-12],
              "line_fall_delay": [170e-12, 330e-12]}
    for mode in ("long", "short"):
        values |= {f"{mode}_vref": 0.08, f"{mode}_low": 0.0, f"{mode}_high": 0.16, f"{mode}_gain": 3.0,
                   f"{mode}_threshold": thresholds[mode], f"{mode}_cal_difference": tied[mode],
                   f"{mode}_aperture_density": 1 / UI, f"{mode}_receiver": [20e-12, 20e-12],
                   f"{mode}_clock_delay": [80e-12] * 4,
                   f"{mode}_transfer_input": [-0.2, 0.2],
                   f"{mode}_transfer_output": [3.0 * (x + offset) for offset in (0.0, 0.002, 0.0, 0.0) for x in (-0.2, 0.2)],
                   f"{mode}_trim_code": [0, 1, 31, 32, 63], f"{mode}_trim_output": [0.0, -0.003, -0.093, 0.003, 0.096],
                   f"{mode}_trim_ratio": [1.0, 0.9, 0.9, 1.0, 0.8],
                   f"{mode}_aperture_fit": [0.0, 2e-12, UI, 2e-12] if step else [0.0, 0.1e-12, UI, 0.1e-12],
                   f"{mode}_victim_rise_pad": np.where(taus < 0, -0.16, 0.0) if step else [0.0] * points,
                   f"{mode}_victim_fall_pad": [0.0] * points}
        if transfer is not None:
            values[f"{mode}_transfer_input"] = transfer[0]
            values[f"{mode}_transfer_output"] = list(transfer[1]) * 4
        for line in ("victim", "fext"):
            for sense in ("rise", "fall"):
                values[f"{mode}_{line}_{sense}_open"] = [rise_open if line == "victim" else 0.0] * points
                values[f"{mode}_{line}_{sense}_close"] = [rise_close if line == "victim" else 0.0] * points
        if step:
            # the rise's pad still to come, integrated from each edge on
            values[f"{mode}_victim_rise_open"] = -0.16 * before
            values[f"{mode}_victim_rise_close"] = 0.16 * before
    params.write(path, values, "# made by test_model_measurements.py")
    return path


def run_check(folder, parameter_file, *arguments):
    import shutil
    import subprocess
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on the PATH")
    sources = [str(MODEL / name) for name in ("model_parameters.sv", "model_channel.sv", "model_integrator.sv",
                                              "model_strongarm.sv")]
    binary = folder / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "model_check", *sources,
                    str(HERE / "model_check.sv")], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={parameter_file}", *arguments], capture_output=True,
                          text=True, cwd=folder)
    lines = [line.split() for line in done.stdout.split("\n") if line.startswith("window")]
    return done, [{line[i]: float(line[i + 1]) for i in range(1, len(line), 2)} for line in lines]


def test_model_slicer_has_a_known_answer(tmp_path):
    done, windows = run_check(tmp_path, synthetic_parameters(tmp_path / "p.txt", 0.01, 0.02), "+stretch=6.25",
                              "+trim=1")
    assert done.returncode == 0, done.stdout + done.stderr
    # a window a tenth of a UI long reads the settled 80 mV a tenth higher, plus both edges' tables
    assert windows[0]["average"] == pytest.approx(0.08 * 1.1 + 0.03, abs=1e-6)
    assert windows[1]["average"] == pytest.approx(0.08 + 0.03, abs=1e-6)
    # slicer 1: 2 mV offset, code 1 keeps 0.9 of the gain of 3 and moves the output by -3 mV
    assert windows[1]["difference"] == pytest.approx(0.9 * 3 * (0.11 + 0.002) - 0.003, abs=1e-6)
    assert windows[1]["balance"] == pytest.approx(0.003 / 0.9 / 3 - 0.002, abs=1e-6)
    assert windows[1]["decision"] == 1
    assert windows[1]["slope_open"] == pytest.approx(-0.08 / 62.5, rel=1e-6)
    assert windows[1]["slope_close"] == pytest.approx(0.08 / 62.5, rel=1e-6)


@pytest.mark.parametrize("mode, threshold", [("long", -0.2), ("short", 0.5)])
def test_model_strongarm_takes_the_threshold_of_its_mode(tmp_path, mode, threshold):
    # slicer 1 of the other mode sits across the window's difference, so a mixed-up mode flips the decision
    other = 0.5 if mode == "long" else -0.2
    thresholds = {mode: [0.0, threshold, 0.0, 0.0], "long" if mode == "short" else "short": [0.0, other, 0.0, 0.0]}
    path = synthetic_parameters(tmp_path / "p.txt", thresholds=thresholds)
    done, windows = run_check(tmp_path, path, *(["+short"] if mode == "short" else []))
    assert done.returncode == 0, done.stdout + done.stderr
    # code 0 keeps the gain of 3 and moves the output by 0; slicer 1 has a 2 mV offset
    difference = 3 * (0.08 + 0.002)
    assert windows[1]["difference"] == pytest.approx(difference, abs=1e-6)
    assert windows[1]["decision"] == int(difference > threshold)
    assert windows[1]["balance"] == pytest.approx(threshold / 3 - 0.002, abs=1e-6)


@pytest.mark.parametrize("mode", ["long", "short"])
def test_model_calibration_adds_the_tied_difference_of_its_mode(tmp_path, mode):
    tied = {"long": [0.0, 0.004, 0.0, 0.0], "short": [0.0, -0.007, 0.0, 0.0]}
    path = synthetic_parameters(tmp_path / "p.txt", tied=tied)
    short = ["+short"] if mode == "short" else []
    # with the tie the line's 80 mV is gone: slicer 1's 2 mV offset and its tied difference remain
    done, windows = run_check(tmp_path, path, "+cal", *short)
    assert done.returncode == 0, done.stdout + done.stderr
    assert windows[1]["difference"] == pytest.approx(3 * 0.002 + tied[mode][1], abs=1e-6)
    assert windows[1]["decision"] == int(3 * 0.002 + tied[mode][1] > 0)
    # code 1 scales the tied difference with the rest and moves the output by -3 mV
    done, windows = run_check(tmp_path, path, "+cal", "+trim=1", *short)
    assert windows[1]["difference"] == pytest.approx(0.9 * (3 * 0.002 + tied[mode][1]) - 0.003, abs=1e-6)
    # driven, the tie plays no part
    done, windows = run_check(tmp_path, path, *short)
    assert windows[1]["difference"] == pytest.approx(3 * (0.08 + 0.002), abs=1e-6)


def test_model_trim_between_codes_on_both_sides(tmp_path):
    path = synthetic_parameters(tmp_path / "p.txt")
    # magnitude 16 lies halfway between the measured magnitudes 1 and 31 of side 0
    done, windows = run_check(tmp_path, path, "+trim=16")
    assert done.returncode == 0, done.stdout + done.stderr
    assert windows[1]["balance"] == pytest.approx(0.048 / 0.9 / 3 - 0.002, abs=1e-6)
    # side 1, magnitude 15, taken as the code is
    done, windows = run_check(tmp_path, path, "+trim=47")
    assert done.returncode == 0, done.stdout + done.stderr
    shift, ratio = 0.003 + 15 / 31 * 0.093, 1.0 - 15 / 31 * 0.2
    assert windows[1]["difference"] == pytest.approx(ratio * 3 * (0.08 + 0.002) + shift, abs=1e-6)
    # magnitude 0 of side 1 is a measured code, not zero
    done, windows = run_check(tmp_path, path, "+trim=32")
    assert windows[1]["balance"] == pytest.approx(-0.002 - 0.001, abs=1e-6)


def test_model_refuses_a_trim_table_without_both_ends(tmp_path):
    path = synthetic_parameters(tmp_path / "p.txt")
    text = path.read_text()
    for name, numbers in (("trim_code", "4 1 31 32 63"), ("trim_output", "4 -0.003 -0.093 0.003 0.096"),
                          ("trim_ratio", "4 0.9 0.9 1 0.8")):
        text = "\n".join(f"{line.split()[0]} {numbers}" if line.split()[:1] and line.split()[0].endswith(name)
                         else line for line in text.split("\n"))
    path.write_text(text)
    done, windows = run_check(tmp_path, path)
    assert not windows
    assert "not 0 to 31" in done.stdout + done.stderr


def test_model_takes_the_transfer_sample_by_sample(tmp_path):
    # A rise 18 ps into the window, between two samples: the pad sits at -80 mV for 0.288 of the window and
    # at +80 mV after. The transfer has a gain of 3 up to 50 mV and 0.0667 beyond, so it reads +-0.152 V at
    # +-80 mV, and the response is 0.152 x (1 - 2 x 0.288) = 0.0644 V, where the transfer of the 34 mV
    # average reads 0.1017 V.
    transfer = ([-0.2, -0.05, 0.05, 0.2], [-0.16, -0.15, 0.15, 0.16])
    path = synthetic_parameters(tmp_path / "p.txt", transfer=transfer, step=True)
    done, windows = run_check(tmp_path, path, "+rise=5018")
    assert done.returncode == 0, done.stdout + done.stderr
    assert windows[0]["average"] == pytest.approx(0.08 * (1 - 2 * 0.288), abs=1e-6)
    assert windows[0]["difference"] == pytest.approx(0.0644, abs=1e-3)
    assert windows[0]["gain"] == pytest.approx(0.01 / 0.15, rel=0.01)
    # either edge moved later trades its UI's share of the pad there: -80 mV at the opening, +80 at the close
    assert windows[0]["difference_open"] == pytest.approx(0.152 / 62.5, rel=0.02)
    assert windows[0]["difference_close"] == pytest.approx(0.152 / 62.5, rel=0.02)
    # the next window holds the settled +80 mV
    assert windows[1]["difference"] == pytest.approx(0.152, abs=1e-6)
    assert windows[1]["difference_open"] == pytest.approx(-0.152 / 62.5, rel=1e-3)


def test_model_response_of_a_straight_transfer_is_the_linear_sum(tmp_path):
    path = synthetic_parameters(tmp_path / "p.txt", step=True)
    done, windows = run_check(tmp_path, path, f"+rise={5000.0 + UI * 1e12 / 4}", "+trim=32")
    assert done.returncode == 0, done.stdout + done.stderr
    # code 32 keeps the gain of 3 and adds 3 mV; slicer 1's 2 mV offset is taken over the whole window
    assert windows[0]["difference"] == pytest.approx(3 * (0.04 + 0.002) + 0.003, abs=2e-4)
    assert windows[0]["gain"] == pytest.approx(3.0, rel=1e-3)
    # a bench offset at the input adds to every sample
    done, windows = run_check(tmp_path, path, f"+rise={5000.0 + UI * 1e12 / 4}", "+trim=32", "+offset=0.01")
    assert windows[0]["difference"] == pytest.approx(3 * (0.05 + 0.002) + 0.003, abs=2e-4)
    assert windows[0]["balance"] == pytest.approx(-0.001 - 0.002 - 0.01, abs=1e-6)


def test_model_samples_a_window_that_closes_before_a_skewed_launch(tmp_path):
    # the rise is sent 50 ps before the window but launched with a skew of 245 ps, so the window opens 195 ps
    # before the launch and its first samples lie before the tables' start at -200 ps
    transfer = ([-0.2, -0.05, 0.05, 0.2], [-0.16, -0.15, 0.15, 0.16])
    path = synthetic_parameters(tmp_path / "p.txt", transfer=transfer, step=True)
    done, windows = run_check(tmp_path, path, "+rise=4950", "+skew=245")
    assert done.returncode == 0, done.stdout + done.stderr
    assert windows[0]["average"] == pytest.approx(-0.08, abs=1e-6)
    assert windows[0]["difference"] == pytest.approx(-0.152, abs=1e-3)


def test_model_refuses_an_incomplete_parameter_file(tmp_path):
    path = synthetic_parameters(tmp_path / "p.txt")
    path.write_text("\n".join(line for line in path.read_text().split("\n") if not line.startswith("long_gain")))
    done, windows = run_check(tmp_path, path)
    assert not windows
    assert "holds 60 of the 61 names" in done.stdout + done.stderr


def test_budget_error_rate_and_loss():
    sys.path.insert(0, str(MODEL))
    import budget
    assert budget.error_rate(7.034)[0] == pytest.approx(1e-12, rel=0.01)
    assert budget.error_rate([0.0, -1.0]) == pytest.approx([0.5, 0.5])
    # the traces' loss with pads, between 50 ohm ends: the long one about three times the short one
    long_loss, short_loss = budget.loss_db(budget.TRACES["long"]), budget.loss_db(budget.TRACES["short"])
    assert 3.0 < long_loss < 4.5 and 1.0 < short_loss < 2.0


# Register defaults read from the logic's package

def test_register_default_reads_the_package(tmp_path):
    import characterise
    package = tmp_path / "pkg.sv"
    package.write_text("  localparam logic [3:0] SWING_LONG = 4'd13;\n  localparam logic [3:0] SWING_SHORT = 4'd8;\n")
    assert characterise.register_default("SWING_LONG", package) == 13
    assert characterise.register_default("SWING_SHORT", package) == 8
    with pytest.raises(characterise.CharacterisationError):
        characterise.register_default("SWING_MISSING", package)
    package.write_text(package.read_text() * 2)
    with pytest.raises(characterise.CharacterisationError):
        characterise.register_default("SWING_LONG", package)


# StrongARM thresholds of both modes

def strongarm_log(values):
    return "\n".join(["Note: a line that is no threshold"] + [f"threshold_{j}_mv = {value}" for j, value in enumerate(values)])


@pytest.mark.parametrize("modes", [("long", "short"), ("short", "long")])
def test_strongarm_thresholds_by_mode_in_volts(modes):
    import characterise
    log = strongarm_log([1.5, -2.25, 40.0, -0.125, 1.75, -2.0, 41.5, 0.0625])
    found = characterise.strongarm_thresholds(log, list(modes))
    assert found[modes[0]] == pytest.approx([1.5e-3, -2.25e-3, 40e-3, -0.125e-3])
    assert found[modes[1]] == pytest.approx([1.75e-3, -2e-3, 41.5e-3, 0.0625e-3])


@pytest.mark.parametrize("values", [
    [1.0] * 7,
    [1.0] * 7 + ["nan?"],
    [1.0] * 7 + [127.98],
    [-127.98] + [1.0] * 7,
])
def test_strongarm_thresholds_refuse_a_missing_garbled_or_bound_value(values):
    import characterise
    with pytest.raises(characterise.CharacterisationError):
        characterise.strongarm_thresholds(strongarm_log(values), ["long", "short"])


def test_strongarm_thresholds_refuse_a_value_printed_twice():
    import characterise
    with pytest.raises(characterise.CharacterisationError):
        characterise.strongarm_thresholds(strongarm_log([1.0] * 8) + "\nthreshold_3_mv = 2.0", ["long", "short"])


def test_strongarm_deck_holds_each_group_at_its_common_mode():
    import strongarm_deck
    text = strongarm_deck.deck([0.15, 0.13], ["alter @n.xstrongarm5.ninput_a[delvtrand] = 1e-2"])
    assert strongarm_deck.instances(2) == [[f"xstrongarm{k}" for k in range(4)], [f"xstrongarm{k}" for k in range(4, 8)]]
    for j in range(8):
        level = 0.15 if j < 4 else 0.13
        assert f"vplus{j} plus{j} 0 dc {level:g}" in text and f"vminus{j} minus{j} 0 dc {level:g}" in text
        assert f"  let up = {level:g} - trial / 2" in text
        assert f'echo "threshold_{j}_mv = $&threshold"' in text
    assert "xstrongarm8" not in text and "alter @n.xstrongarm5.ninput_a" in text
    assert f"let low0 = -{strongarm_deck.SEARCH}" in text
    with pytest.raises(ValueError):
        strongarm_deck.deck([])


# Training trace

def trace_text(rows, die=1):
    return "\n".join(f"trace die {die} clock {n} stage {stage} status {status} delay {delay} trim {trims}"
                     for n, (stage, status, delay, trims) in enumerate(rows))


def test_training_trace_reads_one_die_in_order():
    import figures
    text = "die 0 swing 13\n" + trace_text([(3, "000", 0, "0 0 0 0"), (5, "000", 64, "33 2 40 0")], die=0)
    text += "\n" + trace_text([(3, "000", 0, "0 0 0 0"), (5, "004", 96, "1 63 32 31")], die=1)
    found = figures.training_trace(text, 1)
    assert list(found["clock"]) == [0, 1]
    assert list(found["delay"]) == [0, 96]
    assert found["status"][1] == 4
    assert list(found["trim"][1]) == [1, 63, 32, 31]
    assert list(figures.training_trace(text, 0)["delay"]) == [0, 64]


def test_signed_trim_counts_side_one_up():
    import figures
    assert list(figures.signed_trim([1, 33, 63, 31, 0, 32])) == [-1, 1, 31, -31, 0, 0]


@pytest.mark.parametrize("text", [
    "",
    "trace die 1 clock 0 stage 3 status 000 delay 0 trim 0 0 0",
    trace_text([(3, "000", 0, "0 0 0 0"), (3, "000", 0, "0 0 0 0")]).replace("clock 1", "clock 2"),
    trace_text([(3, "0x0", 0, "0 0 0 0")]),
])
def test_training_trace_refuses_a_garbled_or_missing_trace(text):
    import figures
    with pytest.raises(ValueError):
        figures.training_trace(text, 1)


def test_trained_codes_of_the_traced_bit():
    import model_bench
    text = ("die 0 bit 4 delay 12\ndie 1 bit 4 delay 39\n"
            + "".join(f"die 1 bit 4 slicer {k} trim {code}\n" for k, code in enumerate((32, 1, 40, 5)))
            + "".join(f"die 0 bit 4 slicer {k} trim 0\n" for k in range(4)))
    assert model_bench.trained_codes(text, 1, 4) == (39, [32, 1, 40, 5])
    assert model_bench.trained_codes(text, 0, 4) == (12, [0, 0, 0, 0])
    with pytest.raises(Exception):
        model_bench.trained_codes(text.replace("slicer 2 trim 40", "slicer 2 trim x"), 1, 4)
    with pytest.raises(Exception):
        model_bench.trained_codes(text + "die 1 bit 4 delay 40\n", 1, 4)


# Deck schedules

def test_transmit_plan_holds_the_first_code_longer():
    import transmit_deck
    plan = transmit_deck.plan("long", 13, 0.08)
    times = [at for at, _ in plan.code_changes]
    assert [code for _, code in plan.code_changes] == list(transmit_deck.SWEEP_CODES)
    assert times[0] == 0.0
    assert times[1] == pytest.approx(transmit_deck.START + transmit_deck.RECEIVER_SETTLE + 8 * UI)
    assert np.diff(times[1:]) == pytest.approx([4 * UI] * (len(times) - 2))
    assert plan.stop >= times[-1] + 12 * UI - 1e-15


def test_slicer_plan_holds_the_small_levels_first():
    import slicer_deck
    plan = slicer_deck.plan({"long": 0.08, "short": 0.23})
    for mode in ("long", "short"):
        levels = [s.level for s in plan.segments if s.mode == mode and s.kind == "transfer"]
        assert levels[:3] == list(slicer_deck.SMALL_LEVELS)
        assert sorted(levels[3:]) == sorted(slicer_deck.HELD_LEVELS[mode])
        assert all(s.end - s.begin == pytest.approx(5 * UI) for s in plan.segments
                   if s.mode == mode and s.kind == "transfer")
        # the driven zero after the tie is one window longer and leaves that window out
        zero = [s for s in plan.segments if s.mode == mode and s.kind == "transfer" and s.level == 0.0]
        assert plan.pad.count((zero[0].begin - UI, 0.0)) == 1


def test_slicer_plan_lists_the_held_level_steps():
    import slicer_deck
    plan = slicer_deck.plan({"long": 0.08, "short": 0.23})
    held = [s for s in plan.segments if s.kind == "transfer"]
    assert len(plan.steps) == len(held)
    for (at, before, after), segment in zip(plan.steps, held):
        assert (at, after) in plan.pad and segment.level == after
        index = plan.pad.index((at, after))
        assert (plan.pad[index - 1][1] if index else 0.0) == before
        assert (at - slicer_deck.window_start(0)) % UI == pytest.approx(UI / 2 + slicer_deck.NUDGE)
    assert "ac " not in slicer_deck.deck(plan, 0.7, 3e-12)


def test_slicer_plan_ties_the_inputs_just_before_the_driven_zero():
    import slicer_deck
    plan = slicer_deck.plan({"long": 0.08, "short": 0.23})
    assert [level for _, level in plan.cal] == [1, 0, 1, 0]
    for mode in ("long", "short"):
        mine = [s for s in plan.segments if s.mode == mode and s.kind in ("transfer", "cal")]
        index = next(n for n, s in enumerate(mine) if s.kind == "cal")
        tie = mine[index]
        assert mine[index + 1].kind == "transfer" and mine[index + 1].level == 0.0 and tie.level == 0.0
        assert mine[index + 1].begin == pytest.approx(tie.end + UI)
        assert tie.end - tie.begin == pytest.approx((slicer_deck.CAL_WINDOWS + 1) * UI)
        assert sum(1 for s in mine if s.kind == "cal") == 1
        assert (tie.begin - 2 * UI, 1) in plan.cal and (tie.end, 0) in plan.cal
    text = slicer_deck.deck(plan, 0.7, 3e-12)
    source = text.split("vcal cal_source 0 ", 1)[1].split("\n")[0]
    assert source.startswith("pwl(0 0 ") and source.endswith(" 0)") and source.count(" 0.7 ") == 4


def test_slicer_plan_keeps_each_modes_aperture_on_the_same_slicers():
    import slicer_deck
    plan = slicer_deck.plan({"long": 0.08, "short": 0.23})
    # the first step of each mode's aperture falls mid-window of slicer 2, as it did before the tie and
    # the trims' settling windows were added
    for mode in ("long", "short"):
        first = next(s for s in plan.segments if s.mode == mode and s.kind == "aperture")
        assert (first.begin - slicer_deck.window_start(0)) / UI % 4 == pytest.approx(2.5 + slicer_deck.NUDGE / UI)
    # the trim codes settle TRIM_SETTLE windows before their first held level
    for (time, codes), segment in zip(plan.trims, [s for s in plan.segments if s.kind == "trim"][::2]):
        assert segment.begin - time == pytest.approx(slicer_deck.TRIM_SETTLE * UI)
        assert segment.codes == codes


def test_slicer_plan_holds_the_short_pads_whole_swing():
    import slicer_deck
    plan = slicer_deck.plan({"long": 0.08, "short": 0.23})
    for mode, reach in (("long", 0.15), ("short", 0.25)):
        levels = [s.level for s in plan.segments if s.mode == mode and s.kind == "transfer"]
        assert min(levels) == pytest.approx(-reach) and max(levels) == pytest.approx(reach)
    # each wide level leaves out the window after its step, so the two add a whole cycle of four
    wide = [s for s in plan.segments if s.kind == "transfer" and abs(s.level) > max(slicer_deck.BIG_LEVELS)]
    assert len(wide) == 2
    for segment in wide:
        assert any(abs(at - (segment.begin - UI)) < 1e-15 and level == segment.level for at, level in plan.pad)
        assert segment.end - segment.begin == pytest.approx(5 * UI)


def lane_ports():
    import transmit_deck
    trims = [f"t{k}_{bit}" for k in range(4) for bit in range(6)]
    return (["dpad", "cpad", "ref", "cal", "rst", "mode"] + trims + list(transmit_deck.delay_ties(0))
            + [f"o{i}" for i in range(10)] + ["vrx", "vck", "gnd"])


def test_receiver_nets_follow_the_stand_in_ports():
    import transmit_deck
    ports = lane_ports()
    kept = ["cpad", "dpad", "ref", "cal", "rst", "mode"] + [f"t{k}_{bit}" for k in range(4) for bit in range(6)]
    kept += ["dl_b0", "dl_t31", "vrx", "vck", "gnd"]
    nets = transmit_deck.receiver_nets(("", kept, ports))
    assert nets[:6] == ["rxck_pad", "rx_pad", "vref", "cal", "rst", "mode_long"]
    assert nets[6:8] == ["trim0_0", "trim0_1"] and nets[-5:] == ["dl_b0", "dl_t31", "vdd_rx", "vdd_ck", "0"]


@pytest.mark.parametrize("drop, ports", [
    ("ref", lane_ports()),                 # the slicers' reference gone
    ("t2_5", lane_ports()),                # a trim pin gone
    ("dpad", lane_ports()),                # the data pad gone
    ("", lane_ports()[:-1]),               # lane_rx with a port less
])
def test_receiver_nets_refuse_a_receiver_without_its_slicers(drop, ports):
    import transmit_deck
    kept = [port for port in lane_ports() if not port.startswith("o") and port != drop]
    with pytest.raises(ValueError):
        transmit_deck.receiver_nets(("", kept, ports))
    with pytest.raises(ValueError):
        transmit_deck.receiver_nets(("", kept + ["spare"], lane_ports()))


def test_short_deck_terminates_the_forwarded_clock_as_the_lane_does():
    import delay
    import transmit_deck
    ports, elements = delay.netlist_blocks((HERE.parents[1] / "spice" / "lane.sp").read_text())["lane_rx"]
    lane = [words for words in elements if words[-1] == "rx_termination" and "clock_pad" in words[1:2]]
    assert len(lane) == 1
    schedule = transmit_deck.plan("short", 15, 0.23, full_path=False)
    text = transmit_deck.deck(schedule, "channel_short", 0.7, 2e-12, 16e-15, ("* receiver", [], None))
    deck = [line.split() for line in text.split("\n") if line.split()[-1:] == ["rx_termination"]
            and line.split()[1] == "rxck_pad"]
    assert len(deck) == 1
    # the lane's enable is one of its ports, which the deck names alike
    assert lane[0][2] in ports and deck[0][2] == lane[0][2]


def test_clock_receiver_of_the_built_lane_reaches_the_deck():
    """lane_rx_clock of the built netlist keeps both pads, the slicers' pins and every code line, and puts
    gates and sampling loads in place of the retimer and word divider."""
    import characterise
    import delay
    import transmit_deck
    from trolleylink import sim
    paths = [sim.netlist_path()] + [HERE.parents[1] / "spice" / name for name in characterise.LEVELS]
    receiver = characterise.clock_receiver(paths)
    nets = transmit_deck.receiver_nets(receiver)
    assert {"rx_pad", "rxck_pad", "vref", "rst", "mode_long", "vdd_rx", "vdd_ck", "0"} <= set(nets)
    assert set(transmit_deck.delay_ties(0)) <= set(nets)
    assert not set(transmit_deck.OUTPUTS) & set(nets)
    blocks = delay.netlist_blocks("\n".join(Path(path).read_text() for path in paths) + "\n" + receiver[0])
    bit = blocks["rx_bit_clock"][1]
    assert not any(words[-1] in characterise.STANDING_IN for words in bit if words[0][0] in "Xx")
    assert sorted(words[1] for words in bit if words[-1] == "bench_sample") == list(characterise.SAMPLED)

    # the phases, rst_sync and rst carry the same gate fins with and without the two blocks
    def fins(block, net):
        found = {}
        for words in blocks[block][1]:
            if words[0][0] in "Xx":
                nets_in, child = delay.instance_nets(words)
                if child == "bench_sample" or net not in nets_in:
                    continue
                if child in ("phase_buffer", "divider2"):
                    continue
                loads, _ = delay.gate_loads(blocks, [words], {net})
                for (_, model, length, _), count in loads.items():
                    found[(model, length)] = found.get((model, length), 0) + count
            elif words[0][0] in "Nn" and words[2] == net and net not in (words[1], words[3]):
                key = (words[5], delay.device_parameter(words, "l"))
                found[key] = found.get(key, 0) + int(delay.device_parameter(words, "nfin"))
        return found

    for net in [f"ph{k}" for k in range(4)] + ["rst_sync"]:
        assert fins("rx_bit_clock", net) == fins("rx_bit", net), net


def spine_gate_fins(blocks, block):
    """{(net, model, length): fins} of the stand-in gates that a block holds on its own nets."""
    import delay
    found = {}
    for words in blocks[block][1]:
        if words[0].lower().startswith("nstandin"):
            key = (words[2], words[5], delay.device_parameter(words, "l"))
            found[key] = found.get(key, 0) + int(delay.device_parameter(words, "nfin"))
    return found


def small_spine(extra=""):
    return "\n".join([
        ".subckt delay_input in vdd vss", "N1 mid in vdd vdd pmos_slvt l=21n nfin=7",
        "N2 mid in vss vss nmos_slvt l=21n nfin=5", "N3 out mid vss vss nmos_slvt l=21n nfin=5", extra, ".ends",
        ".subckt clock_spine pad ck8 vdd vss", "Xreceiver pad centre vdd vss clock_receiver",
        "Rwire centre ck8 10", "Xload1 centre vdd vss delay_input", "Xload2 ck8 vdd vss delay_input", ".ends"])


def test_spine_stand_ins_carry_the_idle_inputs_gates():
    import characterise
    import delay
    blocks = delay.netlist_blocks(small_spine())
    text = characterise.spine_with_gates(blocks)
    reduced = delay.netlist_blocks(text)
    assert reduced["clock_spine_gates"][0] == ["pad", "ck8", "vdd", "vss"]
    assert spine_gate_fins(reduced, "clock_spine_gates") == {
        ("centre", "pmos_slvt", "21n"): 7, ("centre", "nmos_slvt", "21n"): 5,
        ("ck8", "pmos_slvt", "21n"): 7, ("ck8", "nmos_slvt", "21n"): 5}
    rails = {words[0]: words[1] for words in reduced["clock_spine_gates"][1] if words[0].startswith("N")}
    assert rails["Nstandin_ck8_pmos_slvt"] == "vdd" and rails["Nstandin_ck8_nmos_slvt"] == "vss"
    assert not any(words[-1] == "delay_input" for words in reduced["clock_spine_gates"][1])
    assert ["Rwire", "centre", "ck8", "10"] in reduced["clock_spine_gates"][1]


@pytest.mark.parametrize("extra", ["N4 in vss vss vss nmos_slvt l=21n nfin=1", "Rleak in 0 1meg"])
def test_spine_stand_ins_refuse_an_input_that_is_not_only_gates(extra):
    import characterise
    import delay
    with pytest.raises(delay.MeasurementError):
        characterise.spine_with_gates(delay.netlist_blocks(small_spine(extra)))


def test_spine_stand_ins_of_the_built_lane_match_its_gates():
    """On the built netlist every spine node carries the same gate fins with the idle inputs and with their stand-ins."""
    import characterise
    import delay
    from trolleylink import sim
    paths = [sim.netlist_path()] + [HERE.parents[1] / "spice" / name for name in characterise.LEVELS]
    blocks = delay.netlist_blocks("\n".join(Path(path).read_text() for path in paths))
    loads = [words for words in blocks["clock_spine"][1] if delay.instance_nets(words)[1] == "delay_input"
             if words[0][0] in "Xx"]
    assert len(loads) == 15
    fins, _ = delay.gate_loads(blocks, loads, {delay.instance_nets(words)[0][0] for words in loads})
    reduced = delay.netlist_blocks(characterise.spine_with_gates(blocks))
    assert spine_gate_fins(reduced, "clock_spine_gates") == {key[:3]: count for key, count in fins.items()}
    text, _, _ = characterise.clock_receiver(paths)
    assert " clock_spine_gates\n" in text and " clock_spine\n" not in text


def test_receiver_stand_ins_refuse_a_garbled_bit():
    import characterise
    import delay
    from trolleylink import sim
    paths = [sim.netlist_path()] + [HERE.parents[1] / "spice" / name for name in characterise.LEVELS]
    text = "\n".join(Path(path).read_text() for path in paths)
    blocks = delay.netlist_blocks(text)
    blocks["rx_bit"] = (blocks["rx_bit"][0], [words for words in blocks["rx_bit"][1] if words[0] != "Xword"])
    with pytest.raises(delay.MeasurementError):
        characterise.receiver_with_gates(blocks)
    with pytest.raises(delay.MeasurementError):
        characterise.receiver_with_gates(delay.netlist_blocks(text), sampled=("q0", "nowhere"))
