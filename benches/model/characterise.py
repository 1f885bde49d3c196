"""Parameters of the real-number model at one corner, from transistor runs made here at that corner."""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]
sys.path.append(str(ROOT / "benches" / "delay"))

import numpy as np  # noqa: E402

from trolleylink import channel, codes, measure, sim  # noqa: E402
import delay  # noqa: E402
import extract  # noqa: E402
import params  # noqa: E402
import slicer_deck  # noqa: E402
import strongarm_deck  # noqa: E402
import tables  # noqa: E402
import transmit_deck  # noqa: E402

UI = 62.5e-12

VREF = {"long": 0.08, "short": 0.23}
TRACES = {"long": channel.LONG, "short": channel.SHORT}
# Largest time steps, each checked against a finer run: the slicers' transfer lies within 1.3 mV of a
# 1.5 ps run, while the delay line's edges moved by up to 8 ps at 4 ps and under 2 ps at 2 ps against
# 1 ps, as in the lane. At 4 ps the slicers' run stopped at ff with 'timestep too small' on a phase
# edge. Their phases stay pulse sources: B sources saved a quarter of the time points, but at ff they
# moved the transfer by 4.6 mV and the trim's gain by 4 % from the 1.5 ps run.
SLICER_STEP = 3e-12
TRANSMIT_STEP = 2e-12
# SPICE levels of the transmit decks: the clock copy, and the lane's receiver with its clock spine
LEVELS = ("tx_clock.sp", "delay_line.sp", "rx_slicers.sp", "rx_bit.sp", "lane.sp")
STEP_BEFORE = 4               # settled bits before a step that the model takes from the pad
STEP_AFTER = 8


class CharacterisationError(RuntimeError):
    pass


def register_default(name, package=codes.PACKAGE):
    """A swing code's reset value as the logic's package sets it, so the model runs the chip's default."""
    try:
        return codes.register_default(name, package)
    except ValueError as error:
        raise CharacterisationError(str(error)) from error


SWING_LONG = register_default("SWING_LONG")
SWING_SHORT = register_default("SWING_SHORT")


def header_parameter(header, name):
    found = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", header, re.M | re.I)
    if not found:
        raise CharacterisationError(f"the corner header sets no {name}")
    return float(found.group(1))


def mismatch_lines(seed, paths):
    """ngspice alter lines of a named mismatch seed, one (integrator, StrongARM) path pair a slicer."""
    if seed is None:
        return []
    try:
        from trolleylink import mismatch
    except ImportError:
        raise CharacterisationError("a mismatch seed was asked for, but trolleylink.mismatch is missing") from None
    return mismatch.alter_lines(seed, paths)


# Slicers

