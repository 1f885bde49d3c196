"""Short-trace pad bench: the unterminated line at the top swing code, and the integrator's input range."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "model")]

from trolleylink import measure, sim, stimulus  # noqa: E402
from characterise import VREF  # noqa: E402

UI = 62.5e-12
START = 100e-12            # first bit boundary at the driver's input
RAMP = 50e-12              # supplies and bench sources rise from 0 V
RESET_END = 0.3e-9         # slicer bias start-up request released
SETTLE = 1.6e-9            # slicer bias settled at every corner, 1.3 ns after the request
DATA_EDGE = 15e-12
CLOCK_EDGE = 10e-12
DATA_OHMS = 100
TOP_CODE = 15
AGGRESSOR_SEEDS = (0x15, 0x6A)
# A 5 ps largest step saved a fifth of the CPU time at ff but read the gate's dip 2.8 mV short.
MAX_STEP = 2e-12

# PRBS7 until the bias has settled, then long runs, a lone one, a lone zero and a short 0101
FILLER = 26
PATTERN = [0] * 10 + [1] + [0] * 5 + [1] * 12 + [0] + [1] * 5 + [0, 1, 0, 1] + [0] * 2

ENDS = {"tx": "tx_pad", "rx": "rx_pad"}
SLICERS = range(4)


def probes():
    names = [f"v({node})" for node in ENDS.values()]
    names += [f"v(ph{k})" for k in SLICERS]
    for k in SLICERS:
        names += [f"v(xslicers.xintegrator{k}.gate_a)", f"v(xslicers.xintegrator{k}.common)",
                  f"v(xslicers.drain_a{k})", f"v(xslicers.drain_b{k})", f"sat_a{k}", f"sat_b{k}"]
    return names


def bits():
    return stimulus.prbs7(FILLER) + PATTERN


def deck(vdd, stop, max_step=MAX_STEP):
    sent = bits()
    lines = [f".include {ROOT}/spice/rx_slicers.sp", f".include {ROOT}/build/channel/channel_short.sp", "* supplies"]
    lines += [f"V{name} {name} 0 pwl(0 0 {RAMP:.4e} {{vdd}})" for name in ("vdd_tx", "vdd_rx", "vbench")]

    lines.append("* serial data into the driver's pre-driver through inverters like the 4:1's output stage")
    lines.append(".subckt pad_serial_inverter a y vdd vss")
    lines.append("Np y a vdd vdd pmos_lvt l=21n nfin=5 asej=4.5e-15 adej=4.5e-15 psej=201e-9 pdej=201e-9")
    lines.append("Nn y a vss vss nmos_lvt l=21n nfin=5 asej=4.5e-15 adej=4.5e-15 psej=201e-9 pdej=201e-9")
    lines.append(".ends")
    for name, levels in (("serial", [1 - bit for bit in sent]), ("serial_b", sent)):
        points = stimulus.pwl_points(levels, UI, START, DATA_EDGE, 0.0, vdd)
        points[:1] = [(0.0, 0.0), (RAMP, points[0][1])]
        lines.append(stimulus.pwl_source(f"{name}_in", f"{name}_src", "0", points).rstrip())
        lines.append(f"R{name} {name}_src {name}_in {DATA_OHMS}")
        lines.append(f"X{name} {name}_in {name} vdd_tx 0 pad_serial_inverter")
    swing = " ".join("vbench" if TOP_CODE >> index & 1 else "0" for index in range(4))
    lines.append(f"Xdriver serial serial_b {swing} tx_pad vdd_tx 0 tx_driver")

    lines.append("* short trace, neighbours switching into their open far ends, clock line quiet")
    for name, seed in zip(("agl", "agr"), AGGRESSOR_SEEDS):
        points = stimulus.pwl_points(stimulus.prbs7(len(sent), seed), UI, START + 2 * UI, DATA_EDGE, 0.0, 0.4)
        lines.append(stimulus.pwl_source(name, f"{name}_src", "0", points).rstrip())
        lines.append(f"R{name} {name}_src {name}_tx 50")
    lines.append("Rclock clock_tx 0 50")
    lines.append("Xchannel tx_pad rx_pad agl_tx agl_rx agr_tx agr_rx clock_tx clock_rx channel_short")

    lines.append("* receiver input: termination off, four slicers with their bias")
    lines.append("Xterm rx_pad 0 0 rx_termination")
    lines.append(f"Vvref vref_src 0 {VREF['short']}")
    lines.append("Rvref vref_src vref 200")
    lines.append("Cvref vref 0 1p")
    lines.append(f"Vrst rst_src 0 pwl(0 0 {RAMP:.4e} {{vdd}} {RESET_END:.4e} {{vdd}} {RESET_END + 20e-12:.4e} 0)")
    lines.append("Rrst rst_src rst 1k")
    lines.append("Rcal cal 0 1k")
    trims = " ".join("0" for _ in range(24))
    lines.append(f"Xslicers rx_pad vref cal rst ph0 ph1 ph2 ph3 {trims} q0 q1 q2 q3 vdd_rx 0 rx_slicers")

    lines.append("* RX phases through inverters sized like the phase buffer's output")
    lines.append(".subckt pad_phase_inverter a y vdd vss")
    lines.append("Np y a vdd vdd pmos_lvt l=21n nfin=12 asej=10.8e-15 adej=10.8e-15 psej=390e-9 pdej=390e-9")
    lines.append("Nn y a vss vss nmos_lvt l=21n nfin=9 asej=8.1e-15 adej=8.1e-15 psej=309e-9 pdej=309e-9")
    lines.append(".ends")
    for k in SLICERS:
        delay = START + (k + 0.5) * UI - CLOCK_EDGE / 2
        lines.append(f"Vph{k} ph{k}_src 0 pulse({{vdd}} 0 {delay:.4e} {CLOCK_EDGE} {CLOCK_EDGE} "
                     f"{2 * UI - CLOCK_EDGE:.4e} {4 * UI:.4e})")
        lines.append(f"Xph{k} ph{k}_src ph{k} vbench 0 pad_phase_inverter")

    lines.append("* slicer outputs loaded like the retimer's inputs")
    lines += [f"Cq{k} q{k} 0 1.5f" for k in SLICERS]

    saved = [f"@n.xslicers.xintegrator{k}.ninput_{side}[vdssat]" for k in SLICERS for side in "ab"]
    lines += [f".tran {max_step / 2:.4g} {stop:.4e} 0 {max_step:.4g}", ".options klu", ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "save " + " ".join(name for name in probes() if name.startswith("v(")) + " " + " ".join(saved), "run"]
    for k in SLICERS:
        for side in "ab":
            lines.append(f"let sat_{side}{k} = @n.xslicers.xintegrator{k}.ninput_{side}[vdssat]")
    lines += [f"wrdata pad.dat {' '.join(probes())}", ".endc"]
    return "\n".join(lines), sent


def settled_high(time, pad, after):
    """Pad level over one UI that ends half a UI before the end of its longest stay above mid level.

    The longest stay is the pattern's longest run of ones, whose ringing has died out by its end."""
    time, pad = np.asarray(time, float), np.asarray(pad, float)
    keep = time >= after
    if keep.sum() < 2:
        raise ValueError("the waveform holds too few points after the settling time")
    middle = (np.max(pad[keep]) + np.min(pad[keep])) / 2
    rises = measure.crossings(time[keep], pad[keep], middle, "rise")
    falls = measure.crossings(time[keep], pad[keep], middle, "fall")
    stays = [(fall - rise, fall) for rise in rises for fall in falls[falls > rise][:1]]
    if not stays:
        raise ValueError("the pad never rises and falls again after the settling time")
    length, fall = max(stays)
    if length < 4 * UI:
        raise ValueError(f"the pad's longest high stay is {length / UI:.1f} UI, shorter than a run of four ones")
    window = (time >= fall - 1.5 * UI) & (time <= fall - 0.5 * UI)
    if window.sum() < 2:
        raise ValueError("the waveform holds too few points at the end of the longest run of ones")
    return float(np.mean(pad[window]))


