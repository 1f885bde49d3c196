"""Window-offset width at an estimated error rate, and the eye, from the model's windows.

Method. The window bench moves the data against the four windows of one bit in fine steps (the skew)
and, at each step, runs a whole PRBS7 period on the victim and both neighbours. For every window it
writes the aperture-weighted pad minus vref (the average), the part of it that the neighbours gave,
a bound on what any neighbour pattern could give, and, at the integrator's output, the window's
difference, its gain to an input held over the window, its slopes against each window edge and the
StrongARM's threshold. The decision margin of a window is the distance of the difference from the
threshold, less the neighbours' part and their bound carried through the gain, with the sign of the bit
sent. Its noise is the input noise through the gain and each edge's jitter times that edge's slope,
added in power, as the edges jitter independently. A step passes when every window of every slicer has
a margin of at least Q noise sigmas, Q being 7.03 for 1e-12. The width is the longest run of passing
steps, with the steps taken round one UI, since the windows meet the same data again one UI later.
"""

import math

import numpy as np

from trolleylink import measure

Q_1E12 = 7.03
COLUMNS = ("segment", "skew", "slicer", "opened", "closed", "average", "crosstalk", "bound", "gain", "slope_open",
           "slope_close", "threshold", "difference")


def read_windows(path):
    """Columns of a window bench output as {name: array}; anything malformed raises ValueError."""
    try:
        lines = open(path).read().rstrip("\n").split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read the window file {path}: {error}") from None
    if not lines or lines[0].split() != list(COLUMNS):
        raise ValueError(f"{path}: the header is not {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, not {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: a column is not a number") from None
    if not rows:
        raise ValueError(f"{path}: no window was written")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def labels(windows, bits, start, ui, delay):
    """The sent bit that each window integrated: the one whose pad crossing lies nearest the window's opening.

    bits[n] is launched at start + n*ui, shifted by the window's skew, and crosses at the pad delay later."""
    index = np.round((windows["opened"] - start - windows["skew"] - delay) / ui).astype(int)
    if np.any(index < 0):
        raise ValueError("a window opened before the first bit reached the pad")
    bits = np.asarray(bits)
    return bits[index % bits.size]


def margins(windows, sent, noise, jitter):
    """Decision margin over its noise sigma, for every window.

    noise is the input noise (V rms) and jitter each edge's jitter (ps rms); the slopes are in V/ps at the
    integrator's output and the gain in V/V from the input to there. A window whose pad lies beyond the
    measured transfer throughout has no gain, and with no slope either it is decided with no noise, so its
    margin is infinite in its own sign."""
    if noise <= 0 or jitter < 0:
        raise ValueError("the noise must be positive and the jitter not negative")
    gain = windows["gain"]
    if not np.all(gain >= 0):
        raise ValueError("a window's gain from the input to the integrator's output is negative or not a number")
    sign = 2 * np.asarray(sent) - 1
    own = windows["difference"] - windows["threshold"] - gain * windows["crosstalk"]
    margin = sign * own - gain * windows["bound"]
    sigma = np.sqrt((gain * noise) ** 2 + (jitter * windows["slope_open"]) ** 2 + (jitter * windows["slope_close"]) ** 2)
    noiseless = np.where(margin > 0, np.inf, -np.inf)
    return np.where(sigma > 0, margin / np.where(sigma > 0, sigma, 1.0), noiseless)


def passing_steps(windows, quality, q_limit=Q_1E12, expected=None):
    """Sorted skews and whether every window of each met the limit.

    expected is the number of windows each step must hold; a step with fewer raises."""
    skews = np.unique(windows["skew"])
    passed = []
    for skew in skews:
        mine = quality[windows["skew"] == skew]
        if expected is not None and mine.size < expected:
            raise ValueError(f"the step at skew {skew:g} ps holds {mine.size} windows, not {expected}")
        passed.append(bool(np.all(mine >= q_limit)))
    return skews, np.array(passed)


def widest_run(passed, circular=True):
    """(length, first index) of the longest run of True, round the end when circular."""
    passed = np.asarray(passed, dtype=bool)
    if passed.size == 0:
        raise ValueError("no steps")
    if np.all(passed):
        return passed.size, 0
    best, first = 0, 0
    doubled = np.concatenate([passed, passed]) if circular else passed
    run = 0
    for index, value in enumerate(doubled):
        run = run + 1 if value else 0
        if run > best:
            best, first = run, index - run + 1
    return min(best, passed.size), first % passed.size


def window_width(windows, sent, noise, jitter, step, ui, q_limit=Q_1E12, expected=None):
    """Width in UI of the longest run of passing skews, and the skew at its centre (or, when none passes,
    the skew whose worst window comes nearest).

    The steps must cover one UI exactly, so that the run can be taken round its end."""
    quality = margins(windows, sent, noise, jitter)
    skews, passed = passing_steps(windows, quality, q_limit, expected)
    if not math.isclose(skews.size * step, ui, rel_tol=1e-6):
        raise ValueError(f"{skews.size} steps of {step:g} ps do not cover one UI of {ui:g} ps")
    length, first = widest_run(passed)
    if length == 0:
        worst = [quality[windows["skew"] == skew].min() for skew in skews]
        return 0.0, float(skews[int(np.argmax(worst))])
    centre = skews[(first + length // 2) % skews.size]
    return length * step / ui, float(centre)


def half_eyes(values, bits):
    """(upper, lower, opening) of window-end differences about zero, by the lane's own measure.

    upper is the lowest difference of a sent one, lower the lowest negated difference of a sent zero,
    and the opening the lowest one less the highest zero. A negative half-eye means a wrong decision."""
    upper, lower = measure.eye_halves(values, bits)
    return upper, lower, upper + lower


def eye(values, bits):
    """The project's eye height: twice the smaller half-eye about zero."""
    upper, lower, _ = half_eyes(values, bits)
    return 2 * min(upper, lower)


def worst_slicer_eye(windows, sent, skew):
    """Eye of each slicer at one skew, and the worst: (eye, upper, lower, opening, slicer)."""
    found = []
    at = windows["skew"] == skew
    for k in np.unique(windows["slicer"][at]).astype(int):
        mine = at & (windows["slicer"] == k)
        upper, lower, opening = half_eyes(windows["difference"][mine], np.asarray(sent)[mine])
        found.append((2 * min(upper, lower), upper, lower, opening, k))
    if not found:
        raise ValueError(f"no window at skew {skew:g}")
    return min(found)