def characterise_slicers(folder, corner, vdd, vrefs, seed):
    schedule = slicer_deck.plan(vrefs)
    paths = [(f"{slicer_deck.SLICERS}.xintegrator{k}", f"{slicer_deck.SLICERS}.xstrongarm{k}") for k in range(4)]
    lines = mismatch_lines(seed, paths)
    run_slicers(schedule, vdd, SLICER_STEP, lines, corner, folder)
    waves = measure.read_wrdata(folder / "slicers.dat", slicer_deck.probes())
    time_axis = waves["time"]
    plus = [waves[f"v({slicer_deck.SLICERS}.outp{k})"] for k in range(4)]
    minus = [waves[f"v({slicer_deck.SLICERS}.outm{k})"] for k in range(4)]
    found = extract.windows(time_axis, [waves[f"v(ph{k})"] for k in range(4)], plus, minus, vdd)
    difference = waves["v(pad)"] - waves["v(vref)"]

    load = extract.input_load(time_axis, waves["v(level)"], waves["v(pad)"], schedule.steps, slicer_deck.PAD_OHMS,
                              slicer_deck.PAD_FARADS)
    result = {"load": load}
    if not 1e-15 < result["load"] < 100e-15:
        raise CharacterisationError(f"the slicers' input load reads {result['load'] * 1e15:.3g} fF")
    for mode in schedule.modes:
        segments = [s for s in schedule.segments if s.mode == mode]
        held = [s for s in segments if s.kind == "transfer"]
        samples = extract.held_samples(found, time_axis, difference, held)
        small = [s for s in held if abs(s.level) <= max(slicer_deck.SMALL_LEVELS) + 1e-6]
        lines = extract.slicer_lines(extract.held_samples(found, time_axis, difference, small),
                                     min(slicer_deck.SMALL_LEVELS), max(slicer_deck.SMALL_LEVELS))
        curves = extract.slicer_transfers(samples, slicer_deck.HELD_LEVELS[mode] + slicer_deck.SMALL_LEVELS)
        inputs, transfers = extract.slicer_tables(curves)
        steps = [s for s in segments if s.kind == "aperture"]
        times = extract.step_times(time_axis, waves["v(pad)"], waves["v(vref)"],
                                   [(s.begin + slicer_deck.PAD_EDGE / 2, s.before, s.level) for s in steps])
        points = extract.aperture_points(found, [(t, s.before, s.level) for t, s in zip(times, steps)], curves)
        grid = tables.APERTURE_REACH[0] + np.arange(0, tables.APERTURE_REACH[1] - tables.APERTURE_REACH[0]
                                                    + tables.GRID / 2, tables.GRID)
        aperture = extract.aperture_table(points, grid)
        fit, fit_rms = extract.aperture_fit(points)

        # each slicer's input offset, and the slicers' mean small-signal gain, each about its own balance
        offsets = [-extract.balance(inputs, transfers[k]) for k in range(4)]
        gain = float(np.mean([extract.balance_gain(inputs, transfers[k], max(slicer_deck.SMALL_LEVELS))
                              for k in range(4)]))
        tied = extract.held_samples(found, time_axis, difference, [s for s in segments if s.kind == "cal"])
        cal = extract.cal_differences(tied, curves)
        ends = [(k, end) for k, start, end, value in found if any(s.begin < start and end < s.end for s in held)]
        common = [0.5 * (np.interp(end, time_axis, plus[k]) + np.interp(end, time_axis, minus[k])) for k, end in ends]
        result[mode] = {"transfer_input": inputs, "transfer_output": transfers, "offset": offsets, "gain": gain,
                        "aperture": aperture, "aperture_fit": fit, "aperture_fit_rms": fit_rms,
                        "common_mode": float(np.mean(common)), "vref": vrefs[mode],
                        "cal_difference": [cal[k] for k in range(4)]}

        trims = [s for s in segments if s.kind == "trim"]
        if trims:
            by_code = {}
            for segment in trims:
                for k, x, y in extract.held_samples(found, time_axis, difference, [segment]):
                    by_code.setdefault(segment.codes[k], {}).setdefault(k, []).append((x, y))
            result["trim"] = (mode, extract.trim_effect(by_code, inputs, transfers))

    result["decision_delay"] = decision_delay(waves, found, vdd)
    return result


def run_slicers(schedule, vdd, step, lines, corner, folder):
    body = f".include {ROOT / 'spice' / 'rx_slicers.sp'}\n" + slicer_deck.deck(schedule, vdd, step, lines)
    return sim.run(sim.compose(body, corner, "model characterisation: slicers"), folder, "slicers", minutes=20)


def decision_delay(waves, found, vdd):
    """Median time from a window's end to its slicer's output crossing vdd/2, over the decisions that flip it."""
    delays = []
    for k in range(4):
        changes = np.sort(np.concatenate([measure.crossings(waves["time"], waves[f"v(q{k})"], vdd / 2, edge)
                                          for edge in ("rise", "fall")]))
        for slicer, start, end, value in found:
            if slicer == k:
                after = changes[(changes > end) & (changes < end + 2 * UI)]
                if after.size:
                    delays.append(after[0] - end)
    if len(delays) < 8:
        raise CharacterisationError(f"only {len(delays)} slicer decisions changed an output")
    return float(np.median(delays))


