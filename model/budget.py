"""Link budget of each trace: swing, channel loss, ISI, crosstalk and noise from the model's parameters.

The budget takes one bit's pulse through the channel and the integrator's aperture (the average of the
rising and falling steps), and for each window offset adds up the worst ISI of every other bit and the
worst crosstalk of both neighbours (peak distortion). The noise is the input noise and each window
edge's jitter times the largest pad level, added in power. The eye it gives is linear (small-signal gain),
so it reads higher than the model's, which follows the integrator's compression.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "model")]

from trolleylink import channel, stimulus  # noqa: E402
import params  # noqa: E402
import window  # noqa: E402

NOISE = 1e-3
JITTER = 1e-12
CURSORS = range(-3, 17)
OFFSETS = np.arange(-0.5, 0.5, 0.004)
TRACES = {"long": channel.LONG, "short": channel.SHORT}


class Budget:
    """Windowed responses of one mode, read from a parameter set."""

    def __init__(self, values, mode):
        self.mode = mode
        self.ui = params.scalar(values, "ui")
        grid = params.scalar(values, "grid")
        self.taus = params.scalar(values, "tau_first") + np.arange(values[f"{mode}_victim_rise_open"].size) * grid
        self.values = values
        self.low = params.scalar(values, f"{mode}_low")
        self.high = params.scalar(values, f"{mode}_high")
        self.vref = params.scalar(values, f"{mode}_vref")
        self.gain = params.scalar(values, f"{mode}_gain")
        self.density = params.scalar(values, f"{mode}_aperture_density")
        self.delay = float(np.mean(values[f"{mode}_data_delay"]))

    def table(self, line, sense, edge, tau):
        return np.interp(tau, self.taus, self.values[f"{self.mode}_{line}_{sense}_{edge}"])

    def step(self, line, sense, opened):
        """Windowed remainder of one transition launched at 0, for a window opening at opened (s)."""
        return self.table(line, sense, "open", opened) + self.table(line, sense, "close", opened + self.ui)

    def pulse(self, offset):
        """Pulse cursors: a one for a single UI, as the mean of the rising and the falling edge (V)."""
        opened = self.delay + offset * self.ui
        found = {}
        for n in CURSORS:
            at = opened + n * self.ui
            if at + self.ui < 0:
                continue            # launched after the window closed
            up = self.step("victim", "rise", at) - self.step("victim", "rise", at - self.ui)
            down = -(self.step("victim", "fall", at) - self.step("victim", "fall", at - self.ui))
            found[n] = 0.5 * (up + down)
        return found

    def crosstalk(self, offset):
        """Worst sum of both neighbours' transitions on every UI (V)."""
        opened = self.delay + offset * self.ui
        total = 0.0
        for n in range(-3, 24):
            at = opened + n * self.ui
            total += 2 * max(abs(self.step("fext", "rise", at)), abs(self.step("fext", "fall", at)))
        return total

    def figures(self, offset):
        """(upper, lower, crosstalk, sigma) at one offset, in volts at the integrator's input."""
        pulse = self.pulse(offset)
        main = pulse.pop(0)
        base = self.low - self.vref
        ones = base + main + sum(min(0.0, value) for value in pulse.values())
        zeros = base + sum(max(0.0, value) for value in pulse.values())
        level = max(abs(self.high - self.vref), abs(self.low - self.vref))
        sigma = math.sqrt(NOISE ** 2 + 2 * (JITTER * self.density * level) ** 2)
        return ones, -zeros, self.crosstalk(offset), sigma

    def bathtub(self):
        """Q at each offset of OFFSETS."""
        found = []
        for offset in OFFSETS:
            upper, lower, crosstalk, sigma = self.figures(offset)
            found.append((min(upper, lower) - crosstalk) / sigma)
        return np.array(found)

    def estimate(self):
        """(window in UI, eye in V at the integrator's output, best offset in UI)."""
        quality = self.bathtub()
        length, first = window.widest_run(quality >= window.Q_1E12)
        best = OFFSETS[int(np.argmax(quality))]
        upper, lower, _, _ = self.figures(best)
        return length * (OFFSETS[1] - OFFSETS[0]), 2 * self.gain * min(upper, lower), best


def loss_db(trace):
    """Victim loss at 8 GHz between 50 ohm ends with the pads, from the analytic line."""
    response = channel.analytic_response(trace, [channel.LOSS_FREQUENCY], pads=True)
    return float(-channel.decibels(response[0, channel.port("vic_rx"), channel.line("vic")]))


