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


def test_a_failed_run_raises_although_ngspice_exits_0(tmp_path):
    deck = "* divider\nV1 top 0 1\nR1 top mid {q}\nR2 mid 0 1k\n.control\nop\nprint v(mid)\n.endc\n.end\n"
    with pytest.raises(sim.SimulationError):
        sim.run(deck, tmp_path, "divider", minutes=1)
    assert (tmp_path / "divider.log").exists()


def test_a_run_writes_only_into_its_own_folder(tmp_path):
    deck = ("* divider\nV1 top 0 1\nR1 top mid 3k\nR2 mid 0 1k\n"
            ".control\nop\nprint v(mid)\nwrdata divider.dat v(mid)\n.endc\n.end\n")
    log = sim.run(deck, tmp_path / "one", "divider", minutes=1)
    assert "v(mid) = 2.5000000000e-01" in log
    assert sorted(path.name for path in (tmp_path / "one").iterdir()) == ["divider.dat", "divider.log", "divider.sp"]


def against_reference(folder, name, sources, measures):
    """Run a reference source and its drawn copy into 1 kohm each; the worst difference and the measures."""
    deck = (f"* {name}\n.param vdd=0.7\n{sources}"
            "rreference reference 0 1k\nrdrawn drawn 0 1k\n.tran 1p 800p 0 1p\n"
            ".control\nrun\nlet error = abs(v(drawn) - v(reference))\nmeas tran worst max error\n"
            + "".join(f"meas tran {measure}\n" for measure in measures) + ".endc\n.end\n")
    log = sim.run(deck, folder, name, minutes=1)
    return {key: float(value) for key, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}


def test_a_pulse_without_breakpoints_follows_the_pulse_source(tmp_path):
    shape = (100e-12, 15e-12, 10e-12, 110e-12, 250e-12)
    sources = (f"vpulse reference 0 pulse({{vdd}} 0 {' '.join(f'{value:g}' for value in shape)})\n"
               f"bpulse drawn 0 {sim.pulse('{vdd}', 0, *shape)}\n")
    values = against_reference(tmp_path, "pulse", sources, ["low find v(drawn) at=180p",
                                                            "middle find v(drawn) at=107.5p",
                                                            "high find v(drawn) at=500p"])
    assert values["worst"] < 1e-3
    assert values["low"] == pytest.approx(0, abs=1e-6)
    assert values["middle"] == pytest.approx(0.35, abs=1e-3)
    assert values["high"] == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("shape", [(0, 15e-12, 10e-12, 110e-12, 125e-12), (-1e-12, 15e-12, 10e-12, 110e-12, 250e-12),
                                   (0, 0, 10e-12, 110e-12, 250e-12)])
def test_a_pulse_that_does_not_fit_its_period_is_refused(shape):
    with pytest.raises(ValueError):
        sim.pulse(0, "{vdd}", *shape)


def test_a_pwl_without_breakpoints_follows_the_pwl_source_and_holds_its_last_level(tmp_path):
    points = [(0, 0), (100e-12, 0), (120e-12, 0.7), (300e-12, 0.7), (310e-12, -0.2)]
    pairs = " ".join(f"{time:g} {volt:g}" for time, volt in points)
    sources = f"vpwl reference 0 pwl({pairs})\n{sim.pwl_source('pwl', 'drawn', '0', points)}"
    values = against_reference(tmp_path, "pwl", sources, ["rising find v(drawn) at=110p",
                                                          "late find v(drawn) at=790p"])
    assert values["worst"] < 1e-3
    assert values["rising"] == pytest.approx(0.35, abs=1e-3)
    assert values["late"] == pytest.approx(-0.2, abs=1e-6)


@pytest.mark.parametrize("points", [[], [(1e-12, 0), (2e-12, 1)], [(0, 0), (2e-12, 1), (2e-12, 0)], [(0, 0), (1.5, 1)],
                                    [(0, 0), ("x", 1)]])
def test_a_pwl_that_is_not_a_waveform_is_refused(points):
    with pytest.raises(ValueError):
        sim.pwl_source("pwl", "drawn", "0", points)
