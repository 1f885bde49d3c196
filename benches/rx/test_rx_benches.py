"""Known-answer checks of the rx decks' measurements, run on stand-ins for the rx cells."""

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from trolleylink import sim  # noqa: E402

UI = 62.5e-12


def figures(log):
    """The 'name = number' lines of a log, the last of each name."""
    found = {}
    for line in log.split("\n"):
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def figure(found, name):
    if name not in found:
        raise KeyError(f"the deck printed no {name}")
    return found[name]


PHASE = re.compile(r"^v(source\d) (source\d) 0 pulse\((.*)\)\s*$")


def breakpoint_free(lines):
    """The deck's phase pulses as B sources of the same shape, which set no breakpoints.

    No stand-in's answer hangs on a phase edge within a time step, so the corners that the pulses put
    into the time steps only cost time here."""
    out = []
    for line in lines:
        found = PHASE.match(line)
        if found:
            terms = [term if term == "{vdd}" else eval(term.strip("{}"), {"ui": UI, "edge": 15e-12})
                     for term in found.group(3).split()]
            line = f"b{found.group(1)} {found.group(2)} 0 {sim.pulse(*terms)}"
        out.append(line)
    return out


@pytest.mark.parametrize("deck, phases", [("rx_integrator.sp", 4), ("rx_trim.sp", 4), ("rx_startup.sp", 4),
                                           ("rx_strongarm.sp", 2)])
def test_every_phase_pulse_becomes_a_b_source(deck, phases):
    lines = (ROOT / "benches" / "rx" / deck).read_text().split("\n")
    drawn = breakpoint_free(lines)
    assert sum(line.startswith("bsource") for line in drawn) == phases
    assert not any(line.startswith("vsource") for line in drawn)
    assert len(drawn) == len(lines)


def run_deck(deck, stand_in, folder, step=None):
    """The deck's body after its title, with the slicer netlist swapped for the stand-in and its phases
    drawn without breakpoints. A step replaces the print step of a transient that gives no largest
    step, which ngspice then takes as its largest."""
    lines = breakpoint_free((ROOT / "benches" / "rx" / deck).read_text().split("\n")[1:])
    if step:
        lines = [re.sub(r"^(\s*tran )\S+ (\S+)\s*$", rf"\g<1>{step} \g<2>", line) for line in lines]
    body = "\n".join(line for line in lines if not line.startswith(".include spice/"))
    text = f"* {deck} against a stand-in\n{sim.header_text('tt')}{stand_in}\n{body}\n.end\n"
    return figures(sim.run(text, folder, Path(deck).stem))


# termination

TERMINATION = """
.subckt rx_termination pad en vss
Rterm pad foot 47
Sswitch foot vss en vss switch
.model switch sw vt=0.35 vh=0 ron=3.3 roff=1e12
Cpad pad vss 20f
.ends
"""


def test_termination_share_and_off_load(tmp_path):
    found = run_deck("rx_termination.sp", TERMINATION, tmp_path)
    assert figure(found, "resistor_ohm") == pytest.approx(47, rel=0.01)
    assert figure(found, "switch_ohm") == pytest.approx(3.3, rel=0.01)
    assert figure(found, "switch_share_pct") == pytest.approx(100 * 3.3 / 47, rel=0.01)
    assert figure(found, "off_capacitance_ff") == pytest.approx(20, rel=0.02)


def test_termination_missing_node_fails(tmp_path):
    broken = TERMINATION.replace("Rterm pad foot 47", "Rterm pad node 47").replace("Sswitch foot", "Sswitch node")
    with pytest.raises(sim.SimulationError):
        run_deck("rx_termination.sp", broken, tmp_path)


# trim search: an integrator whose threshold is offset + step * magnitude on the code's side,
# with steps planted where a case needs them, and a gain that falls with the magnitude at its
# own rate on each side

