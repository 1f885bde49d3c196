"""Slicer characterisation deck: rx_slicers with its bias, held and stepped pad inputs, trims."""

from dataclasses import dataclass, field

from trolleylink import codes

UI = 62.5e-12
PERIOD = 4 * UI
PHASE_EDGE = 15e-12
PHASE_START = 2.5 * UI        # ph0 source edge of the first cycle
RESET_END = 0.6e-9            # reset request released, as the lane sends it
SLICER_SETTLE = 2.2e-9        # rx_bias settled from the supply ramp, 1.9 ns at ss
MODE_SETTLE = 2.0e-9          # rx_bias settled again after vref moves to the next mode
PAD_OHMS = 25                 # terminated line seen from the pad
PAD_FARADS = 150e-15          # pad and ESD
PAD_EDGE = 10e-12
STEP_AMPLITUDE = 0.01         # aperture steps, inside the pair's linear range
APERTURE_SHIFT = 6.25e-12      # step period is two UI plus this, so the steps walk across the windows
APERTURE_WINDOWS = 20
BIG_LEVELS = (-0.15, -0.1, -0.05, -0.025, 0.025, 0.05, 0.1, 0.15)
SMALL_LEVELS = (-0.01, 0.0, 0.01)
# The short pad swings about 230 mV either side of vref, and the model takes every pad sample through the
# transfer, so the short mode's levels reach past it. Beyond 150 mV the transfer is nearly flat: at tt a
# level at 200 mV read within 5 mV of the straight line between its neighbours, so none is held there.
WIDE_LEVELS = (-0.25,) + BIG_LEVELS + (0.25,)
HELD_LEVELS = {"long": BIG_LEVELS, "short": WIDE_LEVELS}
# codes: bit 5 is the side and bits 4:0 the magnitude, and codes 0 and 32 are both untrimmed
TRIM_CODES = (0, 1, 8, 16, 24, 31, 32, 33, 40, 48, 56, 63)
TRIM_LEVELS = (-0.01, 0.01)
# Windows from a change of the trim codes to the first held level. The trim's currents settle more
# slowly than the pad: at tt a window that began 1.5 UI after the change read up to 3 mV off the
# settled value, and from 4.5 UI on within 0.4 mV.
TRIM_SETTLE = 4
CAL_WINDOWS = 4               # read with calibration asserted, one a slicer, ahead of the driven zero level
# Pad and trim changes keep clear of the phase sources' breakpoints: where two fell within a rounding
# error of each other, ngspice stopped with 'timestep too small' at ff.
NUDGE = 0.37e-12



@dataclass
class Segment:
    """One held pad level (or a step) and the windows that judge it."""
    kind: str               # transfer, aperture, trim or cal
    mode: str
    begin: float            # time of the pad change that opens the segment
    end: float
    level: float = 0.0
    before: float = 0.0
    codes: tuple = (0, 0, 0, 0)


@dataclass
class Plan:
    """Pad, vref and trim schedules of one run, with the segments to analyse."""
    modes: tuple
    vref: dict = field(default_factory=dict)
    pad: list = field(default_factory=list)          # (time, offset from vref)
    reference: list = field(default_factory=list)    # (time, vref)
    trims: list = field(default_factory=list)        # (time, (code of slicer 0..3))
    cal: list = field(default_factory=list)          # (time, 1 asserted or 0)
    steps: list = field(default_factory=list)        # (time, level before, level after) of the held levels
    segments: list = field(default_factory=list)
    stop: float = 0.0


def window_start(index):
    """Nominal start of window index (window index mod 4 belongs to slicer index mod 4)."""
    return PHASE_START + PHASE_EDGE / 2 + index * UI


