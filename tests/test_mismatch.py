import math
import os
import re
from pathlib import Path

import pytest

from trolleylink import mismatch, sim

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlists" / "cells.spice"
CASES = Path(__file__).resolve().parent / "cases"


# pair list against the cells

def test_every_listed_device_is_in_the_netlist():
    assert NETLIST.exists(), "run 'make netlists' first"
    assert mismatch.missing_devices(NETLIST) == []


def test_every_sided_pair_of_the_netlist_is_listed():
    assert mismatch.unlisted_pairs(NETLIST) == []


def test_every_device_of_the_slicer_cells_is_paired_or_known_unpaired():
    assert mismatch.unpaired_devices(NETLIST) == []


@pytest.fixture
def broken_cells(tmp_path):
    """The faulty integrator and StrongARM of the case file with the trim as built."""
    assert NETLIST.exists(), "run 'make netlists' first"
    trim = re.search(r"^\.subckt rx_trim\b.*?^\.ends", NETLIST.read_text(), re.M | re.S)
    assert trim, "the built netlist holds no rx_trim"
    case = (CASES / "slicer_cells_missing.spice").read_text()
    case, count = re.subn(r"^\.subckt rx_trim\b.*?^\.ends", lambda _: trim.group(0), case, flags=re.M | re.S)
    assert count == 1
    path = tmp_path / "slicer_cells_missing.spice"
    path.write_text(case)
    return path


def test_a_missing_device_is_found(broken_cells):
    assert mismatch.missing_devices(broken_cells) == ["rx_strongarm.ninput_b"]


def test_an_unlisted_pair_is_found(broken_cells):
    assert mismatch.unlisted_pairs(broken_cells) == ["rx_integrator.nload_a"]


def test_an_unpaired_device_is_found(broken_cells):
    assert mismatch.unpaired_devices(broken_cells) == [
        "rx_integrator.nkeeper", "rx_integrator.nload_a", "rx_integrator.nload_b"]


def test_the_pad_switch_is_paired_with_the_reference_switch():
    pairs = mismatch.PAIRS["rx_integrator"]
    assert ("npass_n", "nreference_n") in pairs and ("npass_p", "nreference_p") in pairs
    assert ("nisolate_n", "nfollow_n") in pairs and ("nisolate_p", "nfollow_p") in pairs


def test_every_trim_unit_pairs_its_switches_and_only_the_select_gates_are_unmatched():
    # four devices a magnitude unit on each drain, and no sign unit
    trim = mismatch.PAIRS["rx_trim"]
    assert len(trim) == 20 and len(set(trim)) == 20
    for unit in range(5):
        for part in ("source", "head", "sink", "foot"):
            assert (f"n{part}{unit}_a", f"n{part}{unit}_b") in trim
    assert not any("sign" in device or "side" in device for pair in trim for device in pair)
    unmatched = mismatch.UNMATCHED["rx_trim"]
    assert all(unmatched.match(name) for name in ("nsign_inv_p", "nsign_inv_n", "ndecode0_a_p1", "ndecode4_b_n2",
                                                 "nselect2_a_p", "nselect3_b_n"))
    for device in ("nhead2_a", "nfoot3_b", "nsource0_a", "nsink4_b", "ndecode5_a_p1", "ndecode0_c_p1",
                   "nselect0_a", "nbit0_inv_p", "nsign_inv_p_extra", "nclamp_head0_a"):
        assert not unmatched.match(device)


def test_the_built_trim_holds_the_listed_pairs_and_its_select_gates():
    assert NETLIST.exists(), "run 'make netlists' first"
    names = mismatch.devices(NETLIST, "rx_trim")
    paired = {device for pair in mismatch.PAIRS["rx_trim"] for device in pair}
    assert paired <= names
    gates = {f"ndecode{unit}_{half}_{kind}" for unit in range(5) for half in "ab" for kind in ("p1", "p2", "n1", "n2")}
    gates |= {f"nselect{unit}_{half}_{kind}" for unit in range(5) for half in "ab" for kind in "pn"}
    assert names - paired == gates | {"nsign_inv_p", "nsign_inv_n"}
    assert mismatch.unlisted_pairs(NETLIST) == []


def test_a_missing_cell_or_file_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rx_integrator a b\nNinput_a a b a a pmos_lvt l=21n nfin=1\n.ends\n")
    with pytest.raises(ValueError):
        mismatch.missing_devices(netlist)
    with pytest.raises(FileNotFoundError):
        mismatch.devices(tmp_path / "none.spice", "rx_integrator")


