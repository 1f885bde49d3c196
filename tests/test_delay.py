import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = importlib.util.spec_from_file_location("delay_bench", ROOT / "benches" / "delay" / "delay.py")
delay = importlib.util.module_from_spec(BENCH)
BENCH.loader.exec_module(delay)

UI = delay.UI
PS = 1e-12
VDD = 0.7


def square(time_axis, first_rise, high, period, edge=4 * PS):
    """A clock from 0 to VDD with linear edges, its first rise crossing mid level at first_rise."""
    phase = np.mod(time_axis - first_rise + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    return VDD * (rising - falling)


def two_cell_line():
    return delay.line_cells("X0 in mid b0 vss b1 t1 vdd vss delay_cell\nX1 mid out vss vss vss vss vdd vss delay_cell\n")


# Codes and the line

def test_code_bits_known_codes():
    bits = delay.code_bits(0b1011110)
    assert (bits["b0"], bits["b1"]) == (0, 1)
    assert [bits[f"t{j}"] for j in range(1, 32)] == [1] * 23 + [0] * 8


@pytest.mark.parametrize("code", [-1, 128, 3.0, True, "5"])
def test_code_bits_rejects_bad_codes(code):
    with pytest.raises(ValueError):
        delay.code_bits(code)


def test_sweep_order_moves_one_cell_a_step():
    order = delay.sweep_order()
    assert len(order) == len(set(order)) == 68
    owners = delay.bit_cells(delay.line_cells(delay.LINE.read_text()))
    for before, after in zip(order, order[1:]):
        moved = {owners[bit] for bit, value in delay.code_bits(after).items() if value != delay.code_bits(before)[bit]}
        assert len(moved) == 1


def test_sweep_order_holds_every_carry_and_the_binary_steps():
    codes = sorted(delay.sweep_order())
    assert list(delay.check_codes(codes)) == codes
    for level in range(31):
        assert {4 * level + 3, 4 * level + 4} <= set(codes)
    assert {0, 1, 2, 3, 124, 125, 126, 127} <= set(codes)
    assert 5 not in codes and 66 not in codes


@pytest.mark.parametrize("codes", [
    [0, 3, 4, 127],                                   # carries 7 to 8 and on are missing
    [c for c in sorted(delay.sweep_order()) if c != 64],
    [c for c in sorted(delay.sweep_order()) if c != 127],
    sorted(delay.sweep_order())[::-1],
    [],
])
def test_check_codes_rejects_a_sweep_that_misses_a_carry(codes):
    with pytest.raises(delay.MeasurementError):
        delay.check_codes(codes)


def test_line_cells_of_the_delay_line():
    cells = delay.line_cells(delay.LINE.read_text())
    owners = delay.bit_cells(cells)
    assert owners["b0"] == owners["b1"] == owners["t1"]
    assert delay.cell_units(cells[owners["b0"]], 3) == 3
    assert delay.cell_units(cells[owners["t2"]], 8) == 4
    assert sum(delay.cell_units(cell, 127) for cell in cells) == 127


@pytest.mark.parametrize("text", [
    "",
    "X0 in out b0 b1 vdd vss delay_cell\n",
    "X0 in mid b0 vss b1 t1 vdd vss delay_cell\nX1 other out vss vss vss vss vdd vss delay_cell\n",
])
def test_line_cells_rejects_a_garbled_line(text):
    with pytest.raises(delay.MeasurementError):
        delay.line_cells(text)


def test_bit_cells_needs_every_bit_once():
    with pytest.raises(delay.MeasurementError):
        delay.bit_cells(two_cell_line())


# Edges through the line

def line_waves(rise_delays, fall_delays, first_rise=100 * PS, high=60 * PS, stop=600 * PS):
    """Input and node clocks of a line whose cells delay rising and falling edges as given."""
    time_axis = np.arange(0, stop, 0.25 * PS)
    waves = [square(time_axis, first_rise, high, 2 * UI)]
    rise_at, high_now = first_rise, high
    for rise_delay, fall_delay in zip(rise_delays, fall_delays):
        rise_at += rise_delay
        high_now += fall_delay - rise_delay
        waves.append(square(time_axis, rise_at, high_now, 2 * UI))
    return time_axis, waves


def test_trace_edges_follows_each_sense():
    time_axis, waves = line_waves([10 * PS, 12 * PS], [14 * PS, 9 * PS])
    edges = delay.trace_edges(time_axis, waves, VDD, 50 * PS, 450 * PS)
    senses = [sense for sense, _ in edges]
    assert senses[:4] == ["rise", "fall", "rise", "fall"]
    for sense, times in edges:
        expected = [10, 12] if sense == "rise" else [14, 9]
        assert np.diff(times) / PS == pytest.approx(expected, abs=0.01)


def test_trace_edges_drops_an_edge_that_dies():
    time_axis, waves = line_waves([10 * PS], [14 * PS])
    waves[1][time_axis > 300 * PS] = 0.0
    edges = delay.trace_edges(time_axis, waves, VDD, 50 * PS, 450 * PS)
    assert all(times[1] < 300 * PS for _, times in edges)


def test_trace_edges_without_edges_raises():
    time_axis = np.arange(0, 200 * PS, PS)
    with pytest.raises(delay.MeasurementError):
        delay.trace_edges(time_axis, [np.zeros_like(time_axis)] * 2, VDD, 0, 200 * PS)


def test_code_seen_clean_and_dirty():
    owners = {bit: 0 for bit in delay.BITS}
    changes = delay.static_changes(0, [(100 * PS, 1)])
    settle = delay.settle_time("b0")
    # passage through cell 0 from 'enter' to 'enter + 15 ps'
    assert delay.code_seen(np.array([60, 75]) * PS, owners, changes) == 0
    assert delay.code_seen(np.array([100, 115]) * PS + settle, owners, changes) == 1
    assert delay.code_seen(np.array([90, 105]) * PS, owners, changes) is None
    assert delay.code_seen(np.array([100, 115]) * PS + settle / 2, owners, changes) is None


def test_code_seen_reads_each_bit_in_its_own_cell():
    owners = {bit: (1 if bit.startswith("t") else 0) for bit in delay.BITS}
    changes = delay.static_changes(2, [(100 * PS, 6)])
    # t1 moves at 100 ps in cell 1, whose passage runs from the second to the third time
    assert delay.code_seen(np.array([20, 40, 90]) * PS, owners, changes) == 2
    assert delay.code_seen(np.array([50, 160, 200]) * PS, owners, changes) == 6
    assert delay.code_seen(np.array([50, 130, 170]) * PS, owners, changes) is None


def test_phase_events_pairs_each_ck_edge():
    time_axis = np.arange(0, 800 * PS, 0.25 * PS)
    offset = 30 * PS
    phases = [square(time_axis, 100 * PS + offset + k * UI, 2 * UI, 4 * UI) for k in range(4)]
    out_edges = [("rise", 100 * PS + 4 * UI), ("fall", 100 * PS + 5 * UI), ("rise", 100 * PS + 6 * UI)]
    events = delay.phase_events(time_axis, phases, VDD, out_edges)
    assert [k for k, _, _ in events] == [0, 1, 2]
    for (sense, when), (k, rise, fall) in zip(out_edges, events):
        assert (rise - when) / PS == pytest.approx(30, abs=0.01)
        assert (fall - when) / PS == pytest.approx(30, abs=0.01)
    with pytest.raises(delay.MeasurementError):
        delay.phase_events(time_axis, [np.zeros_like(time_axis)] * 4, VDD, out_edges)


# Figures

ALL = np.arange(128)


def test_step_figures_known_line():
    rise = 200 * PS + ALL * 1.0 * PS
    fall = 201 * PS + ALL * 1.1 * PS
    rise[60] += 2.5 * PS      # a big step into 60 and a reversal after it, on the rising edge only
    figures = delay.step_figures(ALL, rise, fall)
    assert figures["step_ps"] == pytest.approx(3.5)
    assert figures["range_ps"] == pytest.approx(127.0)
    assert figures["reversals"] == 1
    assert figures["rise_fall_step_mismatch_pct"] == pytest.approx(100 * 2.4 / 2.3, rel=1e-6)


def test_step_figures_over_the_codes_taken():
    """Steps only between neighbouring codes taken; a fall across a gap is still a reversal."""
    codes = np.array(sorted(delay.sweep_order()))
    rise = 100 * PS + codes * 1.0 * PS
    fall = 100 * PS + codes * 1.2 * PS
    index = {code: k for k, code in enumerate(codes)}
    rise[index[20]:] += 1.5 * PS           # carry 19 to 20 is 2.5 ps on the rising edge
    fall[index[43]:] -= 4.0 * PS           # 40 to 43 (three codes) falls 0.4 ps: a reversal, not a step
    figures = delay.step_figures(codes, rise, fall)
    assert figures["step_ps"] == pytest.approx(2.5)
    assert figures["reversals"] == 1
    assert figures["range_ps"] == pytest.approx(127 * 1.0 + 1.5)
    assert figures["rise_fall_step_mismatch_pct"] == pytest.approx(100 * 1.3 / 1.85, rel=1e-6)


@pytest.mark.parametrize("bigger", ["rise", "fall"])
def test_step_figures_worst_in_either_order(bigger):
    slow, fast = 100 * PS + ALL * 2.0 * PS, 100 * PS + ALL * 1.5 * PS
    rise, fall = (slow, fast) if bigger == "rise" else (fast, slow)
    figures = delay.step_figures(ALL, rise, fall)
    assert figures["step_ps"] == pytest.approx(2.0)
    assert figures["range_ps"] == pytest.approx(127 * 1.5)
    assert figures["rise_fall_step_mismatch_pct"] == pytest.approx(100 * 0.5 / 1.75)
    assert figures["reversals"] == 0


def test_step_figures_rejects_missing_or_garbled_delays():
    good = ALL * PS
    with pytest.raises(delay.MeasurementError):
        delay.step_figures(ALL, good[:127], good[:127])
    with pytest.raises(delay.MeasurementError):
        delay.step_figures(ALL[:127], good[:127], good[:127])
    broken = good.copy()
    broken[5] = np.nan
    with pytest.raises(delay.MeasurementError):
        delay.step_figures(ALL, good, broken)


def test_code_table_needs_both_edges_of_every_code():
    codes = sorted(delay.sweep_order())
    records = [(code, sense, 100 * PS + code * PS) for code in codes for sense in ("rise", "fall")]
    rise, fall = delay.code_table(records + [(7, "rise", 109 * PS)], codes)
    assert rise[codes.index(7)] == pytest.approx(108 * PS)
    assert fall[-1] == pytest.approx(227 * PS)
    with pytest.raises(delay.MeasurementError):
        delay.code_table([r for r in records if not (r[0] == 92 and r[1] == "fall")], codes)


def test_pair_errors_worst_either_side():
    assert delay.pair_errors([(0, 62 * PS), (100 * PS, 164.5 * PS)]) == pytest.approx(2.0)
    assert delay.pair_errors([(0, 64 * PS), (100 * PS, 160 * PS)]) == pytest.approx(2.5)
    with pytest.raises(delay.MeasurementError):
        delay.pair_errors([])
    with pytest.raises(delay.MeasurementError):
        delay.pair_errors([(10 * PS, 5 * PS)])


def known_line():
    """The two-cell line at code 5, 4 ps on rising and 5 ps on falling edges, its input high for 60 ps."""
    cells = two_cell_line()
    owners = {bit: 0 for bit in delay.BITS}
    changes = delay.static_changes(5, [])
    time_axis, waves = line_waves([2 * PS, 2 * PS], [2.5 * PS, 2.5 * PS], first_rise=100 * PS,
                                  high=60 * PS, stop=900 * PS)
    return cells, owners, changes, time_axis, waves


def test_analyse_known_clock_path():
    """Two-cell line, 4 ps on rising and 5 ps on falling edges, so ck is high for 61 ps; ph1 and ph3 1.5 ps late."""
    cells, owners, changes, time_axis, waves = known_line()
    out_rise = 104 * PS
    late = [0, 1.5 * PS, 0, 1.5 * PS]
    phases = [square(time_axis, out_rise + 30 * PS + k * UI + late[k], 2 * UI, 4 * UI) for k in range(4)]
    records, duty, rising, falling = delay.analyse(time_axis, waves + phases, cells, owners, changes,
                                                   90 * PS, 700 * PS, VDD)
    assert {code for code, _, _ in records} == {5}
    assert sorted({round(d / PS, 3) for _, s, d in records if s == "rise"}) == [4.0]
    assert sorted({round(d / PS, 3) for _, s, d in records if s == "fall"}) == [5.0]
    assert delay.pair_errors(delay.every_code_paired(duty, [5])) == pytest.approx(1.5, abs=0.01)
    assert delay.quadrature_error(rising, falling, [5]) == pytest.approx(1.5, abs=0.01)
    assert {code for code, _, _, _ in duty} == {5}
    for kind, expected in (("high", 61), ("low", 64)):
        times = [(later - earlier) / PS for _, earlier, later, which in duty if which == kind]
        assert times and times == [pytest.approx(expected, abs=0.01)] * len(times)

    # ph1 late lengthens the spacing after ph0 and shortens the one after ph1
    spacing = {k: later - earlier for _, k, earlier, later in rising}
    assert (spacing[0] - UI) / PS == pytest.approx(1.5, abs=0.01)
    assert (spacing[1] - UI) / PS == pytest.approx(-1.5, abs=0.01)

    # settle leaves out the half periods and spacings of a code's first clean edges, and only those
    _, later_duty, later_rising, later_falling = delay.analyse(time_axis, waves + phases, cells, owners, changes,
                                                               90 * PS, 700 * PS, VDD, settle=2)
    assert later_duty == duty[2:]
    assert later_rising == rising[2:] and later_falling == falling[2:]
    assert len(rising) >= 4


def test_analyse_the_line_alone():
    """Without phases the same delays and high times come out, and no spacing."""
    cells, owners, changes, time_axis, waves = known_line()
    phases = [square(time_axis, 134 * PS + k * UI, 2 * UI, 4 * UI) for k in range(4)]
    alone = delay.analyse(time_axis, waves, cells, owners, changes, 90 * PS, 700 * PS, VDD)
    whole = delay.analyse(time_axis, waves + phases, cells, owners, changes, 90 * PS, 700 * PS, VDD)
    assert alone[:2] == whole[:2] and whole[2]
    assert alone[2] == alone[3] == []


def test_receivers_and_their_probes():
    cells = delay.line_cells(delay.LINE.read_text())
    line = delay.probe_names(cells, "line")
    assert line[0] == "xrx.ck8" and line[-1] == "xrx.xbit.ck8d" and len(line) == len(cells) + 1
    assert delay.probe_names(cells, "whole") == line + [f"xrx.xbit.ph{k}" for k in range(4)] + ["xrx.xbit.rst_sync"]
    with pytest.raises(ValueError):
        delay.receiver_levels(receiver="half")
    assert delay.receiver_levels(True) == ("lane_rx", None, None)
    assert delay.receiver_kind(False, None) == "clock" and delay.receiver_kind(True, "line") == "line"


def test_every_code_paired_needs_each_code():
    duty = [(0, 100 * PS, 162 * PS), (3, 300 * PS, 364 * PS)]
    assert delay.pair_errors(delay.every_code_paired(duty, [0, 3])) == pytest.approx(1.5)
    with pytest.raises(delay.MeasurementError):
        delay.every_code_paired(duty, [0, 3, 4])


def spacings(codes, errors):
    """Spacings (code, k, earlier, later) of every phase at the given codes, UI plus errors[(code, k)]."""
    return [(code, k, 1000 * PS * (n + 1), 1000 * PS * (n + 1) + UI + errors.get((code, k), 0.0))
            for n, (code, k) in enumerate((code, k) for code in codes for k in range(4))]


@pytest.mark.parametrize("worse", ["rising", "falling"])
def test_quadrature_error_worst_of_both_edges(worse):
    big = spacings([0, 64], {(64, 3): -1.25 * PS, (0, 1): 0.5 * PS})
    small = spacings([0, 64], {(0, 2): 0.75 * PS})
    rising, falling = (big, small) if worse == "rising" else (small, big)
    assert delay.quadrature_error(rising, falling, [0, 64]) == pytest.approx(1.25)


def test_quadrature_error_needs_all_four_spacings_at_every_code():
    full = spacings([0, 64], {})
    assert delay.quadrature_error(full, full, [0, 64]) == pytest.approx(0.0, abs=1e-9)
    missing = [entry for entry in full if not (entry[0] == 64 and entry[1] == 2)]
    with pytest.raises(delay.MeasurementError):
        delay.quadrature_error(full, missing, [0, 64])
    with pytest.raises(delay.MeasurementError):
        delay.quadrature_error(full, full, [0, 64, 127])


# Each mode's levels

def package(tmp_path, long="4'd9", short="4'd6", extra=""):
    path = tmp_path / "pkg.sv"
    path.write_text("package p;\n"
                    f"  localparam logic [3:0] SWING_LONG = {long};\n"
                    f"  localparam logic [3:0] SWING_SHORT = {short};\n{extra}endpackage\n")
    return path


def test_mode_levels_take_the_register_defaults(tmp_path):
    long, short = delay.mode_levels("long", package(tmp_path)), delay.mode_levels("short", package(tmp_path))
    assert (long["swing"], long["mode_long"], long["vref"], long["channel"].name) == (9, 1, 0.08, "channel_long.sp")
    assert (short["swing"], short["mode_long"], short["vref"], short["channel"].name) == (6, 0, 0.23, "channel_short.sp")
    chip = {mode: delay.mode_levels(mode)["swing"] for mode in delay.MODES}
    assert chip == {"long": delay.codes.register_default("SWING_LONG"), "short": delay.codes.register_default("SWING_SHORT")}


@pytest.mark.parametrize("change", [
    {"short": "6"},                                                  # not a 4-bit literal
    {"extra": "  localparam logic [3:0] SWING_SHORT = 4'd2;\n"},     # set twice
])
def test_mode_levels_refuse_a_garbled_package(tmp_path, change):
    with pytest.raises(ValueError):
        delay.mode_levels("short", package(tmp_path, **change))
    with pytest.raises(ValueError):
        delay.mode_levels("medium", package(tmp_path))


def test_deck_of_each_mode(tmp_path):
    cells = delay.line_cells(delay.LINE.read_text())
    changes = delay.static_changes(0, [])
    decks = {mode: delay.deck_body(cells, changes, 1e-9, "w.txt", delay.TIME_STEP,
                                   delay.mode_levels(mode, package(tmp_path, "4'd9", "4'd6")), receiver="whole")
             for mode in delay.MODES}
    ties = {mode: [line for line in deck.split("\n") if line.startswith(("rswing", "rmode", "vvref"))]
            for mode, deck in decks.items()}
    assert ties["long"] == ["rswing0 swing0 vctl 1k", "rswing1 swing1 0 1k", "rswing2 swing2 0 1k",
                            "rswing3 swing3 vctl 1k", "rmode mode_long vctl 1k", "vvref vref_source 0 0.08"]
    assert ties["short"] == ["rswing0 swing0 0 1k", "rswing1 swing1 vctl 1k", "rswing2 swing2 vctl 1k",
                             "rswing3 swing3 0 1k", "rmode mode_long 0 1k", "vvref vref_source 0 0.23"]
    assert decks["long"].count("\nLclk") == 20 and decks["short"].count("\nLclk") == 3

    missing = dict(delay.mode_levels("short"), channel=tmp_path / "channel_short.sp")
    with pytest.raises(delay.MeasurementError):
        delay.deck_body(cells, changes, 1e-9, "w.txt", delay.TIME_STEP, missing, receiver="whole")


# Half periods of the receiver and of a mode that the sweep did not run

def test_half_periods_known_clock():
    time_axis = np.arange(0, 2000 * PS, 0.25 * PS)
    wave = square(time_axis, 100 * PS, 60 * PS, 2 * UI)
    high, low = delay.half_periods(time_axis, wave, VDD, 50 * PS, 1500 * PS)
    assert (high / PS, low / PS) == (pytest.approx(60, abs=0.01), pytest.approx(65, abs=0.01))
    high, low = delay.half_periods(time_axis, VDD - wave, VDD, 50 * PS, 1500 * PS)
    assert (high / PS, low / PS) == (pytest.approx(65, abs=0.01), pytest.approx(60, abs=0.01))


def test_half_periods_refuse_a_dead_or_missing_clock():
    time_axis = np.arange(0, 2000 * PS, 0.25 * PS)
    wave = square(time_axis, 100 * PS, 60 * PS, 2 * UI)
    with pytest.raises(delay.MeasurementError):
        delay.half_periods(time_axis, np.zeros_like(wave), VDD, 0, 1500 * PS)
    with pytest.raises(delay.MeasurementError):
        delay.half_periods(time_axis, wave, VDD, 50 * PS, 200 * PS)
    skipped = wave.copy()
    skipped[(time_axis > 400 * PS) & (time_axis < 560 * PS)] = VDD
    with pytest.raises(delay.MeasurementError):
        delay.half_periods(time_axis, skipped, VDD, 50 * PS, 1500 * PS)


def test_line_half_periods_known_line():
    """A line whose falling delay is longer lengthens the high time and shortens the low time by as much."""
    entries = delay.line_half_periods(63 * PS, 62 * PS, [0, 127], np.array([10, 200]) * PS, np.array([10.5, 199.6]) * PS)
    assert [code for code, _, _ in entries] == [0, 127]
    assert [(high / PS, low / PS) for _, high, low in entries] == [
        (pytest.approx(63.5), pytest.approx(61.5)), (pytest.approx(62.6), pytest.approx(62.4))]
    assert delay.half_period_error(entries) == pytest.approx(1.0)


@pytest.mark.parametrize("call", [
    lambda: delay.line_half_periods(63 * PS, 62 * PS, [0, 1], np.array([10]) * PS, np.array([10, 11]) * PS),
    lambda: delay.line_half_periods(63 * PS, 62 * PS, [0], np.array([np.nan]), np.array([10 * PS])),
    lambda: delay.line_half_periods(0.0, 62 * PS, [0], np.array([10 * PS]), np.array([10 * PS])),
    lambda: delay.line_half_periods(63 * PS, 3 * UI, [0], np.array([10 * PS]), np.array([10 * PS])),
    lambda: delay.line_half_periods(63 * PS, 62 * PS, [], np.array([]), np.array([])),
])
def test_line_half_periods_refuse_garbled_input(call):
    with pytest.raises(delay.MeasurementError):
        call()


@pytest.mark.parametrize("order", [1, -1])
def test_half_period_error_worst_either_side(order):
    entries = [(0, UI + 0.3 * PS, UI - 0.3 * PS), (64, UI - 0.8 * PS, UI + 0.8 * PS), (127, UI + 0.5 * PS, UI - 0.5 * PS)]
    assert delay.half_period_error(entries[::order]) == pytest.approx(0.8)
    assert delay.half_period_error([(3, UI, UI + 1.2 * PS), (4, UI - 0.2 * PS, UI)][::order]) == pytest.approx(1.2)
    with pytest.raises(delay.MeasurementError):
        delay.half_period_error([])
    with pytest.raises(delay.MeasurementError):
        delay.half_period_error([(0, float("nan"), UI)])


@pytest.mark.parametrize("order", [1, -1])
def test_decomposition_error_worst_of_high_and_low(order):
    decomposed = [(0, 63.0 * PS, 62.0 * PS), (64, 62.5 * PS, 62.5 * PS), (127, 62.0 * PS, 63.0 * PS)]
    duty = [(0, 0.0, 63.1 * PS, "high"), (0, 100 * PS, 161.95 * PS, "low"), (127, 0.0, 63.25 * PS, "low"),
            (127, 200 * PS, 262.0 * PS, "high")]
    assert delay.decomposition_error(decomposed[::order], duty[::order]) == pytest.approx(0.25)

    # a high time held against the low time would read 1.25 ps
    swapped = [(code, earlier, later, "low" if kind == "high" else "high") for code, earlier, later, kind in duty]
    assert delay.decomposition_error(decomposed, swapped) == pytest.approx(1.25)


@pytest.mark.parametrize("duty", [
    [],
    [(3, 0.0, 62.5 * PS, "high")],                  # a code that was not decomposed
    [(0, 0.0, 62.5 * PS, "rise")],
    [(0, 0.0, float("nan"), "high")],
])
def test_decomposition_error_refuses_missing_or_garbled_half_periods(duty):
    with pytest.raises(delay.MeasurementError):
        delay.decomposition_error([(0, 63.0 * PS, 62.0 * PS)], duty)


def test_mean_half_periods_by_kind():
    duty = [(0, 0.0, 63 * PS, "high"), (0, 100 * PS, 162 * PS, "low"), (0, 300 * PS, 363.4 * PS, "high"),
            (3, 0.0, 61 * PS, "high")]
    assert delay.mean_half_periods(duty) == {0: (pytest.approx(63.2 * PS), pytest.approx(62 * PS))}
    assert delay.mean_half_periods(duty[3:]) == {}
    with pytest.raises(delay.MeasurementError):
        delay.mean_half_periods(duty + [(0, 0.0, 60 * PS, "rise")])


def anchored(receiver_high, anchors):
    """A mode's ck8 (high, low) and its settled (high, low) after the line at the anchor codes, from high times in ps."""
    return ((receiver_high * PS, (125 - receiver_high) * PS),
            {code: (high * PS, (125 - high) * PS) for code, high in anchors.items()})


def test_decomposed_half_periods_carry_the_anchors_excess():
    """ck8 0.5 ps longer high, and after the line 0.5 ps longer at code 0 but 0.7 ps at 100: an excess of
    0 at code 0 growing by 0.002 ps a code, so 0.254 ps at 127 over the line's own change."""
    codes, rise, fall = [0, 100, 127], np.array([10, 110, 137]) * PS, np.array([9.5, 109.6, 136.8]) * PS
    swept = anchored(62.8, {0: 62.3, 100: 62.4})
    other = anchored(63.3, {0: 62.8, 100: 63.1})
    entries = delay.decomposed_half_periods(codes, rise, fall, swept, other)
    assert [code for code, _, _ in entries] == codes
    assert [high / PS for _, high, _ in entries] == pytest.approx([62.8, 63.1, 63.3 - 0.2 + 0.254])
    assert [low / PS for _, _, low in entries] == pytest.approx([62.2, 61.9, 61.7 + 0.2 - 0.254])

    # with itself as the swept mode a mode gets the line's own change alone
    itself = delay.decomposed_half_periods(codes, rise, fall, other, other)
    assert np.array(itself) == pytest.approx(np.array(delay.line_half_periods(*other[0], codes, rise, fall)))


@pytest.mark.parametrize("other", [
    anchored(63.3, {0: 62.8}),                              # one anchor
    anchored(63.3, {0: 62.8, 64: 63.0}),                    # anchors the swept mode does not share
    anchored(63.3, {0: 62.8, 100: float("nan")}),
])
def test_decomposed_half_periods_refuse_missing_anchors(other):
    codes, rise, fall = [0, 100], np.array([10, 110]) * PS, np.array([9.5, 109.6]) * PS
    with pytest.raises(delay.MeasurementError):
        delay.decomposed_half_periods(codes, rise, fall, anchored(62.8, {0: 62.3, 100: 62.4}), other)


def ss_like_delays(cells):
    count = len(cells)
    delays = {("off", sense): np.full(count, 16 * PS) for sense in ("rise", "fall")}
    delays.update({("on", sense): np.full(count, 27 * PS) for sense in ("rise", "fall")})
    inputs = {"rise": 3 * PS + np.arange(40) * 2 * UI, "fall": 3 * PS + UI + np.arange(40) * 2 * UI}
    return delays, inputs


def clean_edges(cells, owners, delays, order, changes, start, stop):
    """Edges that each code gets, where an edge's code is the one its own predicted passage meets."""
    seen, index = {}, 0
    entry, sense = start + delay.GUARD, "rise"
    while entry < stop - delay.PERIOD:
        for code in order[index:index + 2]:
            if delay.code_seen(delay.predicted_passage(cells, delays, entry, sense, code), owners, changes) == code:
                seen[code] = seen.get(code, 0) + 1
                index = order.index(code)
                break
        entry, sense = entry + UI, "fall" if sense == "rise" else "rise"
    return seen


def test_schedule_gives_every_code_two_clean_edges():
    """With cell delays as at ss, every code has two edges that pass clear of its steps."""
    cells = delay.line_cells(delay.LINE.read_text())
    owners = delay.bit_cells(cells)
    delays, inputs = ss_like_delays(cells)
    order = delay.sweep_order()
    changes, start, stop = delay.schedule(cells, owners, delays, inputs, 0.6e-9, order)
    seen = clean_edges(cells, owners, delays, order, changes, start, stop)
    assert sorted(seen) == sorted(order)
    assert min(seen.values()) >= 2


@pytest.mark.parametrize("order", [[0, 124], [0, 3], [0, 64, 124, 127]])
def test_schedule_of_the_quadrature_codes(order):
    """Steps across many cells still leave every code its clean edges, and each bit moves behind the last old edge."""
    cells = delay.line_cells(delay.LINE.read_text())
    owners = delay.bit_cells(cells)
    delays, inputs = ss_like_delays(cells)
    changes, start, stop = delay.schedule(cells, owners, delays, inputs, 0.6e-9, order, delay.QUADRATURE_EDGES)
    seen = clean_edges(cells, owners, delays, order, changes, start, stop)
    assert sorted(seen) == sorted(order)
    assert min(seen.values()) >= delay.QUADRATURE_EDGES


def test_schedule_moves_each_bit_behind_the_last_old_edge():
    cells = delay.line_cells(delay.LINE.read_text())
    owners = delay.bit_cells(cells)
    delays, inputs = ss_like_delays(cells)
    changes, _, _ = delay.schedule(cells, owners, delays, inputs, 0.6e-9, [0, 64, 127], delay.QUADRATURE_EDGES)

    # t31 moves in the first coded cell, b0 in the last, both behind the same edge at code 64
    passage = delay.predicted_passage(cells, delays, 0.0, "rise", 64)
    first, last = owners["t31"], owners["b0"]
    assert changes["b0"][0][0] - changes["t31"][0][0] == pytest.approx(passage[last + 2] - passage[first + 2], abs=1e-15)


def test_schedule_refuses_a_step_that_would_swallow_a_pulse():
    cells = delay.line_cells(delay.LINE.read_text())
    owners = delay.bit_cells(cells)
    delays, inputs = ss_like_delays(cells)
    with pytest.raises(delay.MeasurementError):
        delay.schedule(cells, owners, delays, inputs, 0.6e-9, [0, 127, 64], delay.QUADRATURE_EDGES)


def test_main_fails_when_a_figure_is_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["delay.py"])

    def broken(folder, corner, workers, check):
        raise delay.MeasurementError("codes without a clean rising and falling edge: [17]")

    monkeypatch.setattr(delay, "sweep", broken)
    assert delay.main() == 1
    figures = dict(MAIN_FIGURES, duty_error_ps=float("nan"))
    monkeypatch.setattr(delay, "sweep", lambda folder, corner, workers, check: (figures, {"sweep": 1.0}))
    assert delay.main() == 1


