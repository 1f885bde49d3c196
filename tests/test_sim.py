from trolleylink import sim


def test_relative_includes_become_absolute():
    lines = [".include spice/rx_slicers.sp", ".lib models/x.lib tt", ".include /abs/cells.spice", "R1 a b 1k"]
    out = sim.absolute_includes(lines)
    assert out[0] == f".include {sim.ROOT / 'spice/rx_slicers.sp'}"
    assert out[1] == f".lib {sim.ROOT / 'models/x.lib'} tt"
    assert out[2:] == lines[2:]
