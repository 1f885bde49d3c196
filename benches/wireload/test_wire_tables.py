import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import sweep
import wire_tables as tables
from trolleylink import sim

ROW = {"name": "review_r1_margin", "figure": "retimer.margin_ps", "min": 20}
LIMITS = {"retimer.margin_ps": [ROW]}
MARGINS = [("retimer", "margin_ps", "Retimer margin", "ps")]
SUFFIX = {"wire_1x": "", "slicer_2x": "_slicer_wire_2.0", "all_2x": "_cwire_3e-16"}


def write_run(folder, case, bench, corner, text, crossing=""):
    run = Path(folder) / case / bench / corner / "spec" / bench / f"{corner}{SUFFIX[case]}{crossing}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def write_sweep(folder, values):
    for (case, corner), value in values.items():
        write_run(folder, case, "retimer", corner, f"edge = 1e-9\nmargin_ps = 1.0\nmargin_ps = {value}\ncpu_s = 60\n")


VALUES = {("wire_1x", "tt"): 60.0, ("slicer_2x", "tt"): 50.0, ("all_2x", "tt"): 40.0,
          ("wire_1x", "ss"): 55.0, ("slicer_2x", "ss"): 45.0, ("all_2x", "ss"): 15.0,
          ("wire_1x", "ff"): 70.0, ("slicer_2x", "ff"): 70.0, ("all_2x", "ff"): 65.0}


# reading the logs

def test_last_value_of_a_figure(tmp_path):
    write_sweep(tmp_path, VALUES)
    table = tables.collect(tmp_path, MARGINS, LIMITS)
    assert table[("retimer", "margin_ps", "ss", "all_2x")] == 15.0
    assert table[("retimer", "margin_ps", "tt", "slicer_2x")] == 50.0
    assert len(table) == 11 and not table["reference"] and not table["failed"]


@pytest.mark.parametrize("line", ["margin_ps = 1.2.3", "margin_ps = nan", "margin_ps = inf", "margin_ps = ps"])
def test_garbled_figure_fails(tmp_path, line):
    log = tmp_path / "command.log"
    log.write_text(f"{line}\n")
    with pytest.raises(tables.SweepError):
        tables.number(tables.read_figures(log), "margin_ps", log)


