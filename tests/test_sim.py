import re

import pytest

from trolleylink import sim


def test_relative_includes_become_absolute():
    lines = [".include spice/rx_slicers.sp", ".lib models/x.lib tt", ".include /abs/cells.spice", "R1 a b 1k"]
    out = sim.absolute_includes(lines)
    assert out[0] == f".include {sim.ROOT / 'spice/rx_slicers.sp'}"
    assert out[1] == f".lib {sim.ROOT / 'models/x.lib'} tt"
    assert out[2:] == lines[2:]


def test_supply_is_read_from_the_header():
    assert sim.header_vdd(".temp 110\n.param vdd=0.665\n.param cwire=1.5e-16\n") == pytest.approx(0.665)
    assert sim.header_vdd(".param vdd = 0.735\n.param vddio=1.8\n") == pytest.approx(0.735)
    for header in (".temp 25\n.param cscale=1.2\n", ".param vddio=1.8\n", ".param vdd=\n"):
        with pytest.raises(ValueError):
            sim.header_vdd(header)


def divider_deck(include):
    return (f"* divider\n.include {include}\nV1 top 0 1\nR1 top mid {{r}}\nR2 mid 0 1k\n"
            ".control\nop\nprint v(mid)\nwrdata divider.dat v(mid)\n.endc\n.end\n")


def test_the_deck_key_follows_included_text_not_its_path(tmp_path):
    first = tmp_path / "a" / "values.sp"
    second = tmp_path / "b" / "values.sp"
    for path in (first, second):
        path.parent.mkdir()
        path.write_text(".param r=1k\n")
    same = sim.deck_key(divider_deck(first), tmp_path)
    assert sim.deck_key(divider_deck(second), tmp_path) == same
    second.write_text(".param r=3k\n")
    assert sim.deck_key(divider_deck(second), tmp_path) != same
    assert sim.deck_key(divider_deck(first).replace("R2 mid 0 1k", "R2 mid 0 2k"), tmp_path) != same
    with pytest.raises(sim.SimulationError):
        sim.deck_key(divider_deck(tmp_path / "missing.sp"), tmp_path)


def test_a_shared_run_is_made_once_and_copied(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "SHARED", tmp_path / "shared")
    values = tmp_path / "values.sp"
    values.write_text(".param r=3k\n")
    first = sim.run(divider_deck(values), tmp_path / "one", "divider", minutes=1, shared=True)
    assert "v(mid) = 2.5000000000e-01" in first
    calls = []
    monkeypatch.setattr(sim, "simulate", lambda *args: calls.append(args))
    second = sim.run(divider_deck(values), tmp_path / "two", "divider", minutes=1, shared=True)
    assert calls == [] and second == first
    assert (tmp_path / "two" / "divider.dat").read_text() == (tmp_path / "one" / "divider.dat").read_text()


def test_a_failed_shared_run_is_not_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "SHARED", tmp_path / "shared")
    values = tmp_path / "values.sp"
    values.write_text(".param r=3k\n")
    broken = divider_deck(values).replace("R1 top mid {r}", "R1 top mid {q}")
    with pytest.raises(sim.SimulationError):
        sim.run(broken, tmp_path / "one", "divider", minutes=1, shared=True)
    assert not list((tmp_path / "shared").glob("*/done"))


def test_the_deck_key_ignores_comments_and_trailing_blanks(tmp_path):
    values = tmp_path / "values.sp"
    values.write_text("* The cells of bench model\n.param r=1k\n")
    same = sim.deck_key(divider_deck(values), tmp_path)
    values.write_text("* The cells of bench logic\n\n.param r=1k   \n")
    commented = divider_deck(values).replace("* divider\n", "* divider, another bench\n* tt\n")
    assert sim.deck_key(commented.replace("R2 mid 0 1k", "R2 mid 0 1k "), tmp_path) == same
    assert sim.deck_key(commented.replace("R2 mid 0 1k", "*R2 mid 0 1k"), tmp_path) != same
    values.write_text("* The cells of bench logic\n.param r=2k\n")
    assert sim.deck_key(commented, tmp_path) != same


def test_a_pulse_without_breakpoints_follows_the_pulse_source(tmp_path):
    shape = (100e-12, 15e-12, 10e-12, 110e-12, 250e-12)
    deck = ("* pulse\n.param vdd=0.7\n"
            f"vpulse reference 0 pulse({{vdd}} 0 {' '.join(f'{value:g}' for value in shape)})\n"
            f"bpulse drawn 0 {sim.pulse('{vdd}', 0, *shape)}\n"
            "rreference reference 0 1k\nrdrawn drawn 0 1k\n.tran 1p 800p 0 1p\n"
            ".control\nrun\nlet error = abs(v(drawn) - v(reference))\nmeas tran worst max error\n"
            "meas tran low find v(drawn) at=180p\nmeas tran middle find v(drawn) at=107.5p\n"
            "meas tran high find v(drawn) at=500p\n.endc\n.end\n")
    log = sim.run(deck, tmp_path, "pulse", minutes=1)
    values = dict((name, float(value)) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M))
    assert values["worst"] < 1e-3
    assert values["low"] == pytest.approx(0, abs=1e-6)
    assert values["middle"] == pytest.approx(0.35, abs=1e-3)
    assert values["high"] == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("shape", [(0, 15e-12, 10e-12, 110e-12, 125e-12), (-1e-12, 15e-12, 10e-12, 110e-12, 250e-12),
                                   (0, 0, 10e-12, 110e-12, 250e-12)])
def test_a_pulse_that_does_not_fit_its_period_is_refused(shape):
    with pytest.raises(ValueError):
        sim.pulse(0, "{vdd}", *shape)
