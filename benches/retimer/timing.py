"""Flop timing of the retimer and reset release of the word divider, found by bisection."""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]

from trolleylink import measure, sim  # noqa: E402
from retimer import PERIOD, PHASE_EDGE, SLICER_EDGE, SLICER_OHMS, START, UI  # noqa: E402

EDGE = START + 4 * PERIOD      # the ph0 edge that the sweeps aim at
STOP = EDGE + 2 * PERIOD
STEPS = 12

# flop, data source, clock, direction of the data edge, what is swept
SWEEPS = {
    "setup_rise": ("sample0", "q0", "ph0_buf", 1, "setup"),
    "setup_fall": ("sample1", "q1", "ph0_buf", -1, "setup"),
    "hold_fall": ("sample2", "q2", "ph2_buf", -1, "hold"),
    "hold_rise": ("sample3", "q3", "ph2_buf", 1, "hold"),
}
BRACKETS = {"setup": (80e-12, -40e-12), "hold": (80e-12, -40e-12)}
RELEASE_BRACKET = (-60e-12, 40e-12)


def data_source(name, vdd, change, direction, clock_edge, kind):
    """A single slicer edge: for setup the new value must be captured, for hold the old value kept."""
    ramp = SLICER_EDGE / 0.8
    old, new = (0.0, vdd) if direction > 0 else (vdd, 0.0)
    at = clock_edge - change if kind == "setup" else clock_edge + change
    return (f"V{name} {name}_src 0 pwl(0 0 100p {old} {at - ramp / 2:.5e} {old} {at + ramp / 2:.5e} {new})\n"
            f"R{name} {name}_src {name} {SLICER_OHMS}")


