"""Model parameters from the characterisation runs' waveforms."""

import math

import numpy as np

from trolleylink import codes, measure

UI = 62.5e-12


class ExtractionError(ValueError):
    pass


# Slicer windows

def windows(time, phases, plus, minus, vdd):
    """Every window of every slicer: (slicer, start, end, difference at the end).

    Window k opens as ph_k rises and closes as ph_k+1 rises, both at vdd/2, which is where the lane
    reads its eye. The difference is outm minus outp, so a one is positive."""
    if len(phases) != 4 or len(plus) != 4 or len(minus) != 4:
        raise ExtractionError("four phases and four integrator pairs are needed")
    rises = [measure.crossings(time, phase, vdd / 2, "rise") for phase in phases]
    found = []
    for k in range(4):
        closing = rises[(k + 1) % 4]
        for start in rises[k]:
            later = closing[(closing > start) & (closing < start + 1.5 * UI)]
            if later.size == 0 or later[0] > time[-1]:
                continue
            end = float(later[0])
            value = float(np.interp(end, time, minus[k]) - np.interp(end, time, plus[k]))
            found.append((k, float(start), end, value))
    if not found:
        raise ExtractionError("no complete window in the run")
    found.sort(key=lambda item: item[1])
    return found


def window_mean(time, values, start, end):
    """Mean of a waveform over [start, end] by the trapezoid rule on the simulator's own points."""
    if not start < end:
        raise ExtractionError("a window must end after it starts")
    inside = (time > start) & (time < end)
    grid = np.concatenate([[start], time[inside], [end]])
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (end - start))


def held_samples(found, time, difference, segments, guard=0.2 * UI):
    """(slicer, mean input, output) of the windows that lie wholly inside a held segment."""
    samples = []
    for segment in segments:
        for k, start, end, value in found:
            if start >= segment.begin + guard and end <= segment.end - guard:
                samples.append((k, window_mean(time, difference, start, end), value))
    return samples


# A slicer that mismatch has pushed far off centre lies flat at one end of the held levels, where the
# window after a large pad step can read a few mV against the trend. With every pair at 4 sigma, one
# slicer at ff read 2.4 mV lower at -100 mV than at -150 mV. A fall of up to this share of the
# slicer's output span is pooled away, and a larger one fails.
TRANSFER_DIP = 0.02
TIED_STEP = 1e-6              # V between two held levels that pooling has made equal


def slicer_transfers(samples, levels, slicers=4):
    """Each slicer's window-end difference against input at the held levels: {slicer: (inputs, outputs)}.

    samples are (slicer, mean input, output); a level's sample is the one whose input lies within 3 mV
    of it, and several are averaged. Every slicer must meet every level and rise through them, but for
    falls of up to TRANSFER_DIP of its output span, which are pooled with their neighbours."""
    curves = {}
    for k in range(slicers):
        points = []
        for level in sorted(levels):
            near = [(x, y) for slicer, x, y in samples if slicer == k and abs(x - level) < 3e-3]
            if not near:
                raise ExtractionError(f"no window of slicer {k} held the pad at {level * 1e3:+.0f} mV")
            points.append(tuple(np.mean(near, axis=0)))
        inputs, outputs = (np.array(values) for values in zip(*points))
        span = outputs.max() - outputs.min()
        falls = -np.diff(outputs)
        if not span > 0 or np.any(falls > TRANSFER_DIP * span):
            raise ExtractionError(f"slicer {k}'s transfer does not rise with the input: {np.round(outputs * 1e3, 2)} mV "
                                  f"at {np.round(inputs * 1e3, 2)} mV")
        curves[k] = (inputs, rising(outputs))
    return curves


def rising(values, step=TIED_STEP):
    """The closest non-decreasing sequence by pooling adjacent violators, with pooled runs spread by step
    so that it rises strictly."""
    blocks = []
    for value in np.asarray(values, float):
        blocks.append([value, 1])
        while len(blocks) > 1 and blocks[-2][0] > blocks[-1][0]:
            total, count = blocks.pop()
            blocks[-1] = [(blocks[-1][0] * blocks[-1][1] + total * count) / (blocks[-1][1] + count),
                          blocks[-1][1] + count]
    pooled = []
    for mean, count in blocks:
        pooled += list(mean + step * (np.arange(count) - (count - 1) / 2))
    return np.array(pooled)