def excursions(time, pad, high, vdd, after):
    """Overshoot above the settled high level and above vdd, and undershoot below ground (V), after a time."""
    time, pad = np.asarray(time, float), np.asarray(pad, float)
    keep = time >= after
    if keep.sum() < 2:
        raise ValueError("the waveform holds too few points after the settling time")
    top, bottom = float(np.max(pad[keep])), float(np.min(pad[keep]))
    return {"overshoot": top - high, "above_vdd": top - vdd, "below_ground": -bottom}


def windows(time, phase_open, phase_close, vdd):
    """Samples inside integration windows: both the opening and the closing phase above half the supply."""
    return (np.asarray(phase_open, float) > vdd / 2) & (np.asarray(phase_close, float) > vdd / 2)


def pair_margin(common, drain, vdsat, inside):
    """Smallest source-drain voltage of a PMOS input device over its Vdsat, over the window samples (V)."""
    inside = np.asarray(inside, bool)
    if not inside.any():
        raise ValueError("no sample lies inside an integration window")
    margin = np.asarray(common, float) - np.asarray(drain, float) - np.asarray(vdsat, float)
    return float(np.min(margin[inside]))


def figures(waves, vdd, after):
    time = waves["time"]
    found = {}

    # pad levels at both ends
    for end, node in ENDS.items():
        pad = waves[f"v({node})"]
        high = settled_high(time, pad, after)
        found[f"{end}_high_mv"] = high * 1e3
        for name, value in excursions(time, pad, high, vdd, after).items():
            found[f"{end}_{name}_mv"] = value * 1e3

    # integrator input range
    # The pad-side device leaves saturation late in a window that integrates a full-swing bit, as the
    # integrator bench's full-swing margin shows, but the output is then far past the StrongARM's
    # threshold. We print that margin and judge the gates' excursions beyond the rails instead.
    gates = [waves[f"v(xslicers.xintegrator{k}.gate_a)"][time >= after] for k in SLICERS]
    found["gate_max_mv"] = max(float(np.max(gate)) for gate in gates) * 1e3
    found["gate_min_mv"] = min(float(np.min(gate)) for gate in gates) * 1e3
    margins = []
    for k in SLICERS:
        inside = windows(time, waves[f"v(ph{k})"], waves[f"v(ph{(k + 3) % 4})"], vdd) & (time >= after)
        common = waves[f"v(xslicers.xintegrator{k}.common)"]
        for side in "ab":
            margins.append(pair_margin(common, waves[f"v(xslicers.drain_{side}{k})"], waves[f"sat_{side}{k}"], inside))
    found["saturation_margin_full_swing_mv"] = min(margins) * 1e3
    return found | worst(found, vdd)


