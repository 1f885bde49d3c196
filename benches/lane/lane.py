"""Lane bench: PRBS7 through the transistor lane, pads and channel, compared with what was sent."""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODEL_BENCHES = ROOT / "benches" / "model"
sys.path[:0] = [str(ROOT), str(MODEL_BENCHES)]

import numpy as np  # noqa: E402

from trolleylink import codes, lane_figures, measure, mismatch, sim, stimulus  # noqa: E402
import characterise  # noqa: E402
import extract  # noqa: E402
import lane_model  # noqa: E402
import params  # noqa: E402
import sv  # noqa: E402

UI = 62.5e-12
FRAME = 8 * UI
START = 100e-12            # first rising edge of the TX 2 GHz clock
RAMP = 50e-12              # supplies ramp up from 0 V
RESET_END = 0.6e-9         # rx_reset request released
SETTLE = 2.2e-9            # slicer bias (1.9 ns at ss from the supply ramp) and the clock receiver's coupling settled
RETIMER_DELAY = 16 * UI     # slicer decision to the retimer's word
CLOCK_EDGE = 10e-12
DATA_EDGE = 15e-12
DATA_LAUNCH = 20e-12       # RTL clock to output after the rising 2 GHz edge
AGGRESSOR_SEEDS = (0x15, 0x6A)
VICTIM_SEED = 0x7F

MODES = {
    # trace: channel, termination, vref of the mode, aggressor far-end load
    "long": {"channel": "channel_long", "mode_long": 1, "vref": characterise.VREF["long"], "far_load": "50"},
    "short": {"channel": "channel_short", "mode_long": 0, "vref": characterise.VREF["short"], "far_load": None},
}

# The lane is bit 4 of the die that receives from die 0: two data neighbours, as the bench's aggressors.
LANE_BIT = 4
RX_DIE = 1
TRAINING_LIMIT = 2500      # word clocks the training bench waits; the training rows allow 2000
TRAINING_DIE = re.compile(r"^die (\d) ended (\d) clean (\d) status ([0-9a-f]{3}) ", re.M)
COMPARED_BITS = 127 + 9   # a whole PRBS7 period, and a few bits for the comparison's alignment
# Newton's tolerances at 1 mV and 1 nA: at tt 7 % less CPU than at 1 uV and 1 pA, with the same
# errors, energy and latency and every eye within 0.3 mV
SOLVER = {"max_step": 2e-12, "options": "vntol=1e-3 abstol=1e-9"}


def delay_ties(code):
    """The delay line's code lines of a 7-bit delay code, as 0/1 by the lane's port name."""
    return {f"dl_{line}": level for line, level in codes.delay_lines(code).items()}


def supplies(names):
    """Supplies ramp up from 0 V, so that the operating point of the latches is trivial."""
    return [f"V{name} {name} 0 pwl(0 0 {RAMP:.4e} {{vdd}})" for name in names]


def tx_phases():
    lines = []
    for k in range(4):
        delay = START + k * UI - CLOCK_EDGE / 2
        lines.append(f"Vc4_{k} c4_{k}_src 0 pulse(0 {{vdd}} {delay:.4e} {CLOCK_EDGE} {CLOCK_EDGE} "
                     f"{2 * UI - CLOCK_EDGE:.4e} {4 * UI:.4e})")
        lines.append(f"Rc4_{k} c4_{k}_src c4_{k} 100")
        lines.append(f"Cwire_c4_{k} c4_{k} 0 {{cwire}}")
    return lines


def code_sources(schedule, vdd):
    """Register outputs for the delay code: each line a PWL tie that follows the (time, code) schedule."""
    lines = []
    for port in delay_ties(0):
        points, last = [], None
        for when, code in schedule:
            level = delay_ties(code)[port]
            if last is None:
                points.append((0.0, level))
            elif level != last:
                points += [(when, last), (when + 20e-12, level)]
            last = level
        if len(points) == 1:
            lines.append(f"R{port} {port} {'vctl' if points[0][1] else '0'} 1k")
        else:
            text = " ".join(f"{t:.4e} {vdd * v:.4g}" for t, v in points)
            lines.append(f"V{port} {port}_src 0 pwl({text})")
            lines.append(f"R{port} {port}_src {port} 1k")
    return lines


