"""Threshold mismatch of the receiver slicers, drawn from named fixed seeds."""

import hashlib
import math
import re
import tomllib
from pathlib import Path

# Threshold offset between the two devices of a matched pair (V, one sigma)
SIGMA = 0.010

# BSIM-CMG's delvtrand lowers the threshold magnitude by its value on nmos and
# pmos alike. In a run of single devices at 0.35 V of gate and drain drive, a
# pmos_lvt and an nmos_rvt with delvtrand = 0.02 each drew the current of the
# same device with 20 mV more gate drive (tests/test_mismatch.py repeats it).
# So a positive value makes the device stronger, and the value is the pair's
# offset in volts.

# Matched pairs of each slicer cell. The first device of a pair carries the
# offset, the second is its reference. The integrator's isolating switch and
# pass gate on the pad side are matched by the always-on pair in series with
# vref, and every trim unit has a twin on the other drain. The calibration tie
# has no twin: it is off whenever data is sampled.
TRIM_UNITS = ("0", "1", "2", "3", "4")

PAIRS = {
    "rx_integrator": (
        ("ninput_a", "ninput_b"),
        ("nopen_a", "nopen_b"),
        ("nclose_a", "nclose_b"),
        ("ndump_a", "ndump_b"),
        ("nbleed_a", "nbleed_b"),
        ("nreset_a", "nreset_b"),
        ("nisolate_n", "nfollow_n"),
        ("nisolate_p", "nfollow_p"),
        ("npass_n", "nreference_n"),
        ("npass_p", "nreference_p"),
    ),
    "rx_trim": tuple((f"n{part}{unit}_a", f"n{part}{unit}_b")
                     for unit in TRIM_UNITS for part in ("source", "head", "sink", "foot")),
    "rx_strongarm": (
        ("ninput_a", "ninput_b"),
        ("nlatch_p_a", "nlatch_p_b"),
        ("nlatch_n_a", "nlatch_n_b"),
        ("nclear_drain_a", "nclear_drain_b"),
        ("nclear_out_a", "nclear_out_b"),
        ("nset_inv_p", "nreset_inv_p"),
        ("nset_inv_n", "nreset_inv_n"),
    ),
}

# Devices of the slicer cells that belong to no pair. Each has no twin, or
# only switches the logic levels behind a decision already made. The trim's
# select gates only switch its heads and feet.
UNMATCHED = {
    "rx_integrator": re.compile(r"^n(cal_inv_[pn]|tie_[pn]|tail)$"),
    "rx_trim": re.compile(r"^n(sign_inv_[pn]|decode[0-4]_[ab]_[pn][12]|select[0-4]_[ab]_[pn])$"),
    "rx_strongarm": re.compile(r"^n(tail|hold(_bar)?_[pn]\d)$"),
}

# Seeds of the offset bench, and the one seed the lane runs with
OFFSET_SEEDS = tuple(f"offset{n:02d}" for n in range(16))
LANE_SEED = "lane"

# Named cases: draws typed in whole, each from tests/cases/mismatch_<name>.toml, in mV by slicer, cell and
# device. Every device that a case does not list is at 0. The offset bench runs them after its seeds.
CASES = ("side_gap",)
CASE_FOLDER = Path(__file__).resolve().parents[1] / "tests" / "cases"

SLICERS = 4


def gaussian(key, sigma=SIGMA):
    """One normal value for a text key, by Box-Muller on two hashed uniforms."""
    digest = hashlib.sha256(key.encode()).digest()
    first = (int.from_bytes(digest[:8], "big") + 0.5) / 2**64
    second = int.from_bytes(digest[8:16], "big") / 2**64
    return sigma * math.sqrt(-2.0 * math.log(first)) * math.cos(2.0 * math.pi * second)


def offsets(seed, slicer, sigma=SIGMA):
    """delvtrand of the offset device of every pair of one slicer, by cell and device: a named case's
    values where the seed is one of CASES, else a draw of the stated sigma."""
    if not seed or not isinstance(seed, str):
        raise ValueError(f"a seed is a non-empty name, not {seed!r}")
    if seed in CASES:
        drawn = case_values(seed).get(slicer, {})
        return {cell: {first: drawn.get(cell, {}).get(first, 0.0) for first, _ in pairs}
                for cell, pairs in PAIRS.items()}
    return {cell: {first: gaussian(f"{seed}/{slicer}/{cell}/{first}", sigma) for first, _ in pairs}
            for cell, pairs in PAIRS.items()}


