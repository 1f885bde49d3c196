"""Known-answer checks of the pad bench's measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[1]), str(HERE)]

import pad  # noqa: E402
from trolleylink import measure  # noqa: E402

UI = pad.UI
STEP = 0.5e-12


def pattern_wave(levels, high=0.45, ring=0.0, low=0.0, dip=0.0):
    """An NRZ pad wave from 0 s with a decaying ring after every rising edge and a dip after every falling one."""
    time = np.arange(0, len(levels) * UI, STEP)
    wave = np.where(np.array(levels)[(time // UI).astype(int)] > 0, high, low)
    for index in range(1, len(levels)):
        start = index * UI
        after = time - start
        if levels[index] and not levels[index - 1]:
            wave = wave + np.where(after >= 0, ring * np.exp(-after / 30e-12) * np.sin(2 * np.pi * after / 40e-12), 0)
        if not levels[index] and levels[index - 1]:
            wave = wave - np.where(after >= 0, dip * np.exp(-after / 30e-12) * np.sin(2 * np.pi * after / 40e-12), 0)
    return time, wave


LEVELS = [0] * 6 + [1] + [0] * 3 + [1] * 12 + [0] + [1] * 3 + [0] * 4


def test_settled_high_is_the_level_at_the_end_of_the_long_run():
    time, wave = pattern_wave(LEVELS, high=0.45, ring=0.08)
    assert pad.settled_high(time, wave, 0.0) == pytest.approx(0.45, abs=1e-3)
    time, wave = pattern_wave(LEVELS, high=0.225, ring=0.08)
    assert pad.settled_high(time, wave, 0.0) == pytest.approx(0.225, abs=1e-3)


def test_settled_high_needs_a_long_run_after_the_settling_time():
    time, wave = pattern_wave([0, 1, 1, 0, 1, 0, 0, 1, 0, 0])
    with pytest.raises(ValueError, match="shorter than a run"):
        pad.settled_high(time, wave, 0.0)
    time, wave = pattern_wave(LEVELS)
    with pytest.raises(ValueError):
        pad.settled_high(time, wave, time[-1] + 1e-12)
    with pytest.raises(ValueError, match="never rises"):
        pad.settled_high(time, np.zeros_like(time), 0.0)


def test_excursions_have_their_signs():
    time, wave = pattern_wave(LEVELS, high=0.45, ring=0.06, dip=0.03)
    found = pad.excursions(time, wave, 0.45, 0.7, 0.0)
    peak = np.max(wave) - 0.45
    assert 0.035 < peak < 0.05
    assert found["overshoot"] == pytest.approx(peak, abs=1e-6)
    assert found["above_vdd"] == pytest.approx(np.max(wave) - 0.7, abs=1e-6)
    assert found["above_vdd"] < 0
    assert found["below_ground"] == pytest.approx(-np.min(wave), abs=1e-6)
    assert 0.015 < found["below_ground"] < 0.03

    # a pad that never goes below ground has a negative undershoot
    found = pad.excursions(time, wave + 0.1, 0.55, 0.7, 0.0)
    assert found["below_ground"] < -0.07


def test_excursions_count_only_after_the_settling_time():
    time, wave = pattern_wave(LEVELS)
    wave = wave.copy()
    wave[time < 100e-12] = 0.9
    assert pad.excursions(time, wave, 0.45, 0.7, 0.0)["above_vdd"] == pytest.approx(0.2)
    assert pad.excursions(time, wave, 0.45, 0.7, 120e-12)["above_vdd"] == pytest.approx(-0.25)


def test_windows_need_both_phases_high():
    high, low = 0.7, 0.0
    inside = pad.windows([0, 1, 2, 3], [high, high, low, low], [high, low, high, low], 0.7)
    assert list(inside) == [True, False, False, False]


def test_pair_margin_is_source_drain_over_vdsat_in_windows_only():
    common = np.array([0.50, 0.50, 0.50, 0.50])
    drain = np.array([0.45, 0.10, 0.30, 0.20])
    vdsat = np.array([0.10, 0.10, 0.10, 0.10])
    assert pad.pair_margin(common, drain, vdsat, [False, True, True, False]) == pytest.approx(0.10)
    assert pad.pair_margin(common, drain, vdsat, [True, True, True, True]) == pytest.approx(-0.05)
    with pytest.raises(ValueError, match="no sample"):
        pad.pair_margin(common, drain, vdsat, [False] * 4)


def sample_figures(tx_overshoot, rx_overshoot, tx_below, rx_below, gate_min, gate_max):
    return {"tx_high_mv": 450.0, "rx_high_mv": 400.0, "tx_overshoot_mv": tx_overshoot, "rx_overshoot_mv": rx_overshoot,
            "tx_above_vdd_mv": -250.0 + tx_overshoot, "rx_above_vdd_mv": -300.0 + rx_overshoot,
            "tx_below_ground_mv": tx_below, "rx_below_ground_mv": rx_below, "gate_min_mv": gate_min,
            "gate_max_mv": gate_max}


def test_worst_takes_the_larger_of_each_pair_in_both_orders():
    found = pad.worst(sample_figures(45.0, 10.0, 5.0, 8.0, -2.0, 460.0), 0.7)
    assert found["overshoot_pct"] == pytest.approx(10.0)
    assert found["above_vdd_mv"] == pytest.approx(-205.0)
    assert found["below_ground_mv"] == pytest.approx(8.0)
    found = pad.worst(sample_figures(10.0, 45.0, 8.0, 5.0, -2.0, 460.0), 0.7)
    assert found["overshoot_pct"] == pytest.approx(11.25)
    assert found["above_vdd_mv"] == pytest.approx(-240.0)
    assert found["below_ground_mv"] == pytest.approx(8.0)


def test_worst_includes_the_pair_gates():
    found = pad.worst(sample_figures(5.0, 5.0, 5.0, 8.0, -48.0, 760.0), 0.7)
    assert found["below_ground_mv"] == pytest.approx(48.0)
    assert found["above_vdd_mv"] == pytest.approx(60.0)


def test_a_missing_figure_fails():
    found = sample_figures(5.0, 5.0, 5.0, 8.0, -2.0, 460.0)
    del found["rx_below_ground_mv"]
    with pytest.raises(KeyError):
        pad.worst(found, 0.7)


def test_a_waveform_file_without_every_probe_fails(tmp_path):
    names = pad.probes()
    path = tmp_path / "pad.dat"
    rows = ["time " + " ".join(name.lower() for name in names[:-1])]
    rows += [" ".join(["1e-12"] * len(names)), " ".join(["2e-12"] * len(names))]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, names)
    path.write_text("time v(tx_pad)\n0 0.1\n1e-12 nan\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["v(tx_pad)"])


def test_the_deck_drives_the_top_code_into_the_open_short_trace():
    text, sent = pad.deck(0.7, 5e-9)
    assert "Xdriver serial serial_b vbench vbench vbench vbench tx_pad vdd_tx 0 tx_driver" in text
    assert "Xterm rx_pad 0 0 rx_termination" in text
    assert "channel_short" in text and "channel_long" not in text
    assert f"Vvref vref_src 0 {pad.VREF['short']}" in text
    runs = "".join(str(bit) for bit in sent)
    assert "1" * 12 in runs and "0" * 10 in runs and "010" in runs and "101" in runs
