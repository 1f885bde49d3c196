"""Lane figures from its waveforms: bit errors, eye at the integrators, latency and energy."""

import math

import numpy as np

from . import measure

UI = 62.5e-12


def pad_alignment(time, pad, vref, sent, after, max_lag=100):
    """Start time at the RX pad of sent bit 0, from the pad's own crossings and bits.

    The crossings of pad - vref give the bit boundaries modulo one UI; the pad read at the middle
    of each bit and compared with the sent bits gives the whole number of UI."""
    difference = np.asarray(pad) - np.asarray(vref)
    edges = np.concatenate([measure.crossings(time, difference, 0.0, "rise"),
                            measure.crossings(time, difference, 0.0, "fall")])
    edges = edges[edges >= after]
    if edges.size < 16:
        raise ValueError(f"the pad crosses vref only {edges.size} times after {after:.3e} s")

    # read from the first crossing on, so that the first bit read was sent
    after = float(edges.min())
    if edges.size < 16:
        raise ValueError(f"the pad crosses vref only {edges.size} times after {after:.3e} s")
    angle = 2 * math.pi * (edges % UI) / UI
    boundary = (math.atan2(np.sin(angle).mean(), np.cos(angle).mean()) % (2 * math.pi)) * UI / (2 * math.pi)
    first = math.ceil((after - boundary) / UI)
    count = int((time[-1] - boundary) / UI) - first - 1
    if count < 16:
        raise ValueError("the run holds too few bits after the pad settles")
    middles = boundary + (first + np.arange(count) + 0.5) * UI
    bits = [int(value > 0) for value in measure.sample(time, difference, middles)]
    base = max(0, first - max_lag)
    errors, compared, lag = measure.compare_bits(bits, sent[base:], max_lag)
    offset = base + lag
    return boundary + (first - offset) * UI, errors, compared


def received_stream(time, clock, outputs, vdd, after, before=math.inf):
    """rd0..rd7 read at each falling edge of the retimer's 2 GHz clock, in serial order, with the edge times."""
    if len(outputs) != 8:
        raise ValueError(f"the retimer has 8 outputs, not {len(outputs)}")
    edges = [t for t in measure.crossings(time, clock, vdd / 2, "fall") if after <= t < before]
    if len(edges) < 2:
        raise ValueError("the retimer's 2 GHz clock has fewer than two falling edges in the span")
    columns = [measure.sample(time, values, edges) for values in outputs]
    bits = [int(columns[i][m] > vdd / 2) for m in range(len(edges)) for i in range(8)]
    return bits, edges


def compare_stream(sent, received, first_time, start, max_lag=100):
    """Errors and bits compared for a received stream whose first bit was read at first_time."""
    newest = int((first_time - start) / UI)
    base = max(0, newest - max_lag)
    errors, compared, lag = measure.compare_bits(received, sent[base:], max_lag)
    return errors, compared, base + lag


def window_samples(time, closing, plus, minus, decision, vdd, after, before=math.inf):
    """Integrator difference at each window end, and the slicer's decision 2 UI later."""
    ends = [t for t in measure.window_ends(time, closing, vdd) if after <= t < before and t + 2 * UI <= time[-1]]
    if len(ends) < 4:
        raise ValueError(f"only {len(ends)} window ends in the span")
    values = measure.sample(time, plus, ends) - measure.sample(time, minus, ends)
    decided = [int(v > vdd / 2) for v in measure.sample(time, decision, [t + 2 * UI for t in ends])]
    return np.asarray(ends), values, decided


def window_bits(ends, bit0_start, count):
    """Index of the sent bit that each window integrated: the one at the pad through the UI before its end."""
    indices = [round((end - UI - bit0_start) / UI) for end in ends]
    if min(indices) < 0 or max(indices) >= count:
        raise ValueError("a window lies outside the bits that were sent")
    return indices


def eye_figures(levels, thresholds):
    """Eye height of each slicer about its own threshold, and the worst slicer's height, opening and half-eyes, in mV.

    levels maps each slicer to its (lowest one, highest zero) and thresholds each slicer to the difference at
    which its StrongARM turns over, all in V at the integrator output."""
    halves = {k: (ones, zeros) for k, ones, zeros in _halves(levels, thresholds)}
    heights = {k: 2e3 * min(ones, zeros) for k, (ones, zeros) in halves.items()}
    worst = min(heights, key=lambda k: heights[k])
    ones, zeros = halves[worst]
    return heights, {"eye_mv": heights[worst], "eye_opening_mv": 1e3 * (ones + zeros),
                     "eye_ones_mv": 1e3 * ones, "eye_zeros_mv": 1e3 * zeros, "eye_slicer": worst}


