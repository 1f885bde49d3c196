"""The lane prints every figure it can, and leaves out a residual that it can't refer to the pad."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "lane")]

import lane  # noqa: E402
from trolleylink import lane_figures  # noqa: E402



def test_a_residual_beyond_the_transfer_leaves_only_its_lines_out(capsys):
    inputs = np.linspace(-0.15, 0.15, 13)
    slicer = lane_figures.Slicer(0.0, inputs, 3.0 * inputs, 0.0, 1.0)
    heights, worst = lane_figures.eye_figures({0: (0.2, -0.2)}, {0: 0.0})
    residuals, worst_residual = lane.referred({0: (0.6, -0.2)}, {0: slicer}, "transistor")
    assert (residuals, worst_residual) == ({}, None)
    assert "could not be referred" in capsys.readouterr().err
    lines = lane.slicer_lines("", heights, worst, residuals, worst_residual)
    assert any(line.startswith("eye_mv = ") for line in lines)
    assert not any("residual" in line for line in lines)

    residuals, worst_residual = lane.referred({0: (0.3, -0.27)}, {0: slicer}, "transistor")
    lines = lane.slicer_lines("", heights, worst, residuals, worst_residual)
    assert "residual_mv = 5.000" in lines and "residual0_mv = 5.000" in lines
