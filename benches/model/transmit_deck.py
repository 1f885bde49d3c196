"""Transmit and clock-path characterisation deck: driver levels and edges, pad skew, window start against code."""

from dataclasses import dataclass, field

from trolleylink import codes, stimulus

UI = 62.5e-12
PERIOD = 4 * UI
START = 100e-12               # first rising edge of c4_0
CLOCK_EDGE = 10e-12
RAMP = 50e-12
RETIME_DELAY = 25e-12         # tx_retime clock to output after its phase, two UI before the window
RETIME_OHMS = 500
RETIME_EDGE = 15e-12
CODE_OHMS = 1e3
CODE_EDGE = 20e-12
CODE_SETTLE = 55e-12          # a thermometer load switches within this after its code edge
RECEIVER_SETTLE = 1.0e-9      # clock receiver's coupling near its bias before the first code
RESET_END = 0.6e-9            # reset request released, as the lane sends it
CODE_HOLD_UI = 4              # a rising and a falling edge meet each code outside the cells it moves, at ss too
FIRST_HOLD_UI = 8             # at ss the spine's first edges reach the phases 1.2 ns in, so code 0 waits longer
LAST_HOLD_UI = 12             # the last code is held until an edge has met it in every cell, at ss too
DATA_FIRST_WINDOW = 4         # windows before it carry zeros
# The line is straight to 0.15 ps between these codes at tt, and code 4 takes the binary cell's steps.
SWEEP_CODES = (0, 4, 36, 68, 100, 127)

PATTERNS = {
    # long runs give the levels and both edges, then PRBS7 checks the superposition
    "long": [0] * 4 + [1] * 8 + [0] * 8 + stimulus.prbs7(16, 0x7F),
    "short": [0] * 4 + [1] * 12 + [0] * 8 + stimulus.prbs7(12, 0x7F),
}


@dataclass
class Plan:
    mode: str
    swing: int
    vref: float
    codes: tuple
    bits: list
    code_changes: list = field(default_factory=list)    # (time, code)
    stop: float = 0.0
    full_path: bool = True


def window_start(index):
    """Rising edge of c4_(index mod 4) that opens TX window index at the bench's phase source."""
    return START + index * UI


def plan(mode, swing, vref, sweep=SWEEP_CODES, full_path=True):
    """Bit pattern, code schedule and stop time of one mode's run.

    With full_path the whole clock path runs and the codes of sweep are taken in turn; otherwise the
    spine drives the first two cells of a delay line only, and the run ends with the pattern."""
    bits = PATTERNS[mode]
    result = Plan(mode, swing, vref, tuple(sweep), bits, full_path=full_path)
    data_end = window_start(DATA_FIRST_WINDOW + len(bits) + 4)
    if full_path:
        now = START + RECEIVER_SETTLE
        result.code_changes.append((0.0, sweep[0]))
        for number, code in enumerate(sweep[1:]):
            now += (FIRST_HOLD_UI if number == 0 else CODE_HOLD_UI) * UI
            result.code_changes.append((now, code))
        result.stop = max(now + LAST_HOLD_UI * UI, data_end)
    else:
        result.stop = max(START + RECEIVER_SETTLE, data_end)
    return result


def delay_ties(code):
    """The delay line's code lines of a 7-bit delay code, as 0/1 by the receiver's port name."""
    return {f"dl_{line}": level for line, level in codes.delay_lines(code).items()}


def line_cells(text):
    """(code ports, output node) of each delay_cell of delay_line in order, checked to run from in to out."""
    cells, node = [], "in"
    inside = False
    for line in text.split("\n"):
        fields = line.split()
        if fields[:2] == [".subckt", "delay_line"]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            break
        elif inside and fields and fields[0].upper().startswith("X") and fields[-1] == "delay_cell":
            if len(fields) != 10 or fields[1] != node:
                raise ValueError(f"delay_line: {line.strip()} does not follow node {node}")
            cells.append((tuple(fields[3:7]), fields[2]))
            node = fields[2]
    if not cells or node != "out":
        raise ValueError("delay_line does not run from in to out through delay cells")
    return cells


def code_sources(changes, vdd):
    lines = []
    for port in delay_ties(0):
        levels = [(time, delay_ties(code)[port]) for time, code in changes]
        points, last = [(0.0, levels[0][1])], levels[0][1]
        for time, level in levels[1:]:
            if level != last:
                points += [(time, last), (time + CODE_EDGE, level)]
                last = level
        text = " ".join(f"{t:.6e} {vdd * v:.4g}" for t, v in points)
        lines.append(f"V{port} {port}_src 0 pwl({text})")
        lines.append(f"R{port} {port}_src {port} {CODE_OHMS:g}")
    return lines