MAIN_FIGURES = {"step_ps": 2.0, "range_ps": 130.0, "reversals": 0, "duty_error_ps": 0.6, "quadrature_error_ps": 1.0,
                "rise_fall_step_mismatch_pct": 5.0, "duty_error_long_ps": 0.4, "duty_error_short_ps": 0.6,
                "quadrature_error_long_ps": 1.0, "quadrature_error_short_ps": 0.9, "receiver_high_long_ps": 62.8,
                "receiver_low_long_ps": 62.2, "receiver_high_short_ps": 63.3, "receiver_low_short_ps": 61.7}


def test_main_prints_each_mode_and_fails_without_one(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["delay.py"])
    monkeypatch.setattr(delay, "sweep", lambda folder, corner, workers, check: (MAIN_FIGURES, {"sweep": 1.0}))
    assert delay.main() == 0
    printed = capsys.readouterr().out
    assert "duty_error_ps = 0.6\n" in printed and "duty_error_short_ps = 0.6\n" in printed
    assert "quadrature_error_long_ps = 1\n" in printed and "decomposition_error" not in printed
    for name in ("duty_error_short_ps", "quadrature_error_long_ps", "receiver_low_short_ps"):
        figures = {key: value for key, value in MAIN_FIGURES.items() if key != name}
        monkeypatch.setattr(delay, "sweep", lambda folder, corner, workers, check: (figures, {"sweep": 1.0}))
        assert delay.main() == 1

    # the decomposition's check needs the other mode's swept figures as well
    monkeypatch.setattr("sys.argv", ["delay.py", "--check-decomposition"])
    monkeypatch.setattr(delay, "sweep", lambda folder, corner, workers, check: (MAIN_FIGURES, {"sweep": 1.0}))
    assert delay.main() == 1
    checked = dict(MAIN_FIGURES, duty_error_short_swept_ps=0.58, decomposition_error_short_ps=0.03,
                   decomposition_error_long_ps=0.02)
    monkeypatch.setattr(delay, "sweep", lambda folder, corner, workers, check: (checked, {"sweep": 1.0}))
    assert delay.main() == 0
    assert "decomposition_error_short_ps = 0.03\n" in capsys.readouterr().out

    # a decomposition that misses either sweep by more than 0.05 ps fails the check
    for mode in ("long", "short"):
        missed = dict(checked, **{f"decomposition_error_{mode}_ps": 0.06})
        monkeypatch.setattr(delay, "sweep", lambda folder, corner, workers, check: (missed, {"sweep": 1.0}))
        assert delay.main() == 1