class Lane:
    """One lane deck: stimulus, blocks and what is saved."""

    def __init__(self, trace, total_bits, settings, folder, probes, vdd, skip=0):
        self.trace = trace
        self.skip = skip
        self.swing = settings.swing
        self.trims = settings.trims
        self.mismatch = settings.mismatch
        self.vdd = vdd
        self.mode = MODES[trace]
        self.total_bits = total_bits
        self.schedule = [(0.0, settings.delay)]
        self.folder = Path(folder)
        self.probes = probes
        self.sent = stimulus.prbs7(skip + total_bits, VICTIM_SEED)[skip:]
        self.stop = START + total_bits * UI

    def sources(self):
        mode = self.mode
        lines = ["* supplies, one a block for energy"]
        lines += supplies(("vdd_tx", "vdd_txck", "vdd_rx", "vdd_ck", "vctl"))

        # The TX's inputs carry a local net's wire load like every other net. With none, at ss and
        # -20 C the current of an idle data input's source chattered at a few nA as the 2 GHz clock
        # fell, and ngspice stopped with 'timestep too small' 0.855 ns into the run.
        lines.append("* TX clocks: 2 GHz and quarter-rate phases from the bench")
        lines += tx_phases()
        period2 = 8 * UI
        for name, offset in (("c2", 0.0), ("c2b", 4 * UI)):
            delay = START + offset - CLOCK_EDGE / 2
            lines.append(f"V{name} {name}_src 0 pulse(0 {{vdd}} {delay:.4e} {CLOCK_EDGE} {CLOCK_EDGE} "
                         f"{4 * UI - CLOCK_EDGE:.4e} {period2:.4e})")
            lines.append(f"R{name} {name}_src {name} 100")
            lines.append(f"Cwire_{name} {name} 0 {{cwire}}")

        lines.append("* TX data from the RTL: frame n on d0..d7 after the rising 2 GHz edge")
        frames = stimulus.word_frames(self.sent[: len(self.sent) // 8 * 8])
        for bit in range(8):
            levels = [frame[bit] for frame in frames]
            points = stimulus.pwl_points(levels, FRAME, START + DATA_LAUNCH, DATA_EDGE, 0.0, self.vdd)
            lines.append(stimulus.pwl_source(f"d{bit}", f"d{bit}_src", "0", points))
            lines.append(f"Rd{bit} d{bit}_src d{bit} 100")
            lines.append(f"Cwire_d{bit} d{bit} 0 {{cwire}}")

        lines.append("* aggressors on both neighbours, PRBS7 from other seeds, driver-like 50 ohm source")
        for name, seed in zip(("agl", "agr"), AGGRESSOR_SEEDS):
            bits = stimulus.prbs7(self.total_bits, seed)
            points = stimulus.pwl_points(bits, UI, START + 0.5 * UI, DATA_EDGE, 0.0, 0.4)
            lines.append(stimulus.pwl_source(name, f"{name}_src", "0", points))
            lines.append(f"R{name} {name}_src {name}_tx 50")
            if mode["far_load"]:
                lines.append(f"R{name}_far {name}_rx 0 {mode['far_load']}")

        lines.append("* reference, reset request and register ties")
        lines.append(f"Vvref vref_src 0 {mode['vref']}")
        lines.append("Rvref vref_src vref 200")
        lines.append("Cvref vref 0 1p")
        lines.append(f"Vrst rst_src 0 pwl(0 {{vdd}} {RESET_END:.4e} {{vdd}} {RESET_END + 20e-12:.4e} 0)")
        lines.append("Rrst rst_src rst 1k")
        lines.append("Rcal cal 0 1k")
        lines.append(f"Rmode mode_long {'vctl' if mode['mode_long'] else '0'} 1k")
        for index in range(4):
            level = self.swing >> index & 1
            lines.append(f"Rswing{index} swing{index} {'vctl' if level else '0'} 1k")
        for slicer, code in enumerate(self.trims):
            for bit, level in enumerate(codes.trim_pins(code)):
                lines.append(f"Rtrim{slicer}_{bit} trim{slicer}_{bit} {'vctl' if level else '0'} 1k")
        lines += code_sources(self.schedule, self.vdd)
        return lines

    def blocks(self):
        trim = " ".join(f"trim{k}_{j}" for k in range(4) for j in range(6))
        code = " ".join(delay_ties(0))
        received = " ".join(f"rd{i}" for i in range(8))
        lines = [
            "* the lane",
            "Xtx d0 d1 d2 d3 d4 d5 d6 d7 c2 c2b c4_0 c4_1 c4_2 c4_3 swing0 swing1 swing2 swing3 tx_pad txck_pad "
            "vdd_tx vdd_txck 0 lane_tx",
            f"Xchannel tx_pad rx_pad agl_tx agl_rx agr_tx agr_rx txck_pad rxck_pad {self.mode['channel']}",
            f"Xrx rx_pad rxck_pad vref cal rst mode_long {trim} {code} {received} rc2 rw500 vdd_rx vdd_ck 0 lane_rx",
            "* RTL inputs behind the retimer",
        ]
        lines += [f"Cload_rd{i} rd{i} 0 1f" for i in range(8)]
        lines += ["Cload_rc2 rc2 0 2f", "Cload_rw500 rw500 0 2f"]
        return lines

    def control(self, measure_from):
        frames = math.floor((self.stop - measure_from) / FRAME)
        measure_to = measure_from + frames * FRAME
        lines = [f".tran 1p {self.stop:.4e} 0 {SOLVER['max_step']:.4g}", f".options klu {SOLVER['options']}"]
        vectors = " ".join(self.probes.values())
        lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
        lines += self.mismatch
        lines.append("run")

        # The measures stay in the control block: a .meas line in the netlist makes a batch run repeat the
        # whole transient after the control block, which doubled the lane's cost.
        for name in ("vdd_tx", "vdd_txck", "vdd_rx", "vdd_ck"):
            lines.append(f"meas tran i_{name} avg i(v{name}) from={measure_from:.4e} to={measure_to:.4e}")
        lines.append(f"meas tran v_supply avg v(vdd_tx) from={measure_from:.4e} to={measure_to:.4e}")
        lines += [f"wrdata lane.dat {vectors}", ".endc"]
        return lines

    def deck(self, includes, measure_from):
        body = [f".include {path}" for path in includes]
        body += self.sources() + self.blocks() + self.control(measure_from)
        return "\n".join(body)


# blocks that a behavioural view can stand in for, and the files that hold their transistor views
LEVELS = {
    "tx_serialiser": "spice/tx_serialiser.sp",
    "tx_clock": "spice/tx_clock.sp",
    "rx_slicers": "spice/rx_slicers.sp",
    "delay_line": "spice/delay_line.sp",
}
LEAVES = ("rx_termination", "clock_receiver", "divider2", "phase_buffer", "word_divider", "rx_retimer")
BIT = "xrx.xbit"
INTEGRATOR = {
    # slicer: (plus, minus) of the integrator's capacitor pair
    # the PMOS pair steers less current to the side whose gate is higher, so outm rises for a one
    "transistor": [(f"{BIT}.xslicers.outm{k}", f"{BIT}.xslicers.outp{k}") for k in range(4)],
    "standin": [(f"{BIT}.xslicers.x{k}.outp", f"{BIT}.xslicers.x{k}.outn") for k in range(4)],
}


def subcircuits(text):
    """{name: text} of the .subckt blocks in a netlist."""
    found, current, lines = {}, None, []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current, lines = words[1].lower(), [line]
        elif current is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                found[current] = "\n".join(lines)
                current = None
    return found


def without(text, names):
    """The netlist less the subcircuits that a behavioural view replaces."""
    blocks = subcircuits(text)
    for name in names:
        if name in blocks:
            text = text.replace(blocks[name], "")
    return text


def probes(standins):
    kind = "standin" if "rx_slicers" in standins else "transistor"
    vectors = {"rx_pad": "v(rx_pad)", "vref": "v(vref)", "rc2": "v(rc2)"}
    vectors |= {f"rd{i}": f"v(rd{i})" for i in range(8)}
    vectors |= {f"ph{k}": f"v({BIT}.ph{k})" for k in range(4)}
    vectors |= {f"q{k}": f"v({BIT}.q{k})" for k in range(4)}
    for k, (plus, minus) in enumerate(INTEGRATOR[kind]):
        vectors[f"int{k}p"], vectors[f"int{k}n"] = f"v({plus})", f"v({minus})"
    return vectors


def prepare(folder, trace, standins):
    """Write the run folder's netlist and stand-ins, and return the include lines in order."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = sim.netlist_path().read_text()
    (folder / "cells.spice").write_text(without(cells, standins))
    includes = [str(folder / "cells.spice")]
    if standins:
        views = subcircuits((ROOT / "benches/lane/standins.sp").read_text())
        models = [line for line in (ROOT / "benches/lane/standins.sp").read_text().split("\n") if line.startswith(".model")]
        wanted = set(standins) | ({"standin_slice"} if "rx_slicers" in standins else set())
        text = "\n".join(models + [views[name] for name in views if name in wanted])
        (folder / "standins.sp").write_text(text.replace(".include standin_", f".include {folder}/standin_") + "\n")
        includes.append(str(folder / "standins.sp"))
    includes += [str(ROOT / path) for name, path in LEVELS.items() if name not in standins]
    includes += [str(ROOT / "spice/rx_bit.sp"), str(ROOT / "spice/lane.sp"), str(ROOT / f"build/channel/{MODES[trace]['channel']}.sp")]
    for path in includes:
        if not Path(path).exists():
            raise SystemExit(f"lane: {path} is missing")
    return includes


def standin_sources(folder, lane, vdd):
    """Serial streams that the behavioural TX views play, with the latency that the transistor TX has."""
    latency = START + 2 * FRAME
    data = stimulus.pwl_points(lane.sent, UI, latency, DATA_EDGE, 0.0, 0.45)
    (folder / "standin_tx_data.sp").write_text(stimulus.pwl_source("stream", "open", "vss", data) + "\n")
    clock = stimulus.pwl_points([1, 0] * (lane.total_bits // 2), UI, latency, DATA_EDGE, 0.0, 0.45)
    (folder / "standin_tx_clock.sp").write_text(stimulus.pwl_source("stream", "open", "vss", clock) + "\n")


def simulate(trace, folder, total_bits, settings, standins, corner, vdd, skip=0):
    vectors = probes(standins)
    lane = Lane(trace, total_bits, settings, folder, vectors, vdd, skip)
    includes = prepare(folder, trace, standins)
    if standins:
        standin_sources(folder, lane, 0.7)
    body = lane.deck(includes, SETTLE)
    if "delay_line" in standins:
        body = f".param standin_code={settings.delay}\n" + body
    log = sim.run(sim.compose(body, corner, f"lane {trace}", netlist=False), folder, "lane", minutes=120)
    data = measure.read_wrdata(folder / "lane.dat", list(vectors.values()))
    named = {"time": data["time"]} | {key: data[vector] for key, vector in vectors.items()}
    currents = {}
    for line in log.split("\n"):
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0].startswith("i_vdd"):
            currents[words[0][2:]] = float(words[2])
        if len(words) >= 3 and words[1] == "=" and words[0] == "v_supply":
            named["supply"] = float(words[2])
    if set(currents) != {"vdd_tx", "vdd_txck", "vdd_rx", "vdd_ck"} or "supply" not in named:
        raise SystemExit(f"lane: the supply measures are missing from {folder}/lane.log")
    return lane, named, currents


def figures(lane, data, currents, vdd, after, before=math.inf):
    """errors, bits compared, eye levels, slicer errors and latency over one span of a run."""
    time = data["time"]
    bit0, pad_errors, _ = lane_figures.pad_alignment(time, data["rx_pad"], data["vref"], lane.sent, after=1e-9)
    # the retimer's words read after the slicers settle: 16 UI behind their decisions
    received, edges = lane_figures.received_stream(time, data["rc2"], [data[f"rd{i}"] for i in range(8)], vdd,
                                                   after + RETIMER_DELAY, before)
    errors, compared, offset = lane_figures.compare_stream(lane.sent, received, edges[0], START)
    positions = {(lane.skip + offset + i) % 127 for i in range(compared)}
    levels, bits, slicer_errors, pairs, offsets = {}, {}, 0, {}, []
    for k in range(4):
        ends, values, decided = lane_figures.window_samples(time, data[f"ph{(k + 1) % 4}"], data[f"int{k}p"], data[f"int{k}n"],
                                                             data[f"q{k}"], vdd, after, before)
        indices = lane_figures.window_bits(ends, bit0, len(lane.sent))
        labels = [lane.sent[i] for i in indices]
        bits[k] = indices
        offsets += [end - UI - (bit0 + index * UI) for end, index in zip(ends, indices)]
        levels[k] = measure.eye_levels(values, labels)
        slicer_errors += lane_figures.decision_errors(decided, labels)
        pads, decisions = lane_figures.latency_pairs(time, data["rx_pad"], data["vref"], data[f"q{k}"], vdd, ends, indices,
                                                     lane.sent, bit0)
        pairs[k] = (pads, decisions)
    return {"errors": errors, "bits": compared, "levels": levels, "slicer_bits": bits, "slicer_errors": slicer_errors,
            "pad_errors": pad_errors, "pairs": pairs, "span": float(time[-1]), "bit0": bit0,
            "window_offset": float(np.mean(offsets)), "positions": positions}


class Codes:
    """The lane's register settings: delay code, four trims, swing code and the mismatch it runs with."""

    def __init__(self, delay, trims, swing, mismatch_lines, source):
        if not 0 <= delay <= 127:
            raise ValueError(f"delay code {delay} is outside 0..127")
        if len(trims) != 4 or any(not 0 <= code <= 63 for code in trims):
            raise ValueError(f"four 6-bit trim codes are needed, not {trims}")
        if not 0 <= swing <= 15:
            raise ValueError(f"swing code {swing} is not a 4-bit code")
        self.delay, self.trims, self.swing = delay, list(trims), swing
        self.mismatch, self.source = list(mismatch_lines), source


def trained_codes(text, die, bit):
    """The swing, delay code and four trims of one bit that the training bench read back after training.

    Both dies must have ended their sequence with every status bit clean, or no code is taken."""
    dies = TRAINING_DIE.findall(text)
    if sorted(int(found[0]) for found in dies) != [0, 1]:
        raise ValueError(f"the training bench reported dies {[found[0] for found in dies]}, not 0 and 1")
    unclean = [f"die {d}: ended {e}, clean {c}, status 0x{st}" for d, e, c, st in dies if (e, c, st) != ("1", "1", "000")]
    if unclean:
        raise ValueError("training did not end clean: " + "; ".join(unclean))

    def one(pattern):
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise ValueError(f"the training bench printed {len(found)} lines of {pattern!r}")
        return int(found[0])

    swing = one(rf"^die {die} swing (\d+)$")
    delay = one(rf"^die {die} bit {bit} delay (\d+)$")
    trims = [one(rf"^die {die} bit {bit} slicer {k} trim (\d+)$") for k in range(4)]
    return swing, delay, trims


def train(trace, folder, corner, seed=mismatch.LANE_SEED):
    """Characterise the corner with a named mismatch seed and train the link on the model.

    Returns the parameter file, the lane bit's settings as the logic chose them, and the CPU split."""
    request = argparse.Namespace(corner=corner, folder=str(folder), out=None, swing_long=characterise.SWING_LONG,
                                 swing_short=characterise.SWING_SHORT, vref_long=MODES["long"]["vref"],
                                 vref_short=MODES["short"]["vref"], mismatch_seed=seed)
    parameter_file, found = characterise.characterise(request)
    trainer = sv.build(folder / "training", "training_bench", [MODEL_BENCHES / "training_bench.sv"], logic=True)
    text = sv.run(trainer, [f"+model_params={parameter_file}", f"+mode={MODES[trace]['mode_long']}",
                            f"+limit={TRAINING_LIMIT}", f"+bit={LANE_BIT}"], folder / "training", "training", minutes=30)
    swing, delay, trims = trained_codes(text, RX_DIE, LANE_BIT)
    lines = mismatch.alter_lines(seed, mismatch.slicer_paths(f"{BIT}.xslicers"))
    settings = Codes(delay, trims, swing, lines, f"training of the link on the model at this corner (die {RX_DIE}, "
                                                 f"bit {LANE_BIT}, mismatch seed {seed})")
    return parameter_file, settings, found["cpu_s"]


def model_levels(parameter_file, trace, settings, lane, bits, folder, rscale):
    """The model's eye levels of each slicer and its mean window offset, for the lane's own pattern, neighbours
    and settings, over the bits that each slicer of the lane integrated."""
    neighbours = [stimulus.prbs7(lane.total_bits, seed) for seed in AGGRESSOR_SEEDS]
    for restart in (0, 1):
        found = lane_model.window_ends(parameter_file, trace, settings.delay, settings.trims, lane.sent, neighbours,
                                       START, folder, rscale, restart=restart)
        if lane_model.bit_shift(found, bits) == 0:
            break
    else:
        raise ValueError("no divider restart of the model puts its slicers on the lane's bits")
    keep = np.zeros(found["bit"].size, dtype=bool)
    for k, indices in bits.items():
        keep |= (found["slicer"] == k) & np.isin(found["bit"], indices)
    return lane_model.eye_levels(found, lane.sent, bits), float(np.mean(found["offset"][keep]))


def slicer_lines(prefix, heights, worst, residuals, worst_residual):
    """Printed lines of the eye and residual of each slicer and of the worst."""
    lines = [f"{prefix}{name} = {value}" if name == "eye_slicer" else f"{prefix}{name} = {value:.3f}"
             for name, value in worst.items()]
    lines += [f"{prefix}eye{k}_mv = {value:.3f}" for k, value in heights.items()]
    if worst_residual is None:
        return lines
    lines += [f"{prefix}residual{k}_mv = {value:.3f}" for k, value in residuals.items()]
    lines.append(f"{prefix}residual_mv = {worst_residual['residual_mv']:.3f}")
    lines.append(f"{prefix}residual_slicer = {worst_residual['residual_slicer']}")
    return lines


def referred(levels, slicers, name):
    """Each slicer's residual and the worst, or none when a level lies beyond a slicer's measured transfer.

    Then the residual is not printed and the row that judges it fails on the missing figure, while the
    lane's other figures stand."""
    try:
        return lane_figures.residual_figures(levels, slicers)
    except ValueError as error:
        print(f"lane: the {name} residuals could not be referred to the pad: {error}", file=sys.stderr)
        return {}, None


def main():
    parser = argparse.ArgumentParser(description="PRBS7 through the one-bit lane in ngspice, on the settings the logic found")
    parser.add_argument("--trace", choices=sorted(MODES), required=True)
    parser.add_argument("--corner", default="tt", help="corner while designing; signoff's header wins when it runs the bench")
    parser.add_argument("--code", type=int, help="delay code while designing; with it no training runs")
    parser.add_argument("--trims", default="0,0,0,0", help="the four trim settings that go with --code")
    parser.add_argument("--params", help="parameter file of the corner that goes with --code, for the slicers' "
                                         "thresholds and transfers and the model")
    parser.add_argument("--swing", type=int, help="swing code that goes with --code (default: the mode's register default)")
    parser.add_argument("--standins", default="", help="blocks run as behavioural views, with commas between them")
    parser.add_argument("--plot", help="write an eye PNG of the final run here")
    parser.add_argument("--max-step", type=float, help="largest time step while designing (s)")
    parser.add_argument("--options", help="ngspice .options of the final run while designing")
    parser.add_argument("--folder", help="run folder while designing (default build/runs/lane_TRACE/CORNER)")
    parser.add_argument("--mismatch-seed", default=mismatch.LANE_SEED, help="named mismatch seed of the slicers")
    args = parser.parse_args()

    signed = bool(os.environ.get("SIGNOFF_HEADER"))
    corner = None if signed else args.corner
    if args.max_step:
        SOLVER["max_step"] = args.max_step
    if args.options is not None:
        SOLVER["options"] = args.options
    folder = Path(os.environ["SIGNOFF_DIR"]) if signed else Path(args.folder or ROOT / "build/runs" / f"lane_{args.trace}" / args.corner)
    header = sim.header_text(corner)
    vdd = sim.header_vdd(header)
    rscale = characterise.header_parameter(header, "rscale")
    standins = [name for name in args.standins.split(",") if name]
    unknown = [name for name in standins if name not in LEVELS and name not in LEAVES]
    if unknown:
        raise SystemExit(f"lane: no behavioural view of {', '.join(unknown)}")
    began = time.process_time()

    # settings: the logic trained on the model at this corner, or the command line while designing
    characterise_cpu = 0.0
    try:
        if args.code is None:
            parameter_file, settings, characterise_cpu = train(args.trace, folder / "model", corner, args.mismatch_seed)
        else:
            if not args.params:
                raise ValueError("--code needs --params, for the slicers' thresholds and transfers")
            default = characterise.SWING_LONG if args.trace == "long" else characterise.SWING_SHORT
            settings = Codes(args.code, [int(code) for code in args.trims.split(",")],
                          default if args.swing is None else args.swing, [], "the command line, no mismatch")
            parameter_file = Path(args.params).resolve()
        slicers = lane_figures.slicers_of(params.read(parameter_file), args.trace, settings.trims)
    except (characterise.CharacterisationError, extract.ExtractionError, sv.ModelRunError, sim.SimulationError,
            ValueError) as error:
        print(f"lane: no settings or slicer parameters from the model: {error}", file=sys.stderr)
        return 1
    thresholds = {k: slicer.threshold for k, slicer in slicers.items()}
    trained = time.process_time() - began + child_seconds()

    total_bits = int((SETTLE + RETIMER_DELAY - START) / UI) + COMPARED_BITS
    runs = [simulate(args.trace, folder / "final", total_bits, settings, standins, corner, vdd)]
    found = combine([figures(lane, data, currents, vdd, SETTLE) for lane, data, currents in runs])
    lane, data, currents = runs[0]
    energy, parts = measure.energy_per_bit({name: (data["supply"], current) for name, current in currents.items()}, 1 / UI)
    heights, worst = lane_figures.eye_figures(found["levels"], thresholds)

    print(f"note: settings from {settings.source}; delay {settings.delay}, trims {settings.trims}, swing {settings.swing}; "
          f"mismatch {'on' if settings.mismatch else 'off'}"
          + (f"; behavioural views of {', '.join(standins)}" if standins else ""))
    print(f"delay_code = {settings.delay}")
    for k, code in enumerate(settings.trims):
        print(f"trim{k}_code = {code}")
    print(f"swing_code = {settings.swing}")
    print(f"errors = {found['errors']}")
    print(f"bits = {found['bits']}")
    print(f"prbs_positions = {len(found['positions'])}")
    residuals, worst_residual = referred(found["levels"], slicers, "transistor")
    print("\n".join(slicer_lines("", heights, worst, residuals, worst_residual)))
    print(f"slicer_errors = {found['slicer_errors']}")
    print(f"pad_errors = {found['pad_errors']}")
    print(f"energy_pj = {energy:.4f}")
    for name, value in parts.items():
        print(f"energy_{name[4:]}_pj = {value:.4f}")
    print(f"latency_ui = {found['latency']:.3f}")
    print(f"window_offset_ps = {found['window_offset'] * 1e12:.1f}")

    # the model on the same settings, seed, pattern and windows
    try:
        levels, offset = model_levels(parameter_file, args.trace, settings, lane, found["slicer_bits"],
                                      folder / "model" / "lane_model", rscale)
        model_heights, model_worst = lane_figures.eye_figures(levels, thresholds)
        agreement = lane_model.eye_error_pct(model_worst["eye_mv"], worst["eye_mv"])
    except (sv.ModelRunError, ValueError) as error:
        print(f"lane: the model's eye could not be taken: {error}", file=sys.stderr)
        return 1
    model_residuals, model_worst_residual = referred(levels, slicers, "model's")
    print("\n".join(slicer_lines("model_", model_heights, model_worst, model_residuals, model_worst_residual)))
    print(f"eye_error_pct = {abs(agreement):.2f}")
    print(f"eye_error_signed_pct = {agreement:.2f}")
    print(f"model_window_offset_ps = {offset * 1e12:.1f}")
    print(f"window_centre_error_ps = {(offset - found['window_offset']) * 1e12:.1f}")
    print(f"characterise_cpu_s = {characterise_cpu:.0f}")
    print(f"training_cpu_s = {trained - characterise_cpu:.0f}")
    print(f"cpu_s = {time.process_time() - began + child_seconds():.0f}")
    if args.plot:
        plot_eye(data, found, worst["eye_mv"], Path(args.plot), args.trace, corner or os.environ.get("SIGNOFF_CORNER", ""))
    return 0


def combine(parts):
    """One set of figures from the runs: errors and bits add up, the worst eye levels and latency stand."""
    return {
        "errors": sum(found["errors"] for found in parts),
        "bits": sum(found["bits"] for found in parts),
        "positions": set().union(*(found["positions"] for found in parts)),
        "levels": {k: (min(found["levels"][k][0] for found in parts), max(found["levels"][k][1] for found in parts))
                   for k in parts[0]["levels"]},
        "slicer_bits": {k: sorted(set().union(*(found["slicer_bits"][k] for found in parts))) for k in parts[0]["levels"]},
        "slicer_errors": sum(found["slicer_errors"] for found in parts),
        "pad_errors": sum(found["pad_errors"] for found in parts),
        "latency": lane_figures.slowest_latency([(found["pairs"], found["span"]) for found in parts], UI)[1],
        "window_offset": float(np.mean([found["window_offset"] for found in parts])),
        "bit0": parts[0]["bit0"],
    }


def child_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system


def plot_eye(data, found, eye, path, trace, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_axis = data["time"]
    keep = time_axis >= SETTLE
    figure, (pad_axis, int_axis) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    folded = (time_axis[keep] - found["bit0"]) % (2 * UI)
    pad_axis.plot(folded * 1e12, data["rx_pad"][keep] * 1e3, ",", color="tab:blue", alpha=0.5)
    pad_axis.set_xlabel("time in 2 UI (ps)")
    pad_axis.set_ylabel("RX pad (mV)")
    pad_axis.set_title("pad")
    for k in range(4):
        folded = (time_axis[keep] - found["bit0"]) % (4 * UI)
        difference = (data[f"int{k}p"] - data[f"int{k}n"])[keep] * 1e3
        int_axis.plot(folded * 1e12, difference, ",", alpha=0.4, label=f"integrator {k}")
    int_axis.set_xlabel("time in 4 UI (ps)")
    int_axis.set_ylabel("integrator difference (mV)")
    int_axis.set_title(f"worst eye {eye:.1f} mV about its threshold")
    figure.suptitle(f"lane, {trace} trace, {corner}: schematic, benches/lane/lane.py --trace {trace}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    sys.exit(main())