def slicer_tables(curves, step=12.5e-3):
    """Each slicer's transfer on one input grid: (inputs, {slicer: outputs}).

    Between the held levels each curve follows a monotone cubic, because the levels lie 25 to 50 mV
    apart where the pair compresses, and straight pieces there read 5 to 10 mV short of the curve. The
    grid spans the inputs that every slicer met, in even steps of about step."""
    from scipy.interpolate import PchipInterpolator

    low = max(float(inputs[0]) for inputs, _ in curves.values())
    high = min(float(inputs[-1]) for inputs, _ in curves.values())
    if not high > low:
        raise ExtractionError("the slicers' held inputs share no range")
    grid = np.linspace(low, high, max(2, int(round((high - low) / step))) + 1)
    return grid, {k: PchipInterpolator(inputs, outputs)(grid) for k, (inputs, outputs) in curves.items()}


def slicer_inverses(curves, points=601):
    """Each slicer's held input against its output, as a function, on the same monotone cubic as
    slicer_tables. Even the aperture's 10 mV steps meet a curve at ss: read through a straight line
    the two step directions differed by 10 % of the weight."""
    from scipy.interpolate import PchipInterpolator

    inverses = {}
    for k, (inputs, outputs) in curves.items():
        grid = np.linspace(inputs[0], inputs[-1], points)
        values = PchipInterpolator(inputs, outputs)(grid)

        def inverse(y, grid=grid, values=values):
            if not values[0] <= y <= values[-1]:
                raise ExtractionError(f"an output of {y * 1e3:.1f} mV lies outside the held levels' outputs")
            return float(np.interp(y, values, grid))
        inverses[k] = inverse
    return inverses


def balance(inputs, outputs):
    """The input at which a rising transfer gives zero difference."""
    if not outputs[0] < 0 < outputs[-1]:
        raise ExtractionError(f"a transfer does not cross zero between {inputs[0] * 1e3:.0f} and "
                              f"{inputs[-1] * 1e3:.0f} mV, which no mismatch draw reaches")
    return float(np.interp(0.0, outputs, inputs))


def balance_gain(inputs, outputs, step):
    """Slope of a rising transfer over step either side of its balance, in V/V."""
    middle = balance(inputs, outputs)
    if middle - step < inputs[0] or middle + step > inputs[-1]:
        raise ExtractionError(f"a balance at {middle * 1e3:.1f} mV leaves no {step * 1e3:.0f} mV either side "
                              "within the held levels")
    low, high = np.interp([middle - step, middle + step], inputs, outputs)
    return float((high - low) / (2 * step))


def cal_differences(samples, curves):
    """Each slicer's window-end difference with calibration's tie asserted, less its driven transfer at zero
    input: {slicer: V}.

    samples are (slicer, mean input, output) of the tied windows, whose pad input the tie has cut off,
    and curves each slicer's driven transfer (inputs, outputs), read at zero input on the same monotone
    cubic as slicer_tables."""
    from scipy.interpolate import PchipInterpolator

    found = {}
    for k, (inputs, outputs) in curves.items():
        if not inputs[0] < 0.0 < inputs[-1]:
            raise ExtractionError(f"slicer {k}'s transfer does not reach both sides of zero input")
        tied = [y for slicer, _, y in samples if slicer == k]
        if not tied:
            raise ExtractionError(f"no window of slicer {k} ran with calibration asserted")
        found[k] = float(np.mean(tied) - PchipInterpolator(inputs, outputs)(0.0))
    strays = {slicer for slicer, _, _ in samples} - set(curves)
    if strays:
        raise ExtractionError(f"tied windows of slicers {sorted(strays)} have no transfer")
    return found


def slicer_lines(samples, low, high, slicers=4):
    """Each slicer's straight line through its held samples between low and high: (offset, gain).

    offset is the output at zero input, gain the slope in V/V."""
    lines = []
    for k in range(slicers):
        points = [(x, y) for slicer, x, y in samples if slicer == k and low - 3e-3 <= x <= high + 3e-3]
        if len({round(x, 3) for x, _ in points}) < 2:
            raise ExtractionError(f"slicer {k} has held samples at fewer than two levels")
        x, y = np.array(points).T
        gain, offset = np.polyfit(x, y, 1)
        if gain <= 0:
            raise ExtractionError(f"slicer {k} has a gain of {gain:.3g}, not a positive one")
        lines.append((float(offset), float(gain)))
    return lines


# Input load