def model_bathtub(path, values, mode):
    """Worst Q against the mean window offset (UI) of each step of a window bench run."""
    found = window.read_windows(path)
    ui = 1e12 * params.scalar(values, "ui")
    delay = 1e12 * float(np.mean(values[f"{mode}_data_delay"]))
    sent = window.labels(found, stimulus.prbs7(127, 0x7F), 16 * ui, ui, delay)
    quality = window.margins(found, sent, NOISE, JITTER * 1e12)
    angle = 2 * np.pi * (found["opened"] - 16 * ui - found["skew"] - delay) / ui
    skews = np.unique(found["skew"])
    offsets = []
    for skew in skews:
        mine = found["skew"] == skew
        offsets.append(math.atan2(np.mean(np.sin(angle[mine])), np.mean(np.cos(angle[mine]))) / (2 * np.pi))
    return np.array(offsets), np.array([float(np.min(quality[found["skew"] == skew])) for skew in skews])


def error_rate(quality):
    """Error rate of a Gaussian margin Q sigmas from the threshold, a half for a margin of zero or less."""
    return np.array([0.5 * math.erfc(q / math.sqrt(2)) if q > 0 else 0.5 for q in np.atleast_1d(quality)])


def plot(path, curves, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(curves), figsize=(8, 3.2), dpi=80, sharey=True)
    for axis, (mode, lines) in zip(np.atleast_1d(axes), curves.items()):
        for label, (offsets, quality), style in zip(("budget", "model"), lines, ("--", "-")):
            if offsets is None:
                continue
            order = np.argsort(offsets)
            rate = np.clip(error_rate(quality[order]), 1e-30, 0.5)
            axis.semilogy(offsets[order], rate, style, label=label)
        axis.axhline(1e-12, color="grey", linewidth=0.6)
        axis.set_title(f"{mode} trace")
        axis.set_xlabel("window offset from the data crossing (UI)")
        axis.set_ylim(1e-30, 1)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    np.atleast_1d(axes)[0].set_ylabel("estimated error rate")
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("parameters", help="parameter file of the corner")
    parser.add_argument("--windows", nargs="*", default=[], help="window bench files as MODE=PATH")
    parser.add_argument("--model", nargs="*", default=[], help="the model bench's figures as NAME=VALUE")
    parser.add_argument("--plot", help="bathtub PNG of both traces")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args(argv)
    try:
        values = params.read(arguments.parameters)
        files = dict(item.split("=", 1) for item in arguments.windows)
        model = {name: float(value) for name, value in (item.split("=", 1) for item in arguments.model)}
    except ValueError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    curves = {}
    print(f"{'figure':34s} {'long':>10s} {'short':>10s}")
    rows = {}
    for mode in ("long", "short"):
        budget = Budget(values, mode)
        width, eye, best = budget.estimate()
        upper, lower, crosstalk, sigma = budget.figures(best)
        pulse = budget.pulse(best)
        rows.setdefault("swing at the pad (mV)", []).append((budget.high - budget.low) * 1e3)
        rows.setdefault("loss at 8 GHz with pads (dB)", []).append(loss_db(TRACES[mode]))
        rows.setdefault("main cursor, windowed (mV)", []).append(pulse[0] * 1e3)
        rows.setdefault("ISI, sum of the others (mV)", []).append(sum(abs(v) for n, v in pulse.items() if n) * 1e3)
        rows.setdefault("crosstalk, worst (mV)", []).append(crosstalk * 1e3)
        rows.setdefault("noise and jitter sigma (mV)", []).append(sigma * 1e3)
        rows.setdefault("smaller half-eye at the input (mV)", []).append(min(upper, lower) * 1e3)
        rows.setdefault("budget eye, linear (mV)", []).append(eye * 1e3)
        rows.setdefault("budget window at 1e-12 (UI)", []).append(width)
        if f"eye_{mode}_mv" in model:
            rows.setdefault("model eye (mV)", []).append(model[f"eye_{mode}_mv"])
        if f"window_{mode}_ui" in model:
            rows.setdefault("model window at 1e-12 (UI)", []).append(model[f"window_{mode}_ui"])
        modelled = model_bathtub(files[mode], values, mode) if mode in files else (None, None)
        curves[mode] = [(OFFSETS, budget.bathtub()), modelled]
    for name, numbers in rows.items():
        if len(numbers) == 2:
            print(f"{name:34s} {numbers[0]:10.3f} {numbers[1]:10.3f}")
    if arguments.plot:
        plot(arguments.plot, curves, arguments.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