def worst(found, vdd):
    """The judged figures: the larger overshoot of the two pads over their settled high level, and the furthest
    that either pad or any pair gate goes beyond the supply and below ground (mV)."""
    return {
        "overshoot_pct": max(100 * found[f"{end}_overshoot_mv"] / found[f"{end}_high_mv"] for end in ENDS),
        "above_vdd_mv": max([found[f"{end}_above_vdd_mv"] for end in ENDS] + [found["gate_max_mv"] - vdd * 1e3]),
        "below_ground_mv": max([found[f"{end}_below_ground_mv"] for end in ENDS] + [-found["gate_min_mv"]]),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff (default: $SIGNOFF_HEADER, else tt)")
    parser.add_argument("--folder", default=None, help="run folder (default build/runs/pad/CORNER)")
    args = parser.parse_args()
    began = time.process_time()
    signed = bool(os.environ.get("SIGNOFF_HEADER")) and args.corner is None
    corner = None if signed else (args.corner or "tt")
    header = sim.header_text(corner)
    vdd = sim.header_vdd(header)
    stop = START + (len(bits()) + 2) * UI
    body, _ = deck(vdd, stop)
    if args.folder:
        folder = Path(args.folder)
    else:
        folder = Path(os.environ["SIGNOFF_DIR"]) if signed else ROOT / "build" / "runs" / "pad" / corner
    try:
        sim.run(sim.compose(body, corner, "short-trace pad bench"), folder, "pad")
        waves = measure.read_wrdata(folder / "pad.dat", probes())
        found = figures(waves, vdd, SETTLE)
    except (sim.SimulationError, ValueError) as error:
        print(f"pad: {error}", file=sys.stderr)
        return 1
    print(f"swing_code = {TOP_CODE}")
    for key, value in found.items():
        print(f"{key} = {value:.4g}")
    usage = os.times()
    print(f"cpu_s = {time.process_time() - began + usage.children_user + usage.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