def comparator(offset_mv, step_mv, gain=2.5, droop=(0.01, 0.02), raised=None, lowered=None, side_gap_mv=0.0):
    """raised = (side, magnitude, mV): that much more threshold from that magnitude up on that
    side; lowered is the same with the opposite sign. side_gap_mv is added to every code of side 1,
    magnitude 0 too, so that codes 0 and 32 part by that much."""
    def planted(extra, sign):
        if extra is None:
            return "0"
        side, magnitude, millivolts = extra
        return f"(abs(v(side) - {side}) < 0.5 && v(magnitude) > {magnitude - 0.5} ? {sign * millivolts}e-3 : 0)"

    code = "(v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4)) / v(vdd)"
    return f"""
.subckt rx_bias ph0 ph1 rst copy_a copy_b bias trim_p_fine trim_n_fine trim_p_coarse trim_n_coarse vref vdd vss
Rbias bias vss 1k
Rfine_p trim_p_fine vss 1k
Rfine_n trim_n_fine vss 1k
Rcoarse_p trim_p_coarse vss 1k
Rcoarse_n trim_n_coarse vss 1k
.ends
.subckt rx_trim trim0 trim1 trim2 trim3 trim4 trim5 trim_p_fine trim_n_fine trim_p_coarse trim_n_coarse drain_a drain_b vdd vss
Bside side vss v = v(trim5) > v(vdd) / 2 ? 1 : 0
Bmagnitude magnitude vss v = {code}
Bthreshold drain_a vss v = {offset_mv}e-3 + {step_mv}e-3 * (v(side) > 0.5 ? -1 : 1) * v(magnitude) + (v(side) > 0.5 ? {side_gap_mv}e-3 : 0) + {planted(raised, 1)} + {planted(lowered, -1)}
Bgain drain_b vss v = {gain} * (1 - (v(side) > 0.5 ? {droop[1]} : {droop[0]}) * v(magnitude))
.ends
.subckt rx_integrator pad vref cal bias phase0 phase1 phase2 phase3 drain_a drain_b outp outm vdd vss
Binput input vss v = v(cal) > v(vdd) / 2 ? 0 : v(pad) - v(vref)
Boutp outp vss v = 0.15 - v(drain_b) / 2 * (v(input) - v(drain_a))
Boutm outm vss v = 0.15 + v(drain_b) / 2 * (v(input) - v(drain_a))
.ends
.subckt rx_strongarm inp inm clock_bar q vdd vss
Bq q vss v = v(inm) > v(inp) ? v(vdd) : 0
.ends
"""


# The comparator answers alike at any step, and 4 ps took a quarter of the CPU time of the deck's 1 ps.
TRIM_STEP = "4p"


def test_trim_linear(tmp_path):
    found = run_deck("rx_trim.sp", comparator(0.5, 2.0), tmp_path, TRIM_STEP)
    assert figure(found, "offset_untrimmed_mv") == pytest.approx(0.5, abs=0.05)
    assert figure(found, "side_change_mv") == pytest.approx(0, abs=0.05)
    assert figure(found, "trim_range_high_mv") == pytest.approx(62, abs=0.1)
    assert figure(found, "trim_range_low_mv") == pytest.approx(62, abs=0.1)
    assert figure(found, "trim_range_mv") == pytest.approx(62, abs=0.1)
    assert figure(found, "trim_step_max_mv") == pytest.approx(2.0, abs=0.05)
    assert figure(found, "trim_reversals") == 0
    assert figure(found, "trim_gain_untrimmed_v_per_v") == pytest.approx(2.5, rel=0.02)
    assert figure(found, "trim_gain_v_per_v") == pytest.approx(2.5 * (1 - 0.02 * 31), rel=0.02)
    assert figure(found, "trim_sign_toward_zero") == 0


@pytest.mark.parametrize("side, magnitude, code, high, low", [(0, 28, 28, 65, 62), (1, 28, 60, 62, 65),
                                                              (0, 1, 1, 65, 62), (1, 1, 33, 62, 65)])
def test_trim_largest_step_and_smaller_side(tmp_path, side, magnitude, code, high, low):
    raised = (side, magnitude, 3) if side == 0 else None
    lowered = (side, magnitude, 3) if side == 1 else None
    found = run_deck("rx_trim.sp", comparator(0.5, 2.0, droop=(0.02, 0.01), raised=raised, lowered=lowered),
                     tmp_path, TRIM_STEP)
    assert figure(found, "trim_step_max_mv") == pytest.approx(5.0, abs=0.05)
    assert figure(found, "trim_step_max_code") == code
    assert figure(found, "trim_range_high_mv") == pytest.approx(high, abs=0.1)
    assert figure(found, "trim_range_low_mv") == pytest.approx(low, abs=0.1)
    assert figure(found, "trim_range_mv") == pytest.approx(62, abs=0.1)
    assert figure(found, "trim_reversals") == 0
    assert figure(found, "trim_gain_v_per_v") == pytest.approx(2.5 * (1 - 0.02 * 31), rel=0.02)