# Loads of the clock path in the lane's netlist

NETLISTS = ROOT / "build" / "netlists"
SPICE = ROOT / "spice"


def gate_fins(subs, top, node):
    """Gate fins by model and length on a net of a subcircuit, through every level below it."""
    fins = {}

    def visit(name, ports, path):
        def net(local):
            return ports.get(local, path + local)

        for words in subs[name][1]:
            if words[0][0] in "Nn" and net(words[2]) == node:
                count = int(next(w for w in words if w.startswith("nfin=")).split("=")[1])
                length = next(w for w in words if w.startswith("l=")).split("=")[1]
                fins[(words[5], length)] = fins.get((words[5], length), 0) + count
            elif words[0][0] in "Xx":
                args = [w for w in words[1:] if "=" not in w]
                child = args.pop()
                visit(child, {port: net(arg) for port, arg in zip(subs[child][0], args)}, f"{path}{words[0]}.")

    visit(top, {}, "")
    return fins


def lane_netlist():
    cells = NETLISTS / "cells.spice"
    assert cells.exists(), "run 'make netlists' first"
    text = cells.read_text()
    for name in ("delay_line.sp", "rx_slicers.sp", "rx_bit.sp", "lane.sp"):
        text += "\n" + (SPICE / name).read_text()
    return delay.netlist_blocks(text)