# Each pad step is read from 5 ps before to 25 ps after it starts. The phases' edges lie about 31 ps
# either side of a mid-window step, and their kickback would count as load.
LOAD_SPAN = (-5e-12, 25e-12)
LOAD_STEP = 0.02


def input_load(time, source, pad, steps, ohms, farads, span=LOAD_SPAN, smallest=LOAD_STEP, ui=UI):
    """Capacitance that the slicers add to the pad, from the charge that each held-level step draws, in F.

    The pad is driven from source through ohms and carries farads of its own. Over span around each step
    (time, level before, level after) the charge through the resistor, less the charge over the same span
    a UI earlier, is what the pad and the slicers took for the pad's move. The currents that the
    integrators draw at the same point of every window cancel in that difference. Steps smaller than
    smallest are left out, and the median over the rest, less farads, is returned."""
    time, source, pad = (np.asarray(values, float) for values in (time, source, pad))
    if time.ndim != 1 or source.shape != time.shape or pad.shape != time.shape or time.size < 2:
        raise ExtractionError("the time, source and pad vectors must be equal and one-dimensional")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(pad))):
        raise ExtractionError("the source or the pad holds a value that is not finite")
    current = (source - pad) / ohms

    def charge(start, end):
        if start < time[0] or end > time[-1]:
            raise ExtractionError(f"a step's span {start:.4e} to {end:.4e} s lies outside the run")
        return window_mean(time, current, start, end) * (end - start)

    def move(start, end):
        return float(np.interp(end, time, pad) - np.interp(start, time, pad))

    loads = []
    for at, before, after in steps:
        if abs(after - before) < smallest:
            continue
        start, end = at + span[0], at + span[1]
        moved = move(start, end) - move(start - ui, end - ui)
        if abs(moved) < abs(after - before) / 2 or np.sign(moved) != np.sign(after - before):
            raise ExtractionError(f"the pad moved {moved * 1e3:.1f} mV for a step of {(after - before) * 1e3:.1f} mV "
                                  f"at {at:.4e} s")
        loads.append((charge(start, end) - charge(start - ui, end - ui)) / moved - farads)
    if len(loads) < 4:
        raise ExtractionError(f"only {len(loads)} pad steps of at least {smallest * 1e3:.0f} mV to read the load from")
    return float(np.median(loads))


# Aperture

# Without mismatch the fit leaves 0.6 mV rms at every corner, and 2.3 mV with every pair of every
# slicer at 4 sigma at ss, where each slicer works on the flat part of its transfer.
APERTURE_RMS = 5e-3

def step_times(time, pad, reference, changes, window=0.5 * UI):
    """Time at which the pad crosses halfway between its levels around each scheduled step."""
    difference = np.asarray(pad) - np.asarray(reference)
    found = []
    for at, before, after in changes:
        middle = (before + after) / 2
        edge = "rise" if after > before else "fall"
        near = [t for t in measure.crossings(time, difference, middle, edge) if at - window < t < at + window]
        if len(near) != 1:
            raise ExtractionError(f"the pad step near {at:.4e} s crossed its middle {len(near)} times")
        found.append(near[0])
    return np.array(found)


def aperture_points(found, steps, curves, reach=(-0.5 * UI, 1.5 * UI)):
    """Fraction of each window's weight that lies before the step it saw, against the step's time, with
    the swing that the step moved its slicer's output by: sorted (time, fraction, swing).

    steps are (time, level before, level after); a window takes the one step whose time from its
    start lies in reach. curves[k] is slicer k's held transfer (inputs, outputs), through which its
    output is turned back into the held input that gives it."""
    from scipy.interpolate import PchipInterpolator

    inverses = slicer_inverses(curves)
    transfers = {k: PchipInterpolator(inputs, outputs) for k, (inputs, outputs) in curves.items()}
    points = []
    for k, start, end, value in found:
        seen = [(t, before, after) for t, before, after in steps if reach[0] <= t - start < reach[1]]
        if len(seen) != 1:
            continue
        t, before, after = seen[0]
        level = inverses[k](value)
        swing = abs(float(transfers[k](after) - transfers[k](before)))
        points.append((t - start, (after - level) / (after - before), swing))
    if len(points) < 8:
        raise ExtractionError(f"only {len(points)} windows saw a single aperture step")
    return sorted(points)


