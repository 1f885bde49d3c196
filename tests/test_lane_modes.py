"""lane_long and lane_short run one netlist: their decks differ only in what the mode sets."""

import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "lane")]

import lane  # noqa: E402
from trolleylink import codes  # noqa: E402

# statements that the mode may change, by instance name
MODE_STATEMENTS = {
    "Rmode": "mode register (termination)",
    "Rswing0": "swing code", "Rswing1": "swing code", "Rswing2": "swing code", "Rswing3": "swing code",
    "Xchannel": "channel",
    "Ragl_far": "channel", "Ragr_far": "channel",
    "Vvref": "reference",
}
CHANNELS = {"channel_long.sp", "channel_short.sp"}
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)


def build_deck(trace, folder):
    """The final run's deck of one trace, as lane.py writes it, on fixed codes and the mode's default swing."""
    swing = codes.register_default("SWING_LONG" if trace == "long" else "SWING_SHORT")
    settings = lane.Codes(40, [0, 33, 16, 3], swing, [], "fixed codes")
    bits = int((lane.SETTLE + lane.RETIMER_DELAY - lane.START) / lane.UI) + lane.COMPARED_BITS
    run = lane.Lane(trace, bits, settings, folder, lane.probes([]), 0.7)
    includes = lane.prepare(Path(folder), trace, [])
    return run.deck(includes, lane.SETTLE)


def parts(deck):
    """The deck's included files (name and text, in order), its own statements by instance name, and the
    dot lines and control block in order."""
    files, statements, controls, in_control = [], {}, [], False
    for line in deck.split("\n"):
        found = INCLUDE.match(line)
        if line.lower().startswith(".control"):
            in_control = True
        if in_control or (line.startswith(".") and not found):
            controls.append(line)
            in_control = in_control and not line.lower().startswith(".endc")
        elif found:
            path = Path(found.group(1))
            if not path.is_file():
                raise ValueError(f"the deck includes {path}, which is missing")
            files.append((path.name, path.read_text()))
        elif line.strip() and not line.startswith(("*", "+")):
            name = line.split()[0]
            if name in statements:
                raise ValueError(f"the deck holds two statements named {name}")
            statements[name] = line
    if not files or "Xchannel" not in statements or "Xrx" not in statements:
        raise ValueError("the deck has no includes, channel or receiver")
    return files, statements, controls


def differences(long_deck, short_deck):
    """What differs between the decks, as a list of text, ignoring nothing but the mode's own statements."""
    long_files, long_statements, long_controls = parts(long_deck)
    short_files, short_statements, short_controls = parts(short_deck)
    found = []
    if len(long_files) != len(short_files):
        found.append(f"{len(long_files)} includes against {len(short_files)}")
    for (long_name, long_text), (short_name, short_text) in zip(long_files, short_files):
        if {long_name, short_name} == CHANNELS:
            continue
        if long_name != short_name or long_text != short_text:
            found.append(f"included {long_name} differs from {short_name}")
    for name in sorted(set(long_statements) | set(short_statements)):
        if long_statements.get(name) != short_statements.get(name) and name not in MODE_STATEMENTS:
            found.append(f"statement {name} differs")
    if long_controls != short_controls:
        found.append("the control lines differ")
    return found


def mode_changes(long_deck, short_deck):
    """The kinds of mode statement that differ between the decks."""
    long_statements, short_statements = parts(long_deck)[1], parts(short_deck)[1]
    return {MODE_STATEMENTS[name] for name in MODE_STATEMENTS
            if long_statements.get(name) != short_statements.get(name)}


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lane_modes")
    return {trace: build_deck(trace, folder / trace) for trace in ("long", "short")}


def test_both_traces_run_one_netlist(decks):
    assert differences(decks["long"], decks["short"]) == []


def test_the_mode_changes_termination_swing_channel_and_reference(decks):
    assert mode_changes(decks["long"], decks["short"]) == {"mode register (termination)", "swing code", "channel",
                                                           "reference"}
    assert "Rmode mode_long vctl 1k" in decks["long"] and "Rmode mode_long 0 1k" in decks["short"]
    assert "channel_long.sp" in decks["long"] and "channel_short.sp" in decks["short"]


def test_a_changed_cell_is_caught(decks, tmp_path):
    cells = Path(re.search(r"^\.include (\S+/cells\.spice)$", decks["short"], re.M).group(1))
    changed = tmp_path / "cells.spice"
    text = cells.read_text()
    device = re.search(r"^(N\S+ .* nfin=)(\d+)", text, re.M)
    changed.write_text(text.replace(device.group(0), device.group(1) + str(int(device.group(2)) + 1), 1))
    deck = decks["short"].replace(str(cells), str(changed))
    assert differences(decks["long"], deck) == ["included cells.spice differs from cells.spice"]


def test_a_changed_subcircuit_file_is_caught(decks, tmp_path):
    original = ROOT / "spice" / "rx_bit.sp"
    copy = tmp_path / "rx_bit.sp"
    shutil.copy(original, copy)
    copy.write_text(copy.read_text() + "\n* one more line\n")
    deck = decks["short"].replace(str(original), str(copy))
    assert differences(decks["long"], deck) == ["included rx_bit.sp differs from rx_bit.sp"]


def test_a_changed_statement_is_caught(decks):
    deck = decks["short"].replace("Rcal cal 0 1k", "Rcal cal vctl 1k")
    assert differences(decks["long"], deck) == ["statement Rcal differs"]


def test_a_changed_control_line_is_caught(decks):
    deck = re.sub(r"^\.tran .*$", ".tran 1p 12n 0 5p", decks["short"], flags=re.M)
    assert differences(decks["long"], deck) == ["the control lines differ"]


def test_a_missing_include_fails(decks, tmp_path):
    deck = decks["short"].replace(str(ROOT / "spice" / "rx_bit.sp"), str(tmp_path / "rx_bit.sp"))
    with pytest.raises(ValueError, match="missing"):
        differences(decks["long"], deck)


def test_a_garbled_deck_fails(decks):
    with pytest.raises(ValueError, match="no includes"):
        differences(decks["long"], "")
    with pytest.raises(ValueError, match="no includes"):
        differences(decks["long"], decks["short"].replace("Xchannel", "*Xchannel"))
    with pytest.raises(ValueError, match="two statements"):
        differences(decks["long"], decks["short"] + "\nRcal cal 0 1k")


def test_lane_refuses_a_missing_channel(tmp_path, monkeypatch):
    monkeypatch.setitem(lane.MODES["short"], "channel", "channel_none")
    with pytest.raises(SystemExit, match="missing"):
        lane.prepare(tmp_path, "short", [])