def test_gate_fins_known_netlist():
    subs = delay.netlist_blocks(".subckt inner a b vdd vss\nN1 b a vss vss nmos_lvt l=21n nfin=3\n"
                       "N2 b a vdd vdd pmos_lvt l=21n\n+ nfin=4\n.ends\n"
                       ".subckt outer x vdd vss\nX1 x y vdd vss inner\nX2 y x vdd vss inner\n"
                       "N3 vss x vss vss nmos_lvt l=30n nfin=2\n.ends\n")
    assert gate_fins(subs, "outer", "x") == {("nmos_lvt", "21n"): 3, ("nmos_lvt", "30n"): 2, ("pmos_lvt", "21n"): 4}
    assert gate_fins(subs, "outer", "y") == short({"nmos_lvt": 3, "pmos_lvt": 4})


def test_every_phase_drives_the_same_gates():
    subs = lane_netlist()
    loads = [gate_fins(subs, "rx_bit", f"ph{k}") for k in range(4)]
    assert loads[0] and all(load == loads[0] for load in loads), loads


def test_spine_loads_are_delay_line_inputs():
    subs = lane_netlist()
    first = subs["delay_cell"][1]
    dummy = subs["delay_input"][1]
    stage = [(w[1], w[2], w[5], w[7]) for w in first if w[0] in ("N1", "N2", "N3", "N4")]
    assert [(w[1], w[2], w[5], w[7]) for w in dummy[:4]] == stage
    switches = sorted((w[5], w[7]) for w in first if w[0].startswith("N") and "mid" in (w[1], w[3]) and w[2] != "in")
    assert sorted((w[5], w[7]) for w in dummy[4:] if w[0].startswith("N")) == [s for s in switches if s[0].endswith("slvt")]
    spine = subs["clock_spine"][1]
    assert sum(1 for w in spine if w[-1] == "delay_input") == 15
    assert gate_fins(subs, "clock_spine", "ck8") == {}


