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