def _halves(levels, thresholds):
    if not levels:
        raise ValueError("no slicer's eye to judge")
    if set(levels) != set(thresholds):
        raise ValueError(f"the slicers {sorted(levels)} have thresholds for {sorted(thresholds)}")
    found = []
    for k in sorted(levels):
        lowest_one, highest_zero = levels[k]
        threshold = thresholds[k]
        if not all(np.isfinite(value) for value in (lowest_one, highest_zero, threshold)):
            raise ValueError(f"slicer {k}: an eye level or its threshold is not a finite number")
        found.append((k, lowest_one - threshold, threshold - highest_zero))
    return found


class Slicer:
    """One slicer's decision threshold and its way back to the pad.

    The transfer is the window-end difference against a held pad input less vref, measured at trim code 0.
    A trim code scales it by its ratio and adds its shift at the output, as the model takes them."""

    def __init__(self, threshold, inputs, outputs, shift, ratio):
        self.threshold = float(threshold)
        self.inputs = np.asarray(inputs, dtype=float)
        self.outputs = np.asarray(outputs, dtype=float)
        self.shift, self.ratio = float(shift), float(ratio)
        if not all(math.isfinite(value) for value in (self.threshold, self.shift, self.ratio)) or self.ratio <= 0:
            raise ValueError(f"threshold {threshold}, shift {shift} and ratio {ratio} must be finite, the ratio positive")
        if self.inputs.ndim != 1 or self.inputs.size < 2 or self.outputs.shape != self.inputs.shape:
            raise ValueError(f"a transfer needs inputs and outputs of one equal length, not {self.inputs.shape} "
                             f"and {self.outputs.shape}")
        if not (np.all(np.isfinite(self.inputs)) and np.all(np.isfinite(self.outputs))):
            raise ValueError("the transfer holds a value that is not finite")
        # An inverse needs a transfer that rises everywhere; a flat or folded stretch has no single input.
        if np.any(np.diff(self.inputs) <= 0) or np.any(np.diff(self.outputs) <= 0):
            raise ValueError("the transfer does not rise strictly, so it has no inverse")

    def pad(self, differences):
        """Held pad input (V against vref) whose window-end difference is each of differences."""
        levels = (np.atleast_1d(np.asarray(differences, dtype=float)) - self.shift) / self.ratio
        outside = (levels < self.outputs[0]) | (levels > self.outputs[-1])
        if np.any(outside):
            raise ValueError(f"a difference of {levels[outside][0] * 1e3:.1f} mV before the trim lies outside the "
                             f"measured transfer ({self.outputs[0] * 1e3:.1f} to {self.outputs[-1] * 1e3:.1f} mV)")
        return np.interp(levels, self.outputs, self.inputs)

    def residual(self, lowest_one, highest_zero):
        """Centre of the eye less the threshold, both referred to the pad, in V: positive when the slicer
        turns over below the middle of its worst one and worst zero."""
        one, zero, threshold = self.pad([lowest_one, highest_zero, self.threshold])
        return (one + zero) / 2 - threshold


