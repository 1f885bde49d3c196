"""Serialiser bench: PRBS7 through tx_serialiser and tx_clock into 50 ohm pads, long mode."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]

from trolleylink import codes, measure, sim, stimulus  # noqa: E402
import tx_timing  # noqa: E402

UI = 62.5e-12
FRAME = 8 * UI
START = 100e-12            # first rising edge of c2
CLOCK_EDGE = 10e-12
CLOCK_OHMS = 100
DATA_EDGE = 15e-12
DATA_LAUNCH = 20e-12       # RTL clock to output after the rising c2 edge
DATA_OHMS = 1000
FRAMES = 18
SETTLE_FRAMES = 2
FIRST_WINDOW_UI = 4        # d0 of a frame leaves in the window that opens 4 UI after its c2 edge
PAD_CAP = 150e-15
TERMINATION = 50
SEED = 0x7F
MAX_STEP = 2e-12
RAMP = 50e-12              # supplies and RTL bits rise from 0 V, ahead of the first clock edge

# the long mode's register default, the one code the chip uses at every corner
LONG_CODE = codes.register_default("SWING_LONG")


def probes():
    names = ["v(c2)", "v(c2b)"] + [f"v(c4_{k})" for k in range(4)] + [f"v(d{k})" for k in range(8)]
    names += [f"v(xdata.pair{k})" for k in range(4)]
    names += [f"v(xdata.bit{k})" for k in range(4)] + [f"v(xdata.bit{k}_b)" for k in range(4)]
    names += ["v(xdata.serial)", "v(xdata.serial_b)", "v(xclock.serial)", "v(pad_data)", "v(pad_clock)",
              "i(vdata)", "i(vclock)"]
    return names


def deck(vdd, code, stop, max_step=MAX_STEP):
    bits = stimulus.prbs7(FRAMES * 8, SEED)
    # Supplies and sources start from 0 V, because the operating point of the latches gives NaN
    # at ss and -20 C.
    lines = [f".include {ROOT}/spice/tx_serialiser.sp", f".include {ROOT}/spice/tx_clock.sp",
             "* supplies, one a block for energy"]
    lines += [f"V{name} {node} 0 pwl(0 0 {RAMP:.4e} {{vdd}})"
              for name, node in (("data", "vdd_data"), ("clock", "vdd_clock"), ("bench", "vbench"))]

    # Clocks and RTL bits are B sources, which put no breakpoint at each corner as pulse and PWL
    # sources do.
    lines.append("* 2 GHz and quarter-rate phases")
    for k in range(4):
        delay = START + k * UI - CLOCK_EDGE / 2
        lines.append(f"Bc4_{k} c4_{k}_src 0 "
                     + sim.pulse(0, "{vdd}", delay, CLOCK_EDGE, CLOCK_EDGE, 2 * UI - CLOCK_EDGE, 4 * UI))
        lines.append(f"Rc4_{k} c4_{k}_src c4_{k} {CLOCK_OHMS}")
    for name, offset in (("c2", 0.0), ("c2b", 4 * UI)):
        delay = START + offset - CLOCK_EDGE / 2
        lines.append(f"B{name} {name}_src 0 "
                     + sim.pulse(0, "{vdd}", delay, CLOCK_EDGE, CLOCK_EDGE, 4 * UI - CLOCK_EDGE, FRAME))
        lines.append(f"R{name} {name}_src {name} {CLOCK_OHMS}")

    lines.append("* RTL bits: frame n on d0..d7 after the rising c2 edge")
    frames = stimulus.word_frames(bits)
    for k in range(8):
        levels = [frame[k] for frame in frames]
        points = stimulus.pwl_points(levels, FRAME, START + DATA_LAUNCH, DATA_EDGE, 0.0, vdd)
        points[:1] = [(0.0, 0.0), (RAMP, points[0][1])]
        lines.append(sim.pwl_source(f"d{k}", f"d{k}_src", "0", points).rstrip())
        lines.append(f"Rd{k} d{k}_src d{k} {DATA_OHMS}")

    lines.append(f"* swing code {code}")
    for index in range(4):
        lines.append(f"Rs{index} s{index} {'vbench' if code >> index & 1 else '0'} 1k")

    lines.append("* serialiser and clock copy, each into pad capacitance and the far end's termination")
    data = " ".join(f"d{k}" for k in range(8))
    phases = " ".join(f"c4_{k}" for k in range(4))
    lines.append(f"Xdata {data} c2 c2b {phases} s0 s1 s2 s3 pad_data vdd_data 0 tx_serialiser")
    lines.append(f"Xclock {phases} s0 s1 s2 s3 pad_clock vdd_clock 0 tx_clock")
    for pad in ("pad_data", "pad_clock"):
        lines += [f"C{pad} {pad} 0 {PAD_CAP:.4g}", f"R{pad} {pad} 0 {TERMINATION}"]

    lines += [f".tran {max_step / 2:.4g} {stop:.4e} 0 {max_step:.4g}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", f"save {' '.join(probes())}", "run",
              f"wrdata serialiser.dat {' '.join(probes())}", ".endc"]
    return "\n".join(lines), bits


def figures(waves, vdd, bits, stop):
    time = waves["time"]
    level = vdd / 2
    begin = START + SETTLE_FRAMES * FRAME
    end = stop - UI
    span = (time >= begin) & (time <= end)
    found = {}

    def wave(name):
        return waves[name][span]

    def edges(name, edge):
        return measure.crossings(time[span], wave(name), level, edge)

    # serial order at the pad, sampled mid-UI after the clock pad's latency
    clock = waves["v(pad_clock)"][span]
    high, low = float(np.max(clock)), float(np.min(clock))
    middle = (high + low) / 2
    clock_rises = measure.crossings(time[span], clock, middle, "rise")
    clock_falls = measure.crossings(time[span], clock, middle, "fall")
    latency = float(np.median((clock_rises - START) % (2 * UI)))
    sent, moments = [], []
    for frame in range(SETTLE_FRAMES, FRAMES):
        for k in range(8):
            moments.append(START + frame * FRAME + (FIRST_WINDOW_UI + k + 0.5) * UI + latency)
            sent.append(bits[8 * frame + k])
    received = (measure.sample(time, waves["v(pad_data)"], moments) > middle).astype(int)
    errors, compared, _ = measure.compare_bits(sent, received, 0)
    found["bits"] = compared
    found["order_errors"] = errors
    found["pad_latency_ps"] = latency * 1e12

    # each tx_mux4 input against its own window (phase k high, phase k+1 low)
    for k in range(4):
        change = np.sort(np.concatenate([tx_timing.changes(time[span], wave(f"v(xdata.bit{k})"), level),
                                         tx_timing.changes(time[span], wave(f"v(xdata.bit{k}_b)"), level)]))
        setup, hold = tx_timing.window_margins(change, edges(f"v(c4_{k})", "rise"),
                                               edges(f"v(c4_{(k + 1) % 4})", "rise"))
        found[f"setup{k}_ps"] = setup * 1e12
        found[f"hold{k}_ps"] = hold * 1e12

    # retime flops against their own phase
    for k in range(4):
        clock_edges = edges(f"v(c4_{(k + 2) % 4})", "rise")
        change = tx_timing.changes(time[span], wave(f"v(xdata.pair{k})"), level)
        setup, hold = tx_timing.window_margins(change, clock_edges, clock_edges)
        found[f"retime_setup{k}_ps"] = setup * 1e12
        found[f"retime_hold{k}_ps"] = hold * 1e12

    # tx_mux2 clock to output, on the c2 edges whose output change comes from the select alone
    c2_rises, c2_falls = edges("v(c2)", "rise"), edges("v(c2)", "fall")
    delays = []
    for k in range(4):
        change = tx_timing.changes(time[span], wave(f"v(xdata.pair{k})"), level)
        chosen = np.sort(np.concatenate([c2_rises, c2_falls])) if k == 3 else c2_falls
        delays.append(tx_timing.select_delay(change, chosen, UI))
    found["mux2_delay_ps"] = max(delays) * 1e12

    # edges
    rises, falls = tx_timing.edge_times(time[span], wave("v(xdata.serial)"), 0.0, vdd)
    found["mux4_edge_ps"] = max(rises.max(), falls.max()) * 1e12
    rises, falls = tx_timing.edge_times(time[span], wave("v(pad_data)"), low, high)
    found["pad_rise_ps"] = rises.max() * 1e12
    found["pad_fall_ps"] = falls.max() * 1e12
    found["pad_high_mv"] = high * 1e3

    # clock copy, at its tx_mux4 output and at the pad
    found["mux4_duty_error_ps"] = tx_timing.duty_error(edges("v(xclock.serial)", "rise"),
                                                       edges("v(xclock.serial)", "fall")) * 1e12
    found["clock_duty_error_ps"] = tx_timing.duty_error(clock_rises, clock_falls) * 1e12
    data_crossings = tx_timing.changes(time[span], wave("v(pad_data)"), middle)
    skew = tx_timing.skews(data_crossings, np.sort(np.concatenate([clock_rises, clock_falls])), UI / 2)
    found["skew_ps"] = float(np.mean(skew)) * 1e12
    found["skew_worst_ps"] = float(skew[np.argmax(np.abs(skew))]) * 1e12

    # energy over whole frames
    frames = math.floor((end - begin) / FRAME)
    window = (time >= begin) & (time <= begin + frames * FRAME)
    supplies = {}
    for name in ("vdata", "vclock"):
        current = np.trapezoid(waves[f"i({name})"][window], time[window]) / (frames * FRAME)
        supplies[name] = (vdd, current)
    _, parts = measure.energy_per_bit(supplies, 1 / UI)
    found["energy_data_pj"] = parts["vdata"]
    found["energy_clock_pj"] = parts["vclock"]
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff (default: $SIGNOFF_HEADER, else tt)")
    parser.add_argument("--code", type=int, default=None, help="swing code (default: the long mode's register default)")
    parser.add_argument("--max-step", type=float, default=MAX_STEP * 1e12, help="largest time step in ps")
    parser.add_argument("--folder", default=None, help="run folder (default build/runs/tx_serialiser/CORNER)")
    args = parser.parse_args()
    signed = bool(os.environ.get("SIGNOFF_HEADER")) and args.corner is None
    corner = None if signed else (args.corner or "tt")
    code = LONG_CODE if args.code is None else args.code
    if not 0 <= code <= 15:
        raise SystemExit(f"swing code {code} is outside 0..15")
    header = sim.header_text(corner)
    vdd = sim.header_vdd(header)
    stop = START + FRAMES * FRAME + (FIRST_WINDOW_UI + 2) * UI
    body, bits = deck(vdd, code, stop, args.max_step * 1e-12)
    if args.folder:
        folder = Path(args.folder)
    else:
        folder = Path(os.environ["SIGNOFF_DIR"]) if signed else ROOT / "build" / "runs" / "tx_serialiser" / corner
    sim.run(sim.compose(body, corner, "transmit serialiser bench"), folder, "serialiser")
    waves = measure.read_wrdata(folder / "serialiser.dat", probes())
    print(f"swing_code = {code}")
    found = figures(waves, vdd, bits, stop)
    for key, value in found.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    # the figure that the sign-off row judges: each tx_mux4 input's worst margin to its window
    worst, margin = measure.smallest({f"{side}{k}_ps": found[f"{side}{k}_ps"]
                                      for side in ("setup", "hold") for k in range(4)}, "margin")
    print(f"note: worst window margin is {worst}")
    print(f"window_margin_ps = {margin:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