CHANNEL = """* generated
.subckt seg a b
R1 a b 2
.ends seg
.subckt line_x vic_tx vic_rx clk_tx clk_rx
Lvic1 vic_tx vic_1 1e-11
Lclk1 clk_tx clk_1 1e-11
Xclk1 clk_1 clk_rx seg
Xgclk1 clk_rx 0 seg
Kvic1 Lvic1 Lvic1 0.1
.ends line_x
.subckt channel_x vic_tx vic_rx clk_tx clk_rx
Xline vic_tx vic_rx clk_tx clk_rx line_x
Cpad_vic_tx vic_tx 0 1.5e-13
Cpad_clk_rx clk_rx 0 1.5e-13
.ends channel_x
"""


def test_clock_trace_keeps_the_clock_line_alone():
    text = delay.clock_trace(CHANNEL)
    body = text[text.index(".subckt clock_trace"):].split("\n")
    assert [line.split()[0] for line in body[1:-1]] == ["Lclk1", "Xclk1", "Xgclk1", "Cpad_clk_rx"]
    assert ".subckt seg a b" in text and "Lvic1" not in text


@pytest.mark.parametrize("change", [
    ("Kvic1 Lvic1 Lvic1 0.1", "Kvic1 Lvic1 Lclk1 0.1"),
    ("Lvic1 vic_tx vic_1 1e-11", "Lvic1 vic_tx clk_1 1e-11"),
    ("Xclk1 clk_1 clk_rx seg", "Xclk1 clk_1 vic_1 seg"),
    ("Lclk1 clk_tx clk_1 1e-11", "* no clock line"),
    (".subckt channel_x", ".subckt pads_x"),
])
def test_clock_trace_refuses_a_coupled_or_missing_clock_line(change):
    with pytest.raises(delay.MeasurementError):
        delay.clock_trace(CHANNEL.replace(*change))


