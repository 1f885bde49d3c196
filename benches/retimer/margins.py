"""Sampling margins and capture checks of the retimer's flops."""

import numpy as np

from trolleylink import measure


def changes(time, values, level):
    """Every crossing of level, rising or falling, in time order."""
    both = np.concatenate([measure.crossings(time, values, level, "rise"),
                           measure.crossings(time, values, level, "fall")])
    return np.sort(both)


def setup_hold(data_changes, edges, start, stop):
    """Worst setup and hold, in seconds, over the sampling edges in [start, stop].

    Setup is the time from the data's last change to an edge and hold the time from the edge
    to the data's next change. An edge with no change on one side sets no limit on that side,
    but there must be at least one change before and one after the edges, or nothing was measured."""
    data_changes = np.sort(np.asarray(data_changes, dtype=float))
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size == 0:
        raise ValueError(f"no sampling edge between {start:.4g} and {stop:.4g} s")
    last = np.searchsorted(data_changes, edges, side="right") - 1
    following = last + 1
    setups = edges[last >= 0] - data_changes[last[last >= 0]]
    inside = following < data_changes.size
    holds = data_changes[following[inside]] - edges[inside]
    if setups.size == 0 or holds.size == 0:
        raise ValueError("the data do not change both before and after the sampling edges")
    return float(setups.min()), float(holds.min())


def capture_errors(time, data, output, edges, level, delay):
    """Edges after which the flop output, delay later, differs from its data at the edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise ValueError("no sampling edge to check")
    expected = measure.sample(time, data, edges) > level
    captured = measure.sample(time, output, edges + delay) > level
    return int(np.count_nonzero(expected != captured))


def word_errors(words, first_bits, bits):
    """Bit errors of words against the serial pattern, where word m should carry bits[first_bits[m] + j] on d_j."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[0] == 0 or words.shape[1] != 8:
        raise ValueError(f"words must be rows of 8 bits, not of shape {words.shape}")
    if len(first_bits) != words.shape[0]:
        raise ValueError(f"{words.shape[0]} words but {len(first_bits)} first-bit indices")
    errors = 0
    for word, first in zip(words, first_bits):
        if first < 0 or first + 8 > len(bits):
            raise ValueError(f"a word from bit {first} lies outside the {len(bits)} bits sent")
        errors += int(np.count_nonzero(word != np.asarray(bits[first:first + 8])))
    return errors