def case_values(name, folder=None):
    """A named case's values (V) by slicer, cell and device, as its file lists them."""
    path = Path(folder or CASE_FOLDER) / f"mismatch_{name}.toml"
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    values = {}
    for key, cells in table.items():
        found = re.fullmatch(r"slicer([0-3])", key)
        if not found or not isinstance(cells, dict):
            raise ValueError(f"{path.name}: {key!r} is not a slicer 0 to 3")
        slicer = int(found.group(1))
        for cell, devices_of_cell in cells.items():
            if cell not in PAIRS or not isinstance(devices_of_cell, dict):
                raise ValueError(f"{path.name}: {cell!r} of {key} is not a slicer cell")
            for device, value in devices_of_cell.items():
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ValueError(f"{path.name}: {key}.{cell}.{device} is not a number of mV")
                values.setdefault(slicer, {}).setdefault(cell, {})[device] = value * 1e-3
    return values


def case_devices_absent(name, folder=None):
    """Devices of a named case that are the offset device of no listed pair, as cell.device by slicer;
    the cells as drawn now take no value from them."""
    absent = []
    for slicer, cells in sorted(case_values(name, folder).items()):
        for cell, values in cells.items():
            firsts = {first for first, _ in PAIRS[cell]}
            absent += [f"slicer {slicer} {cell}.{device}" for device in values if device not in firsts]
    return absent


def slicer_paths(instance, trims=False):
    """Integrator and StrongARM instance paths of the four slicers of an rx_slicers instance, and the
    trim's path third when asked for."""
    if trims:
        return [(f"{instance}.xintegrator{k}", f"{instance}.xstrongarm{k}", f"{instance}.xtrim{k}")
                for k in range(SLICERS)]
    return [(f"{instance}.xintegrator{k}", f"{instance}.xstrongarm{k}") for k in range(SLICERS)]


CELL_ORDER = ("rx_integrator", "rx_strongarm", "rx_trim")


def alter_lines(seed, paths, sigma=SIGMA):
    """ngspice .control lines that set the seed's offsets; slicer k is the k-th tuple of paths, the
    integrator, the StrongARM and optionally the trim.

    A path given as None leaves that cell out, for decks that hold only some of them."""
    lines = []
    for slicer, cells in enumerate(paths):
        values = offsets(seed, slicer, sigma)
        for cell, path in zip(CELL_ORDER, cells):
            if path is None:
                continue
            for device, value in values[cell].items():
                lines.append(f"alter @n.{path.lower()}.{device}[delvtrand] = {value:.6e}")
    return lines


def devices(netlist, cell):
    """Lower-case device names of one subcircuit of an xschem netlist."""
    text = Path(netlist).read_text()
    found = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise ValueError(f"{netlist} holds no subcircuit {cell}")
    return {line.split()[0].lower() for line in found.group(0).split("\n")[1:]
            if line[:1].lower() == "n"}


def sided_pairs(names):
    """Pairs of devices whose names differ only in a side, _a against _b."""
    pairs = set()
    for name in names:
        twin = re.sub(r"_a(?=_|$)", "_b", name, count=1)
        if twin != name and twin in names:
            pairs.add((name, twin))
    return pairs


def missing_devices(netlist):
    """Listed devices that a netlist's slicer cells do not hold."""
    missing = []
    for cell, pairs in PAIRS.items():
        names = devices(netlist, cell)
        missing += [f"{cell}.{device}" for pair in pairs for device in pair if device not in names]
    return missing


def unlisted_pairs(netlist):
    """Pairs of sided devices in the slicer cells that are neither listed nor known to carry no offset."""
    unlisted = []
    for cell, pairs in PAIRS.items():
        skip = UNMATCHED.get(cell)
        for pair in sorted(sided_pairs(devices(netlist, cell))):
            if pair not in pairs and not (skip and skip.match(pair[0])):
                unlisted.append(f"{cell}.{pair[0]}")
    return unlisted


def unpaired_devices(netlist):
    """Devices of the slicer cells that are neither in a listed pair nor known to belong to none."""
    unpaired = []
    for cell, pairs in PAIRS.items():
        paired = {device for pair in pairs for device in pair}
        skip = UNMATCHED[cell]
        unpaired += [f"{cell}.{name}" for name in sorted(devices(netlist, cell))
                     if name not in paired and not skip.match(name)]
    return unpaired