def children_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def log_value(log, name):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if len(found) != 1:
        raise CharacterisationError(f"the run printed {len(found)} values of {name}")
    return float(found[0])


def characterise_strongarm(folder, corner, common_modes, seed):
    """Each StrongARM's threshold at each mode's window-end common mode: {mode: [threshold of slicer k]}."""
    modes = list(common_modes)
    names = strongarm_deck.instances(len(modes))
    lines = []
    for group in names:
        lines += mismatch_lines(seed, [(None, name) for name in group])
    body = strongarm_deck.deck([common_modes[mode] for mode in modes], lines)
    log = sim.run(sim.compose(body, corner, "model characterisation: StrongARM thresholds"), folder, "strongarm",
                  minutes=10)
    return strongarm_thresholds(log, modes)


def strongarm_thresholds(log, modes):
    """The thresholds that the StrongARM deck printed, by mode, in V; one at the search's bound fails."""
    bound = strongarm_deck.SEARCH * (1 - 2 ** -strongarm_deck.STEPS)
    found = {}
    for group, mode in enumerate(modes):
        values = [log_value(log, f"threshold_{4 * group + k}_mv") * 1e-3 for k in range(4)]
        stuck = [k for k, value in enumerate(values) if abs(value) >= bound * 0.999]
        if stuck:
            raise CharacterisationError(
                f"StrongARM {stuck[0]} decides one way over the whole search of +-{strongarm_deck.SEARCH * 1e3:.0f} "
                f"mV in the {mode} mode, far beyond any mismatch draw, so the cell or its bench is broken")
        found[mode] = values
    return found


# Transmitter and clock path

# Blocks of the bit that only load its clock path and slicers. The slicers stay, because a linear
# load in their place moved the long pad's step tables by 0.7 % and the long window by 0.04 UI at tt.
STANDING_IN = ("rx_retimer", "word_divider")
SAMPLED = ("q0", "q1", "q2", "q3")


def clock_receiver(paths):
    """The receive end of the transmit decks with gates in place of blocks that only load the clock path:
    (text, ports of lane_rx_clock, ports of lane_rx).

    lane_rx_clock is the lane's receiver with the retimer and word divider of its bit replaced by their
    gates, as the delay bench builds its receiver without the data side, and clock_spine_gates, which
    both decks use, is the clock spine with the gate fins of the fifteen idle delay inputs in their place."""
    try:
        blocks = delay.netlist_blocks("\n".join(Path(path).read_text() for path in paths))
        text, ports = receiver_with_gates(blocks)
        spine = spine_with_gates(blocks)
    except delay.MeasurementError as error:
        raise CharacterisationError(f"the clock path's stand-ins: {error}") from None
    lines = text.split("\n")
    spines = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0][0] in "Xx"
              and line.split()[-1] == "clock_spine"]
    if len(spines) != 1:
        raise CharacterisationError(f"lane_rx holds {len(spines)} clock spines, not one")
    lines[spines[0]] = lines[spines[0]].rsplit(" ", 1)[0] + " clock_spine_gates"
    return "\n".join(lines) + "\n" + spine, ports, blocks["lane_rx"][0]


