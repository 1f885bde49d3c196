"""Model bench: characterise the corner, then the window-offset width at 1e-12 and the eye of both traces."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]

from trolleylink import sim, stimulus  # noqa: E402
import characterise  # noqa: E402
import extract  # noqa: E402
import figures  # noqa: E402
import params  # noqa: E402
import sv  # noqa: E402
import window  # noqa: E402

NOISE = 1e-3             # input noise, V rms
JITTER = 1.0             # each window edge, ps rms
STEP = 0.5               # skew step, ps; 125 of them make a UI
BITS = 4 * 127           # each slicer meets every PRBS7 position at each step
MODES = {"long": 1, "short": 0}
TRAINING_LIMIT = 2500    # word clocks the training bench waits for both sequences to end: the row allows 2000
TRACED_DIE = 1           # the die and bit whose codes the transistor lane takes
TRACED_BIT = 4
TRAINING_LINE = re.compile(r"^die (\d) ended (\d) clean (\d) status ([0-9a-f]{3}) stage (\d+) done_clocks (\d+) "
                           r"lock_clocks (\d+) mode_long (\d)$", re.M)


def training(executable, folder, parameter_file, mode):
    """Word clocks from the start of training to clean status on both dies, or None, with the statuses,
    the traced bit's trained codes and its training trace."""
    text = sv.run(executable, [f"+model_params={parameter_file}", f"+mode={MODES[mode]}", f"+limit={TRAINING_LIMIT}",
                               f"+bit={TRACED_BIT}", "+trace"], folder, f"training_{mode}", minutes=30)
    dies = TRAINING_LINE.findall(text)
    if len(dies) != 2:
        raise sv.ModelRunError(f"the training bench reported {len(dies)} dies, not 2")
    statuses = [f"die {die}: ended {ended}, clean {clean}, status 0x{status}, stage {stage}"
                for die, ended, clean, status, stage, *_ in dies]
    codes = trained_codes(text, TRACED_DIE, TRACED_BIT)
    trace = figures.training_trace(text, TRACED_DIE)
    if any(ended != "1" or clean != "1" or status != "000" for _, ended, clean, status, *_ in dies):
        return None, statuses, codes, trace
    return max(int(done) for *_, done, _, _ in dies), statuses, codes, trace


def trained_codes(text, die, bit):
    """The delay code and the four trim codes of one bit as the training bench read them back."""
    delay = re.findall(rf"^die {die} bit {bit} delay (\d+)$", text, re.M)
    trims = [re.findall(rf"^die {die} bit {bit} slicer {k} trim (\d+)$", text, re.M) for k in range(4)]
    if len(delay) != 1 or any(len(found) != 1 for found in trims):
        raise sv.ModelRunError(f"the training bench did not print die {die} bit {bit}'s codes once each")
    return int(delay[0]), [int(found[0]) for found in trims]


def sweep(executable, folder, values, mode, parameter_file):
    """Run the window bench on one trace; returns (width in UI, eye figures)."""
    ui = 1e12 * params.scalar(values, "ui")
    steps = round(ui / STEP)
    out = Path(folder).resolve() / f"windows_{mode}.txt"
    sv.run(executable, [f"+model_params={parameter_file}", f"+out={out}", f"+mode={MODES[mode]}", f"+steps={steps}",
                        f"+step={STEP}", f"+bits={BITS}"], folder, f"window_{mode}")
    found = window.read_windows(out)
    delay = 1e12 * float(values[f"{mode}_data_delay"].mean())
    start = 16 * ui
    sent = window.labels(found, stimulus.prbs7(127, 0x7F), start, ui, delay)
    width, centre = window.window_width(found, sent, NOISE, JITTER, STEP, ui, expected=BITS - 4)
    eye = window.worst_slicer_eye(found, sent, centre)
    return width, centre, eye