def trim_effect(code, codes, shifts, ratios):
    """Output shift (V) and gain ratio of a 6-bit trim code from the measured codes.

    Bit 5 is the side and bits 4:0 the magnitude. Between the measured codes of a side both are
    interpolated in magnitude; a code beyond them raises."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= 63:
        raise ValueError(f"trim code {code!r} is not a 6-bit code")
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or not (codes.size == len(shifts) == len(ratios)):
        raise ValueError(f"{codes.size} trim codes but {len(shifts)} shifts and {len(ratios)} ratios")
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes > 63)):
        raise ValueError(f"the measured trim codes {codes} are not all 6-bit codes")
    side = (codes.astype(int) >> 5) == code >> 5
    magnitudes = codes[side].astype(int) % 32
    if magnitudes.size == 0 or np.any(np.diff(magnitudes) <= 0):
        raise ValueError(f"the measured codes of side {code >> 5} are missing or out of order: {codes[side]}")
    magnitude = code % 32
    if not magnitudes[0] <= magnitude <= magnitudes[-1]:
        raise ValueError(f"trim code {code} lies outside the measured codes of its side ({codes[side]})")
    shift = np.interp(magnitude, magnitudes, np.asarray(shifts, dtype=float)[side])
    ratio = np.interp(magnitude, magnitudes, np.asarray(ratios, dtype=float)[side])
    return float(shift), float(ratio)


def slicers_of(values, mode, trims):
    """The four slicers of a mode on their trim codes, from a parameter file's {name: array}."""
    names = [f"{mode}_{name}" for name in ("threshold", "transfer_input", "transfer_output", "trim_code",
                                           "trim_output", "trim_ratio")]
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"the parameters lack {', '.join(missing)}")
    thresholds, inputs, outputs, codes, shifts, ratios = (np.atleast_1d(values[name]) for name in names)
    if thresholds.size != 4 or len(trims) != 4:
        raise ValueError(f"four slicers need four thresholds and four trims, not {thresholds.size} and {len(trims)}")
    if outputs.size != 4 * inputs.size:
        raise ValueError(f"{mode}_transfer_output holds {outputs.size} values, not 4 x {inputs.size}")
    outputs = outputs.reshape(4, inputs.size)
    found = {}
    for k, code in enumerate(trims):
        shift, ratio = trim_effect(code, codes, shifts, ratios)
        found[k] = Slicer(thresholds[k], inputs, outputs[k], shift, ratio)
    return found


def residual_figures(levels, slicers):
    """Each slicer's residual at the pad, and the worst magnitude with its slicer, in mV.

    levels maps each slicer to its (lowest one, highest zero) in V at the integrator output."""
    if not levels or set(levels) != set(slicers):
        raise ValueError(f"the slicers {sorted(levels)} are not those described {sorted(slicers)}")
    residuals = {k: 1e3 * slicers[k].residual(*levels[k]) for k in sorted(levels)}
    worst = max(residuals, key=lambda k: abs(residuals[k]))
    return residuals, {"residual_mv": abs(residuals[worst]), "residual_slicer": worst}


def decision_errors(decided, labels):
    if len(decided) != len(labels) or not decided:
        raise ValueError("decisions and labels differ in length or are empty")
    return sum(int(a != b) for a, b in zip(decided, labels))


def latency_pairs(time, pad, vref, decision, vdd, ends, indices, sent, bit0_start):
    """Pad crossing and decision crossing of each bit whose decision toggles the slicer's output."""
    difference = np.asarray(pad) - np.asarray(vref)
    pad_edges = np.sort(np.concatenate([measure.crossings(time, difference, 0.0, edge) for edge in ("rise", "fall")]))
    out_edges = np.sort(np.concatenate([measure.crossings(time, decision, vdd / 2, edge) for edge in ("rise", "fall")]))
    pads, decisions = [], []
    for end, index in zip(ends, indices):
        if index < 4 or sent[index] == sent[index - 1] or sent[index] == sent[index - 4]:
            continue
        expected = bit0_start + index * UI
        near = pad_edges[np.abs(pad_edges - expected) < 0.5 * UI]
        after = out_edges[(out_edges > end) & (out_edges < end + 2 * UI)]
        if near.size == 1 and after.size == 1:
            pads.append(float(near[0]))
            decisions.append(float(after[0]))
    return pads, decisions



def slowest_latency(runs, ui=UI):
    """The slowest slicer's pad-to-decision latency in UI over several runs, as (slicer, latency).

    runs holds one (pairs, span) a run, where pairs maps each slicer to its (pad times, decision
    times) and span is the run's length. A short run gives a slicer only a few bits that toggle its
    output, so each slicer's pairs of every run are put on one time axis, each run after the one
    before, and paired in one call."""
    if not runs:
        raise ValueError("no run to take the latency from")
    slicers = set(runs[0][0])
    if not slicers or any(set(pairs) != slicers for pairs, _ in runs):
        raise ValueError("every run must give pairs for the same slicers")
    latencies = {}
    for k in sorted(slicers):
        pads, decisions, shift = [], [], 0.0
        for pairs, span in runs:
            pads += [t + shift for t in pairs[k][0]]
            decisions += [t + shift for t in pairs[k][1]]
            shift += span + 8 * ui
        latencies[k] = measure.latency_ui(pads, decisions, ui)[0]
    worst = max(latencies, key=lambda k: latencies[k])
    return worst, latencies[worst]