@pytest.mark.parametrize("mode, sections", [("long", 20), ("short", 3)])
def test_clock_trace_of_each_built_channel(mode, sections):
    channel = delay.mode_levels(mode)["channel"]
    if not channel.exists():
        pytest.fail("run 'make channel' first")
    text = delay.clock_trace(channel.read_text())
    assert text.count("\nLclk") == sections


# The clock path without the data side

def small_lane(slicer_extra=""):
    """A bit whose buffers drive four phases into a data side of slicers, retimer and word divider."""
    lines = [
        ".subckt drv a y vdd vss", "N1 y a vss vss nmos_lvt l=21n nfin=2", "N2 y a vdd vdd pmos_lvt l=21n nfin=3", ".ends",
        ".subckt rx_slicers ph0 ph1 ph2 ph3 vdd vss",
        *[f"Ns{k} out{k} ph{k} vss vss nmos_slvt l=21n nfin=4\nNp{k} out{k} ph{k} vdd vdd pmos_slvt l=21n nfin=2"
          for k in range(4)],
        "CW1 out0 0 {cwire}", slicer_extra, ".ends",
        ".subckt rx_retimer ph0 ph1 ph2 ph3 rs vdd vss", "X1 ph0 ph1 ph2 ph3 vdd vss rx_slicers",
        "N1 q rs vss vss nmos_rvt l=21n\n+ nfin=1", ".ends",
        ".subckt word_divider ph vdd vss", "N1 z ph vss vss nmos_slvt l=21n nfin=3", "Cload ph 0 1f", ".ends",
        ".subckt rx_bit a d vdd_rx vdd_ck vss",
        *[f"Xbuf{k} a ph{k} vdd_ck vss drv" for k in range(4)], "Xsync a rs vdd_ck vss drv",
        "Xslicers ph0 ph1 ph2 ph3 vdd_rx vss rx_slicers", "Xretime ph0 ph1 ph2 ph3 rs vdd_rx vss rx_retimer",
        "Xword ph0 vdd_rx vss word_divider", "Nload vss ph1 vss vss nmos_rvt l=21n nfin=2", ".ends",
        ".subckt lane_rx a d vdd_rx vdd_ck vss", "Xbit a d vdd_rx vdd_ck vss rx_bit", ".ends",
    ]
    return "\n".join(lines)


def short(fins):
    return {(model, "21n"): count for model, count in fins.items()}


def test_without_data_side_stands_gates_in_for_the_data_side():
    text, ports = delay.without_data_side(delay.netlist_blocks(small_lane()))
    blocks = delay.netlist_blocks(text)
    assert ports == ["a", "vdd_ck", "vss"]
    assert blocks["rx_bit_clock"][0] == ["a", "vdd_ck", "vss"]
    assert not any(words[-1] in delay.DATA_SIDE for words in blocks["rx_bit_clock"][1])
    assert ["Xbit", "a", "vdd_ck", "vss", "rx_bit_clock"] in blocks["lane_rx_clock"][1]

    subs = delay.netlist_blocks(small_lane() + "\n" + text)
    assert gate_fins(subs, "rx_bit_clock", "ph0") == short({"nmos_slvt": 11, "pmos_slvt": 4})
    assert gate_fins(subs, "rx_bit_clock", "ph1") == short({"nmos_slvt": 8, "pmos_slvt": 4, "nmos_rvt": 2})
    assert gate_fins(subs, "rx_bit_clock", "ph3") == short({"nmos_slvt": 8, "pmos_slvt": 4})
    assert gate_fins(subs, "rx_bit_clock", "rs") == short({"nmos_rvt": 1})

    # stand-ins sit on the rails of the buffer that drives the phase, and the capacitor comes along
    standins = {words[0]: words for words in blocks["rx_bit_clock"][1] if "standin" in words[0].lower()}
    assert standins["Nstandin_ph0_pmos_slvt"][1:5] == ["vdd_ck", "ph0", "vdd_ck", "vdd_ck"]
    assert standins["Nstandin_ph2_nmos_slvt"][1:5] == ["vss", "ph2", "vss", "vss"]
    assert [words[1:4] for name, words in standins.items() if name.startswith("C")] == [["ph0", "0", "1f"]]


@pytest.mark.parametrize("extra", [
    "Nd out0 ph2 ph1 vss nmos_slvt l=21n nfin=1",     # a phase on a source
    "Rleak ph3 0 1meg",                                 # a resistor on a phase
    "Cc ph1 out1 1f",                                   # a capacitor to an inner net
])
def test_without_data_side_refuses_what_gates_cannot_stand_in_for(extra):
    with pytest.raises(delay.MeasurementError):
        delay.without_data_side(delay.netlist_blocks(small_lane(extra)))


@pytest.mark.parametrize("change", [
    ("Xword ph0 vdd_rx vss word_divider", "* no word divider"),
    ("Xsync a rs vdd_ck vss drv", "Xsync a ph1 vdd_ck vss drv"),    # ph1 with two drivers
    (".subckt lane_rx", ".subckt lane_other"),
])
def test_without_data_side_refuses_a_garbled_bit(change):
    with pytest.raises(delay.MeasurementError):
        delay.without_data_side(delay.netlist_blocks(small_lane().replace(*change)))


def test_without_data_side_stands_in_on_the_reset_port():
    """rst is a port of the bit that the clock path also takes, so its data-side gates come along."""
    text = (small_lane()
            .replace(".subckt rx_bit a d vdd_rx", ".subckt rx_bit a d rst vdd_rx")
            .replace("Xsync a rs", "Xsync rst rs")
            .replace("Xword ph0 vdd_rx", "Xword ph0 rst vdd_rx")
            .replace(".subckt word_divider ph vdd vss", ".subckt word_divider ph r vdd vss\nN2 y r vss vss nmos_lvt l=30n nfin=2")
            .replace(".subckt lane_rx a d vdd_rx", ".subckt lane_rx a d rst vdd_rx")
            .replace("Xbit a d vdd_rx", "Xbit a d rst vdd_rx"))
    reduced, ports = delay.without_data_side(delay.netlist_blocks(text))
    assert "rst" in ports
    subs = delay.netlist_blocks(text + "\n" + reduced)
    assert gate_fins(subs, "rx_bit_clock", "rst") == gate_fins(subs, "rx_bit", "rst") == {
        ("nmos_lvt", "21n"): 2, ("pmos_lvt", "21n"): 3, ("nmos_lvt", "30n"): 2}


def built_lane_text():
    cells = NETLISTS / "cells.spice"
    assert cells.exists(), "run 'make netlists' first"
    return cells.read_text() + "\n" + "\n".join(path.read_text() for path in delay.LEVELS)


def unequal_gate_loads(text, reduced):
    """Nets of the bit whose gate fins by model and length differ with and without the data side."""
    subs = delay.netlist_blocks(text + "\n" + reduced)
    nets = [f"ph{k}" for k in range(4)] + ["rst_sync", "rst"]
    return [net for net in nets if gate_fins(subs, "rx_bit_clock", net) != gate_fins(subs, "rx_bit", net)]