@pytest.mark.parametrize("raised, lowered", [((1, 16, 3), None), ((1, 1, 3), None), (None, (0, 1, 3))])
def test_trim_counts_a_reversal(tmp_path, raised, lowered):
    found = run_deck("rx_trim.sp", comparator(0.5, 2.0, raised=raised, lowered=lowered), tmp_path, TRIM_STEP)
    assert figure(found, "trim_reversals") == 1


@pytest.mark.parametrize("gap", [5.0, -5.0])
def test_trim_side_change_is_no_step(tmp_path, gap):
    found = run_deck("rx_trim.sp", comparator(0.5, 2.0, side_gap_mv=gap), tmp_path, TRIM_STEP)
    assert figure(found, "side_change_mv") == pytest.approx(-gap, abs=0.05)
    assert figure(found, "offset_untrimmed_mv") == pytest.approx(0.5 + gap / 2, abs=0.05)
    assert figure(found, "trim_range_mv") == pytest.approx(62 - gap / 2, abs=0.1)
    assert figure(found, "trim_step_max_mv") == pytest.approx(2.0, abs=0.05)
    assert figure(found, "trim_reversals") == 0


def test_trim_reversed_side_convention(tmp_path):
    found = run_deck("rx_trim.sp", comparator(-0.5, -2.0), tmp_path, TRIM_STEP)
    assert figure(found, "trim_sign_toward_zero") == 1
    assert figure(found, "trim_range_high_mv") == pytest.approx(-62, abs=0.1)
    assert figure(found, "trim_range_mv") == pytest.approx(62, abs=0.1)
    assert figure(found, "trim_step_max_mv") == pytest.approx(2.0, abs=0.05)
    assert figure(found, "trim_reversals") == 0


def test_trim_without_balance_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        run_deck("rx_trim.sp", comparator(0.5, 9.0), tmp_path, TRIM_STEP)


def test_trim_without_an_output_fails(tmp_path):
    broken = comparator(0.5, 2.0).replace("Boutm outm vss", "Boutm outm_missing vss")
    with pytest.raises(sim.SimulationError):
        run_deck("rx_trim.sp", broken, tmp_path, TRIM_STEP)


# StrongARM timing: outputs delayed from the clock by transmission lines

def strongarm(decide_a, decide_b, rise, fall):
    """Fixed waveforms on the deck's timing: ph1 rises at 2.5 UI and every 4 UI, side b
    wins the decisions at 2.5 + 8m UI and side a those at 6.5 + 8m UI. Side a's output
    crosses half of vdd decide_a after its edge and side b's decide_b after; q falls
    fall after a b decision and rises rise after an a decision."""
    edge = 5e-12

    def pulse(low, high, start, width):
        return f"pulse({low} {high} {start - edge / 2} {edge} {edge} {width - edge} {8 * UI})"

    out_b = pulse(0, 0.7, (2.5 + decide_b) * UI, 1.2 * UI)
    out_a = pulse(0, 0.7, (6.5 + decide_a) * UI, 1.2 * UI)
    q = pulse(0.7, 0, (2.5 + fall) * UI, (4 + rise - fall) * UI)
    return f"""
.subckt rx_strongarm inp inm clock_bar q vdd vss
Vout_a out_a vss {out_a}
Vout_b out_b vss {out_b}
Vq q_source vss {q}
Rq q_source q 10
Ninput_a vss inp vdd vdd pmos_lvt l=21n nfin=12 asej=10.8e-15 adej=10.8e-15 psej=390e-9 pdej=390e-9
.ends
"""


def input_threshold(folder):
    """|Vth| of the stand-in's input device at the bench's bias, from an operating point."""
    text = f"""* input threshold
{sim.header_text('tt')}
Vsource source 0 0.7
Vgate gate 0 0.18
Ninput_a 0 gate source source pmos_lvt l=21n nfin=12 asej=10.8e-15 adej=10.8e-15 psej=390e-9 pdej=390e-9
.control
op
let value = abs(@ninput_a[vth])
echo "threshold = $&value"
.endc
.end
"""
    return figure(figures(sim.run(text, folder, "threshold")), "threshold")


@pytest.mark.parametrize("decide_a, decide_b", [(0.3, 0.5), (0.5, 0.3)])
def test_strongarm_decision_is_the_slower_side(tmp_path, decide_a, decide_b):
    found = run_deck("rx_strongarm.sp", strongarm(decide_a, decide_b, 0.6, 0.6), tmp_path)
    assert figure(found, "decision_5mv_ui") == pytest.approx(0.5, abs=0.08)