def draw(place, corner, values, window_folder, trained):
    place.mkdir(parents=True, exist_ok=True)
    source = f"model bench at {corner}, parameters from schematic runs"
    figures.plot_bathtubs(place / f"bathtub_{corner}.png", values,
                          {mode: window_folder / f"windows_{mode}.txt" for mode in MODES},
                          f"Bathtubs of the model ({source}) against the budget, "
                          f"{NOISE * 1e3:g} mV rms noise and {JITTER:g} ps rms jitter")
    for mode, (*_, trace) in trained.items():
        figures.plot_training(place / f"training_{mode}_{corner}.png", trace,
                              f"Training of the link on the model, {mode} trace, die {TRACED_DIE} bit {TRACED_BIT} "
                              f"({source})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff (default: signoff's header, else tt)")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--params", default=None, help="use this parameter file instead of characterising")
    parser.add_argument("--skip-training", action="store_true", help="leave out the link's training (no training figures)")
    parser.add_argument("--figures", default=None, help="write this run's bathtub and training-trace PNGs here")
    arguments = parser.parse_args(argv)
    began = time.process_time()
    try:
        corner, name, folder = characterise.corner_and_folder(arguments.corner, arguments.folder)
        if arguments.params:
            parameter_file = Path(arguments.params).resolve()
        else:
            settings = argparse.Namespace(corner=arguments.corner, folder=str(folder), out=None,
                                          swing_long=characterise.SWING_LONG, swing_short=characterise.SWING_SHORT,
                                          vref_long=characterise.VREF["long"], vref_short=characterise.VREF["short"],
                                          mismatch_seed=None)
            parameter_file, figures = characterise.characterise(settings)
            print(f"characterise_cpu_s = {figures['cpu_s']:.0f}")
            decks = [name for name in figures if name.startswith("cpu_") and name != "cpu_s"]
            print("note: characterisation CPU s by deck: "
                  + ", ".join(f"{name[4:-2]} {figures[name]:.1f}" for name in decks))
        values = params.read(parameter_file)
        named = re.search(r"corner (\w+)", Path(parameter_file).read_text().split("\n", 1)[0])
        name = named.group(1) if named else name
        executable = sv.build(folder / "window_bench", "window_bench", [HERE / "window_bench.sv"])
        results = {mode: sweep(executable, folder / "window_bench", values, mode, parameter_file) for mode in MODES}
        trained = {}
        if not arguments.skip_training:
            trainer = sv.build(folder / "training_bench", "training_bench", [HERE / "training_bench.sv"], logic=True)
            trained = {mode: training(trainer, folder / "training_bench", parameter_file, mode) for mode in MODES}
    except (characterise.CharacterisationError, sim.SimulationError, extract.ExtractionError, sv.ModelRunError,
            ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"note: corner {name}, model with parameters from schematic runs ({parameter_file}); "
          f"{NOISE * 1e3:g} mV rms input noise, {JITTER:g} ps rms on each window edge, Q {window.Q_1E12} for 1e-12")
    for mode, (width, centre, (eye, upper, lower, opening, slicer)) in results.items():
        print(f"window_{mode}_ui = {width:.4f}")
        print(f"eye_{mode}_mv = {eye * 1e3:.2f}")
        print(f"eye_{mode}_upper_mv = {upper * 1e3:.2f}")
        print(f"eye_{mode}_lower_mv = {lower * 1e3:.2f}")
        print(f"eye_{mode}_opening_mv = {opening * 1e3:.2f}")
        where = "the centre of the window" if width > 0 else "where the worst window comes nearest"
        print(f"note: {mode} trace eye at skew {centre:.1f} ps, {where}, slicer {slicer}")
    failed = []
    if arguments.skip_training:
        print("note: training left out at the command line")
    for mode, (cycles, statuses, (delay, trims), _) in trained.items():
        if cycles is None:
            failed.append(mode)
            print(f"note: {mode} trace training did not end clean: " + "; ".join(statuses))
        else:
            print(f"training_{mode}_cycles = {cycles}")
        print(f"{mode}_delay_code = {delay}")
        for k, code in enumerate(trims):
            print(f"{mode}_trim{k}_code = {code}")
    if arguments.figures:
        try:
            draw(Path(arguments.figures), name, values, folder / "window_bench", trained)
        except (ValueError, OSError) as error:
            print(f"model: the figures could not be drawn: {error}", file=sys.stderr)
            return 1
    usage = os.times()
    print(f"cpu_s = {time.process_time() - began + usage.children_user + usage.children_system:.0f}")
    if failed:
        print(f"model: training on the {' and '.join(failed)} trace set a status bit, so no training time is given",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