def test_stand_ins_of_the_lane_carry_the_data_side_gates():
    """On the built netlist the phases, rst_sync and rst drive the same gate fins with and without the data side."""
    text = built_lane_text()
    reduced, ports = delay.without_data_side(delay.netlist_blocks(text))
    assert unequal_gate_loads(text, reduced) == []
    subs = delay.netlist_blocks(text + "\n" + reduced)
    assert not any(words[-1] in delay.DATA_SIDE for words in subs["rx_bit_clock"][1])
    assert "vref" not in ports and "clock_pad" in ports and "rst" in ports


def test_a_missing_or_changed_stand_in_is_caught():
    text = built_lane_text()
    reduced, _ = delay.without_data_side(delay.netlist_blocks(text))
    lines = reduced.split("\n")
    standins = [line for line in lines if line.lower().startswith("nstandin")]
    assert len(standins) >= 5
    for line in standins:
        net = line.split()[2]
        assert unequal_gate_loads(text, "\n".join(other for other in lines if other != line)) == [net], line
    longer = reduced.replace(standins[0], standins[0].replace(" l=21n ", " l=30n "))
    assert unequal_gate_loads(text, longer) == [standins[0].split()[2]]


def test_netlist_blocks_known_netlist():
    text = (".subckt cell a b vdd vss params: size=2\nN1 b a vss vss nmos_lvt l=21n\n+ nfin=3\n"
            "* a comment\nX1 a b vdd vss inner microns=5\n.ends cell\nN9 x y z w nmos_lvt l=21n nfin=1\n")
    blocks = delay.netlist_blocks(text)
    assert list(blocks) == ["cell"]
    ports, elements = blocks["cell"]
    assert ports == ["a", "b", "vdd", "vss"]
    assert elements[0] == ["N1", "b", "a", "vss", "vss", "nmos_lvt", "l=21n", "nfin=3"]
    assert delay.instance_nets(elements[1]) == (["a", "b", "vdd", "vss"], "inner")
    assert delay.element_nets(elements[0]) == ["b", "a", "vss", "vss"]
    assert delay.device_parameter(elements[0], "nfin") == "3"
    assert delay.device_parameter(elements[0], "l") == "21n"


@pytest.mark.parametrize("call", [
    lambda: delay.netlist_blocks(".subckt\nN1 a b c d nmos_lvt l=21n nfin=1\n.ends"),
    lambda: delay.instance_nets(["X1", "inner"]),
    lambda: delay.element_nets(["V1", "a", "0", "1"]),
    lambda: delay.element_nets(["N1", "a", "b", "c"]),
    lambda: delay.device_parameter(["N1", "b", "a", "vss", "vss", "nmos_lvt", "l=21n"], "nfin"),
])
def test_netlist_readers_refuse_garbled_lines(call):
    with pytest.raises(delay.MeasurementError):
        call()


# Spare edges and the settled input

def settling_clock(excess, ratio, periods=16, step=0.25 * PS):
    """A clock whose high time starts excess over a UI and loses the given ratio of the rest each period."""
    time_axis = np.arange(0, periods * 2 * UI, step)
    wave = np.zeros_like(time_axis)
    rises = []
    for n in range(periods - 1):
        rise = 20 * PS + n * 2 * UI
        high = UI + excess * ratio ** n
        wave += VDD * (np.clip((time_axis - rise) / (4 * PS) + 0.5, 0, 1) - np.clip((time_axis - rise - high) / (4 * PS) + 0.5, 0, 1))
        rises.append(rise)
    return time_axis, wave, rises


def test_input_settled_known_clock():
    """High time 2 ps over a UI, halving every period: the change falls under 0.03 ps from the seventh period."""
    time_axis, wave, rises = settling_clock(2 * PS, 0.5)
    assert delay.input_settled(time_axis, wave, VDD, time_axis[-1]) == pytest.approx(rises[6], abs=0.01 * PS)


def test_input_settled_is_none_while_the_clock_still_moves():
    time_axis, wave, rises = settling_clock(2 * PS, 0.9)
    assert delay.input_settled(time_axis, wave, VDD, time_axis[-1]) is None
    time_axis, wave, rises = settling_clock(2 * PS, 0.5)
    assert delay.input_settled(time_axis, wave, VDD, rises[8]) is None


def test_input_settled_refuses_a_dead_clock():
    time_axis, wave, rises = settling_clock(2 * PS, 0.5)
    with pytest.raises(delay.MeasurementError):
        delay.input_settled(time_axis, np.zeros_like(wave), VDD, time_axis[-1])
    with pytest.raises(delay.MeasurementError):
        delay.input_settled(time_axis, wave, VDD, rises[2] + PS)


# The delay line alone, for the sweep

def line_gate_loads(text, reduced):
    """Whether ck8d drives other gate fins by model and length behind the line alone than in the clock path."""
    subs = delay.netlist_blocks(text + "\n" + reduced)
    return gate_fins(subs, "rx_bit_clock", "ck8d") != gate_fins(subs, "rx_bit_line", "ck8d")


def test_clock_line_carries_the_divider_gates():
    text = built_lane_text()
    clock, _ = delay.without_data_side(delay.netlist_blocks(text))
    reduced, ports = delay.clock_line(delay.netlist_blocks(text + "\n" + clock))
    assert not line_gate_loads(text + "\n" + clock, reduced)
    subs = delay.netlist_blocks(text + "\n" + clock + "\n" + reduced)
    assert gate_fins(subs, "rx_bit_line", "ck8d") == {("pmos_lvt", "21n"): 7, ("nmos_lvt", "21n"): 4}
    kinds = {delay.instance_nets(words)[1] for words in subs["rx_bit_line"][1] if words[0][0] in "Xx"}
    assert kinds == {"rx_termination", "delay_line"}
    assert [words[-1] for words in subs["lane_rx_line"][1]] == ["rx_termination", "clock_spine", "rx_bit_line"]
    assert "rst" not in ports and "clock_pad" in ports and "dl_t31" in ports


def test_clock_line_catches_a_missing_or_changed_stand_in():
    text = built_lane_text()
    clock, _ = delay.without_data_side(delay.netlist_blocks(text))
    reduced, _ = delay.clock_line(delay.netlist_blocks(text + "\n" + clock))
    lines = reduced.split("\n")
    standins = [line for line in lines if line.lower().startswith("nstandin")]
    assert len(standins) == 2
    for line in standins:
        assert line_gate_loads(text + "\n" + clock, "\n".join(other for other in lines if other != line)), line
        assert line_gate_loads(text + "\n" + clock, reduced.replace(line, line.replace("nfin=", "nfin=1"))), line


@pytest.mark.parametrize("kinds", [{"drv"}, {"rx_slicers"}, {"nothing"}])
def test_with_gate_loads_refuses_what_gates_cannot_stand_in_for(kinds):
    """The buffers drive the phases through drains, and no rx_bit instance is a bare rx_slicers or a nothing."""
    blocks = delay.netlist_blocks(small_lane())
    if kinds == {"rx_slicers"}:
        blocks["rx_bit"][1].append(["Rtap", "ph0", "0", "1k"])
    with pytest.raises(delay.MeasurementError):
        delay.with_gate_loads(blocks, "rx_bit", kinds, ("vdd_ck", "vss"), "rx_bit_light")


# The bench's figures from both modes, on made-up runs

