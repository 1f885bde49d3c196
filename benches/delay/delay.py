#!/usr/bin/env python3
"""Delay bench: the lane's receive clock path, fed by the TX clock copy through each mode's trace."""

import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from trolleylink import codes, sim  # noqa: E402
from trolleylink.measure import crossings, read_wrdata  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI
# At 1.5 ps a delay carries up to about 0.04 ps of integration error. That is small against the
# steps and the duty, but reads as up to about 13 % in the rise-fall step mismatch, where runs of
# single codes at 0.75 ps find under 2 %. Against 0.25 ps steps, the whole line reads 2.4 % slow at
# tt and the range at ff 0.9 ps short; a 3 ps step would read the line 9 % slow.
TIME_STEP = 1.5e-12
CALIBRATION_STEP = 4e-12
# With Newton's defaults of 1 uV and 1 pA, 3.4 ns of the sweep at ss took 44 % more CPU time, on
# the same time points, for delays and high times that agree to 0.002 ps.
SOLVER_OPTIONS = "klu vntol=1e-3 abstol=1e-9"
CODES = 128
CODE_RESISTANCE = 1e3
CODE_RAMP = 5e-12          # code edges, through the code resistance
GUARD = 5e-12              # kept free after an edge leaves a cell, before its code moves
# After a code edge starts, a clock edge through its cell is slowed or sped up for a while by the
# charge that the switches couple in. These are the times after which the error is under 0.03 ps at ss.
SETTLE = {"b0": 22e-12, "b1": 22e-12, "thermometer": 55e-12}
SUPPLY_RAMP = 50e-12       # from 0 V, so that the operating point is trivial
RESET_END = 600e-12        # after the forwarded clock reaches the delay line
DIVIDER_START = 150e-12    # after rst_sync falls, before the first edge that counts
INPUT_SETTLE = 2.2e-9      # coupling and bias of the clock receiver settled to 0.05 ps of duty at ss
# The receiver settles faster at tt and ff. The runs start as soon as the calibration run's ck8
# high and low times move by less than SETTLED_CHANGE a period, over SETTLED_PERIODS periods
# with code 0, and INPUT_SETTLE bounds that. The 4 ps calibration step leaves about 0.02 ps of
# noise on them. Settled so, a 1.5 ps run at tt is 0.02 ps off its final high time.
SETTLED_CHANGE = 0.03e-12
SETTLED_PERIODS = 2
CALIBRATION_SWITCH = 1.7e-9
CALIBRATION_END = 2.55e-9
TAIL = 100e-12             # after the next edge, so that the last clean edge has launched its phases
# The phases' spacing is the line's half period, which the clock-path runs take at every code, plus
# the divider's and phase buffers' own skew, which the code hardly moves. So the whole receiver runs
# only at the shortest line and at the top of the thermometer with the binary cell idle. Runs that
# also took codes 3 or 4, 64, 119 and 127 found their worst spacing at one of these two, or 0.002 ps
# above it, in both modes at tt, ss and ff. Their settled half periods in both modes also anchor the
# other mode's decomposition.
QUADRATURE_CODES = (0, 124)
# A large step stretches one half period by about 105 ps at ss, and the first phase spacing after
# it read about 0.3 ps further from a UI than at a steady code. So the spacings start at a code's
# third clean edge, and seven clean edges still give all four.
QUADRATURE_EDGES = 7
QUADRATURE_SETTLE = 2
LINE = ROOT / "spice" / "delay_line.sp"
LEVELS = [ROOT / "spice" / name for name in ("tx_clock.sp", "delay_line.sp", "rx_slicers.sp", "rx_bit.sp", "lane.sp")]
CHANNELS = ROOT / "build" / "channel"
RECEIVER = "xrx"
BIT = "xrx.xbit"

# TX clock copy and receiver as the lane runs them, at each mode's register levels
TX_START = 100e-12
TX_EDGE = 10e-12
MODES = {
    "long": {"channel": "channel_long.sp", "swing": "SWING_LONG", "mode_long": 1, "vref": 0.08},
    "short": {"channel": "channel_short.sp", "swing": "SWING_SHORT", "mode_long": 0, "vref": 0.23},
}
# The line sits behind the receiver, so its sweep runs in one mode. The other mode's half periods
# at every code are that mode's receiver high and low times plus the line's own change per code,
# and the excess that the line adds to the change of its input, found in both modes' whole receivers.
SWEEP_MODE = "long"
# the worst miss of the decomposed half periods against a mode's own sweep that --check-decomposition accepts
DECOMPOSITION_TOLERANCE_PS = 0.05
PAD_CAPACITANCE = 150e-15
BITS = ["b0", "b1"] + [f"t{j}" for j in range(1, 32)]
BINARY_LEVELS = (0, 31)
PHASES = ["ph0", "ph1", "ph2", "ph3"]
# a bit's data side, carried only by the quadrature run
DATA_SIDE = ("rx_slicers", "rx_retimer", "word_divider")
# bit ports shared by the divider and the data side
SHARED_PORTS = ("rst",)


class MeasurementError(RuntimeError):
    pass


# Code and line structure