def retime_sources(bits, vdd):
    """The four tx_mux4 inputs and their complements as tx_retime drives them.

    Window DATA_FIRST_WINDOW + n carries bits[n]; its input changes RETIME_DELAY after the phase two
    UI before it."""
    lines = []
    for k in range(4):
        levels = [0] + bits[k::4]
        first = window_start(DATA_FIRST_WINDOW + k) - 2 * UI + RETIME_DELAY + RETIME_EDGE / 0.8 / 2
        for name, high, low in ((f"bit{k}", vdd, 0.0), (f"bit{k}_b", 0.0, vdd)):
            flip = [level if high else 1 - level for level in levels]
            points = stimulus.pwl_points(flip, PERIOD, first - PERIOD, RETIME_EDGE, 0.0, vdd)
            lines.append(stimulus.pwl_source(name, f"{name}_src", "0", points).rstrip())
            lines.append(f"R{name} {name}_src {name} {RETIME_OHMS}")
    return lines


RECEIVER = "xrx"
BIT = "xrx.xbit"
OUTPUTS = [f"rd{i}" for i in range(8)] + ["rc2", "rw500"]


def receiver_nets(receiver):
    """The deck's nets on the ports of lane_rx_clock, in its order.

    receiver holds the stand-ins' text, the ports of lane_rx_clock and those of lane_rx, whose order
    the deck's nets follow. The data pad and the slicers' pins must still be there."""
    text, ports, lane_ports = receiver
    trims = [f"trim{k}_{bit}" for k in range(4) for bit in range(6)]
    nets = (["rx_pad", "rxck_pad", "vref", "cal", "rst", "mode_long"] + trims + list(delay_ties(0)) + OUTPUTS
            + ["vdd_rx", "vdd_ck", "0"])
    if len(lane_ports) != len(nets):
        raise ValueError(f"lane_rx has {len(lane_ports)} ports, the deck drives {len(nets)}")
    by_port = dict(zip(lane_ports, nets))
    missing = [port for port in ports if port not in by_port]
    if missing:
        raise ValueError(f"lane_rx_clock has ports that lane_rx lacks: {missing}")
    found = [by_port[port] for port in ports]
    lost = ({"rx_pad", "vref", "cal", "vdd_rx"} | set(trims)) - set(found)
    if lost:
        raise ValueError(f"lane_rx_clock no longer reaches {sorted(lost)}, so its slicers are gone")
    return found


def probes(full_path, cells=()):
    """{role: vector} of a run: pads, the receiver's output at the bit, and with the whole path the
    output of every delay cell but the last, the line's output and the four phases."""
    names = {"tx_pad": "v(tx_pad)", "rx_pad": "v(rx_pad)", "txck_pad": "v(txck_pad)", "rxck_pad": "v(rxck_pad)"}
    if full_path:
        names["ck8"] = f"v({RECEIVER}.ck8)"
        names |= {f"cell{index}": f"v({BIT}.xdelay.{node})" for index, (_, node) in enumerate(cells[:-1])}
        names["ck8d"] = f"v({BIT}.ck8d)"
        names |= {f"ph{k}": f"v({BIT}.ph{k})" for k in range(4)}
    else:
        names |= {"ck8": "v(ck8)", "first": "v(first)"}
    return names