def first_window_after(time):
    return int((time - window_start(0)) // UI) + 1


def plan(vrefs, trim=True):
    """The schedule of a run that characterises each mode of {mode: vref} in turn after its bias settles.

    The trim codes run in the first mode only."""
    modes = tuple(vrefs)
    result = Plan(modes)
    now = SLICER_SETTLE
    for number, mode in enumerate(modes):
        vref = vrefs[mode]
        result.vref[mode] = vref
        if number:
            result.reference.append((now, vref))
            now += MODE_SETTLE
        else:
            result.reference.append((0.0, vref))
        window = first_window_after(now)

        def change(level, window, kind, hold, settle=0, **extra):
            # the pad moves in the middle of a window, so the hold-1 windows after it are clean, and
            # the first settle of them are left out
            at = window_start(window) + UI / 2 + NUDGE
            if kind == "transfer":
                result.steps.append((at, result.pad[-1][1] if result.pad else 0.0, level))
            result.pad.append((at, level))
            result.segments.append(Segment(kind, mode, at + settle * UI, at + hold * UI, level=level, **extra))
            return window + hold

        # Every slicer meets every level, because with mismatch their balances lie tens of mV apart. The
        # small levels come first: after +150 mV one slicer read -10 mV 2 mV low for several windows.
        # Calibration ties the integrators' inputs to vref just before the driven zero level, so that
        # both are read in the same state of the bias. The windows just after its edges are left out:
        # at tt the first read up to 2.5 mV off the next ones, while vref recovered from the switches'
        # charge.
        for level in SMALL_LEVELS + HELD_LEVELS[mode]:
            if level == 0.0:
                result.cal.append((window_start(window) + UI / 2 + NUDGE, 1))
                window = change(0.0, window, "cal", CAL_WINDOWS + 3, settle=2)
                result.cal.append((window_start(window) + UI / 2 + NUDGE, 0))
                window = change(level, window, "transfer", 6, settle=1)
            elif abs(level) > max(BIG_LEVELS):
                # a wide level takes a sixth window, left out, so that both add a whole cycle of four
                window = change(level, window, "transfer", 6, settle=1)
            else:
                window = change(level, window, "transfer", 5)

        # Aperture: steps of +-STEP_AMPLITUDE every two UI plus APERTURE_SHIFT. The tie, the wide levels and
        # the trims' settling each add whole cycles of four windows ahead of it, so that its steps still meet the
        # same slicers at the same points of their windows. Seven windows more moved its edges by 1.6 ps
        # at tt.
        at = window_start(window) + UI / 2 + NUDGE
        level = -STEP_AMPLITUDE
        result.pad.append((at, level))
        at += 2 * UI
        for _ in range(APERTURE_WINDOWS // 2 + 1):
            result.pad.append((at, -level))
            result.segments.append(Segment("aperture", mode, at, at + 2 * UI + APERTURE_SHIFT, level=-level,
                                           before=level))
            level = -level
            at += 2 * UI + APERTURE_SHIFT
        window = first_window_after(at) + 1

        # trims four codes at a time, back to code 0 as the next mode's reference starts to move
        if trim and mode == modes[0]:
            for group in range(0, len(TRIM_CODES), 4):
                trial = tuple(TRIM_CODES[group:group + 4])
                result.trims.append((window_start(window) + UI / 2 + NUDGE, trial))
                window += TRIM_SETTLE
                for level in TRIM_LEVELS:
                    window = change(level, window, "trim", 5, codes=trial)
            result.trims.append((window_start(window) + UI / 2 + NUDGE, (0, 0, 0, 0)))
        now = window_start(window)
    result.stop = now + UI
    return result


def pwl(points, edge, initial):
    """PWL text of a staircase: each (time, value) starts a ramp of length edge."""
    text = [f"0 {initial:.6g}"]
    last = initial
    for time, value in points:
        if time <= 0:
            last = value
            text = [f"0 {value:.6g}"]
            continue
        text.append(f"{time:.6e} {last:.6g}")
        text.append(f"{time + edge:.6e} {value:.6g}")
        last = value
    return "pwl(" + " ".join(text) + ")"


BENCH_CIRCUITS = """\
* phase drivers sized like the phase buffer's output stage
.subckt bench_inverter a y vdd vss
Np y a vdd vdd pmos_lvt l=21n nfin=12 asej=10.8e-15 adej=10.8e-15 psej=390e-9 pdej=390e-9
Nn y a vss vss nmos_lvt l=21n nfin=9 asej=8.1e-15 adej=8.1e-15 psej=309e-9 pdej=309e-9
.ends
* retimer sampling input on each slicer output
.subckt bench_sample d vdd vss
Np m vss d vdd pmos_rvt l=21n nfin=1 asej=0.9e-15 adej=0.9e-15 psej=93e-9 pdej=93e-9
Nn m vdd d vss nmos_rvt l=21n nfin=1 asej=0.9e-15 adej=0.9e-15 psej=93e-9 pdej=93e-9
Nip y m vdd vdd pmos_rvt l=21n nfin=2 asej=1.8e-15 adej=1.8e-15 psej=120e-9 pdej=120e-9
Nin y m vss vss nmos_rvt l=21n nfin=1 asej=0.9e-15 adej=0.9e-15 psej=93e-9 pdej=93e-9
Cm m vss 0.3f
Cy y vss 0.15f
.ends
"""

SLICERS = "xslicers"


def probes():
    names = ["v(level)", "v(pad)", "v(vref)"] + [f"v(ph{k})" for k in range(4)] + [f"v(q{k})" for k in range(4)]
    names += [f"v({SLICERS}.outp{k})" for k in range(4)] + [f"v({SLICERS}.outm{k})" for k in range(4)]
    return names


def deck(schedule, vdd, time_step, mismatch=()):
    """Deck body (no title or header) of one run of the plan; mismatch holds ngspice alter lines."""
    # the lane's Newton tolerances, under which every parameter at tt stays within 0.07 % of a run
    # at 1 uV and 1 pA
    lines = [".option rshunt=1e10", ".options klu vntol=1e-3 abstol=1e-9", "* supplies ramp up from 0 V",
             "vsupply vdd 0 dc {vdd} pwl(0 0 50p {vdd})", "vbench bench 0 dc {vdd} pwl(0 0 50p {vdd})"]
    lines.append(BENCH_CIRCUITS)

    lines.append("* phases: ph_k rises at PHASE_START + k UI through the bench inverters")
    for k in range(4):
        delay = PHASE_START + k * UI - PHASE_EDGE / 2
        lines.append(f"vsource{k} source{k} 0 pulse({{vdd}} 0 {delay:.6e} {PHASE_EDGE:.3e} {PHASE_EDGE:.3e} "
                     f"{2 * UI - PHASE_EDGE:.6e} {PERIOD:.6e})")
        lines.append(f"Xphase{k} source{k} ph{k} bench 0 bench_inverter")

    lines.append("* pad: vref plus the held levels and steps, through the terminated line's impedance")
    first = schedule.reference[0][1]
    lines.append(f"vreference reference 0 {pwl(schedule.reference, 200e-12, first)}")
    lines.append("vlevel level reference dc 0 " + pwl(schedule.pad, PAD_EDGE, 0.0))
    lines.append(f"rpad level pad {PAD_OHMS}")
    lines.append(f"cpad pad 0 {PAD_FARADS:.4g}")
    lines.append("rvref reference vref 200")
    lines.append("cvref vref 0 1p")
    lines.append(f"vcal cal_source 0 {pwl([(time, level * vdd) for time, level in schedule.cal], 10e-12, 0.0)}")
    lines.append("rcal cal_source cal 1k")
    lines.append(f"vrequest request 0 pwl(0 0 50p {{vdd}} {RESET_END:.4e} {{vdd}} {RESET_END + 20e-12:.4e} 0)")
    lines.append("rrequest request rst 1k")

    lines.append("* trim pins of the logical codes, as CMOS levels")
    for k in range(4):
        for bit in range(6):
            points = [(time, codes.trim_pins(trims[k])[bit]) for time, trims in schedule.trims]
            values = [(time, value * vdd) for time, value in points]
            lines.append(f"vtrim{k}_{bit} trim{k}_{bit}_source 0 {pwl(values, 10e-12, 0.0)}")
            lines.append(f"rtrim{k}_{bit} trim{k}_{bit}_source trim{k}_{bit} 1k")

    trims = " ".join(f"trim{k}_{bit}" for k in range(4) for bit in range(6))
    lines.append(f"X{SLICERS[1:]} pad vref cal rst ph0 ph1 ph2 ph3 {trims} q0 q1 q2 q3 vdd 0 rx_slicers")
    lines += [f"Xload{k} q{k} bench 0 bench_sample" for k in range(4)]

    lines += [f".tran 1p {schedule.stop:.6e} 0 {time_step:.3e}", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=8", "save " + " ".join(name[2:-1] for name in probes())]
    lines += list(mismatch)
    lines += ["run", f"wrdata slicers.dat {' '.join(probes())}", ".endc"]
    return "\n".join(lines)
