"""Retimer bench: PRBS7 slicer outputs through rx_retimer and word_divider, at both ends of the slicer timing."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]

from trolleylink import measure, sim, stimulus  # noqa: E402
import margins  # noqa: E402

UI = 62.5e-12
PERIOD = 4 * UI
START = 250e-12            # first rising edge of ph0
PHASE_EDGE = 8e-12
SLICER_EDGE = 10e-12       # 10-90 % of the slicer output
SLICER_OHMS = 2000
RELEASE = START + 10 * UI + 20e-12
BITS = 160
SEED = 0x7F
LATENCY_UI = 12            # d0 of a word opened its window 12 UI before the ph0 edge that launches the word
MAX_STEP = 2e-12

# slicer k's output changes this many UI after phase k rises
TIMINGS = {"early": 1.3, "late": 1.8}

PORTS = {f"q{k}" for k in range(4)} | {f"d{k}" for k in range(8)} | {"c2", "c2b"}

# (data, clock, output) of every flop, rank by rank
RANKS = {
    "rank1": [("q0", "ph0_buf", "sample0"), ("q1", "ph0_buf", "sample1"),
              ("q2", "ph2_buf", "sample2"), ("q3", "ph2_buf", "sample3")],
    "rank2": [("sample0", "ph2_buf", "align0"), ("sample1", "ph2_buf", "align1")],
    "rank3": [(data, "c2b", f"hold{k}") for k, data in enumerate(("align0", "align1", "sample2", "sample3"))],
    "rank4": [(f"hold{k}", "c2", f"d{k}") for k in range(4)]
    + [(data, "c2", f"d{k + 4}") for k, data in enumerate(("align0", "align1", "sample2", "sample3"))],
}


def node(name, lane):
    """Vector of a retimer net in one lane: ports at the top level, the rest inside the instance."""
    if name in PORTS:
        return f"v({name}_{lane})"
    return f"v(x{lane}.{name})"


def probes():
    names = ["v(ph0)", "v(ph2)"]
    for lane in TIMINGS:
        flops = {name for rank in RANKS.values() for flop in rank for name in flop}
        names += sorted(node(name, lane) for name in flops)
        names += [f"v(w500_{lane})", f"i(v{lane})"]
    return names


def deck(vdd, stop, max_step=MAX_STEP):
    bits = stimulus.prbs7(BITS, SEED)
    # Supplies and sources all start from 0 V, because the operating point of the many latches
    # does not converge at ff.
    lines = ["* supplies, one a lane"]
    lines += [f"V{lane} vdd_{lane} 0 pwl(0 0 100p {vdd})" for lane in TIMINGS]

    # Phases and slicer outputs are B sources, which put no breakpoint at each corner as pulse and PWL
    # sources do.
    lines.append("* phases 0 and 2 from the phase buffer")
    high = 2 * UI - PHASE_EDGE
    lines.append("Bph0 ph0_src 0 " + sim.pulse(0, vdd, START - PHASE_EDGE / 2, PHASE_EDGE, PHASE_EDGE, high, PERIOD))
    lines.append("Bph2 ph2_src 0 "
                 + sim.pulse(0, vdd, START - 2 * UI - PHASE_EDGE / 2, PHASE_EDGE, PHASE_EDGE, high, PERIOD))
    lines += ["Rph0 ph0_src ph0 50", "Rph2 ph2_src ph2 50"]

    lines.append("* reset from divider2's synchroniser, released after a rising edge of ph2")
    lines.append(f"Vrst rst_src 0 pwl(0 0 100p {vdd} {RELEASE - 5e-12:.4e} {vdd} {RELEASE + 5e-12:.4e} 0)")
    lines.append("Rrst rst_src rst 1k")

    for lane, delay in TIMINGS.items():
        lines.append(f"* slicer outputs, lane {lane}: q_k takes bit 4n+k at {delay} UI after phase k rises")
        for k in range(4):
            levels = [0] + bits[k::4]
            first = START + (k + delay) * UI
            points = stimulus.pwl_points(levels, PERIOD, first - PERIOD, SLICER_EDGE, 0.0, vdd)
            lines.append(sim.pwl_source(f"q{k}_{lane}", f"q{k}_{lane}_src", "0", points).rstrip())
            lines.append(f"Rq{k}_{lane} q{k}_{lane}_src q{k}_{lane} {SLICER_OHMS}")
        outputs = " ".join(f"d{k}_{lane}" for k in range(8))
        lines.append(f"X{lane} q0_{lane} q1_{lane} q2_{lane} q3_{lane} ph0 ph2 c2_{lane} c2b_{lane} {outputs} "
                     f"vdd_{lane} 0 rx_retimer")
        lines.append(f"X{lane}_divider ph0 rst c2_{lane} c2b_{lane} w500_{lane} vdd_{lane} 0 word_divider")
        lines.append("* RTL inputs and clock pins")
        lines += [f"Cload_d{k}_{lane} d{k}_{lane} 0 1f" for k in range(8)]
        lines += [f"Cload_c2_{lane} c2_{lane} 0 2f", f"Cload_w500_{lane} w500_{lane} 0 2f"]

    lines += [f".tran {max_step / 2:.4g} {stop:.4e} 0 {max_step:.4g}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", f"save {' '.join(probes())}", "run",
              f"wrdata retimer.dat {' '.join(probes())}", ".endc"]
    return "\n".join(lines), bits


def lane_figures(waves, lane, vdd, bits, stop):
    time = waves["time"]
    level = vdd / 2
    figures = {}

    def wave(name):
        return waves[node(name, lane)]

    ph0 = measure.crossings(time, waves["v(ph0)"], level, "rise")
    c2 = measure.crossings(time, waves[f"v(c2_{lane})"], level, "rise")
    released = c2[c2 > RELEASE]
    if released.size < 4:
        raise ValueError(f"lane {lane}: c2 has {released.size} rising edges after reset, too few to measure")
    begin = released[0] + 8 * UI
    end = stop - 4 * UI

    # slicer timing as driven
    delays = []
    for k in range(4):
        change = margins.changes(time, wave(f"q{k}"), level)
        delays += list(((change - START - k * UI) % PERIOD) / UI)
    figures[f"slicer_delay_min_{lane}_ui"] = min(delays)
    figures[f"slicer_delay_max_{lane}_ui"] = max(delays)

    # margins and captures, rank by rank
    for rank, flops in RANKS.items():
        setups, holds, errors = [], [], 0
        for data, clock, output in flops:
            edges = measure.crossings(time, wave(clock), level, "rise")
            setup, hold = margins.setup_hold(margins.changes(time, wave(data), level), edges, begin, end)
            setups.append(setup)
            holds.append(hold)
            checked = edges[(edges >= begin) & (edges <= end)]
            errors += margins.capture_errors(time, wave(data), wave(output), checked, level, 1.5 * UI)
        figures[f"{rank}_setup_{lane}_ps"] = min(setups) * 1e12
        figures[f"{rank}_hold_{lane}_ps"] = min(holds) * 1e12
        figures[f"{rank}_capture_errors_{lane}"] = errors

    # words in serial order
    launches = released[(released >= begin) & (released + 8 * UI <= end)]
    words = np.array([[measure.sample(time, wave(f"d{j}"), [t + 4 * UI])[0] > level for j in range(8)]
                      for t in launches]).astype(int)
    firsts = [4 * math.floor((t - START) / PERIOD) - LATENCY_UI for t in launches]
    figures[f"word_errors_{lane}"] = margins.word_errors(words, firsts, bits)
    figures[f"bits_{lane}"] = 8 * len(launches)

    # clocks
    figures[f"c2_delay_{lane}_ps"] = max(t - ph0[ph0 <= t][-1] for t in released) * 1e12
    worst = 0.0
    for j in range(8):
        change = margins.changes(time, wave(f"d{j}"), level)
        for t in change[change >= begin]:
            worst = max(worst, t - c2[c2 <= t][-1])
    figures[f"output_delay_{lane}_ps"] = worst * 1e12
    figures[f"c2_start_ph0_edges_{lane}"] = int(np.count_nonzero((ph0 > RELEASE) & (ph0 < released[0])))
    w500 = measure.crossings(time, waves[f"v(w500_{lane})"], level, "rise")
    w500 = w500[w500 > RELEASE]
    if w500.size < 2:
        raise ValueError(f"lane {lane}: w500 rose {w500.size} times after reset")
    figures[f"w500_period_{lane}_ps"] = float(np.max(np.diff(w500))) * 1e12
    figures[f"w500_first_c2_edge_{lane}"] = int(np.count_nonzero(released < w500[0]))

    # energy over whole word-clock periods
    words_in = math.floor((end - begin) / (32 * UI))
    window = (time >= begin) & (time <= begin + words_in * 32 * UI)
    energy = -np.trapezoid(waves[f"i(v{lane})"][window], time[window]) * vdd
    figures[f"energy_{lane}_pj_per_bit"] = energy / (words_in * 32) * 1e12
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff (default: $SIGNOFF_HEADER, else tt)")
    parser.add_argument("--max-step", type=float, default=MAX_STEP * 1e12, help="largest time step in ps")
    parser.add_argument("--folder", default=None, help="run folder (default build/runs/retimer/CORNER)")
    args = parser.parse_args()
    corner = args.corner or ("tt" if not os.environ.get("SIGNOFF_HEADER") else None)
    header = sim.header_text(corner)
    vdd = sim.header_vdd(header)
    stop = START + (BITS + 8) * UI
    body, bits = deck(vdd, stop, args.max_step * 1e-12)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "retimer" / (corner or "signoff"))
    text = f"* retimer bench\n{header}.include {sim.netlist_path()}\n{body}\n.end\n"
    sim.run(text, folder, "retimer")
    waves = measure.read_wrdata(folder / "retimer.dat", probes())
    found = {}
    for lane in TIMINGS:
        found.update(lane_figures(waves, lane, vdd, bits, stop))
    for name, value in found.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    # the figures that the sign-off rows judge: the worst margin of any rank, edge and slicer timing
    worst, margin = measure.smallest({name: value for name, value in found.items()
                                      if "_setup_" in name or "_hold_" in name}, "margin")
    print(f"note: worst margin is {worst}")
    print(f"margin_ps = {margin:.4g}")
    print(f"capture_errors = {sum(value for name, value in found.items() if '_capture_errors_' in name)}")
    print(f"word_errors = {sum(value for name, value in found.items() if name.startswith('word_errors_'))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
