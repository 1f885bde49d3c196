import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import crossed  # noqa: E402


def test_cold_slow_corner_changes_the_temperature_only():
    line = crossed.command("retimer", "ss_cold", Path("out"))
    assert line[:4] == ["signoff", "sim", "signoff/trolleylink.toml", "retimer"]
    assert line[line.index("--corner") + 1] == "ss"
    assert [line[k + 1] for k, word in enumerate(line) if word == "--at"] == ["temp=-20"]


def test_fast_corner_with_slow_resistors_sets_both_scales():
    line = crossed.command("tx_serialiser", "ff_rc_high", Path("out"))
    assert line[line.index("--corner") + 1] == "ff"
    assert sorted(line[k + 1] for k, word in enumerate(line) if word == "--at") == ["cscale=1.2", "rscale=1.2"]


def test_hot_fast_corner_lowers_the_supply():
    line = crossed.command("retimer", "ff_hot_low_supply", Path("out"))
    assert sorted(line[k + 1] for k, word in enumerate(line) if word == "--at") == ["temp=110", "vdd=0.665"]


@pytest.mark.parametrize("bench, crossing", [("nokit", "ss_cold"), ("retimer", "tt_cold"), ("", "ss_cold")])
def test_unknown_bench_or_crossing_fails(bench, crossing):
    with pytest.raises(ValueError):
        crossed.command(bench, crossing, Path("out"))