def test_strongarm_cutoff_margin(tmp_path):
    found = run_deck("rx_strongarm.sp", strongarm(0.3, 0.3, 0.5, 0.5), tmp_path)
    expected = 1000 * (0.7 - input_threshold(tmp_path) - 0.18)
    assert figure(found, "cutoff_margin_5mv_mv") == pytest.approx(expected, abs=4)


@pytest.mark.parametrize("rise, fall", [(0.4, 0.7), (0.7, 0.4)])
def test_strongarm_q_delay_range(tmp_path, rise, fall):
    found = run_deck("rx_strongarm.sp", strongarm(0.3, 0.3, rise, fall), tmp_path)
    assert figure(found, "q_delay_min_20mv_ui") == pytest.approx(0.4, abs=0.08)
    assert figure(found, "q_delay_max_20mv_ui") == pytest.approx(0.7, abs=0.08)


# integrator: known gain, common mode, headroom, supply current, output timing and load

def slicers(gain, middle, drain_a, drain_b, delays, settle=1.5e-9, high_gain=None, isi=0.0, pass_low=1500,
            pass_slope=5000, tail_bias=0.45):
    """The common mode is 50 mV high until settle (from the supply ramp), and 90 mV high
    until settle + 0.5 ns if the pad sits near 0.2 V (short mode). Every output holds the
    pad as it was half a UI earlier, plus isi times the UI before that, with high_gain on
    positive inputs. q_k rises delays[k] after each rising edge of phase k+1, at (k + 2.5)
    UI mod 4 UI, and falls 2 UI later. The pad reaches the pair's gate through pass_low +
    pass_slope * v(pad) ohm into 2 fF. The tail's gate sits at tail_bias, and its source on a
    0.7 V source of its own, so that the bench's supply current stays that of Rsupply."""
    ports = " ".join(f"t{k}_{j}" for k in range(4) for j in range(6))
    edge = 5e-12
    outputs = []
    for k, delay in enumerate(delays):
        start = ((k + 2.5) % 4 + delay) * UI - edge / 2
        outputs.append(f"Bq{k} q{k} vss {sim.pulse(0, 0.7, start, edge, edge, 2 * UI - edge, 4 * UI)}")
        outputs.append(f"Boutp{k} outp{k} vss v = v(middle) - v(swing) / 2")
        outputs.append(f"Boutm{k} outm{k} vss v = v(middle) + v(swing) / 2")
    joined = "\n".join(outputs)
    positive = gain if high_gain is None else high_gain
    return f"""
.subckt headroom pad drain_a drain_b vdd vss
Bpass pad gate_a i = (v(pad) - v(gate_a)) / ({pass_low} + {pass_slope} * v(pad))
Cgate gate_a vss 2f
Vcommon common vss 0.5
Vdrain_a drain_a vss {drain_a}
Vdrain_b drain_b vss {drain_b}
Vgate gate vss 0.2
Vbias bias vss {tail_bias}
Vtop top vss 0.7
Ntail common bias top top pmos_slvt l=21n nfin=60 asej=54e-15 adej=54e-15 psej=1686e-9 pdej=1686e-9
Ninput_a drain_a gate common vdd pmos_lvt l=21n nfin=32 asej=28.8e-15 adej=28.8e-15 psej=930e-9 pdej=930e-9
Ninput_b drain_b gate common vdd pmos_lvt l=21n nfin=32 asej=28.8e-15 adej=28.8e-15 psej=930e-9 pdej=930e-9
.ends
.subckt rx_slicers pad vref cal rst ph0 ph1 ph2 ph3 {ports} q0 q1 q2 q3 vdd vss
Xintegrator0 pad drain_a0 drain_b0 vdd vss headroom
Bmiddle middle vss v = {middle} + (v(vref) > 0.15 ? (time < {settle + 0.5e-9} ? 0.09 : 0) : (time < {settle} ? 0.05 : 0))
Einput input vss pad vref 1
Tlate input vss late vss z0=50 td={0.5 * UI}
Rlate late vss 50
Ecopy copy vss late vss 1
Tearlier copy vss earlier vss z0=50 td={UI}
Rearlier earlier vss 50
Bsum sum vss v = v(late) + {isi} * v(earlier)
Bswing swing vss v = v(sum) > 0 ? {positive} * v(sum) : {gain} * v(sum)
Rsupply vdd vss 1k
Cinput pad vss 12f
{joined}
.ends
"""