def fake_runs(monkeypatch, receivers, spacing_errors, swept_offset=0.0, settled_extra=None, excess=0.0):
    """Runs of a line whose falling delay exceeds its rising delay by -0.5 ps at code 0 to -0.2 ps at 127,
    behind each mode's receiver high time (its low time makes up the period). Behind the short mode's
    receiver the line's high time grows by excess ps more at code 127, in proportion to the code."""
    calls = []

    def change(code, mode="long"):
        return (-0.5 + 0.3 * code / 127 + (excess * code / 127 if mode == "short" else 0.0)) * PS

    def calibrate(cells, folder, corner, vdd, mode):
        high = receivers[mode] * PS
        return {}, {"half_periods": (high, 2 * UI - high)}, 0.0

    def sweep_part(cells, owners, delays, inputs, release, order, folder, name, corner, vdd, levels, clean=2,
                   full=False, settle=0, receiver=None):
        mode = "long" if levels["mode_long"] else "short"
        calls.append((name, mode, list(order), full))
        high = receivers[mode] * PS + (swept_offset if mode == "short" and not full else 0.0)
        records, duty, rising, falling = [], [], [], []
        for n, code in enumerate(order):
            shift = change(code, mode)
            records += [(code, "rise", 100 * PS + code * PS), (code, "fall", 100 * PS + code * PS + shift)]
            start = n * 1000 * PS
            duty += [(code, start, start + high + shift, "high"),
                     (code, start + 200 * PS, start + 200 * PS + 2 * UI - high - shift, "low")]
            if full:
                # a pair either side of the settled high time, which leaves its mean alone
                extra = (settled_extra or {}).get(mode, 0.0) if code == order[-1] else 0.0
                duty += [(code, start + 400 * PS, start + 400 * PS + high + shift + sign * extra, "high")
                         for sign in (1, -1)]
                for k in range(4):
                    error = spacing_errors[mode] * PS * (1 if k % 2 else -1)
                    rising.append((code, k, start, start + UI + error / 2))
                    falling.append((code, k, start, start + UI + error))
        return records, duty, rising, falling, (high, 2 * UI - high)

    monkeypatch.setattr(delay, "calibrate", calibrate)
    monkeypatch.setattr(delay, "sweep_part", sweep_part)
    return calls


@pytest.mark.parametrize("worse", ["short", "long"])
def test_sweep_judges_the_worse_mode(monkeypatch, tmp_path, worse):
    """The short receiver 0.6 ps longer high (or shorter) than the long one, and its spacings 0.2 ps worse (or better)."""
    receivers = {"long": 63.0, "short": 63.6} if worse == "short" else {"long": 63.6, "short": 63.0}
    spacing_errors = {"long": 0.7, "short": 0.9} if worse == "short" else {"long": 0.9, "short": 0.7}
    calls = fake_runs(monkeypatch, receivers, spacing_errors)
    figures, seconds = delay.sweep(tmp_path, "tt", 1)
    better = "long" if worse == "short" else "short"

    # high times 62.5 + (receiver - 63.0) at code 0 and 0.3 ps more at 127
    assert figures[f"duty_error_{worse}_ps"] == pytest.approx(0.9, abs=1e-6)
    assert figures[f"duty_error_{better}_ps"] == pytest.approx(0.3, abs=1e-6)
    assert figures["duty_error_ps"] == pytest.approx(0.9, abs=1e-6)
    assert figures[f"quadrature_error_{worse}_ps"] == pytest.approx(0.9, abs=1e-6)
    assert figures["quadrature_error_ps"] == pytest.approx(0.9, abs=1e-6)
    assert figures["receiver_high_short_ps"] == pytest.approx(receivers["short"])
    assert figures["receiver_low_long_ps"] == pytest.approx(125 - receivers["long"])
    assert "decomposition_error_long_ps" not in figures
    assert figures["range_ps"] == pytest.approx(127.0, abs=1e-6) and figures["reversals"] == 0
    assert set(seconds) == {"calibration", "sweep", "quadrature"}

    # the line is swept in the long mode alone, and both modes run the whole receiver at two codes
    assert [(name, mode, full) for name, mode, _, full in calls] == [
        ("sweep_long0", "long", False), ("quadrature_long", "long", True), ("quadrature_short", "short", True)]
    assert all(order == [0, 124] for _, _, order, full in calls if full)
    table = (tmp_path / "half_periods.csv").read_text().split("\n")
    assert table[0] == "mode,code,high_ps,low_ps" and len([row for row in table if row.startswith("short,")]) == 68


@pytest.mark.parametrize("mode", ["long", "short"])
def test_sweep_counts_the_settled_half_periods_of_the_whole_receiver(monkeypatch, tmp_path, mode):
    """A settled half period of a mode's quadrature run beyond every swept or decomposed one sets that mode's figure.

    At code 124 the high time is 0.2929 ps over a UI, and the run holds one 1.1 ps longer than that."""
    fake_runs(monkeypatch, {"long": 63.0, "short": 63.0}, {"long": 0.7, "short": 0.7}, settled_extra={mode: 1.1 * PS})
    figures, _ = delay.sweep(tmp_path, "tt", 1)
    other = "short" if mode == "long" else "long"
    assert figures[f"duty_error_{mode}_ps"] == pytest.approx(0.3 * 124 / 127 + 1.1, abs=1e-6)
    assert figures[f"duty_error_{other}_ps"] == pytest.approx(0.3, abs=1e-6)
    assert figures["duty_error_ps"] == pytest.approx(0.3 * 124 / 127 + 1.1, abs=1e-6)


def test_sweep_decomposes_the_excess_of_the_other_mode(monkeypatch, tmp_path):
    """The short mode's line reads 0.2 ps longer high at 127 than the long sweep's change gives, and the anchors
    at 0 and 124 carry that excess to every code."""
    fake_runs(monkeypatch, {"long": 63.0, "short": 63.6}, {"long": 0.7, "short": 0.9}, excess=0.2)
    figures, _ = delay.sweep(tmp_path, "tt", 1)
    assert figures["duty_error_short_ps"] == pytest.approx(1.1, abs=1e-6)
    assert figures["duty_error_long_ps"] == pytest.approx(0.3, abs=1e-6)
    rows = [row.split(",") for row in (tmp_path / "half_periods.csv").read_text().split("\n")[1:] if row]
    short = {int(code): float(high) for mode, code, high, _ in rows if mode == "short"}
    assert short[127] == pytest.approx(63.6 - 0.2 + 0.2, abs=1e-3) and short[64] == pytest.approx(63.6 - 0.5 + 0.5 * 64 / 127, abs=1e-3)


def test_sweep_checks_the_decomposition_against_a_short_sweep(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, {"long": 63.0, "short": 63.6}, {"long": 0.7, "short": 0.9}, swept_offset=0.04 * PS,
                      excess=0.2)
    figures, _ = delay.sweep(tmp_path, "tt", 2, check=True)
    assert [name for name, _, _, full in calls if not full] == ["sweep_long0", "sweep_long1", "sweep_short0", "sweep_short1"]
    assert figures["decomposition_error_short_ps"] == pytest.approx(0.04, abs=1e-6)
    assert figures["decomposition_error_long_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["duty_error_short_swept_ps"] == pytest.approx(1.14, abs=1e-6)
    assert figures["duty_error_short_ps"] == pytest.approx(1.1, abs=1e-6)


def test_code_source_known_points():
    """A B source that holds its last level, split over continuation lines."""
    text = delay.code_source("t3", [(0.0, "0"), (50e-12, "{vdd}"), (1e-9, "{vdd}"), (1.005e-9, "0")], width=60)
    lines = text.split("\n")
    assert lines[0].startswith("bt3 t3_source 0 v = pwl(time,") and all(line.startswith("+") for line in lines[1:])
    assert "".join(line.lstrip("+") for line in lines).split("pwl(time,")[1] == (
        " 0, 0, 5e-11, {vdd}, 1e-09, {vdd}, 1.005e-09, 0, 1, 0)")
    for points in ([], [(1e-12, "0")], [(0.0, "0"), (2e-12, "0"), (2e-12, "{vdd}")], [(0.0, "0"), (1.5, "0")]):
        with pytest.raises(delay.MeasurementError):
            delay.code_source("t3", points)