def deck(schedule, channel, vdd, time_step, slicer_load, receiver, cells=()):
    """Deck body: TX phases, data and clock drivers, channel, and the receive end.

    receiver holds the stand-ins' text and ports (characterise.clock_receiver). With the whole path the
    receive end is the lane's receiver with gates in place of its bit's retimer and word divider
    (lane_rx_clock): the clock spine, the bit's delay line, divider2, phase buffer and slicers.
    Otherwise it is the pads, the slicers' input load and the clock spine, whose far end drives the
    first two cells of a delay line. Either spine carries the gates of its fifteen idle delay inputs
    in their place (clock_spine_gates)."""
    long_mode = schedule.mode == "long"
    lines = ["* supplies ramp up from 0 V"]
    lines += [f"V{name} {name} 0 pwl(0 0 {RAMP:.3e} {{vdd}})"
              for name in ("vdd_tx", "vdd_txck", "vdd_ck", "vdd_rx", "vctl")]

    lines.append("* TX quarter-rate phases from the bench")
    for k in range(4):
        delay = START + k * UI - CLOCK_EDGE / 2
        lines.append(f"Vc4_{k} c4_{k}_src 0 pulse(0 {{vdd}} {delay:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
                     f"{2 * UI - CLOCK_EDGE:.6e} {PERIOD:.6e})")
        lines.append(f"Rc4_{k} c4_{k}_src c4_{k} 100")
    lines += [f"Rswing{bit} swing{bit} {'vctl' if schedule.swing >> bit & 1 else '0'} 1k" for bit in range(4)]
    lines.append(f"Rmode mode_long {'vctl' if long_mode else '0'} 1k")

    lines.append("* data: tx_mux4 and tx_driver behind the retiming flops' timing")
    lines += retime_sources(schedule.bits, vdd)
    lines.append("Xmux4 bit0 bit1 bit2 bit3 bit0_b bit1_b bit2_b bit3_b c4_0 c4_1 c4_2 c4_3 serial serial_b "
                 "vdd_tx 0 tx_mux4")
    lines.append("Xdriver serial serial_b swing0 swing1 swing2 swing3 tx_pad vdd_tx 0 tx_driver")
    lines.append("Xclock c4_0 c4_1 c4_2 c4_3 swing0 swing1 swing2 swing3 txck_pad vdd_txck 0 tx_clock")

    lines.append("* channel; the neighbours are quiet drivers at their low level")
    lines.append(f"Xchannel tx_pad rx_pad agl_tx agl_rx agr_tx agr_rx txck_pad rxck_pad {channel}")
    lines += ["Ragl agl_tx 0 50", "Ragr agr_tx 0 50"]
    if long_mode:
        lines += ["Xagl_term agl_rx mode_long 0 rx_termination", "Xagr_term agr_rx mode_long 0 rx_termination"]

    lines.append("* stand-ins: the lane's receiver without its retimer and word divider, the spine without its")
    lines.append("* idle delay inputs")
    lines.append(receiver[0])
    if schedule.full_path:
        nets = receiver_nets(receiver)
        lines.append("* the lane's receiver with gates for its retimer and word divider: reference, reset request,")
        lines.append("* calibration off, trims at code 0")
        lines += ["Vvref vref_src 0 {:.4g}".format(schedule.vref), "Rvref vref_src vref 200", "Cvref vref 0 1p",
                  f"Vrst rst_src 0 pwl(0 0 {RAMP:.3e} {{vdd}} {RESET_END:.4e} {{vdd}} {RESET_END + 20e-12:.4e} 0)",
                  "Rrst rst_src rst 1k", "Rcal cal 0 1k"]
        lines += [f"R{trim} {trim} 0 1k" for trim in [f"trim{k}_{bit}" for k in range(4) for bit in range(6)]]
        lines += code_sources(schedule.code_changes, vdd)
        lines.append(f"X{RECEIVER[1:]} {' '.join(nets)} lane_rx_clock")
        lines += [f"Cload_{name} {name} 0 {'2f' if name in ('rc2', 'rw500') else '1f'}" for name in OUTPUTS
                  if name in nets]
    else:
        lines.append("* receive pads: termination, and the four slicers' input load on the data pad")
        lines.append("Xdata_term rx_pad mode_long 0 rx_termination")
        lines.append(f"Cslicers rx_pad 0 {slicer_load:.4e}")
        lines.append("Xclock_term rxck_pad vdd_ck 0 rx_termination")
        lines.append("Xspine rxck_pad ck8 vdd_ck 0 clock_spine_gates")
        lines.append("* the bit's delay line: its idle input cell and the first coded cell, as the spine's load")
        lines += ["Xfirst ck8 first 0 0 0 0 vdd_ck 0 delay_cell", "Xsecond first second 0 0 0 0 vdd_ck 0 delay_cell"]

    # KLU and the lane's Newton tolerances: the same delays to the last digit at tt, in 18 % and
    # then about 10 % less CPU
    vectors = list(probes(schedule.full_path, cells).values())
    lines += [".options klu vntol=1e-3 abstol=1e-9", f".tran 1p {schedule.stop:.6e} 0 {time_step:.3e}", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=8", "save " + " ".join(vector[2:-1] for vector in vectors), "run",
              f"wrdata transmit.dat {' '.join(vectors)}", ".endc"]
    return "\n".join(lines)