def saturation_voltages(folder, drain_a, drain_b, tail_bias=0.45):
    """Vdsat of the stand-in's pair and tail at their fixed bias, from an operating point."""
    text = f"""* pair and tail saturation voltages
{sim.header_text('tt')}
vsupply vdd 0 0.7
Vcommon common 0 0.5
Vdrain_a drain_a 0 {drain_a}
Vdrain_b drain_b 0 {drain_b}
Vgate gate 0 0.2
Vbias bias 0 {tail_bias}
Ntail common bias vdd vdd pmos_slvt l=21n nfin=60 asej=54e-15 adej=54e-15 psej=1686e-9 pdej=1686e-9
Ninput_a drain_a gate common vdd pmos_lvt l=21n nfin=32 asej=28.8e-15 adej=28.8e-15 psej=930e-9 pdej=930e-9
Ninput_b drain_b gate common vdd pmos_lvt l=21n nfin=32 asej=28.8e-15 adej=28.8e-15 psej=930e-9 pdej=930e-9
.control
op
let a = @ninput_a[vdssat]
let b = @ninput_b[vdssat]
let t = @ntail[vdssat]
echo "vdssat_a = $&a"
echo "vdssat_b = $&b"
echo "vdssat_tail = $&t"
.endc
.end
"""
    found = figures(sim.run(text, folder, "vdsat"))
    return figure(found, "vdssat_a"), figure(found, "vdssat_b"), figure(found, "vdssat_tail")


@pytest.mark.parametrize("drain_a, drain_b, tail_bias", [(0.2, 0.25, 0.45), (0.25, 0.2, 0.35)])
def test_integrator_figures(tmp_path, drain_a, drain_b, tail_bias):
    delays = [0.35, 0.5, 0.45, 0.6]
    found = run_deck("rx_integrator.sp", slicers(2.5, 0.14, drain_a, drain_b, delays, tail_bias=tail_bias), tmp_path)
    saturation_a, saturation_b, saturation_tail = saturation_voltages(tmp_path, drain_a, drain_b, tail_bias)
    worst = 1000 * min(0.5 - drain_a - saturation_a, 0.5 - drain_b - saturation_b)
    tail = 1000 * (0.7 - 0.5 - saturation_tail)
    settle = {"long": 1e9 * 26.5 * UI, "short": 1e9 * 34.5 * UI}
    for mode in ("long", "short"):
        assert figure(found, f"gain_{mode}_v_per_v") == pytest.approx(2.5, rel=0.02)
        assert figure(found, f"cm_end_{mode}_mv") == pytest.approx(140, abs=1)
        assert figure(found, f"bias_settle_{mode}_ns") == pytest.approx(settle[mode], abs=0.02)
        assert figure(found, f"transfer_{mode}_minus100_mv") == pytest.approx(-250, abs=3)
        assert figure(found, f"transfer_{mode}_plus20_mv") == pytest.approx(50, abs=1)
        assert figure(found, f"saturation_margin_{mode}_mv") == pytest.approx(worst, abs=1)
        assert figure(found, f"tail_margin_{mode}_mv") == pytest.approx(tail, abs=1)
        assert figure(found, f"energy_{mode}_pj_per_bit") == pytest.approx(1e12 * 0.7 ** 2 / 1e3 / 16e9, rel=0.02)
        assert figure(found, f"q_changes_{mode}") == 32
        assert figure(found, f"q_delay_min_{mode}_ui") == pytest.approx(0.35, abs=0.05)
        assert figure(found, f"q_delay_max_{mode}_ui") == pytest.approx(0.6, abs=0.05)
    assert figure(found, "transfer_short_plus200_mv") == pytest.approx(500, abs=3)
    assert figure(found, "transfer_short_minus200_mv") == pytest.approx(-500, abs=3)
    assert figure(found, "saturation_margin_full_swing_short_mv") == pytest.approx(worst, abs=1)
    # the pad's own 12 fF and the gate's 2 fF behind 2.5 kohm, at the short mode's level
    gate = 2 / (1 + (2 * math.pi * 8e9 * 2500 * 2e-15) ** 2)
    assert figure(found, "input_load_per_slicer_ff") == pytest.approx((12 + gate) / 4, rel=0.01)
    for mode, swing in (("long", 250), ("short", 500)):
        assert figure(found, f"half_eye_one_{mode}_mv") == pytest.approx(swing, abs=3)
        assert figure(found, f"half_eye_zero_{mode}_mv") == pytest.approx(swing, abs=3)
        assert figure(found, f"eye_balance_{mode}_pct") == pytest.approx(100, abs=1)


