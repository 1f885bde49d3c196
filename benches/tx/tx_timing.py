"""Timing figures of the transmit serialiser, from crossing times and waveforms."""

import numpy as np

from trolleylink import measure


def _times(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a one-dimensional list of finite times")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} do not increase strictly")
    return array


def changes(time, values, level):
    """Every crossing of level, rising or falling, in time order."""
    both = np.concatenate([measure.crossings(time, values, level, "rise"),
                           measure.crossings(time, values, level, "fall")])
    return np.sort(both)


def window_margins(change_times, openings, closings):
    """Worst setup and hold of a signal to its windows, in seconds.

    Each opening pairs with the first closing after it. Setup is the time from the signal's
    last change before the window closes to the opening, and hold the time from the closing
    to the signal's first change after the window opens, so a change inside a window makes
    both negative. A window with no change before it (or after it) sets no setup (or hold),
    but at least one window must set each figure."""
    change_times = _times("change times", change_times)
    openings = _times("openings", openings)
    closings = _times("closings", closings)
    setups, holds = [], []
    for opening in openings:
        after = closings[closings >= opening]
        if after.size == 0:
            continue
        closing = after[0]
        before = change_times[change_times < closing]
        if before.size:
            setups.append(opening - before[-1])
        later = change_times[change_times > opening]
        if later.size:
            holds.append(later[0] - closing)
    if not setups or not holds:
        raise ValueError(f"{len(setups)} windows set a setup and {len(holds)} a hold; each needs at least one")
    return float(min(setups)), float(min(holds))


def select_delay(change_times, edges, reach):
    """Worst time from a clock edge to the first change of the output after it, within reach."""
    change_times = _times("change times", change_times)
    edges = _times("edges", edges)
    if not reach > 0:
        raise ValueError(f"reach must be positive, not {reach!r}")
    delays = []
    for edge in edges:
        after = change_times[(change_times > edge) & (change_times <= edge + reach)]
        if after.size:
            delays.append(after[0] - edge)
    if not delays:
        raise ValueError("no output change follows any of the edges")
    return float(max(delays))


def edge_times(time, values, low, high):
    """20-80 % times of every rising and of every falling edge between the levels low and high, in seconds.

    An edge is counted at each crossing of the middle level. Its time runs from the last
    crossing of the 20 % (80 %) level before the middle to the first crossing of the 80 %
    (20 %) level after it, so an edge that stalls short of 80 % takes until the next edge."""
    if not high > low:
        raise ValueError(f"high ({high}) must be above low ({low})")
    spans = {}
    levels = [low + fraction * (high - low) for fraction in (0.2, 0.5, 0.8)]
    for edge, first, last in (("rise", 0, 2), ("fall", 2, 0)):
        start = measure.crossings(time, values, levels[first], edge)
        middle = measure.crossings(time, values, levels[1], edge)
        end = measure.crossings(time, values, levels[last], edge)
        found = []
        for moment in middle:
            before, after = start[start <= moment], end[end >= moment]
            if before.size and after.size:
                found.append(after[0] - before[-1])
        spans[edge] = np.array(found)
    if spans["rise"].size == 0 or spans["fall"].size == 0:
        raise ValueError(f"{spans['rise'].size} rising and {spans['fall'].size} falling edges were complete")
    return spans["rise"], spans["fall"]


def duty_error(rises, falls):
    """Mean high time less half the mean period of a clock, in seconds."""
    rises = _times("rises", rises)
    falls = _times("falls", falls)
    highs = []
    for rise in rises[:-1]:
        after = falls[falls > rise]
        if after.size:
            highs.append(after[0] - rise)
    if len(highs) < 2:
        raise ValueError(f"{len(highs)} high times found, at least 2 are needed")
    return float(np.mean(highs) - np.mean(np.diff(rises)) / 2)


def skews(data_crossings, clock_crossings, reach):
    """Data crossing less the nearest clock crossing, for each data crossing, in seconds.

    A data crossing with no clock crossing within reach raises, since the two pads are then
    not running on the same edges."""
    data_crossings = _times("data crossings", data_crossings)
    clock_crossings = _times("clock crossings", clock_crossings)
    found = []
    for moment in data_crossings:
        nearest = clock_crossings[np.argmin(np.abs(clock_crossings - moment))]
        if abs(moment - nearest) > reach:
            raise ValueError(f"the data crossing at {moment:.6g} s has no clock crossing within {reach:.3g} s")
        found.append(moment - nearest)
    if not found:
        raise ValueError("no data crossing to compare")
    return np.array(found)