def receiver_with_gates(blocks, dropped=STANDING_IN, sampled=SAMPLED, bit="rx_bit", lane="lane_rx"):
    """Subcircuits rx_bit_clock and lane_rx_clock, with gate loads in place of the bit's blocks named in
    dropped, and the ports of lane_rx_clock. It follows delay.without_data_side, which drops the whole
    data side. The slicer outputs in sampled, which the retimer samples through transmission gates,
    drive the slicers deck's sampling load instead."""
    if bit not in blocks or lane not in blocks:
        raise delay.MeasurementError(f"the netlist has no {bit} or no {lane}")
    bit_ports, bit_elements = blocks[bit]
    gone = [words for words in bit_elements if words[0][0] in "Xx" and delay.instance_nets(words)[1] in dropped]
    kept = [words for words in bit_elements if words not in gone]
    if sorted(delay.instance_nets(words)[1] for words in gone) != sorted(dropped):
        raise delay.MeasurementError(f"{bit} does not hold each of {', '.join(dropped)} once")

    def nets_of(elements):
        found = set()
        for words in elements:
            found.update(delay.instance_nets(words)[0] if words[0][0] in "Xx" else delay.element_nets(words))
        return found

    boundary = (nets_of(kept) & nets_of(gone)) - set(bit_ports)
    if not set(sampled) <= boundary:
        raise delay.MeasurementError(f"the blocks left out of {bit} sample none of {', '.join(sampled)}")
    boundary -= set(sampled)
    if not boundary:
        raise delay.MeasurementError(f"the blocks left out of {bit} load none of its nets")
    fins, capacitors = delay.gate_loads(blocks, gone, boundary)

    # each stand-in sits on the rails of the block it stands in for
    rails = {tuple(delay.instance_nets(words)[0][-2:]) for words in gone}
    if len(rails) != 1:
        raise delay.MeasurementError(f"the blocks left out of {bit} run from {len(rails)} pairs of rails, not one")
    supply, ground = rails.pop()
    loads = delay.standin_lines(fins, capacitors,
                                lambda net, model, bulk: supply if model.lower().startswith("p") else ground)
    loads += [f"Xstandin_{net} {net} {supply} {ground} bench_sample" for net in sampled]

    used = nets_of(kept) | {word for line in loads for word in line.split()[1:5]}
    ports = [port for port in bit_ports if port in used]
    text = [f".subckt {bit}_clock {' '.join(ports)}"] + [" ".join(words) for words in kept] + loads
    text.append(f".ends {bit}_clock")
    lane_text, outer = delay.lane_with_bit(blocks, lane, bit, ports, f"{bit}_clock", f"{lane}_clock")
    text.append(lane_text)
    return slicer_deck.BENCH_CIRCUITS + "\n".join(text), outer


def spine_with_gates(blocks, name="clock_spine", load="delay_input"):
    """Subcircuit clock_spine_gates: the spine with each idle delay input replaced by its input's gate fins.

    Those inputs switch only their own inner nets, so the spine sees their gates, which the stand-ins
    give by model, length and fins on the same rails."""
    if name not in blocks:
        raise delay.MeasurementError(f"the netlist has no {name}")
    ports, elements = blocks[name]
    loads = [words for words in elements if words[0][0] in "Xx" and delay.instance_nets(words)[1] == load]
    if not loads:
        raise delay.MeasurementError(f"{name} holds no {load}")
    fins, capacitors = delay.gate_loads(blocks, loads, {delay.instance_nets(words)[0][0] for words in loads})
    for net, model, length, rail in fins:
        if rail not in ports:
            raise delay.MeasurementError(f"a {load} on {net} has its bulk on {rail}, not on a rail of {name}")
    lines = [" ".join(words) for words in elements if words not in loads]
    lines += delay.standin_lines(fins, capacitors, lambda net, model, bulk: bulk)
    return "\n".join([f".subckt {name}_gates {' '.join(ports)}"] + lines + [f".ends {name}_gates"])