def code_bits(code):
    """Port values of a 7-bit code: b0 and b1 binary, t1..t31 thermometer of code div 4."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"delay code {code!r} is not an integer in 0..127")
    bits = {"b0": code & 1, "b1": (code >> 1) & 1}
    bits.update({f"t{j}": int((code >> 2) >= j) for j in range(1, 32)})
    return bits


def sweep_order():
    """The codes taken, level by level with the binary part up and down in turn, so each step moves one cell.

    Every level gives its binary codes 0 and 3, so both sides of every carry into the thermometer
    are taken. The levels in BINARY_LEVELS give all four binary codes, for the binary cell's own steps.
    The clock-path runs take these 68 codes for the steps, the range, the reversals and the duty."""
    order = []
    for level in range(32):
        binary = range(4) if level in BINARY_LEVELS else (0, 3)
        if level % 2:
            binary = reversed(binary)
        order += [4 * level + b for b in binary]
    return order


def line_cells(text):
    """Cells of the delay line in order: input node, output node and the code ports on its loads."""
    cells = []
    for line in text.split("\n"):
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and fields[-1] == "delay_cell":
            if len(fields) != 10:
                raise MeasurementError(f"delay_cell instance with {len(fields) - 2} ports: {line.strip()}")
            loads = [(port, weight) for port, weight in zip(fields[3:7], (1, 1, 2, 4))]
            cells.append({"name": fields[0], "in": fields[1], "out": fields[2], "loads": loads})
    if not cells:
        raise MeasurementError("no delay_cell instance in the delay line")
    for before, after in zip(cells, cells[1:]):
        if before["out"] != after["in"]:
            raise MeasurementError(f"{after['name']} does not follow {before['name']}")
    if cells[0]["in"] != "in" or cells[-1]["out"] != "out":
        raise MeasurementError("the delay line does not run from in to out")
    return cells


def cell_units(cell, code):
    """Units of load switched in on one cell at a code (a tied-off load counts as off)."""
    bits = code_bits(code)
    return sum(weight for port, weight in cell["loads"] if bits.get(port, 0))


def bit_cells(cells):
    """Index of the one cell that each code bit switches."""
    owners = {}
    for index, cell in enumerate(cells):
        for port, _ in cell["loads"]:
            if port in BITS:
                if owners.get(port, index) != index:
                    raise MeasurementError(f"{port} switches more than one cell, so a step can't be timed")
                owners[port] = index
    missing = [bit for bit in BITS if bit not in owners]
    if missing:
        raise MeasurementError(f"code bits that switch no cell: {missing}")
    return owners


# Edges through the line

def trace_edges(time_axis, nodes, vdd, start, stop):
    """Each line input edge in [start, stop), followed node by node to the output.

    nodes are the waveforms at the line input, after each cell, and at the output. An edge at
    one node is the first crossing of the same sense at the next node, as a cell never inverts
    and its delay is under half a period. Returns (sense, times at every node) in input order."""
    if len(nodes) < 2:
        raise MeasurementError("an edge needs at least an input and an output node")
    level = vdd / 2
    found = [{sense: crossings(time_axis, values, level, sense) for sense in ("rise", "fall")} for values in nodes]
    edges = []
    for sense in ("rise", "fall"):
        for first in found[0][sense]:
            if not start <= first < stop:
                continue
            times = [first]
            for node in found[1:]:
                later = node[sense][node[sense] > times[-1]]
                if later.size == 0 or later[0] - times[-1] > UI:
                    break
                times.append(later[0])
            if len(times) == len(nodes):
                edges.append((sense, np.array(times)))
    if not edges:
        raise MeasurementError(f"no edge crossed the line between {start:.3e} and {stop:.3e} s")
    edges.sort(key=lambda edge: edge[1][0])
    return edges


def settle_time(bit):
    return SETTLE.get(bit, SETTLE["thermometer"])


def code_seen(edge_times, owners, changes, guard=GUARD):
    """The code that an edge met in every cell, or None when a code step came too close to it.

    changes maps each bit to its (start time, new value) list, sorted, with the value before the
    first step under the key (bit, 'initial')."""
    bits = {}
    for bit, cell in owners.items():
        enter, leave = edge_times[cell], edge_times[cell + 1] + guard
        value = changes[(bit, "initial")]
        for start, new in changes[bit]:
            if start + settle_time(bit) <= enter:
                value = new
            elif start < leave:
                return None
        bits[bit] = value
    code = bits["b0"] + 2 * bits["b1"]
    level = sum(bits[f"t{j}"] for j in range(1, 32))
    if any(bits[f"t{j}"] != int(j <= level) for j in range(1, 32)):
        raise MeasurementError(f"an edge met thermometer bits that are not a thermometer: {bits}")
    return code + 4 * level


def phase_events(time_axis, phases, vdd, out_edges):
    """The divider event that each output edge starts: (rising phase index, its time, complement's fall).

    A rising ck raises ph0 or ph2 and a falling ck raises ph1 or ph3, within half a period."""
    level = vdd / 2
    rises = [crossings(time_axis, values, level, "rise") for values in phases]
    falls = [crossings(time_axis, values, level, "fall") for values in phases]
    events = []
    for sense, when in out_edges:
        candidates = (0, 2) if sense == "rise" else (1, 3)
        best = None
        for k in candidates:
            later = rises[k][(rises[k] > when) & (rises[k] < when + PERIOD)]
            if later.size and (best is None or later[0] < best[1]):
                best = (k, later[0])
        if best is None:
            raise MeasurementError(f"no phase rose after the ck edge at {when:.4e} s")
        k, rise = best
        opposite = (k + 2) % 4
        fall = falls[opposite][(falls[opposite] > when) & (falls[opposite] < when + PERIOD)]
        if fall.size == 0:
            raise MeasurementError(f"ph{opposite} did not fall after the ck edge at {when:.4e} s")
        events.append((k, rise, fall[0]))
    return events


# Figures

def code_table(records, codes):
    """Mean rising and falling delay of each of the codes from (code, sense, delay) records."""
    rise, fall = np.full(len(codes), np.nan), np.full(len(codes), np.nan)
    for table, sense in ((rise, "rise"), (fall, "fall")):
        for index, code in enumerate(codes):
            values = [delay for c, s, delay in records if c == code and s == sense]
            if values:
                table[index] = np.mean(values)
    missing = [code for code, r, f in zip(codes, rise, fall) if np.isnan(r) or np.isnan(f)]
    if missing:
        raise MeasurementError(f"codes without a clean rising and falling edge: {missing[:12]}")
    return rise, fall


def check_codes(codes):
    """The codes must rise, span the range and hold both sides of every carry into the thermometer."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 2 or np.any(np.diff(codes) <= 0):
        raise MeasurementError("the codes must be a rising list")
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise MeasurementError(f"the codes must run from 0 to {CODES - 1}")
    taken = set(codes.tolist())
    missing = [4 * level + 3 for level in range(31) if not {4 * level + 3, 4 * level + 4} <= taken]
    if missing:
        raise MeasurementError(f"carries without both of their codes, from: {missing[:8]}")
    return codes


def step_figures(codes, rise, fall):
    """Largest step, range, reversals and the worst rising-to-falling step difference.

    Steps and their mismatch come from neighbouring codes that were both taken; a reversal is any
    fall in delay from one code taken to the next."""
    codes = check_codes(codes)
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    if rise.shape != codes.shape or fall.shape != codes.shape:
        raise MeasurementError(f"delays of {codes.size} codes are needed, not {rise.shape} and {fall.shape}")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise MeasurementError("a delay is not a finite number")
    rise_steps, fall_steps = np.diff(rise), np.diff(fall)
    unit = np.diff(codes) == 1
    mean_steps = (rise_steps + fall_steps) / 2

    # a reversed step counts as a reversal, not as a mismatch
    forward = unit & (mean_steps > 0)
    if not np.any(forward):
        raise MeasurementError("no single-code step adds delay")
    mismatch = float(np.max(np.abs(rise_steps - fall_steps)[forward] / mean_steps[forward])) * 100
    return {
        "step_ps": float(max(rise_steps[unit].max(), fall_steps[unit].max())) * 1e12,
        "range_ps": float(min(rise[-1] - rise[0], fall[-1] - fall[0])) * 1e12,
        "reversals": int(np.count_nonzero((rise_steps < 0) | (fall_steps < 0))),
        "rise_fall_step_mismatch_pct": mismatch,
    }


def half_periods(time_axis, wave, vdd, start, stop):
    """Mean high and low times of a clock over its whole high and low phases between start and stop."""
    level = vdd / 2
    rises = crossings(time_axis, wave, level, "rise")
    falls = crossings(time_axis, wave, level, "fall")
    rises, falls = rises[(rises >= start) & (rises <= stop)], falls[(falls >= start) & (falls <= stop)]
    highs = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    lows = [rises[rises > fall][0] - fall for fall in falls if np.any(rises > fall)]
    if len(highs) < 2 or len(lows) < 2:
        raise MeasurementError(f"the clock has fewer than two high and two low times between {start:.4e} and {stop:.4e} s")
    highs, lows = np.array(highs), np.array(lows)
    if np.any(highs > PERIOD) or np.any(lows > PERIOD):
        raise MeasurementError("the clock missed an edge: a high or low time is over a period")
    return float(np.mean(highs)), float(np.mean(lows))


def pair_errors(pairs):
    """Worst |spacing - UI| over (earlier, later) time pairs, in ps."""
    if not pairs:
        raise MeasurementError("no pair of edges to measure a spacing")
    spacing = np.array([later - earlier for earlier, later in pairs])
    if not np.all(np.isfinite(spacing)) or np.any(spacing <= 0):
        raise MeasurementError("a spacing is not a positive finite time")
    return float(np.max(np.abs(spacing - UI))) * 1e12


# The clock path without the data side

def netlist_blocks(text):
    """{name: (ports, element lines split into words)} of a netlist, continuation lines joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    blocks, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise MeasurementError(f"a .subckt line without a name: {line.strip()}")
            name = words[1]
            blocks[name] = ([word for word in words[2:] if "=" not in word and word != "params:"], [])
        elif words[0].lower().startswith(".ends"):
            name = None
        elif name is not None and not words[0].startswith("."):
            blocks[name][1].append(words)
    return blocks


def instance_nets(words):
    """Nets and subcircuit of an X line, whose parameters follow the subcircuit's name."""
    args = []
    for word in words[1:]:
        if "=" in word or word == "params:" or "{" in word:
            break
        args.append(word)
    if len(args) < 2:
        raise MeasurementError(f"an instance without nets: {' '.join(words)}")
    return args[:-1], args[-1]


def element_nets(words):
    """Nets of a device, resistor or capacitor line."""
    kind = words[0][0].upper()
    count = {"N": 4, "R": 2, "C": 2, "L": 2}.get(kind)
    if count is None or len(words) < count + 2:
        raise MeasurementError(f"an element that the bench can't read: {' '.join(words)}")
    return words[1:1 + count]


def device_parameter(words, key):
    for word in words[6:]:
        if word.lower().startswith(key + "="):
            return word.split("=", 1)[1]
    raise MeasurementError(f"{words[0]} gives no {key}")


def gate_loads(blocks, instances, boundary):
    """Gate fins and capacitors that the given instances hang on the boundary nets of their parent.

    Returns {(net, model, length, bulk): fins} and [(net, other node, value)]. Anything else that
    touches a boundary net (a drain, a source, a resistor) can't be stood in for by gates, so it
    raises."""
    fins, capacitors = {}, []

    def visit(name, nets, path):
        if name not in blocks:
            raise MeasurementError(f"subcircuit {name} is not in the netlist")
        ports, elements = blocks[name]
        if len(ports) != len(nets):
            raise MeasurementError(f"{path.rstrip('.')} has {len(nets)} nets for the {len(ports)} ports of {name}")
        mapping = dict(zip(ports, nets))

        def net(local):
            return mapping.get(local, local if local == "0" else path + local)

        for words in elements:
            kind = words[0][0].upper()
            if kind == "X":
                args, child = instance_nets(words)
                visit(child, [net(arg) for arg in args], f"{path}{words[0]}.")
                continue
            nodes = [net(node) for node in element_nets(words)]
            touched = [node for node in nodes if node in boundary]
            if not touched:
                continue
            where = f"{path}{words[0]}"
            if kind == "N":
                drain, gate, source, bulk = nodes
                if {drain, source, bulk} & boundary or gate not in boundary:
                    raise MeasurementError(f"{where} reaches {touched[0]} through a drain, source or bulk")
                if "." in bulk:
                    raise MeasurementError(f"{where} has its bulk on an inner net, {bulk}")
                key = (gate, words[5], device_parameter(words, "l"), bulk)
                fins[key] = fins.get(key, 0) + int(device_parameter(words, "nfin"))
            elif kind == "C" and len(touched) == 1:
                other = nodes[1] if nodes[0] in boundary else nodes[0]
                if "." in other:
                    raise MeasurementError(f"{where} ties {touched[0]} to an inner net, {other}")
                capacitors.append((touched[0], other, " ".join(words[3:])))
            else:
                raise MeasurementError(f"{where} on {touched[0]} is not a gate or a capacitor to a rail")

    for words in instances:
        args, child = instance_nets(words)
        visit(child, args, f"{words[0]}.")
    return fins, capacitors


def standin_lines(fins, capacitors, rail_of):
    """Gate stand-ins: one device for each net, model, length and rail with its fins summed, where
    rail_of(net, model, bulk) gives the rail, and then the capacitors."""
    merged = {}
    for (net, model, length, bulk), count in fins.items():
        key = (net, model, length, rail_of(net, model, bulk))
        merged[key] = merged.get(key, 0) + count
    lines = [f"Nstandin_{net}_{model} {rail} {net} {rail} {rail} {model} l={length} nfin={count} "
             f"asej={{ {count} * 0.9e-15 }} adej={{ {count} * 0.9e-15 }} "
             f"psej={{ {count} * 27e-9 + 66e-9 }} pdej={{ {count} * 27e-9 + 66e-9 }}"
             for (net, model, length, rail), count in sorted(merged.items())]
    return lines + [f"Cstandin_{net}_{k} {net} {other} {value}" for k, (net, other, value) in enumerate(capacitors)]


def lane_with_bit(blocks, lane, bit, bit_ports, name, lane_name):
    """Subcircuit lane_name: lane with its instance of bit taken from subcircuit name, whose ports are
    bit_ports, and the ports of lane_name."""
    lane_ports, lane_elements = blocks[lane]
    body = []
    for words in lane_elements:
        if words[0][0] in "Xx" and instance_nets(words)[1] == bit:
            mapping = dict(zip(blocks[bit][0], instance_nets(words)[0]))
            words = [words[0]] + [mapping[port] for port in bit_ports] + [name]
        body.append(words)
    used = {net for words in body for net in (instance_nets(words)[0] if words[0][0] in "Xx" else element_nets(words))}
    outer = [port for port in lane_ports if port in used]
    text = [f".subckt {lane_name} {' '.join(outer)}"] + [" ".join(words) for words in body] + [f".ends {lane_name}"]
    return "\n".join(text), outer


def without_data_side(blocks, bit="rx_bit", lane="lane_rx"):
    """Subcircuits lane_rx_clock and rx_bit_clock: the lane's receiver with the data side of its bit
    taken out and gate loads in its place, and the ports of lane_rx_clock."""
    if bit not in blocks or lane not in blocks:
        raise MeasurementError(f"the netlist has no {bit} or no {lane}")
    bit_ports, bit_elements = blocks[bit]
    dropped = [words for words in bit_elements if words[0][0] in "Xx" and instance_nets(words)[1] in DATA_SIDE]
    kept = [words for words in bit_elements if words not in dropped]
    if sorted(instance_nets(words)[1] for words in dropped) != sorted(DATA_SIDE):
        raise MeasurementError(f"{bit} does not hold each of {', '.join(DATA_SIDE)} once")

    def nets_of(elements):
        found = set()
        for words in elements:
            found.update(instance_nets(words)[0] if words[0][0] in "Xx" else element_nets(words))
        return found

    kept_nets, dropped_nets = nets_of(kept), nets_of(dropped)
    boundary = (kept_nets & dropped_nets) - (set(bit_ports) - set(SHARED_PORTS))
    if not {f"ph{k}" for k in range(4)} <= boundary:
        raise MeasurementError(f"the phases of {bit} do not reach its data side: {sorted(boundary)}")
    fins, capacitors = gate_loads(blocks, dropped, boundary)

    # Stand-ins sit on the rails of the clock-path block on their net. An ideal supply that carries
    # nothing but their gate current (vdd_rx here) took four times the Newton iterations, and the
    # gate load is the same on either rail.
    rails = {}
    for net in boundary:
        drivers = [instance_nets(words)[0] for words in kept if words[0][0] in "Xx" and net in instance_nets(words)[0]]
        if len(drivers) != 1:
            raise MeasurementError(f"{net} of {bit} reaches {len(drivers)} blocks of the clock path, not one")
        rails[net] = tuple(drivers[0][-2:])
    loads = standin_lines(fins, capacitors,
                          lambda net, model, bulk: rails[net][0] if model.lower().startswith("p") else rails[net][1])

    body = [" ".join(words) for words in kept] + loads
    used = nets_of(kept) | {word for line in loads for word in line.split()[1:5]}
    ports = [port for port in bit_ports if port in used]
    text = [f".subckt {bit}_clock {' '.join(ports)}"] + body + [f".ends {bit}_clock"]
    if lane not in blocks:
        raise MeasurementError(f"the netlist has no {lane}")
    lane_text, outer = lane_with_bit(blocks, lane, bit, ports, f"{bit}_clock", f"{lane}_clock")
    return "\n".join(text + [lane_text]), outer


def with_gate_loads(blocks, parent, kinds, rails, name):
    """Subcircuit name: parent with its instances of kinds taken out and gate stand-ins on the nets
    that they share with the rest of parent, and the ports of name.

    Loads that hung only on the outputs of the dropped instances go with them, and so do ports
    that only they used. A pmos stand-in sits on rails[0], an nmos one on rails[1]."""
    if parent not in blocks:
        raise MeasurementError(f"the netlist has no {parent}")
    ports, elements = blocks[parent]
    dropped = [words for words in elements if words[0][0] in "Xx" and instance_nets(words)[1] in kinds]
    if not dropped:
        raise MeasurementError(f"{parent} holds none of {', '.join(sorted(kinds))}")

    def nets_of(words):
        return instance_nets(words)[0] if words[0][0] in "Xx" else element_nets(words)

    dropped_nets = {net for words in dropped for net in nets_of(words)} - set(rails) - {"0"}
    instances = [words for words in elements if words[0][0] in "Xx" and words not in dropped]
    reached = {net for words in instances for net in nets_of(words)}
    kept = [words for words in elements if words not in dropped
            and (words[0][0] in "Xx" or not set(nets_of(words)) & (dropped_nets - reached))]
    boundary = dropped_nets & reached
    if not boundary:
        raise MeasurementError(f"the {', '.join(sorted(kinds))} in {parent} load no net of the rest")
    fins, capacitors = gate_loads(blocks, dropped, boundary)

    loads = standin_lines(fins, capacitors,
                          lambda net, model, bulk: rails[0] if model.lower().startswith("p") else rails[1])
    used = {net for words in kept for net in nets_of(words)} | {word for line in loads for word in line.split()[1:5]}
    outer = [port for port in ports if port in used]
    text = [f".subckt {name} {' '.join(outer)}"] + [" ".join(words) for words in kept] + loads + [f".ends {name}"]
    return "\n".join(text), outer


def clock_line(blocks, lane="lane_rx_clock", bit="rx_bit_clock"):
    """lane_rx_line: lane_rx_clock with gates in place of the divider and phase buffer behind the
    delay line, and its ports."""
    bit_text, bit_ports = with_gate_loads(blocks, bit, {"divider2", "phase_buffer"}, ("vdd_ck", "vss"), "rx_bit_line")
    if lane not in blocks:
        raise MeasurementError(f"the netlist has no {lane}")
    lane_text, outer = lane_with_bit(blocks, lane, bit, bit_ports, "rx_bit_line", "lane_rx_line")
    return bit_text + "\n" + lane_text, outer

# Decks

def probe_names(cells, receiver="clock"):
    """The line's nodes from ck8 to ck8d, then the phases and rst_sync where the receiver has a divider."""
    line = [f"{RECEIVER}.ck8"] + [f"{BIT}.xdelay.{cell['out']}" for cell in cells[:-1]] + [f"{BIT}.ck8d"]
    if receiver == "line":
        return line
    return line + [f"{BIT}.{phase}" for phase in PHASES] + [f"{BIT}.rst_sync"]


def clock_trace(text):
    """The clock line of a channel file as a subcircuit of its own, clock_trace clk_tx clk_rx.

    The generated channel couples the data lines to each other and leaves the clock line alone, so
    the bench drops the quiet data lines, which would cost more to solve than the clock path."""
    blocks, name, lines = {}, None, []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, lines = words[1], [line]
        elif name is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                blocks[name] = lines
                name = None
    lines_name = [key for key in blocks if key.startswith("line_")]
    pads_name = [key for key in blocks if key.startswith("channel_")]
    if len(lines_name) != 1 or len(pads_name) != 1:
        raise MeasurementError("the channel file holds no single line_ and channel_ subcircuit")

    def clock_part(block):
        kept = []
        for line in block[1:-1]:
            words = line.split()
            if not words or words[0].startswith("*") or words[-1] in lines_name:
                continue
            ours = "clk" in words[0].lower()
            touches = any(word.startswith("clk") for word in words[1:]) or any(
                word.lower().startswith("lclk") for word in words[1:] if words[0][0] in "Kk")
            if touches and not ours:
                raise MeasurementError(f"the clock line is coupled to another line: {line.strip()}")
            if ours:
                nodes = words[1:3]
                if words[0][0] in "Xx":
                    nodes = [word for word in words[1:] if "=" not in word and word != "params:"][:-1]
                if not all(node.startswith("clk") or node == "0" for node in nodes):
                    raise MeasurementError(f"a clock element reaches another line: {line.strip()}")
                kept.append(line)
        return kept

    elements = clock_part(blocks[lines_name[0]]) + clock_part(blocks[pads_name[0]])
    if not any(line.split()[0].lower().startswith("lclk") for line in elements):
        raise MeasurementError("the channel file has no clock line")
    parts = [line for key, block in blocks.items() if key not in lines_name + pads_name for line in block]
    return "\n".join(parts + [".subckt clock_trace clk_tx clk_rx"] + elements + [".ends clock_trace"])


def logic_level(value):
    return "{vdd}" if value else "0"


def code_source(bit, points, width=100):
    """A code line's source as a B source through (time, level) points, held at its last level.

    A PWL source puts a breakpoint at each corner, where ngspice cuts its step. On a step that moved
    every line those cuts moved the edges then in the line by up to 0.28 ps at ff."""
    times = [time for time, _ in points]
    if not points or times[0] != 0 or any(later <= earlier for earlier, later in zip(times, times[1:])) or times[-1] >= 1:
        raise MeasurementError(f"the points of {bit} must start at 0 and rise strictly within a second")
    pairs = [f"{time:.9g}, {level}" for time, level in points] + [f"1, {points[-1][1]}"]
    lines, line = [], f"b{bit} {bit}_source 0 v = pwl(time,"
    for pair in pairs:
        if len(line) + len(pair) + 2 > width and line != "+":
            lines.append(line)
            line = "+"
        line += " " + pair + ","
    lines.append(line[:-1] + ")")
    return "\n".join(lines)


RECEIVERS = ("whole", "clock", "line")


def receiver_kind(full, receiver):
    """One of RECEIVERS, where full alone picks the whole receiver or the clock path."""
    return receiver if receiver is not None else ("whole" if full else "clock")


def receiver_levels(full=False, receiver=None):
    """The receiver's subcircuit for a run and its definition where the bench makes it.

    The whole lane_rx for the quadrature run; lane_rx_clock, whose phases drive gates that stand in
    for the data side, for the calibration; lane_rx_line, with gates for the divider as well, for
    the sweep."""
    receiver = receiver_kind(full, receiver)
    if receiver not in RECEIVERS:
        raise ValueError(f"receiver {receiver!r} is not one of {RECEIVERS}")
    if receiver == "whole":
        return "lane_rx", None, None
    texts = [sim.netlist_path().read_text()] + [path.read_text() for path in LEVELS]
    text, ports = without_data_side(netlist_blocks("\n".join(texts)))
    if receiver == "clock":
        return "lane_rx_clock", text, ports
    line_text, line_ports = clock_line(netlist_blocks("\n".join(texts + [text])))
    return "lane_rx_line", text + "\n" + line_text, line_ports


def mode_levels(mode, package=codes.PACKAGE):
    """Swing code, mode_long tie, vref and channel file of a mode, the swing code being the register's default."""
    if mode not in MODES:
        raise ValueError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    entry = MODES[mode]
    return {"swing": codes.register_default(entry["swing"], package), "mode_long": entry["mode_long"],
            "vref": entry["vref"], "channel": CHANNELS / entry["channel"]}


def deck_body(cells, changes, stop, wave_name, step, levels, full=False, receiver=None):
    """The lane's receiver fed by the TX clock copy through a mode's trace, with its code and reset sources."""
    receiver = receiver_kind(full, receiver)
    subckt, definition, ports = receiver_levels(receiver=receiver)
    lines = [f".include {path}" for path in LEVELS]
    if definition:
        lines.append(definition)
    if not levels["channel"].exists():
        raise MeasurementError(f"{levels['channel']} is missing; run 'make channel' first")
    lines.append(clock_trace(levels["channel"].read_text()))
    lines.append("* supplies")
    lines += [f"v{name} {name} 0 pwl(0 0 {SUPPLY_RAMP:.4e} {{vdd}})" for name in ("vdd_txck", "vdd_ck", "vdd_rx", "vctl")]

    lines.append("* TX quarter-rate phases and register ties")
    for k in range(4):
        delay = TX_START + k * UI - TX_EDGE / 2
        lines.append(f"vc4_{k} c4_{k}_source 0 pulse(0 {{vdd}} {delay:.4e} {TX_EDGE:g} {TX_EDGE:g} "
                     f"{2 * UI - TX_EDGE:.4e} {4 * UI:.4e})")
        lines.append(f"rc4_{k} c4_{k}_source c4_{k} 100")
    lines += [f"rswing{k} swing{k} {'vctl' if levels['swing'] >> k & 1 else '0'} 1k" for k in range(4)]
    lines.append(f"rmode mode_long {'vctl' if levels['mode_long'] else '0'} 1k")

    lines.append("* forwarded clock on the trace; the data pad is quiet, behind its driver's 50 ohm")
    lines.append("xclock c4_0 c4_1 c4_2 c4_3 swing0 swing1 swing2 swing3 txck_pad vdd_txck 0 tx_clock")
    lines.append("xtrace txck_pad clock_pad clock_trace")
    lines += ["rquiet data_pad 0 50", f"cquiet data_pad 0 {PAD_CAPACITANCE:g}"]

    lines.append("* reference, calibration off, trims at zero, reset request")
    lines += [f"vvref vref_source 0 {levels['vref']:g}", "rvref vref_source vref 200", "cvref vref 0 1p", "rcal cal 0 1k"]
    trims = [f"trim{k}_{j}" for k in range(4) for j in range(6)]
    lines += [f"r{trim} {trim} 0 1k" for trim in trims]
    lines.append(f"vrequest request 0 pwl(0 0 {SUPPLY_RAMP:.4e} {{vdd}} {RESET_END:.4e} {{vdd}} "
                 f"{RESET_END + 10e-12:.4e} 0)")
    lines.append(f"rrequest request rst {CODE_RESISTANCE:g}")

    lines.append("* delay code")
    for bit in BITS:
        points = [(0.0, "0"), (SUPPLY_RAMP, logic_level(changes[(bit, "initial")]))]
        for start, new in changes[bit]:
            points += [(start, points[-1][1]), (start + CODE_RAMP, logic_level(new))]
        lines.append(code_source(bit, points))
        lines.append(f"r{bit} {bit}_source {bit} {CODE_RESISTANCE:g}")

    outputs = [f"d{k}" for k in range(8)] + ["c2", "w500"]
    nets = (["data_pad", "clock_pad", "vref", "cal", "rst", "mode_long"] + trims + BITS + outputs
            + ["vdd_rx", "vdd_ck", "0"])
    if ports is not None:
        lane_ports = netlist_blocks(LEVELS[-1].read_text())["lane_rx"][0]
        if len(lane_ports) != len(nets):
            raise MeasurementError(f"lane_rx has {len(lane_ports)} ports, the bench drives {len(nets)}")
        by_port = dict(zip(lane_ports, nets))
        nets = [by_port[port] for port in ports]
    lines.append("* the lane's receiver, its outputs loaded as the RTL's inputs")
    lines.append(f"xrx {' '.join(nets)} {subckt}")
    lines += [f"cload_{name} {name} 0 {'2f' if name in ('c2', 'w500') else '1f'}" for name in outputs if name in nets]
    lines += [
        f".options {SOLVER_OPTIONS}",
        f".tran {step:g} {stop:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "* steps just after a code edge can be under 1e-18 s, so time needs more digits",
        "set numdgt=15",
        "save " + " ".join(probe_names(cells, receiver)),
        "run",
        f"wrdata {wave_name} " + " ".join(f"v({name})" for name in probe_names(cells, receiver)),
        ".endc",
    ]
    return "\n".join(lines)


def simulate(cells, changes, stop, folder, name, corner, levels, step=TIME_STEP, full=False, receiver=None):
    receiver = receiver_kind(full, receiver)
    text = sim.compose(deck_body(cells, changes, stop, f"{name}.txt", step, levels, receiver=receiver), corner,
                       f"delay bench, {name}")
    sim.run(text, folder, name)
    names = probe_names(cells, receiver)
    vectors = [f"v({n})" for n in names]
    table = read_wrdata(Path(folder) / f"{name}.txt", vectors)
    return table["time"], [table[vector] for vector in vectors]


def static_changes(initial_code, switches):
    """Code edges as {bit: [(start, value)]} with the initial values, for (time, code) switches."""
    state = code_bits(initial_code)
    changes = {(bit, "initial"): value for bit, value in state.items()}
    changes.update({bit: [] for bit in BITS})
    for when, code in switches:
        for bit, value in code_bits(code).items():
            if value != state[bit]:
                changes[bit].append((when, value))
        state = code_bits(code)
    return changes


# Cell delays with every load off and every load on

def calibrate(cells, folder, corner, vdd, mode):
    changes = static_changes(0, [(CALIBRATION_SWITCH, CODES - 1)])
    time_axis, waves = simulate(cells, changes, CALIBRATION_END, folder, f"calibration_{mode}", corner,
                                mode_levels(mode), CALIBRATION_STEP, receiver="clock")
    nodes, release = waves[:len(cells) + 1], crossings(time_axis, waves[-1], vdd / 2, "fall")
    if release.size == 0:
        raise MeasurementError("rst_sync never fell in the calibration run")
    delays = {}
    windows = {"off": (CALIBRATION_SWITCH - 0.6e-9, CALIBRATION_SWITCH - UI),
               "on": (CALIBRATION_SWITCH + SETTLE["thermometer"], CALIBRATION_END)}
    for state, (start, stop) in windows.items():
        edges = [e for e in trace_edges(time_axis, nodes, vdd, start, stop) if e[1][-1] < stop
                 and (state == "on" or e[1][-1] < CALIBRATION_SWITCH)]
        for sense in ("rise", "fall"):
            chosen = [times for s, times in edges if s == sense]
            if len(chosen) < 2:
                raise MeasurementError(f"calibration: fewer than two {sense} edges with every load {state}")
            delays[(state, sense)] = np.mean([np.diff(times) for times in chosen[-2:]], axis=0)
    inputs = {sense: crossings(time_axis, waves[0], vdd / 2, sense) for sense in ("rise", "fall")}
    for sense, found in inputs.items():
        if found.size < 4:
            raise MeasurementError(f"calibration: the line input has too few {sense} edges")
    settled = input_settled(time_axis, waves[0], vdd, CALIBRATION_SWITCH)
    inputs["settled"] = INPUT_SETTLE if settled is None else min(settled, INPUT_SETTLE)
    return delays, inputs, float(release[-1])


def input_settled(time_axis, wave, vdd, stop):
    """The first rising edge of the clock from which its high and low times move by less than
    SETTLED_CHANGE a period up to stop, over at least SETTLED_PERIODS periods, or None."""
    rises = crossings(time_axis, wave, vdd / 2, "rise")
    falls = crossings(time_axis, wave, vdd / 2, "fall")
    rises = rises[rises < stop - GUARD]
    periods = []
    for first, second in zip(rises, rises[1:]):
        fall = falls[(falls > first) & (falls < second)][0]
        periods.append((first, fall - first, second - fall))
    if len(periods) <= SETTLED_PERIODS:
        raise MeasurementError(f"the clock has {len(periods)} whole periods before {stop:.4e} s")
    start = len(periods) - 1
    while start > 0 and all(abs(periods[start][k] - periods[start - 1][k]) < SETTLED_CHANGE for k in (1, 2)):
        start -= 1
    if len(periods) - 1 - start < SETTLED_PERIODS:
        return None
    return float(periods[start][0])


def predicted_passage(cells, delays, start, sense, code):
    """Times at which an edge entering the line at start reaches each node, at a code."""
    times = [start]
    full = [max(cell_units(cell, CODES - 1), 1) for cell in cells]
    for index, cell in enumerate(cells):
        share = cell_units(cell, code) / full[index]
        off, on = delays[("off", sense)][index], delays[("on", sense)][index]
        times.append(times[-1] + off + share * (on - off))
    return np.array(times)


# One spare edge a step, each step timed just behind the code before

def schedule(cells, owners, delays, inputs, release, order, clean=2):
    """Code steps and the time span to analyse, from the calibrated cell delays.

    Each bit that a step moves switches once the last edge of the previous code has left its cell
    and the cell after it, whose input the switch disturbs. The next edge then carries the step's
    transient, and the code keeps the given number of clean edges after it."""
    # the calibration run may end before the input settles, so its last edges are carried forward
    settled = inputs.get("settled", INPUT_SETTLE)
    later = inputs["rise"][inputs["rise"] >= settled]
    if later.size:
        first_rise = later[0]
    else:
        first_rise = inputs["rise"][-1] + np.ceil((settled - inputs["rise"][-1]) / PERIOD) * PERIOD
    first_fall = inputs["fall"][-1] + np.ceil((first_rise - inputs["fall"][-1]) / PERIOD) * PERIOD

    def input_edge(n):
        if n % 2 == 0:
            return first_rise + (n // 2) * PERIOD, "rise"
        return first_fall + (n // 2) * PERIOD, "fall"

    def passage(n, code):
        start, sense = input_edge(n)
        return predicted_passage(cells, delays, start, sense, code)

    # first edge of the first code: its ck edge comes after the divider runs
    edge = 0
    while passage(edge, order[0])[-1] < release + DIVIDER_START:
        edge += 1
    start_time = input_edge(edge)[0] - GUARD
    edge += clean + 1

    changes = {(bit, "initial"): value for bit, value in code_bits(order[0]).items()}
    changes.update({bit: [] for bit in BITS})
    for before, after in zip(order, order[1:]):
        old, new = code_bits(before), code_bits(after)
        moved = [bit for bit in BITS if new[bit] != old[bit]]
        if not moved:
            raise MeasurementError(f"the step from {before} to {after} moves no bit")
        last = passage(edge - 1, before)

        # A step that cuts the line's delay shortens the half period behind it by as much, and a
        # large one would swallow a clock pulse.
        if last[-1] - passage(edge - 1, after)[-1] > UI / 4:
            raise MeasurementError(f"the step from {before} to {after} shortens a half period too far")
        for bit in moved:
            changes[bit].append((last[min(owners[bit] + 2, len(cells))] + GUARD, new[bit]))
        edge += clean + 1
    stop = passage(edge, order[-1])[-1] + TAIL
    return changes, start_time, stop


def analyse(time_axis, waves, cells, owners, changes, start, stop, vdd, settle=0):
    """Delay records, ck half periods and phase spacings of the clean edges of one run.

    waves holds the nodes of the line from input to output, then ph0 to ph3 if the run has a
    divider. Two neighbouring clean edges of one code give a high or a low time of ck, (code,
    earlier, later, 'high' or 'low'), and the spacing of the rising and of the falling phases that they launch,
    (code, k, earlier, later) with k the earlier phase. Both are kept once the earlier edge has at least
    settle clean edges of its code before it. Under a steady code ck repeats every period, so a low time is as
    far from a UI as the high time is."""
    nodes, phases = waves[:len(cells) + 1], waves[len(cells) + 1:len(cells) + 5]
    edges = [edge for edge in trace_edges(time_axis, nodes, vdd, start, stop) if edge[1][-1] < stop - PERIOD]
    if phases:
        events = phase_events(time_axis, phases, vdd, [(sense, times[-1]) for sense, times in edges])
    else:
        events = [None] * len(edges)
    records, duty, rising, falling = [], [], [], []
    previous, index = None, 0
    for (sense, times), event in zip(edges, events):
        code = code_seen(times, owners, changes)
        if code is None:
            previous = None
            continue
        records.append((code, sense, times[-1] - times[0]))
        if previous is not None and previous[0] == code and times[-1] - previous[1] < PERIOD * 0.75:
            if index >= settle:
                duty.append((code, previous[1], times[-1], "low" if sense == "rise" else "high"))
            if event is not None and event[0] == (previous[2][0] + 1) % 4 and index >= settle:
                k = previous[2][0]
                rising.append((code, k, previous[2][1], event[1]))
                falling.append((code, k, previous[2][2], event[2]))
            index += 1
        else:
            index = 0
        previous = (code, times[-1], event)
    return records, duty, rising, falling


def every_code_paired(duty, codes):
    """Duty pairs as (earlier, later), once every code has at least one."""
    missing = sorted(set(codes) - {entry[0] for entry in duty})
    if missing:
        raise MeasurementError(f"codes without two neighbouring clean edges: {missing[:12]}")
    return [(entry[1], entry[2]) for entry in duty]


def quadrature_error(rising, falling, codes):
    """Worst phase spacing error, once each code has all four spacings on rising and on falling phases."""
    for name, spacings in (("rising", rising), ("falling", falling)):
        for code in codes:
            seen = {k for c, k, _, _ in spacings if c == code}
            if seen != set(range(4)):
                raise MeasurementError(f"code {code} lacks {name} spacings after ph{sorted(set(range(4)) - seen)}")
    return max(pair_errors([(earlier, later) for _, _, earlier, later in spacings]) for spacings in (rising, falling))


def sweep_part(cells, owners, delays, inputs, release, order, folder, name, corner, vdd, levels, clean=2, full=False,
               settle=0, receiver=None):
    """analyse's records, half periods and spacings of one run, and the mean high and low times of its ck8."""
    changes, start, stop = schedule(cells, owners, delays, inputs, release, order, clean)
    time_axis, waves = simulate(cells, changes, stop, folder, name, corner, levels, full=full, receiver=receiver)
    found = analyse(time_axis, waves, cells, owners, changes, start, stop, vdd, settle)
    return found + (half_periods(time_axis, waves[0], vdd, start, stop),)


# Half periods of a mode that the line's sweep did not run

def line_half_periods(high, low, codes, rise, fall):
    """(code, high, low) of ck after the line at each code, behind a receiver whose ck8 is high for high
    and low for low. The line adds its falling delay less its rising delay to the high time and takes
    as much from the low time."""
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    if len(codes) == 0 or rise.shape != (len(codes),) or fall.shape != (len(codes),):
        raise MeasurementError(f"delays of {len(codes)} codes are needed, not {rise.shape} and {fall.shape}")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise MeasurementError("a line delay is not a finite number")
    if not (np.isfinite(high) and np.isfinite(low) and 0 < high < PERIOD and 0 < low < PERIOD):
        raise MeasurementError(f"the receiver's high and low times, {high!r} and {low!r} s, are not half periods")
    return [(int(code), high + change, low - change) for code, change in zip(codes, fall - rise)]


def half_period_error(entries):
    """Worst distance from a UI of the high and low times of (code, high, low) entries, in ps."""
    if not entries:
        raise MeasurementError("no half period to judge")
    values = np.array([(high, low) for _, high, low in entries], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("a half period is not a positive finite time")
    return float(np.max(np.abs(values - UI))) * 1e12


def mean_half_periods(duty):
    """{code: (mean high, mean low)} of analyse's half periods, for every code that has both."""
    found = {}
    for code, earlier, later, kind in duty:
        if kind not in ("high", "low"):
            raise MeasurementError(f"a half period of code {code} is neither high nor low: {kind!r}")
        found.setdefault(code, {"high": [], "low": []})[kind].append(later - earlier)
    return {code: (float(np.mean(times["high"])), float(np.mean(times["low"])))
            for code, times in found.items() if times["high"] and times["low"]}


def decomposed_half_periods(codes, rise, fall, swept, other):
    """(code, high, low) after the line at each code, in a mode whose line the sweep did not run.

    rise and fall are the line's delays in the swept mode. swept and other each give a mode's ck8
    (high, low) and {code: (high, low)} of its settled half periods after the line at two anchor
    codes. Besides its own change, the line passes a change of ck8's high time amplified by up to
    1.3 at the longest codes at ss. The other mode's high and low times carry that excess over the
    change of its ck8, as found at the anchors and drawn linearly with the code."""
    (high, low), anchors = other
    (swept_high, swept_low), swept_anchors = swept
    shared = sorted(set(anchors) & set(swept_anchors))
    if len(shared) != 2:
        raise MeasurementError(f"the decomposition needs two anchor codes settled in both modes, not {shared}")
    excess = {}
    for code in shared:
        difference = np.subtract(anchors[code], swept_anchors[code]) - (high - swept_high, low - swept_low)
        if not np.all(np.isfinite(difference)):
            raise MeasurementError(f"an anchor's half period at code {code} is not a finite time")
        excess[code] = difference
    first, last = shared
    decomposed = []
    for code, line_high, line_low in line_half_periods(high, low, codes, rise, fall):
        extra = excess[first] + (excess[last] - excess[first]) * (code - first) / (last - first)
        decomposed.append((code, line_high + float(extra[0]), line_low + float(extra[1])))
    return decomposed


def decomposition_error(decomposed, duty):
    """Worst difference in ps between analyse's half periods (code, earlier, later, 'high' or 'low') and the
    high or low time that the (code, high, low) entries give at the same code."""
    if not duty:
        raise MeasurementError("no measured half period to compare")
    by_code = {code: {"high": high, "low": low} for code, high, low in decomposed}
    differences = []
    for code, earlier, later, kind in duty:
        if code not in by_code:
            raise MeasurementError(f"code {code} was measured but not decomposed")
        if kind not in ("high", "low"):
            raise MeasurementError(f"a half period of code {code} is neither high nor low: {kind!r}")
        differences.append(later - earlier - by_code[code][kind])
    if not np.all(np.isfinite(differences)):
        raise MeasurementError("a half period is not a finite time")
    return float(np.max(np.abs(differences))) * 1e12


def sweep(folder, corner, workers, check=False):
    cells = line_cells(LINE.read_text())
    owners = bit_cells(cells)
    vdd = sim.header_vdd(sim.header_text(corner))
    levels = {mode: mode_levels(mode) for mode in MODES}
    others = [mode for mode in MODES if mode != SWEEP_MODE]
    seconds, started = {}, simulator_seconds()

    def run_all(jobs):
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(*job) for job in jobs]
            return [future.result() for future in futures]

    # each mode's receiver, for the cell delays, the line's input edges and the divider's release
    calibrations = dict(zip(MODES, run_all([(calibrate, cells, folder, corner, vdd, mode) for mode in MODES])))
    seconds["calibration"], started = simulator_seconds() - started, simulator_seconds()

    # every code on the line, in one mode
    order = sweep_order()
    parts = [order[k * len(order) // workers:(k + 1) * len(order) // workers] for k in range(workers)]
    swept = [SWEEP_MODE] + (others if check else [])
    jobs = [(sweep_part, cells, owners, *calibrations[mode], part, folder, f"sweep_{mode}{k}", corner, vdd, levels[mode],
             2, False, 0, "line") for mode in swept for k, part in enumerate(parts)]
    results = run_all(jobs)
    seconds["sweep"], started = simulator_seconds() - started, simulator_seconds()
    sweeps = {mode: ([r for result in results[n * workers:(n + 1) * workers] for r in result[0]],
                     [d for result in results[n * workers:(n + 1) * workers] for d in result[1]])
              for n, mode in enumerate(swept)}
    codes = sorted(order)
    records, duty = sweeps[SWEEP_MODE]
    rise, fall = code_table(records, codes)
    figures = step_figures(codes, rise, fall)

    # two codes on the whole receiver in each mode, for the phases' spacing
    quadratures = dict(zip(MODES, run_all([
        (sweep_part, cells, owners, *calibrations[mode], list(QUADRATURE_CODES), folder, f"quadrature_{mode}", corner,
         vdd, levels[mode], QUADRATURE_EDGES, True, QUADRATURE_SETTLE) for mode in MODES])))
    seconds["quadrature"] = simulator_seconds() - started
    anchors = {mode: (quadratures[mode][4], mean_half_periods(quadratures[mode][1])) for mode in MODES}
    decomposed = {}
    for mode in MODES:
        _, settled, rising, falling, receiver = quadratures[mode]
        figures[f"quadrature_error_{mode}_ps"] = quadrature_error(rising, falling, QUADRATURE_CODES)
        figures[f"receiver_high_{mode}_ps"], figures[f"receiver_low_{mode}_ps"] = (value * 1e12 for value in receiver)
        decomposed[mode] = decomposed_half_periods(codes, rise, fall, anchors[SWEEP_MODE], anchors[mode])

        # Every code from the sweep, or in the other modes from the decomposition, and the settled
        # half periods of the whole receiver at its codes. The sweep takes one half period a code
        # just after its step, and after a step in the first coded cell that read up to 0.17 ps
        # nearer a UI than the settled one at ss.
        if mode == SWEEP_MODE:
            every = pair_errors(every_code_paired(duty, codes))
        else:
            every = half_period_error(decomposed[mode])
        figures[f"duty_error_{mode}_ps"] = max(every, pair_errors(every_code_paired(settled, QUADRATURE_CODES)))

    # the decomposition held against each sweep's own half periods
    if check:
        for mode in swept:
            figures[f"decomposition_error_{mode}_ps"] = decomposition_error(decomposed[mode], sweeps[mode][1])
        for mode in others:
            figures[f"duty_error_{mode}_swept_ps"] = pair_errors(every_code_paired(sweeps[mode][1], codes))
    figures["duty_error_ps"] = max(figures[f"duty_error_{mode}_ps"] for mode in MODES)
    figures["quadrature_error_ps"] = max(figures[f"quadrature_error_{mode}_ps"] for mode in MODES)

    with open(Path(folder) / "codes.csv", "w") as table:
        table.write("code,rise_ps,fall_ps\n")
        for code, rise_delay, fall_delay in zip(codes, rise, fall):
            table.write(f"{code},{rise_delay * 1e12:.3f},{fall_delay * 1e12:.3f}\n")
    with open(Path(folder) / "half_periods.csv", "w") as table:
        table.write("mode,code,high_ps,low_ps\n")
        for mode in MODES:
            for code, high, low in decomposed[mode]:
                table.write(f"{mode},{code},{high * 1e12:.3f},{low * 1e12:.3f}\n")
    with open(Path(folder) / "spacings.csv", "w") as table:
        table.write("mode,code,after,edge,error_ps\n")
        for mode in MODES:
            for edge, spacings in (("rise", quadratures[mode][2]), ("fall", quadratures[mode][3])):
                for code, k, earlier, later in spacings:
                    table.write(f"{mode},{code},ph{k},{edge},{(later - earlier - UI) * 1e12:.3f}\n")
    return figures, seconds


def simulator_seconds():
    used = os.times()
    return used.children_user + used.children_system


def main():
    parser = argparse.ArgumentParser(description="Sweep the lane's clock path over the delay codes that matter, at one corner.")
    parser.add_argument("--corner", default="tt", help="corner while designing; signoff gives its own header")
    parser.add_argument("--workers", type=int, default=1, choices=range(1, 5), help="ngspice processes, one thread each")
    parser.add_argument("--folder", default=None, help="run folder while designing (default build/runs/delay/CORNER)")
    parser.add_argument("--check-decomposition", action="store_true",
                        help="sweep the line in every mode too, and hold the half periods against the decomposition")
    args = parser.parse_args()
    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    corner = None if signoff else args.corner
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = Path(args.folder) if args.folder else ROOT / "build" / "runs" / "delay" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures, seconds = sweep(folder, corner, args.workers, args.check_decomposition)
    except (sim.SimulationError, MeasurementError, ValueError) as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        return 1
    names = ["step_ps", "range_ps", "reversals", "duty_error_ps", "quadrature_error_ps", "rise_fall_step_mismatch_pct"]
    names += [f"{figure}_{mode}_ps" for figure in ("duty_error", "quadrature_error", "receiver_high", "receiver_low")
              for mode in MODES]
    if args.check_decomposition:
        names += [f"decomposition_error_{mode}_ps" for mode in MODES]
        names += [f"duty_error_{mode}_swept_ps" for mode in MODES if mode != SWEEP_MODE]
    for name in names:
        value = figures.get(name)
        if value is None or not np.isfinite(value):
            print(f"delay bench failed: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4g}")
    print("note: ngspice CPU s of the runs: " + ", ".join(f"{name} {value:.0f}" for name, value in seconds.items()))
    used = os.times()
    print(f"cpu_s = {used.children_user + used.children_system + used.user + used.system:.0f}")
    missed = [mode for mode in MODES if figures.get(f"decomposition_error_{mode}_ps", 0) > DECOMPOSITION_TOLERANCE_PS]
    if args.check_decomposition and missed:
        print(f"delay bench failed: the decomposition misses the sweep by more than {DECOMPOSITION_TOLERANCE_PS} ps "
              f"in {', '.join(missed)} mode", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
