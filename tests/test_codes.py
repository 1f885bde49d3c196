import pytest

from trolleylink import codes


def test_delay_lines_binary_and_thermometer():
    lines = codes.delay_lines(0)
    assert len(lines) == 33 and not any(lines.values())
    lines = codes.delay_lines(6)
    assert (lines["b0"], lines["b1"]) == (0, 1)
    assert lines["t1"] == 1 and lines["t2"] == 0
    top = codes.delay_lines(127)
    assert all(top.values())
    assert sum(codes.delay_lines(41).values()) == 1 + 0 + 10


def test_trim_pins_carry_the_code_as_it_is():
    assert codes.trim_pins(0) == [0, 0, 0, 0, 0, 0]
    assert codes.trim_pins(5) == [1, 0, 1, 0, 0, 0]
    assert codes.trim_pins(32) == [0, 0, 0, 0, 0, 1]
    assert codes.trim_pins(37) == [1, 0, 1, 0, 0, 1]
    assert codes.trim_pins(63) == [1, 1, 1, 1, 1, 1]


@pytest.mark.parametrize("call, value", [(codes.delay_lines, 128), (codes.delay_lines, -1), (codes.delay_lines, 3.0),
                                         (codes.trim_pins, 64), (codes.trim_pins, True), (codes.trim_pins, "5")])
def test_codes_out_of_range_fail(call, value):
    with pytest.raises(ValueError):
        call(value)


def test_register_default_reads_one_localparam(tmp_path):
    package = tmp_path / "pkg.sv"
    package.write_text("localparam logic [3:0] SWING_LONG = 4'd13;\nlocalparam logic [3:0] SWING_SHORT = 4'd6;\n")
    assert codes.register_default("SWING_LONG", package) == 13
    assert codes.register_default("SWING_SHORT", package) == 6


def test_register_default_fails_when_missing_or_repeated(tmp_path):
    package = tmp_path / "pkg.sv"
    package.write_text("localparam logic [3:0] SWING_LONG = 4'd13;\nlocalparam logic [3:0] SWING_LONG = 4'd12;\n")
    with pytest.raises(ValueError):
        codes.register_default("SWING_LONG", package)
    with pytest.raises(ValueError):
        codes.register_default("SWING_SHORT", package)


def test_register_default_of_the_product_package():
    assert 0 <= codes.register_default("SWING_LONG") <= 15