def characterise_transmit(folder, corner, vdd, mode, swing, vref, slicer_load, full_path):
    schedule = transmit_deck.plan(mode, swing, vref, full_path=full_path)
    cells = transmit_deck.line_cells((ROOT / "spice" / "delay_line.sp").read_text())
    includes = [sim.netlist_path()] + [ROOT / "spice" / name for name in LEVELS]
    includes.append(ROOT / "build" / "channel" / f"channel_{mode}.sp")
    for path in includes:
        if not Path(path).exists():
            raise CharacterisationError(f"{path} is missing; run 'make netlists channel' first")
    body = "\n".join(f".include {path}" for path in includes) + "\n"
    receiver = clock_receiver(includes[:-1])
    body += transmit_deck.deck(schedule, f"channel_{mode}", vdd, TRANSMIT_STEP, slicer_load, receiver, cells)
    sim.run(sim.compose(body, corner, f"model characterisation: transmitter and clock path, {mode} trace",
                        netlist=False), folder, "transmit", minutes=30)
    vectors = transmit_deck.probes(full_path, cells)
    read = measure.read_wrdata(folder / "transmit.dat", list(vectors.values()))
    waves = {"time": read["time"]} | {role: read[vector] for role, vector in vectors.items()}
    time_axis = waves["time"]

    def window_of(bit):
        return transmit_deck.window_start(transmit_deck.DATA_FIRST_WINDOW + bit)

    # data pad: levels, isolated steps and their crossings
    bits = schedule.bits
    pad = waves["rx_pad"]
    low, high = extract.settled_levels(time_axis, pad, bits, window_of)
    result = {"low": low, "high": high, "data_delay": {}, "step": {}}
    for bit in extract.isolated_steps(bits, STEP_BEFORE, STEP_AFTER):
        sense = "rise" if bits[bit] else "fall"
        run = next((n for n in range(bit, len(bits)) if bits[n] != bits[bit]), len(bits)) - bit
        start = window_of(bit)
        result["step"][sense] = extract.step_response(time_axis, pad, start, low, high, run * UI, tables.GRID,
                                                      sense == "rise")
        result["data_delay"][sense] = extract.crossing_after(time_axis, pad, (low + high) / 2, sense, start,
                                                             3 * UI) - start
    if set(result["step"]) != {"rise", "fall"}:
        raise CharacterisationError(f"the {mode} pattern gave no isolated rising and falling step")

    # the pad's crossings of vref, as the lane takes each bit's start from them
    near = (result["data_delay"]["rise"] + result["data_delay"]["fall"]) / 2
    result["data_crossing"] = extract.crossing_delay(time_axis, pad, vref, window_of(0), window_of(len(bits)) + near,
                                                     window_of(0), near)

    # clock pad: crossing of every TX window after the receiver has settled
    clock = waves["rxck_pad"]
    settled = time_axis > transmit_deck.START + transmit_deck.RECEIVER_SETTLE / 2
    level = float(np.mean(clock[settled]))
    delays = {k: [] for k in range(4)}
    for window in range(int(transmit_deck.RECEIVER_SETTLE / UI), int((time_axis[-1] - 3 * UI - transmit_deck.START) / UI)):
        start = transmit_deck.window_start(window)
        sense = "rise" if window % 2 == 0 else "fall"
        delays[window % 4].append(extract.crossing_after(time_axis, clock, level, sense, start, 2 * UI) - start)
    result["clock_delay"] = [float(np.median(delays[k])) for k in range(4)]
    result["clock_level"] = level

    # clock path: receiver, then line and divider when the whole path ran
    if full_path:
        nodes = [waves["ck8"]] + [waves[f"cell{index}"] for index in range(len(cells) - 1)] + [waves["ck8d"]]
        records = extract.trace_clock(time_axis, clock, level, nodes, [waves[f"ph{k}"] for k in range(4)], vdd,
                                      [ports for ports, _ in cells], schedule.code_changes,
                                      transmit_deck.START + transmit_deck.RECEIVER_SETTLE / 2)
        receiver, line, divider, senses = extract.clock_delays(records)
        result |= {"receiver": receiver, "line": line, "divider": divider, "senses": senses}
    else:
        receiver = {}
        for sense in ("rise", "fall"):
            found = []
            for crossing in measure.crossings(time_axis, clock, level, sense):
                if transmit_deck.START + transmit_deck.RECEIVER_SETTLE < crossing < time_axis[-1] - 2 * UI:
                    found.append(extract.crossing_after(time_axis, waves["ck8"], vdd / 2, sense, crossing, UI)
                                 - crossing)
            if not found:
                raise CharacterisationError(f"no {sense} clock edge reached the receiver's output")
            receiver[sense] = float(np.median(found))
        result["receiver"] = receiver
    return result