def test_missing_figure_and_log_fail(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("window_margin_ps = 80\n")
    with pytest.raises(tables.SweepError, match="prints no margin_ps"):
        tables.number(tables.read_figures(log), "margin_ps", log)
    with pytest.raises(tables.SweepError, match="missing"):
        tables.read_figures(tmp_path / "absent.log")


def test_missing_run_fails(tmp_path):
    values = dict(VALUES)
    del values[("all_2x", "ff")]
    write_sweep(tmp_path, values)
    with pytest.raises(tables.SweepError):
        tables.collect(tmp_path, MARGINS, LIMITS)
    problems = []
    table = tables.collect(tmp_path, MARGINS, LIMITS, problems)
    assert len(table) == 10 and len(problems) == 1
    assert "not run" in tables.rst_tables(table, LIMITS, MARGINS)


def test_failed_run_shows_no_figure(tmp_path):
    values = dict(VALUES)
    del values[("all_2x", "tt")]
    write_sweep(tmp_path, values)
    write_run(tmp_path, "all_2x", "retimer", "tt", "offset13 slicer 3: no gain\n")
    problems = []
    table = tables.collect(tmp_path, MARGINS, LIMITS, problems)
    assert table["failed"] == {("retimer", "margin_ps", "tt", "all_2x")}
    assert "no figure" in tables.rst_tables(table, LIMITS, MARGINS) and len(problems) == 1


def test_main_fails_on_a_missing_run(tmp_path, monkeypatch):
    write_sweep(tmp_path / "sweep", {key: value for key, value in VALUES.items() if key[0] != "slicer_2x"})
    monkeypatch.setattr(sys, "argv", ["wire_tables.py", str(tmp_path / "sweep"), "--rst", str(tmp_path / "t.rst")])
    assert tables.main() == 1
    assert (tmp_path / "t.rst").exists()


def test_crossing_and_plain_runs_apart(tmp_path):
    write_run(tmp_path, "slicer_2x", "tx_serialiser", "ss", "window_margin_ps = 84\n")
    write_run(tmp_path, "slicer_2x", "tx_serialiser", "ss", "window_margin_ps = 81\n", "_temp_-20")
    plain = tables.run_log(tmp_path, "slicer_2x", "tx_serialiser", "ss")
    cold = tables.run_log(tmp_path, "slicer_2x", "tx_serialiser", "ss", {"temp": -20})
    assert tables.read_figures(plain)["window_margin_ps"] == "84"
    assert tables.read_figures(cold)["window_margin_ps"] == "81"
    with pytest.raises(tables.SweepError):
        tables.run_log(tmp_path, "slicer_2x", "tx_serialiser", "ss", {"temp": 110})


# margins and the worst corner

def test_margin_of_each_kind_of_row():
    assert tables.margin({"name": "a", "min": 20}, 30) == pytest.approx(10)
    assert tables.margin({"name": "a", "max": 8}, 9) == pytest.approx(-1)
    assert tables.margin({"name": "a", "min": 100, "max": 250}, 95) == pytest.approx(-5)
    assert tables.normalised({"name": "a", "min": 20}, 30) == pytest.approx(0.5)
    assert tables.normalised({"name": "a", "max": 8}, 7) == pytest.approx(0.125)
    assert tables.normalised({"name": "a", "max": 8}, 10) == pytest.approx(-0.25)
    assert tables.normalised({"name": "a", "min": 100, "max": 250}, 240) == pytest.approx(0.04)
    assert tables.normalised({"name": "a", "min": 100, "max": 250}, 110) == pytest.approx(0.1)
    assert tables.normalised({"name": "a", "min": 0}, 66) is None
    with pytest.raises(tables.SweepError):
        tables.normalised({"name": "a"}, 1)


@pytest.mark.parametrize("tt, ss, worst", [(50.0, 35.0, "ss"), (35.0, 50.0, "tt")])
def test_worst_corner_in_both_orders(tt, ss, worst):
    table = {("retimer", "margin_ps", corner, "slicer_2x"): value
             for corner, value in {"tt": tt, "ss": ss, "ff": 60.0}.items()}
    fraction, point = tables.worst_normalised(table, "retimer", "margin_ps", ROW, "slicer_2x")
    assert point == worst
    assert fraction == pytest.approx(0.75)


def test_row_at_one_corner_ignores_the_others():
    row = {"name": "s", "figure": "delay.step_ps", "max": 3, "corners": ["ss"]}
    table = {("delay", "step_ps", corner, "all_2x"): value for corner, value in {"tt": 2.9, "ss": 1.5, "ff": 2.99}.items()}
    assert tables.worst_normalised(table, "delay", "step_ps", row, "all_2x") == (pytest.approx(0.5), "ss")


def test_plot_is_written(tmp_path):
    write_sweep(tmp_path, VALUES)
    tables.plot(tables.collect(tmp_path, MARGINS, LIMITS), LIMITS, tmp_path / "plot.png", MARGINS)
    assert (tmp_path / "plot.png").stat().st_size > 1000


def test_table_gives_the_change_with_its_sign(tmp_path):
    write_sweep(tmp_path, VALUES)
    text = tables.rst_tables(tables.collect(tmp_path, MARGINS, LIMITS), LIMITS, MARGINS)
    assert "-40 (-72.7 %)" in text
    assert "-10 (-16.7 %)" in text
    assert "at least 20 (every corner)" in text


def test_limits_of_the_project_cover_every_margin():
    limits = tables.rows()
    missing = [f"{bench}.{name}" for bench, name, _, _ in tables.MARGINS if f"{bench}.{name}" not in limits]
    assert missing == []


# sweep order and the parameter's default

def test_doubled_loads_first_and_the_lane_last():
    order = sweep.job_order(sweep.BENCHES, list(sweep.CASES), sweep.CORNERS)
    assert len(order) == len(sweep.BENCHES) * 9
    cases = [case for _, case, _ in order]
    assert cases.index("wire_1x") == 2 * 7 * 3
    benches = [bench for bench, _, _ in order[:2 * 7 * 3]]
    assert benches.index("lane_long") == 2 * 6 * 3
    assert sweep.command("delay", "all_2x", "ss", Path("out"))[-2:] == ["--at", "cwire=0.3e-15"]


def test_default_only_where_the_header_has_none():
    plain = ".temp 25\n.param vdd=0.7\n.param cwire=1.5e-16"
    assert sim.with_defaults(plain).count("slicer_wire") == 1
    assert re.search(r"^\.param slicer_wire=1$", sim.with_defaults(plain), re.M)
    assert sim.with_defaults(sim.with_defaults(plain)) == sim.with_defaults(plain)
    doubled = ".param slicer_wire=2.0\n.param cwire=1.5e-16\n"
    assert sim.with_defaults(doubled) == doubled
    assert sim.with_defaults(".param cwire=1.5e-16 slicer_wire=2\n").count("slicer_wire") == 1


def test_slicer_wire_doubles_the_capacitor(tmp_path):
    body = ("C1 node 0 {cwire*slicer_wire}\nV1 node 0 dc 0 ac 1\n.control\nac lin 1 1e9 1e9\n"
            "let current = imag(i(V1))\nprint current\n.endc\n")
    currents = []
    for header in (".param cwire=1.5e-16\n", ".param cwire=1.5e-16\n.param slicer_wire=2\n"):
        log = sim.run(f"* wire\n{sim.with_defaults(header)}{body}.end\n", tmp_path, "wire")
        currents.append(float(re.findall(r"^current\s*=\s*(\S+)", log, re.M)[-1]))
    assert currents[0] == pytest.approx(-2 * 3.141592653589793 * 1e9 * 1.5e-16, rel=1e-3)
    assert currents[1] == pytest.approx(2 * currents[0], rel=1e-3)


def test_reference_stands_in_for_a_missing_1x_run(tmp_path):
    values = {key: value for key, value in VALUES.items() if key != ("wire_1x", "ss")}
    write_sweep(tmp_path / "sweep", values)
    run = tables.reference_log(tmp_path / "ci", "retimer", "ss")
    run.parent.mkdir(parents=True)
    run.write_text("margin_ps = 58.6\n")
    problems = []
    table = tables.collect(tmp_path / "sweep", MARGINS, LIMITS, problems, tmp_path / "ci")
    assert table[("retimer", "margin_ps", "ss", "wire_1x")] == 58.6
    assert table["reference"] == {("retimer", "margin_ps", "ss", "wire_1x")}
    assert len(problems) == 1
    assert "ss (1x from CI)" in tables.rst_tables(table, LIMITS, MARGINS)
    run.write_text("margin_ps = -\n")
    with pytest.raises(tables.SweepError):
        tables.collect(tmp_path / "sweep", MARGINS, LIMITS, [], tmp_path / "ci")