# seeded values

def test_values_are_fixed_by_name():
    assert mismatch.gaussian("offset00/0/rx_integrator/ninput_a") == pytest.approx(
        mismatch.gaussian("offset00/0/rx_integrator/ninput_a"), abs=0)
    first = mismatch.offsets("offset00", 0)
    assert first == mismatch.offsets("offset00", 0)
    assert first != mismatch.offsets("offset01", 0)
    assert first != mismatch.offsets("offset00", 1)
    assert mismatch.offsets("lane", 2)["rx_strongarm"]["ninput_a"] == pytest.approx(9.4519e-3, abs=1e-7)


def test_values_have_the_stated_sigma():
    values = [mismatch.gaussian(f"spread/{n}") for n in range(20000)]
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))
    assert abs(mean) < 0.0003
    assert sigma == pytest.approx(0.010, rel=0.03)
    assert sum(value > 0 for value in values) == pytest.approx(10000, rel=0.03)


def test_a_bad_seed_fails():
    for seed in ("", None, 7):
        with pytest.raises(ValueError):
            mismatch.offsets(seed, 0)


def test_seed_names():
    assert len(set(mismatch.OFFSET_SEEDS)) == 16
    assert mismatch.LANE_SEED not in mismatch.OFFSET_SEEDS


# named cases

def test_the_side_gap_case_has_its_values_and_zero_elsewhere():
    assert mismatch.CASES == ("side_gap",)
    values = mismatch.offsets("side_gap", 2)
    assert values["rx_trim"]["nsink1_a"] == pytest.approx(12.55e-3, abs=1e-9)
    assert values["rx_trim"]["nsource2_a"] == pytest.approx(-17.59e-3, abs=1e-9)
    assert values["rx_strongarm"]["ninput_a"] == pytest.approx(14.56e-3, abs=1e-9)
    # devices the file does not list are at 0
    assert values["rx_strongarm"]["nset_inv_p"] == 0.0 and values["rx_trim"]["nhead1_a"] == 0.0
    assert values["rx_trim"]["nfoot2_a"] == 0.0 and values["rx_trim"]["nhead3_a"] == 0.0
    assert set(values["rx_trim"]) == {first for first, _ in mismatch.PAIRS["rx_trim"]}
    for slicer in (0, 1, 3):
        assert all(value == 0.0 for cell in mismatch.offsets("side_gap", slicer).values() for value in cell.values())
    lines = mismatch.alter_lines("side_gap", mismatch.slicer_paths("xslicers", trims=True))
    assert "alter @n.xslicers.xtrim2.nsink1_a[delvtrand] = 1.255000e-02" in lines
    assert "alter @n.xslicers.xtrim0.nsink1_a[delvtrand] = 0.000000e+00" in lines


def test_the_side_gap_case_lists_exactly_the_sign_unit_as_absent():
    assert mismatch.case_devices_absent("side_gap") == ["slicer 2 rx_trim.nsource_sign_a",
                                                        "slicer 2 rx_trim.nsink_sign_a"]


@pytest.mark.parametrize("text, message", [
    ("[slicer4.rx_trim]\nnsink1_a = 1.0\n", "not a slicer"),
    ("slicer1 = 2.0\n", "not a slicer"),
    ("[slicer1.rx_clock]\nnsink1_a = 1.0\n", "not a slicer cell"),
    ("[slicer1.rx_trim]\nnsink1_a = \"12\"\n", "not a number"),
    ("[slicer1.rx_trim]\nnsink1_a = true\n", "not a number"),
    ("[slicer1.rx_trim]\nnsink1_a = inf\n", "not a number"),
])
def test_a_garbled_case_fails(tmp_path, text, message):
    (tmp_path / "mismatch_garbled.toml").write_text(text)
    with pytest.raises(ValueError, match=message):
        mismatch.case_values("garbled", tmp_path)
    with pytest.raises(ValueError, match=message):
        mismatch.case_devices_absent("garbled", tmp_path)