# Tables

def pad_tables(mode, transmit, slicers, rscale):
    """Windowed victim and coupling tables of one mode."""
    trace = TRACES[mode]
    swing = transmit["high"] - transmit["low"]
    load = slicers["load"]
    termination = 1 / (50 * rscale) if mode == "long" else 0.0

    def admittance(frequency):
        return termination + 2j * math.pi * np.asarray(frequency)[:, None] * load * np.ones(4)

    density, opening, opening_start, closing, closing_start = tables.aperture_edges(slicers[mode]["aperture_fit"])
    edges = (("open", opening, opening_start, 1.0), ("close", closing, closing_start, -1.0))
    # A fall's tables carry its sign and the closing edge's its own, so the model adds every value alike.
    values = {f"{mode}_aperture_density": density}
    for sense, sign in (("rise", 1.0), ("fall", -1.0)):
        step = tables.settled_step(transmit["step"][sense])
        coupled = tables.coupling_step(step, swing, trace, 50 * rscale, admittance)
        for edge, shape, start, edge_sign in edges:
            values[f"{mode}_victim_{sense}_{edge}"] = sign * edge_sign * tables.edge_table(
                step * swing, swing, shape, start, density)
            values[f"{mode}_fext_{sense}_{edge}"] = sign * edge_sign * tables.edge_table(
                coupled, 0.0, shape, start, density)
        values[f"{mode}_victim_{sense}_pad"] = sign * tables.remainder_table(step * swing, swing)
    return values