@pytest.mark.parametrize("pass_low, pass_slope", [(1500, 5000), (3000, -2500)])
def test_integrator_pass_delay(tmp_path, pass_low, pass_slope):
    stand_in = slicers(2.5, 0.14, 0.2, 0.25, [0.4] * 4, pass_low=pass_low, pass_slope=pass_slope)
    found = run_deck("rx_integrator.sp", stand_in, tmp_path)
    omega = 2 * math.pi * 20e9
    middle, high = (math.atan(omega * (pass_low + level * pass_slope) * 2e-15) / omega for level in (0.2, 0.4))
    assert figure(found, "pass_delay_middle_ps") == pytest.approx(1e12 * middle, rel=0.03)
    assert figure(found, "pass_delay_high_ps") == pytest.approx(1e12 * high, rel=0.03)
    assert figure(found, "pass_delay_ratio") == pytest.approx(high / middle, rel=0.03)


@pytest.mark.parametrize("high_gain", [2.0, 3.0])
def test_integrator_half_eyes(tmp_path, high_gain):
    stand_in = slicers(2.5, 0.14, 0.2, 0.25, [0.4] * 4, high_gain=high_gain, isi=0.1)
    found = run_deck("rx_integrator.sp", stand_in, tmp_path)
    for mode, level in (("long", 100), ("short", 200)):
        assert figure(found, f"half_eye_one_{mode}_mv") == pytest.approx(high_gain * 0.9 * level, abs=3)
        assert figure(found, f"half_eye_zero_{mode}_mv") == pytest.approx(2.5 * 0.9 * level, abs=3)
        assert figure(found, f"eye_balance_{mode}_pct") == pytest.approx(100 * high_gain / 2.5, abs=1)


def test_integrator_without_its_pair_fails(tmp_path):
    stand_in = slicers(2.5, 0.14, 0.2, 0.25, [0.4] * 4).replace("Xintegrator0 pad drain_a0 drain_b0 vdd vss headroom", "")
    with pytest.raises(sim.SimulationError):
        run_deck("rx_integrator.sp", stand_in, tmp_path)


def test_integrator_without_its_tail_fails(tmp_path):
    stand_in = slicers(2.5, 0.14, 0.2, 0.25, [0.4] * 4).replace("Ntail common bias top top", "Nother common bias top top")
    with pytest.raises(sim.SimulationError):
        run_deck("rx_integrator.sp", stand_in, tmp_path)


# start-up: the stand-in's common mode settles at a known time in each mode

@pytest.mark.parametrize("settle", [1.5e-9, 2.3e-9])
def test_startup_settle_times(tmp_path, settle):
    found = run_deck("rx_startup.sp", slicers(2.5, 0.14, 0.2, 0.25, [0.4] * 4, settle), tmp_path)
    windows = {"long": settle, "short": settle + 0.5e-9}
    for mode, begins in windows.items():
        first_end = (2.5 + 4 * math.ceil((begins / UI - 2.5) / 4)) * UI
        assert figure(found, f"startup_{mode}_ns") == pytest.approx(1e9 * (first_end - 0.6e-9), abs=0.01)
        assert figure(found, f"startup_{mode}_from_ramp_ns") == pytest.approx(1e9 * first_end, abs=0.01)
        assert figure(found, f"cm_settled_{mode}_mv") == pytest.approx(140, abs=0.5)
        assert figure(found, f"cm_drift_{mode}_mv") == pytest.approx(0, abs=0.1)


def test_startup_without_an_output_fails(tmp_path):
    stand_in = slicers(2.5, 0.14, 0.2, 0.25, [0.4] * 4).replace("Boutp0 outp0 vss", "Boutp0 outp_missing vss", 1)
    with pytest.raises(sim.SimulationError):
        run_deck("rx_startup.sp", stand_in, tmp_path)


def test_figures_refuse_a_missing_name():
    with pytest.raises(KeyError):
        figure(figures("gain_long_v_per_v = 2.5\ngarbled line"), "cm_end_long_mv")