def aperture_fit(points, largest_rms=APERTURE_RMS):
    """Opening and closing edge of the aperture, fitted to its points (time from the window start,
    fraction, swing).

    The weight is flat between the edges, each edge a normal step: the fraction before t is
    (I(t - opening) - I(t - closing)) / (closing - opening), I being the integral of a normal step of
    the edge's width. Each point's residual is weighed by its swing, so that it counts in volts at the
    integrator output, where every window carries about the same error, and a slicer that mismatch has
    moved onto the flat part of its transfer counts for less. Returns ((opening, opening width,
    closing, closing width) in s, rms residual in V)."""
    from scipy.optimize import least_squares
    from scipy.stats import norm

    times, values, swings = np.array(points).T

    def integral(t, width):
        z = t / width
        return width * (z * norm.cdf(z) + norm.pdf(z))

    def residual(guess):
        opening, opening_width, closing, closing_width = guess
        model = (integral(times - opening, opening_width) - integral(times - closing, closing_width)) / (closing - opening)
        return swings * (model - values)

    if not np.all(swings > 0):
        raise ExtractionError("an aperture step moved a slicer's output by nothing")
    start = np.array([0.0, 3e-12, UI, 3e-12])
    fitted = least_squares(residual, start, bounds=([-UI / 2, 0.2e-12, UI / 2, 0.2e-12], [UI / 2, UI / 4, 1.5 * UI, UI / 4]),
                           x_scale=[1e-12, 1e-12, 1e-12, 1e-12])
    if not fitted.success:
        raise ExtractionError(f"the aperture fit did not converge: {fitted.message}")
    rms = float(np.sqrt(np.mean(fitted.fun ** 2)))
    if rms > largest_rms:
        raise ExtractionError(f"the aperture fit leaves {rms * 1e3:.2f} mV rms at the integrator output")
    return tuple(float(value) for value in fitted.x), rms


def aperture_table(points, grid, width=UI):
    """Cumulative aperture weight on grid (time from the window start), from 0 before to 1 after.

    The points are made monotonic from both ends and clipped to 0..1, and the table is held at 0
    before its first point and at 1 after its last."""
    times, values = np.array(points)[:, :2].T
    if np.any(np.diff(times) < 0):
        raise ExtractionError("aperture points must be sorted by time")
    values = np.clip(values, 0.0, 1.0)
    rising = np.maximum.accumulate(values)
    falling = np.minimum.accumulate(values[::-1])[::-1]
    values = (rising + falling) / 2
    if values[0] > 0.1 or values[-1] < 0.9:
        raise ExtractionError(f"the aperture runs from {values[0]:.2f} to {values[-1]:.2f}, not from 0 to 1")
    values = (values - values[0]) / (values[-1] - values[0])
    table = np.interp(grid, times, values, left=0.0, right=1.0)
    middle = np.interp(width / 2, grid, table)
    if not 0.2 < middle < 0.8:
        raise ExtractionError(f"half the aperture weight should lie near mid-window, not {middle:.2f}")
    return table


# Trim

def trim_effect(samples_by_code, inputs, transfers):
    """Output shift and gain ratio of each trim code, in the model's terms.

    The trim's current lands on one integrator output, so the model gives a trimmed slicer's window-end
    difference as ratio * F_k(x) + shift, with F_k the slicer's transfer at code 0 (inputs,
    transfers[k]). Taken as an input shift instead, it read a slicer with a 25 mV pair offset 30 mV
    wrong on one half of the lane's eye. samples_by_code maps each code to {slicer: [(input, output)]}
    at two or more held levels, and the ratio and shift are the least-squares line of the outputs on
    F_k. Returns {code: (shift, ratio)} averaged over the slicers that ran it."""
    inputs = np.asarray(inputs, float)
    effect = {}
    for code, by_slicer in samples_by_code.items():
        shifts, gains = [], []
        for k, points in by_slicer.items():
            outputs = np.asarray(transfers[k], float)
            if inputs.size < 2 or inputs.shape != outputs.shape or np.any(np.diff(outputs) <= 0):
                raise ExtractionError(f"slicer {k}'s transfer must rise through at least two points")
            if len({round(x, 3) for x, _ in points}) < 2:
                raise ExtractionError(f"trim code {code} on slicer {k} was held at fewer than two levels")
            x, y = np.array(points, float).T
            if np.any(x < inputs[0]) or np.any(x > inputs[-1]):
                raise ExtractionError(f"trim code {code} on slicer {k} was held outside the transfer's inputs")
            ratio, shift = np.polyfit(np.interp(x, inputs, outputs), y, 1)
            if not ratio > 0:
                raise ExtractionError(f"trim code {code} on slicer {k} does not rise with the input")
            shifts.append(shift)
            gains.append(ratio)
        effect[code] = (float(np.mean(shifts)), float(np.mean(gains)))
    return effect