def parameter_set(corner_name, transmit, slicers, thresholds, rscale):
    values = {"ui": UI, "grid": tables.GRID, "tau_first": tables.table_taus()[0],
              "decision_delay": slicers["decision_delay"], "slicer_load": slicers["load"]}
    long_path = transmit["long"]
    for sense in ("rise", "fall"):
        codes, delays = long_path["line"][sense]
        values[f"line_{sense}_code"] = codes
        values[f"line_{sense}_delay"] = delays
    values["divider"] = [long_path["divider"][k] for k in range(4)]
    values["phase_sense"] = [1 if long_path["senses"][k] == "rise" else 0 for k in range(4)]
    trim_mode, trim = slicers["trim"]
    codes = sorted(trim)
    for mode in ("long", "short"):
        found, sent = slicers[mode], transmit[mode]
        values[f"{mode}_vref"] = found["vref"]
        values[f"{mode}_low"] = sent["low"]
        values[f"{mode}_high"] = sent["high"]
        values[f"{mode}_receiver"] = [sent["receiver"]["rise"], sent["receiver"]["fall"]]
        values[f"{mode}_data_delay"] = [sent["data_delay"]["rise"], sent["data_delay"]["fall"]]
        values[f"{mode}_data_crossing"] = sent["data_crossing"]
        values[f"{mode}_clock_delay"] = sent["clock_delay"]
        values[f"{mode}_transfer_input"] = found["transfer_input"]
        values[f"{mode}_transfer_output"] = np.concatenate([found["transfer_output"][k] for k in range(4)])
        values[f"{mode}_offset"] = found["offset"]
        values[f"{mode}_gain"] = found["gain"]
        values[f"{mode}_common_mode"] = found["common_mode"]
        values[f"{mode}_threshold"] = thresholds[mode]
        values[f"{mode}_cal_difference"] = found["cal_difference"]
        # the trim adds a charge at one output, so its shift there carries over between modes
        values[f"{mode}_trim_code"] = codes
        values[f"{mode}_trim_output"] = [trim[code][0] for code in codes]
        values[f"{mode}_trim_ratio"] = [trim[code][1] for code in codes]
        values[f"{mode}_aperture"] = found["aperture"]
        values[f"{mode}_aperture_fit"] = found["aperture_fit"]
        values |= pad_tables(mode, sent, slicers, rscale)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff (default: signoff's header, else tt)")
    parser.add_argument("--folder", default=None, help="run folder (default: $SIGNOFF_DIR, else build/runs/model/CORNER)")
    parser.add_argument("--out", default=None, help="parameter file (default: model_params.txt in the run folder)")
    parser.add_argument("--swing-long", type=int, default=SWING_LONG)
    parser.add_argument("--swing-short", type=int, default=SWING_SHORT)
    parser.add_argument("--vref-long", type=float, default=VREF["long"])
    parser.add_argument("--vref-short", type=float, default=VREF["short"])
    parser.add_argument("--mismatch-seed", default=None, help="named seed of trolleylink.mismatch for the slicers")
    args = parser.parse_args(argv)
    try:
        path, figures = characterise(args)
    except (CharacterisationError, sim.SimulationError, extract.ExtractionError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"note: parameters in {path}")
    return 0


def corner_and_folder(corner, folder):
    signed = bool(os.environ.get("SIGNOFF_HEADER")) and corner is None
    corner = None if signed else (corner or "tt")
    name = os.environ.get("SIGNOFF_CORNER", "signoff") if signed else corner
    if folder:
        folder = Path(folder)
    elif signed:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "runs" / "model" / corner
    return corner, name, folder


def characterise(args):
    """Run every deck of one corner in series and write the parameter file; returns (path, figures)."""
    began = time.process_time()
    corner, name, folder = corner_and_folder(args.corner, args.folder)
    header = sim.header_text(corner)
    vdd = sim.header_vdd(header)
    rscale = header_parameter(header, "rscale")
    vrefs = {"long": args.vref_long, "short": args.vref_short}
    swings = {"long": args.swing_long, "short": args.swing_short}
    for mode, swing in swings.items():
        if not 0 <= swing <= 15:
            raise CharacterisationError(f"the {mode} swing code {swing} is not a 4-bit code")

    seconds = {}
    before = children_seconds()
    slicers = characterise_slicers(folder / "slicers", corner, vdd, vrefs, args.mismatch_seed)
    seconds["slicers"], before = children_seconds() - before, children_seconds()
    thresholds = characterise_strongarm(folder / "strongarm", corner,
                                        {mode: slicers[mode]["common_mode"] for mode in ("long", "short")},
                                        args.mismatch_seed)
    seconds["strongarm"], before = children_seconds() - before, children_seconds()
    transmit = {}
    for mode in ("long", "short"):
        transmit[mode] = characterise_transmit(folder / f"transmit_{mode}", corner, vdd, mode, swings[mode],
                                               vrefs[mode], slicers["load"], full_path=mode == "long")
        seconds[f"transmit_{mode}"], before = children_seconds() - before, children_seconds()
    values = parameter_set(name, transmit, slicers, thresholds, rscale)
    values["swing"] = [swings["long"], swings["short"]]
    values["vdd"] = vdd

    path = (Path(args.out) if args.out else folder / "model_params.txt").resolve()
    params.write(path, values, f"# generated by benches/model/characterise.py: model parameters at corner {name}, "
                               "from schematic runs")
    figures = {f"cpu_{deck}_s": value for deck, value in seconds.items()}
    figures |= {
        "long_high_mv": transmit["long"]["high"] * 1e3, "short_high_mv": transmit["short"]["high"] * 1e3,
        "long_gain": slicers["long"]["gain"], "short_gain": slicers["short"]["gain"],
        "line_range_ps": (values["line_rise_delay"][-1] - values["line_rise_delay"][0]) * 1e12,
        "decision_delay_ps": slicers["decision_delay"] * 1e12,
        "long_cal_difference_mv": max(abs(value) for value in slicers["long"]["cal_difference"]) * 1e3,
        "short_cal_difference_mv": max(abs(value) for value in slicers["short"]["cal_difference"]) * 1e3,
        "cpu_s": time.process_time() - began + children_seconds(),
    }
    return path, figures


if __name__ == "__main__":
    sys.exit(main())
