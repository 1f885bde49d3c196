"""The model bench's figures: the training trace of one bit and the bathtubs of both traces."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT)]

TRACE_LINE = re.compile(r"^trace die (\d) clock (\d+) stage (\d+) status ([0-9a-fx]{3}) delay (\d+) "
                        r"trim (\d+) (\d+) (\d+) (\d+)$")
STAGES = {1: "clock", 2: "divider", 3: "calibration", 4: "far PRBS", 5: "deskew", 6: "lock", 7: "far lock",
          8: "alignment", 9: "done", 10: "failed"}


def training_trace(text, die):
    """One die's trace lines as arrays: clock, stage, status, delay and trim (four columns).

    Clocks must run 0, 1, 2 ... without a gap, and a trace line that does not parse raises ValueError."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("trace "):
            continue
        found = TRACE_LINE.match(line.strip())
        if not found:
            raise ValueError(f"a training trace line does not parse: {line!r}")
        if int(found.group(1)) != die:
            continue
        if "x" in found.group(4):
            raise ValueError(f"die {die} shows an unknown status bit: {line!r}")
        rows.append([int(found.group(n)) for n in (2, 3)] + [int(found.group(4), 16)]
                    + [int(found.group(n)) for n in range(5, 10)])
    if not rows:
        raise ValueError(f"the training bench traced no clock of die {die}")
    table = np.array(rows)
    if not np.array_equal(table[:, 0], np.arange(len(rows))):
        raise ValueError(f"die {die}'s trace skips control clocks")
    return {"clock": table[:, 0], "stage": table[:, 1], "status": table[:, 2], "delay": table[:, 3],
            "trim": table[:, 4:8]}


def signed_trim(codes):
    """Logical trim codes as signed magnitudes: side 1 counts up, side 0 down."""
    codes = np.asarray(codes)
    magnitude = codes & 31
    return np.where(codes & 32, magnitude, -magnitude)


def plot_training(path, trace, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, figsize=(8, 5.6), dpi=80, sharex=True)
    clock = trace["clock"]
    axes[0].step(clock, trace["stage"], where="post")
    shown = sorted(set(int(stage) for stage in trace["stage"]))
    axes[0].set_yticks(shown)
    axes[0].set_yticklabels([STAGES.get(stage, str(stage)) for stage in shown], fontsize=7)
    raised = clock[trace["status"] != 0]
    if raised.size:
        axes[0].plot(raised, np.full(raised.size, max(shown)), "r|", label="a status bit set")
        axes[0].legend(fontsize=7)
    axes[0].set_ylabel("sequencer stage")
    axes[1].step(clock, trace["delay"], where="post")
    axes[1].set_ylabel("delay code")
    for k in range(4):
        axes[2].step(clock, signed_trim(trace["trim"][:, k]), where="post", label=f"slicer {k}")
    axes[2].set_ylabel("trim (side 1 up)")
    axes[2].legend(fontsize=7, ncol=4)
    axes[2].set_xlabel("control clocks (word clocks) after power-on reset")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_bathtubs(path, values, windows, title):
    """Bathtubs of the window bench runs in windows ({mode: path}) beside the budget's."""
    sys.path.insert(0, str(ROOT / "model"))
    import budget

    curves = {mode: [(budget.OFFSETS, budget.Budget(values, mode).bathtub()),
                     budget.model_bathtub(windows[mode], values, mode)] for mode in ("long", "short")}
    budget.plot(path, curves, title)