# Transmit and pads

def settled_levels(time, pad, bits, window_start, settle=4):
    """Low and high pad levels: the pad's mean over the UI before the last bit of every run longer than
    settle bits opens its TX window.

    window_start(n) is the TX window start of bits[n]. The pad then still shows earlier bits of the run,
    because the TX and the channel delay each bit by more than the reading's end."""
    levels = {0: [], 1: []}
    run = 1
    for n in range(1, len(bits) + 1):
        if n < len(bits) and bits[n] == bits[n - 1]:
            run += 1
            continue
        if run > settle:
            end = window_start(n - 1)
            levels[bits[n - 1]].append(window_mean(time, pad, end - UI, end))
        run = 1
    if not levels[0] or not levels[1]:
        raise ExtractionError(f"the pattern has no run longer than {settle} bits of both levels")
    low, high = float(np.mean(levels[0])), float(np.mean(levels[1]))
    if not high > low:
        raise ExtractionError(f"the pad's high level {high:.4g} V is not above its low level {low:.4g} V")
    return low, high


def crossing_delay(time, pad, vref, begin, end, first, near, ui=UI):
    """Mean delay of the pad's crossings of vref in (begin, end) after a launch grid first + n ui.

    The mean is taken round the UI, as the lane aligns its bits with the pad, and the delay returned
    is the one of its UI-apart values that lies nearest near."""
    found = np.concatenate([measure.crossings(time, np.asarray(pad) - vref, 0.0, edge) for edge in ("rise", "fall")])
    found = found[(found > begin) & (found < end)]
    if found.size < 4:
        raise ExtractionError(f"the pad crosses vref {found.size} times between {begin:.4e} and {end:.4e} s")
    angle = 2 * math.pi * ((found - first) % ui) / ui
    phase = (math.atan2(np.sin(angle).mean(), np.cos(angle).mean()) % (2 * math.pi)) * ui / (2 * math.pi)
    return phase + round((near - phase) / ui) * ui


def isolated_steps(bits, before=8, after=8):
    """Indices n of the bits that start a run of at least after bits, following a run of at least before."""
    found = []
    for n in range(before, len(bits) - after + 1):
        if (bits[n] != bits[n - 1] and len(set(bits[n - before:n])) == 1
                and len(set(bits[n:n + after])) == 1):
            found.append(n)
    return found


def step_response(time, pad, start, low, high, span, grid, rising):
    """Pad step from start on grid, as the fraction of the swing swept (0 to 1), held past span."""
    points = start + np.arange(0.0, span, grid)
    values = np.interp(points, time, pad)
    fraction = (values - low) / (high - low) if rising else (high - values) / (high - low)
    return fraction


def crossing_after(time, values, level, edge, after, reach):
    """First crossing of level on edge within (after, after + reach)."""
    found = measure.crossings(time, values, level, edge)
    found = found[(found > after) & (found < after + reach)]
    if found.size == 0:
        raise ExtractionError(f"no {edge} through {level:.4g} V within {reach * 1e12:.0f} ps after {after:.4e} s")
    return float(found[0])


# Clock path

def seen_code(cells, passing, changes, settle=55e-12, guard=5e-12):
    """The code that an edge met, or None when a cell's bits changed while the edge was in it.

    cells holds each cell's code ports in line order, passing each cell's (enter, leave) times of the
    edge, and changes the (time, code) schedule, the first at time 0. A port's change counts from
    its code edge's start until settle later."""
    bits = {}
    for ports, (enter, leave) in zip(cells, passing):
        for port in ports:
            if port not in codes.delay_lines(0):
                continue
            value = codes.delay_lines(changes[0][1])[port]
            for at, code in changes[1:]:
                new = codes.delay_lines(code)[port]
                if new == value:
                    continue
                if at + settle <= enter:
                    value = new
                elif at < leave + guard:
                    return None
            bits[port] = value
    missing = set(codes.delay_lines(0)) - set(bits)
    if missing:
        raise ExtractionError(f"code bits that switch no cell of the line: {sorted(missing)[:4]}")
    level = sum(bits[f"t{j}"] for j in range(1, 32))
    if any(bits[f"t{j}"] != int(j <= level) for j in range(1, 32)):
        return None
    return bits["b0"] + 2 * bits["b1"] + 4 * level


