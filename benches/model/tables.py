"""Pad responses of the symbol-level model and their integrals over the integrator's aperture."""

import numpy as np

from trolleylink import channel

UI = 62.5e-12
GRID = 0.5e-12               # time step of every table
SPAN = 16 * UI               # a transition older than this has settled
FFT_STEP = 0.25e-12
FFT_POINTS = 2 ** 13
COUPLING_TOP = 100e9         # the coupling ratio is used up to here; the edges hold nothing above it
APERTURE_REACH = (-0.5 * UI, 1.5 * UI)


def settled_step(fraction, span=SPAN, grid=GRID):
    """A measured step (fraction of the swing from launch, on grid) carried on to span.

    The remainder left at the end of the measurement is tapered to zero over the rest of the span,
    because the model forgets a transition once it is span old."""
    fraction = np.asarray(fraction, float)
    if fraction.ndim != 1 or fraction.size < 2:
        raise ValueError("a step needs at least two points")
    count = int(round(span / grid))
    if fraction.size > count:
        raise ValueError("the measured step is longer than the span")
    last = fraction[-1]
    rest = count - fraction.size
    taper = last + (1.0 - last) * np.arange(1, rest + 1) / rest if rest else np.array([])
    return np.concatenate([fraction, taper])


def coupling_step(step, volts, trace, source_ohms, load_admittance):
    """Victim pad voltage after an aggressor's transition, from the victim's own pad step.

    step is the victim's measured pad step (fraction, on GRID from launch) and volts its swing. The
    aggressor's edge is taken to be the victim's, so the far-end coupling is the victim's step times
    the ratio of the ladder's coupled response to its through response, both with the mode's source
    and loads. load_admittance(frequency) gives each receiver end's admittance."""
    step = np.asarray(step, float)
    fine = np.interp(np.arange(FFT_POINTS) * FFT_STEP, np.arange(step.size) * GRID, step, right=step[-1])
    slope = np.diff(fine, prepend=0.0) * volts
    frequency = np.fft.rfftfreq(FFT_POINTS, FFT_STEP)
    inside = (frequency > 0) & (frequency <= COUPLING_TOP)
    ratio = np.zeros(frequency.size, complex)
    chain = channel.with_pads(channel.ladder_chain(trace, frequency[inside]), frequency[inside])
    _, far = channel.loaded_response(chain, np.full(4, source_ohms), load_admittance(frequency[inside]))
    victim, left = channel.line("vic"), channel.line("agl")
    ratio[inside] = far[:, victim, left] / far[:, victim, victim]
    coupled = np.cumsum(np.fft.irfft(np.fft.rfft(slope) * ratio, FFT_POINTS))
    count = int(round(SPAN / GRID))
    return np.interp(np.arange(count) * GRID, np.arange(FFT_POINTS) * FFT_STEP, coupled)


def aperture_edges(fit, grid=GRID):
    """Plateau density (per s) and the opening and closing edge shapes of a fitted aperture.

    fit is (opening, opening width, closing, closing width) from the window's start. Each shape is a
    normal step on grid from four widths before its edge, centred on 0 (the window's start or end),
    since the model times each edge from its own phase crossing. Returns (density, opening, opening's
    first time, closing, closing's first time), the times relative to the window's start or end."""
    from scipy.stats import norm

    opening, opening_width, closing, closing_width = fit
    density = 1.0 / (closing - opening)
    shapes = []
    for centre, width, reference in ((opening, opening_width, 0.0), (closing, closing_width, UI)):
        first = centre - reference - 4 * width
        times = first + np.arange(0.0, 8 * width + grid, grid)
        shapes += [norm.cdf((times - (centre - reference)) / width), first]
    return (density, *shapes)


def edge_table(response, settled, shape, start, density, grid=GRID, span=SPAN):
    """Table over tau of density * integral of (response - settled) weighted by an edge's shape.

    The edge sits tau after the launch; its shape runs on grid from start (relative to the edge) and
    stays at 1 after its last point, so the integral takes in the rest of the response, which settles
    to zero within span. response is on grid from the launch, zero before it."""
    taus = table_taus(grid, span)
    response = np.asarray(response, float)
    shape = np.asarray(shape, float)
    times = np.arange(-4 * UI, span + 2 * UI, grid)
    remainder = np.interp(times, np.arange(response.size) * grid, response, left=0.0, right=settled) - settled
    remainder[times >= span] = 0.0
    tail = np.cumsum(remainder[::-1])[::-1] * grid
    steps = start + np.arange(shape.size) * grid
    table = np.empty(taus.size)
    for index, tau in enumerate(taus):
        at = np.interp(tau + steps, times, remainder)
        after = tau + steps[-1] + grid
        rest = np.interp(after, times, tail, right=0.0) if after > times[0] else tail[0]
        table[index] = density * (np.dot(shape, at) * grid + rest)
    return table


def remainder_table(response, settled, grid=GRID, span=SPAN):
    """Unsettled part of a pad response (response less settled) at each table time after a launch.

    response is on grid from the launch and zero before it, so the table holds the whole step, -settled,
    before the launch, and zero from span on, where the model forgets the transition."""
    taus = table_taus(grid, span)
    response = np.asarray(response, float)
    remainder = np.interp(taus, np.arange(response.size) * grid, response, left=0.0, right=settled) - settled
    remainder[taus >= span] = 0.0
    return remainder


def table_taus(grid=GRID, span=SPAN):
    """The window-edge times after a launch at which every table is given.

    They start three UI before the launch, so that a window can close up to two UI before a transition
    that the bench has already launched but delays by a skew."""
    return np.arange(-3 * UI, span + 1.5 * UI + grid / 2, grid)


def bench_coupling(trace, amplitude, ohms, edge, far_admittance, victim_ohms, victim_admittance):
    """Victim pad voltage after a bench source on the left neighbour steps up, from the ladder.

    The source steps by amplitude behind ohms with a 10-90 % edge centred on time 0; far_admittance(f)
    loads the neighbours' far ends, victim_ohms is the victim's driver and victim_admittance(f) its
    receive load. Returns the response on GRID from 0 over SPAN."""
    frequency = np.fft.rfftfreq(FFT_POINTS, FFT_STEP)
    inside = (frequency > 0) & (frequency <= COUPLING_TOP)
    chain = channel.with_pads(channel.ladder_chain(trace, frequency[inside]), frequency[inside])
    victim, left = channel.line("vic"), channel.line("agl")
    sources = np.full(4, float(ohms))
    sources[victim] = victim_ohms
    loads = np.asarray(far_admittance(frequency[inside]), complex) * np.ones((1, 4))
    loads[:, victim] = victim_admittance(frequency[inside])[:, victim]
    _, far = channel.loaded_response(chain, sources, loads)
    ramp = edge / 0.8
    times = np.arange(FFT_POINTS) * FFT_STEP - 2 * ramp
    source = amplitude * np.clip((times + ramp / 2) / ramp, 0.0, 1.0)
    slope = np.diff(source, prepend=0.0)
    transfer = np.zeros(frequency.size, complex)
    transfer[inside] = far[:, victim, left]
    coupled = np.cumsum(np.fft.irfft(np.fft.rfft(slope) * transfer, FFT_POINTS))
    count = int(round(SPAN / GRID))
    return np.interp(np.arange(count) * GRID, times, coupled)