def deck(vdd, offsets, release):
    high = 2 * UI - PHASE_EDGE
    # every source starts from 0 V with the supply, so that the operating point converges at ff
    lines = [f"Vsupply vdd 0 pwl(0 0 100p {vdd})",
             f"Vph0 ph0_src 0 pulse(0 {vdd} {START - PHASE_EDGE / 2:.4e} {PHASE_EDGE} {PHASE_EDGE} "
             f"{high:.4e} {PERIOD:.4e})",
             f"Vph2 ph2_src 0 pulse(0 {vdd} {START - 2 * UI - PHASE_EDGE / 2:.4e} {PHASE_EDGE} {PHASE_EDGE} "
             f"{high:.4e} {PERIOD:.4e})",
             "Rph0 ph0_src ph0 50", "Rph2 ph2_src ph2 50"]
    for sweep, (flop, source, clock, direction, kind) in SWEEPS.items():
        clock_edge = EDGE if clock.startswith("ph0") else EDGE + 2 * UI
        lines.append(data_source(source, vdd, offsets[sweep], direction, clock_edge, kind))
    lines.append(f"Vrst rst_src 0 pwl(0 0 100p {vdd} {EDGE + release - 5e-12:.5e} {vdd} "
                 f"{EDGE + release + 5e-12:.5e} 0)")
    lines.append("Rrst rst_src rst 1k")
    outputs = " ".join(f"d{k}" for k in range(8))
    lines.append(f"Xretimer q0 q1 q2 q3 ph0 ph2 c2 c2b {outputs} vdd 0 rx_retimer")
    lines.append("Xdivider ph0 rst c2 c2b w500 vdd 0 word_divider")
    lines += [f"Cload_d{k} d{k} 0 1f" for k in range(8)]
    lines += ["Cload_c2 c2 0 2f", "Cload_w500 w500 0 2f"]
    lines += [f".tran 0.5p {STOP:.4e} 0 1p", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", "run", f"wrdata timing.dat {' '.join(probes())}", ".endc"]
    return "\n".join(lines)


def probes():
    names = ["v(ph0)", "v(ph2)", "v(c2)", "v(q0)", "v(q1)", "v(q2)", "v(q3)"]
    names += [f"v(xretimer.{name})" for name in ("ph0_buf", "ph2_buf", "sample0", "sample1", "sample2", "sample3")]
    return names


def outcome(waves, vdd, sweep):
    """(right, setup or hold in s against the local clock, clock to output in s from the local clock
    and from the phase input) of one flop."""
    flop, source, clock, direction, kind = SWEEPS[sweep]
    time, level = waves["time"], vdd / 2
    edge_at = EDGE if clock.startswith("ph0") else EDGE + 2 * UI
    edges = measure.crossings(time, waves[f"v(xretimer.{clock})"], level, "rise")
    edge = edges[abs(edges - edge_at) < UI]
    changes = measure.crossings(time, waves[f"v({source})"], level, "rise" if direction > 0 else "fall")
    if edge.size != 1 or changes.size != 1:
        raise ValueError(f"{sweep}: expected one clock edge and one data edge, found {edge.size} and {changes.size}")
    after = measure.sample(time, waves[f"v(xretimer.{flop})"], [edge[0] + 1.5 * UI])[0] > level
    new = direction > 0
    right = after == new if kind == "setup" else after != new
    margin = edge[0] - changes[0] if kind == "setup" else changes[0] - edge[0]
    output = measure.crossings(time, waves[f"v(xretimer.{flop})"], level, "rise" if new else "fall")
    output = output[output > edge[0]]
    if not output.size:
        return right, margin, float("nan"), float("nan")
    port = measure.crossings(time, waves["v(ph0)" if clock.startswith("ph0") else "v(ph2)"], level, "rise")
    port = port[port < edge[0]][-1]
    return right, margin, output[0] - edge[0], output[0] - port


def first_c2(waves, vdd):
    """Time of the first rising edge of c2 after the swept reset release, against the aimed ph0 edge."""
    time = waves["time"]
    rises = measure.crossings(time, waves["v(c2)"], vdd / 2, "rise")
    falls = measure.crossings(time, waves["v(c2)"], vdd / 2, "fall")
    rises = rises[rises > EDGE - PERIOD]
    if rises.size == 0:
        raise ValueError("c2 never rose after the reset release")
    later = falls[falls > rises[0]]
    width = (later[0] - rises[0]) if later.size else float("nan")
    return rises[0] - EDGE, width


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    header = sim.header_text(args.corner)
    vdd = sim.header_vdd(header)
    folder = ROOT / "build" / "runs" / "retimer_timing" / args.corner

    brackets = {sweep: list(BRACKETS[SWEEPS[sweep][4]]) for sweep in SWEEPS}
    release = list(RELEASE_BRACKET)
    # smallest setup or hold that still gave a right capture
    found = {sweep: None for sweep in SWEEPS}
    delays = {}
    widths = []
    for step in range(STEPS + 2):
        # the first two runs check the ends of each bracket, the rest halve it
        if step < 2:
            offsets = {sweep: pair[step] for sweep, pair in brackets.items()}
            now = release[step]
        else:
            offsets = {sweep: sum(pair) / 2 for sweep, pair in brackets.items()}
            now = sum(release) / 2
        text = f"* retimer timing\n{header}.include {sim.netlist_path()}\n{deck(vdd, offsets, now)}\n.end\n"
        sim.run(text, folder, "timing")
        waves = measure.read_wrdata(folder / "timing.dat", probes())
        for sweep in SWEEPS:
            right, margin, local, port = outcome(waves, vdd, sweep)
            if step < 2:
                if right != (step == 0):
                    raise ValueError(f"{sweep}: the bracket end {offsets[sweep] * 1e12:.0f} ps gave "
                                     f"{'a right' if right else 'a wrong'} capture")
                if step == 0:
                    delays[sweep] = (local, port)
            else:
                brackets[sweep][0 if right else 1] = offsets[sweep]
                if right:
                    found[sweep] = margin
        start, width = first_c2(waves, vdd)
        widths.append(width)
        early = start < 0.75 * PERIOD
        if step < 2:
            if early != (step == 0):
                raise ValueError(f"a reset release at {now * 1e12:.0f} ps from the ph0 edge moved c2 the wrong way")
        else:
            release[0 if early else 1] = now

    for sweep in SWEEPS:
        if found[sweep] is None:
            raise ValueError(f"{sweep}: no right capture inside the bracket")
        print(f"{sweep}_limit_ps = {found[sweep] * 1e12:.2f}")
    for sweep in ("setup_rise", "setup_fall"):
        local, port = delays[sweep]
        edge = sweep.split("_")[1]
        print(f"clock_to_output_{edge}_ps = {local * 1e12:.2f}")
        print(f"phase_to_output_{edge}_ps = {port * 1e12:.2f}")
    print(f"reset_release_boundary_ps = {sum(release) / 2 * 1e12:.2f}")
    print(f"c2_narrowest_first_high_ps = {min(widths) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
