"""Figures of the lane from its ngspice waveforms."""

import math
import numbers
import os
from pathlib import Path

import numpy as np

ABSORBED_CURRENT_LIMIT = 1e-6
LATENCY_REACH_UI = 4
LATENCY_SPREAD_LIMIT_UI = 0.5
AMBIGUOUS_FRACTION = 0.25
MINIMUM_COMPARED = 8
MINIMUM_PAIRS = 4


def _whole(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def _finite(name, value, positive=False):
    if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return float(value)


def _array(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds something that is not a number") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, fewer than {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _bits(name, bits):
    try:
        array = np.asarray(bits)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a sequence of 0 and 1") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty sequence of 0 and 1")
    if array.dtype.kind not in "biu" or not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds a value that is not 0 or 1")
    return array.astype(int)


def _waveform(time, values):
    time = _array("time", time, minimum=2)
    values = _array("values", values, minimum=2)
    if time.size != values.size:
        raise ValueError(f"time has {time.size} points but values has {values.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase strictly")
    return time, values


def _increasing(name, times):
    times = _array(name, times)
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} do not increase strictly")
    return times


def read_wrdata(path, names):
    """Vectors from an ngspice wrdata file written with wr_singlescale and wr_vecnames set.

    The header must be 'time' and then exactly the given names (ngspice writes them in lower case)."""
    # vector names
    if isinstance(names, str):
        raise ValueError("names must be a list of vector names, not one string")
    names = list(names)
    if not names or not all(isinstance(name, str) and name.strip() == name and name for name in names):
        raise ValueError(f"names must be non-empty vector names, not {names!r}")
    if len({name.lower() for name in names}) != len(names) or "time" in names:
        raise ValueError(f"names must be distinct and must not include 'time': {names!r}")

    if not isinstance(path, (str, os.PathLike)):
        raise ValueError(f"the waveform file must be a path, not {path!r}")
    path = Path(path)
    try:
        lines = path.read_text().rstrip().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read the waveform file {path}: {error}") from None

    # header
    header = lines[0].split()
    expected = ["time"] + [name.lower() for name in names]
    if header != expected:
        raise ValueError(f"{path}: header {header[:8]} is not {expected[:8]}. "
                         "wrdata needs wr_singlescale and wr_vecnames set and exactly these vectors")

    # data rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise ValueError(f"{path}:{number}: {len(fields)} columns where {len(expected)} were expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: a column is not a number: {line.strip()!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, a waveform needs at least 2")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase strictly")
    result = {"time": table[:, 0]}
    for column, name in enumerate(names, start=1):
        result[name] = table[:, column]
    return result


def crossings(time, values, level, edge):
    """Interpolated times at which the waveform crosses level on a 'rise' or a 'fall'.

    A sample exactly at the level counts as above it, so rises and falls alternate."""
    time, values = _waveform(time, values)
    level = _finite("level", level)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    above = values >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def sample(time, values, at_times):
    """Linear interpolation of the waveform at the given times, all inside its span."""
    time, values = _waveform(time, values)
    at_times = _array("at_times", at_times)
    outside = (at_times < time[0]) | (at_times > time[-1])
    if np.any(outside):
        first = at_times[outside][0]
        raise ValueError(f"sample time {first:.6g} s is outside the waveform ({time[0]:.6g} to {time[-1]:.6g} s)")
    return np.interp(at_times, time, values)


def compare_bits(sent, received, max_lag):
    """Align received with sent and count the errors: returns (errors, compared, lag).

    At lag L, received[i] is compared with sent[i - L] for every i where both exist, so L
    is the number of received bits that come before the first bit sent. L runs from 0 to
    max_lag and every lag must compare at least 8 bits. The lag is taken only when it has
    errors in fewer than a quarter of its bits and every other lag in at least a quarter.
    Anything else raises, so an inverted or a garbled stream, or a window that holds two
    PRBS periods, is a failure rather than a count."""
    sent = _bits("sent", sent)
    received = _bits("received", received)
    if not _whole(max_lag) or max_lag < 0:
        raise ValueError(f"max_lag must be a whole number of at least 0, not {max_lag!r}")
    shortest = min(received.size - max_lag, sent.size)
    if shortest < MINIMUM_COMPARED:
        raise ValueError(f"only {max(shortest, 0)} bits can be compared at lag {max_lag} "
                         f"({sent.size} sent, {received.size} received), fewer than {MINIMUM_COMPARED}")

    # error fraction at every lag
    results = []
    for lag in range(max_lag + 1):
        compared = min(received.size - lag, sent.size)
        errors = int(np.count_nonzero(received[lag:lag + compared] != sent[:compared]))
        results.append((errors / compared, errors, compared, lag))
    results.sort()

    fraction, errors, compared, lag = results[0]
    if fraction >= AMBIGUOUS_FRACTION:
        raise ValueError(f"no alignment: the best lag {lag} has {errors} errors in {compared} bits")
    if len(results) > 1 and results[1][0] < AMBIGUOUS_FRACTION:
        raise ValueError(f"ambiguous alignment: lags {lag} and {results[1][3]} have "
                         f"{errors} and {results[1][1]} errors")
    return errors, compared, lag