def test_a_case_file_in_a_folder_known_answer_and_missing(tmp_path):
    (tmp_path / "mismatch_small.toml").write_text("[slicer3.rx_strongarm]\nninput_a = -2.5\nnwrong_a = 1\n")
    assert mismatch.case_values("small", tmp_path) == {3: {"rx_strongarm": {"ninput_a": -2.5e-3, "nwrong_a": 1e-3}}}
    assert mismatch.case_devices_absent("small", tmp_path) == ["slicer 3 rx_strongarm.nwrong_a"]
    with pytest.raises(FileNotFoundError):
        mismatch.case_values("none", tmp_path)


# deck lines

def test_alter_lines_cover_every_pair_of_every_slicer():
    paths = mismatch.slicer_paths("XRX.xslicers", trims=True)
    lines = mismatch.alter_lines("lane", paths)
    pairs = sum(len(pairs) for pairs in mismatch.PAIRS.values())
    assert len(lines) == 4 * pairs
    assert len(mismatch.PAIRS["rx_trim"]) == 20
    assert sum(".xtrim3.nsource4_a[" in line for line in lines) == 1
    assert sum(".xtrim3.nfoot4_a[" in line for line in lines) == 1
    assert not any("_b[" in line for line in lines if ".xtrim" in line)
    assert not any("sign" in line for line in lines)
    without = mismatch.alter_lines("lane", mismatch.slicer_paths("XRX.xslicers"))
    assert len(without) == 4 * (pairs - len(mismatch.PAIRS["rx_trim"]))
    value = mismatch.offsets("lane", 2)["rx_integrator"]["ninput_a"]
    assert f"alter @n.xrx.xslicers.xintegrator2.ninput_a[delvtrand] = {value:.6e}" in lines
    assert all(re.fullmatch(r"alter @n\.xrx\.xslicers\.x(integrator|strongarm|trim)[0-3]\.n\w+\[delvtrand\] = "
                            r"-?\d\.\d{6}e[-+]\d\d", line) for line in lines)


# the kit's sign of delvtrand, from a run

SIGN_DECK = """
vsource source 0 0.7
vgate gate 0 0.35
vmore more 0 0.37
vless less 0 0.33
vdrain_p drain_p 0 0.35
vdrain_q drain_q 0 0.35
vdrain_r drain_r 0 0.35
vdrain_n drain_n 0 0.35
vdrain_m drain_m 0 0.35
vdrain_o drain_o 0 0.35
Np drain_p gate source source pmos_lvt l=21n nfin=2
Nq drain_q less source source pmos_lvt l=21n nfin=2
Nr drain_r gate source source pmos_lvt l=21n nfin=2
Nn drain_n gate 0 0 nmos_rvt l=21n nfin=2
Nm drain_m more 0 0 nmos_rvt l=21n nfin=2
No drain_o gate 0 0 nmos_rvt l=21n nfin=2
.control
alter @np[delvtrand] = 0.02
alter @nn[delvtrand] = 0.02
op
let ratio_p = i(vdrain_p) / i(vdrain_q)
let ratio_n = i(vdrain_n) / i(vdrain_m)
let gain_p = i(vdrain_p) / i(vdrain_r)
let gain_n = i(vdrain_n) / i(vdrain_o)
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "gain_p = $&gain_p"
echo "gain_n = $&gain_n"
.endc
"""


def test_positive_delvtrand_lowers_the_threshold_of_both_types(tmp_path):
    log = sim.run(sim.compose(SIGN_DECK, "tt", netlist=False), tmp_path, "sign")
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", log, re.M))
    assert float(found["ratio_p"]) == pytest.approx(1.0, abs=0.01)
    assert float(found["ratio_n"]) == pytest.approx(1.0, abs=0.01)
    assert float(found["gain_p"]) > 1.1
    assert float(found["gain_n"]) > 1.1


def test_a_wrong_device_path_fails_the_run(tmp_path):
    deck = "vgate gate 0 0.35\nNn gate gate 0 0 nmos_rvt l=21n nfin=2\n.control\n" \
           "alter @n.xnone.ninput_a[delvtrand] = 0.01\nop\n.endc\n"
    with pytest.raises(sim.SimulationError):
        sim.run(sim.compose(deck, "tt", netlist=False), tmp_path, "wrong")


def test_alter_lines_leave_out_a_missing_cell():
    both = mismatch.alter_lines("lane", [("xa.xintegrator0", "xa.xstrongarm0")])
    alone = mismatch.alter_lines("lane", [(None, "xa.xstrongarm0")])
    assert alone and all("xstrongarm0" in line for line in alone)
    assert set(alone) < set(both)