def trace_clock(time, pad, level, nodes, phases, vdd, cells, changes, begin):
    """Each clock pad crossing after begin, followed through the receiver, every delay cell and the divider.

    nodes are the line's input (the receiver's output), each cell's output and the line's output;
    cells holds each cell's code ports. Returns records (sense, pad time, line input time, line
    output time, phase, phase time, code seen or None). The receiver and the cells never invert, so
    each node's edge is the first of the same sense within a UI.""" 
    if len(nodes) != len(cells) + 1:
        raise ExtractionError(f"{len(cells)} cells need {len(cells) + 1} nodes, not {len(nodes)}")
    found = [{sense: measure.crossings(time, values, vdd / 2, sense) for sense in ("rise", "fall")} for values in nodes]
    rises = [measure.crossings(time, values, vdd / 2, "rise") for values in phases]
    records = []
    for sense in ("rise", "fall"):
        for crossing in measure.crossings(time, pad, level, sense):
            if crossing < begin:
                continue
            times = [crossing]
            for node in found:
                later = node[sense][(node[sense] > times[-1]) & (node[sense] < times[-1] + UI)]
                if later.size == 0:
                    break
                times.append(float(later[0]))
            if len(times) != len(nodes) + 1:
                continue
            # a rising line output raises ph0 or ph2 and a falling one ph1 or ph3, one of the pair
            # within two UI, as divider2 toggles on both edges
            out = times[-1]
            group = (0, 2) if sense == "rise" else (1, 3)
            candidates = [(float(rises[k][(rises[k] > out) & (rises[k] < out + 2 * UI)][0]), k) for k in group
                          if np.any((rises[k] > out) & (rises[k] < out + 2 * UI))]
            if not candidates:
                continue
            phase_time, phase = min(candidates)
            passing = list(zip(times[1:-1], times[2:]))
            code = seen_code(cells, passing, changes)
            records.append((sense, crossing, times[1], out, phase, phase_time, code))
    if not records:
        raise ExtractionError("no clock pad edge reached a phase")
    records.sort(key=lambda record: record[1])
    return records


def clock_delays(records, largest_gap=40, most=16):
    """Receiver delay by pad sense, line delay against code by sense, divider and buffer delay by phase.

    Every code that an edge met whole counts, including those between the scheduled codes. Returns
    (receiver {sense: s}, line {sense: (codes, s)}, divider {phase: s}, sense {phase: pad sense})."""
    receiver, divider, senses, line = {}, {}, {}, {}
    for sense in ("rise", "fall"):
        delays = [record[2] - record[1] for record in records if record[0] == sense]
        if not delays:
            raise ExtractionError(f"no {sense} pad edge was traced")
        receiver[sense] = float(np.median(delays))
        seen = sorted({record[6] for record in records if record[0] == sense and record[6] is not None})
        if not seen or seen[0] != 0 or seen[-1] != 127:
            raise ExtractionError(f"{sense} edges met codes {seen}, which do not reach from 0 to 127")
        if len(seen) > most:
            keep = np.unique(np.round(np.linspace(0, len(seen) - 1, most)).astype(int))
            seen = [seen[index] for index in keep]
        if max(np.diff(seen)) > largest_gap:
            raise ExtractionError(f"{sense} edges met codes {seen}, with a gap over {largest_gap}")
        values = [float(np.median([record[3] - record[2] for record in records
                                   if record[0] == sense and record[6] == code])) for code in seen]
        line[sense] = (seen, values)
    for k in range(4):
        mine = [record for record in records if record[4] == k]
        if not mine:
            raise ExtractionError(f"no edge raised ph{k}")
        kinds = {record[0] for record in mine}
        if len(kinds) != 1:
            raise ExtractionError(f"ph{k} rose after both rising and falling pad edges")
        senses[k] = kinds.pop()
        divider[k] = float(np.median([record[5] - record[3] for record in mine]))
    if senses[0] != senses[2] or senses[1] != senses[3] or senses[0] == senses[1]:
        raise ExtractionError(f"phases 0 and 2 must follow one pad edge and 1 and 3 the other: {senses}")
    return receiver, line, divider, senses