def eye_levels(values, bits):
    """The lowest value of a sent 1 and the highest value of a sent 0, as (lowest one, highest zero) in volts.

    values must carry the sign that makes a sent 1 the higher."""
    values = _array("values", values)
    bits = _bits("bits", bits)
    if values.size != bits.size:
        raise ValueError(f"{values.size} values but {bits.size} bits")
    ones, zeros = values[bits == 1], values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError(f"the eye needs both ones and zeros ({ones.size} ones, {zeros.size} zeros)")
    return float(ones.min()), float(zeros.max())


def eye_halves(values, bits, threshold=0.0):
    """Half-eyes about a decision threshold, as (ones, zeros) in volts.

    ones is the lowest value of a sent 1 less the threshold and zeros the threshold less the highest
    value of a sent 0, so both are positive when every bit lies on its own side of the threshold."""
    threshold = _finite("threshold", threshold)
    lowest_one, highest_zero = eye_levels(values, bits)
    return lowest_one - threshold, threshold - highest_zero


def eye_height(values, bits, threshold=0.0):
    """Eye height at a decision threshold: twice the smaller half-eye about it, in volts.

    An eye that sits off the threshold counts only its smaller side. A closed eye gives a negative height."""
    ones, zeros = eye_halves(values, bits, threshold)
    return 2 * min(ones, zeros)


def eye_opening(values, bits):
    """Vertical opening wherever it sits: lowest one minus highest zero, in volts."""
    lowest_one, highest_zero = eye_levels(values, bits)
    return lowest_one - highest_zero


def smallest(figures, what="figure"):
    """The smallest of several named figures (eye heights, timing margins), as (name, value)."""
    if not isinstance(figures, dict) or not figures:
        raise ValueError(f"the worst {what} needs a non-empty dict of name to {what}")
    for name, value in figures.items():
        _finite(f"{what} {name!r}", value)
    name = min(figures, key=lambda key: figures[key])
    return name, float(figures[name])


def worst_eye(eyes):
    """The smallest of several eye heights, as (name, value)."""
    return smallest(eyes, "eye height")


def energy_per_bit(supplies, bitrate):
    """Energy per bit in pJ from each supply's volts and average i(V), as (total, {name: pJ}).

    ngspice reports a source that delivers power with a negative current."""
    bitrate = _finite("bitrate", bitrate, positive=True)
    if not isinstance(supplies, dict) or not supplies:
        raise ValueError("energy_per_bit needs a non-empty dict of supply name to (volts, amperes)")

    energies = {}
    for name, entry in supplies.items():
        try:
            volts, current = entry
        except (TypeError, ValueError):
            raise ValueError(f"supply {name!r} must be (volts, amperes), not {entry!r}") from None
        volts = _finite(f"supply {name!r} volts", volts, positive=True)
        current = _finite(f"supply {name!r} current", current)
        if current > ABSORBED_CURRENT_LIMIT:
            raise ValueError(f"supply {name!r} absorbs {current * 1e3:.4g} mA at {volts} V, "
                             "so its source is probably connected the wrong way round")
        energies[name] = -volts * current / bitrate * 1e12
    return sum(energies.values()), energies


def latency_ui(pad_times, decision_times, ui):
    """Pad-to-decision latency in UI, as (mean, spread from the shortest to the longest).

    Call it once per slicer: pad_times are the vref crossings at the start of that slicer's
    bits that differ from their predecessors, and decision_times that slicer's output
    crossings. Each pad time takes the first decision after it, within 4 UI. A pad time with
    no decision, a decision claimed twice, fewer than 4 pairs, or a spread of half a UI or
    more raises, because each of these means that pads were paired with other bits."""
    ui = _finite("ui", ui, positive=True)
    pads = _increasing("pad times", pad_times)
    decisions = _increasing("decision times", decision_times)

    # pad to first decision
    latencies = []
    claimed = set()
    for pad in pads:
        index = int(np.searchsorted(decisions, pad, side="right"))
        if index == decisions.size or decisions[index] - pad > LATENCY_REACH_UI * ui:
            raise ValueError(f"the pad crossing at {pad:.6g} s has no decision within {LATENCY_REACH_UI} UI")
        if index in claimed:
            raise ValueError(f"the decision at {decisions[index]:.6g} s is the first after two pad crossings")
        claimed.add(index)
        latencies.append((decisions[index] - pad) / ui)
    if len(latencies) < MINIMUM_PAIRS:
        raise ValueError(f"only {len(latencies)} pad-to-decision pairs, fewer than {MINIMUM_PAIRS}")

    spread = max(latencies) - min(latencies)
    if spread >= LATENCY_SPREAD_LIMIT_UI:
        raise ValueError(f"latency ranges from {min(latencies):.3f} to {max(latencies):.3f} UI, "
                         "so some pads were paired with the decisions of other bits")
    return float(np.mean(latencies)), float(spread)


def window_ends(time, clock, vdd, edge="rise"):
    """Times at which a window's closing clock crosses vdd/2 on the given edge."""
    vdd = _finite("vdd", vdd, positive=True)
    ends = crossings(time, clock, vdd / 2, edge)
    if ends.size == 0:
        raise ValueError(f"the clock never crosses vdd/2 ({vdd / 2:.4g} V) on a {edge}")
    return ends
