"""The model characterised and trained at one corner on the offset bench's mismatch seeds, both traces, and
the transistor lane on two of them."""

import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]

import numpy as np  # noqa: E402

from trolleylink import codes, mismatch, sim  # noqa: E402
import characterise  # noqa: E402
import extract  # noqa: E402
import model_bench  # noqa: E402
import params  # noqa: E402
import sv  # noqa: E402

TRACES = ("long", "short")
LANE = ROOT / "benches" / "lane" / "lane.py"
LANE_MINUTES = 180
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)$", re.M)
# lane figures that a summary shows, in its order
LANE_FIGURES = ("errors", "bits", "delay_code", "trim0_code", "trim1_code", "trim2_code", "trim3_code", "eye_mv",
                "eye_slicer", "residual_mv", "model_eye_mv", "eye_error_pct", "cpu_s")


def status_names(package=codes.PACKAGE):
    """{bit: name} of the sequencer's status bits as the logic's package numbers them."""
    found = re.findall(r"localparam\s+int\s+STATUS_(\w+)\s*=\s*(\d+)\s*;", Path(package).read_text())
    names = {int(bit): name.lower() for name, bit in found if name != "BITS"}
    if not names or len(names) != len([name for name, _ in found if name != "BITS"]):
        raise ValueError(f"{package} numbers no status bits, or one bit twice")
    return names


def status_text(value, names):
    """The set bits of a status word by name, or 'clean'."""
    if value == 0:
        return "clean"
    unknown = [bit for bit in range(value.bit_length()) if value >> bit & 1 and bit not in names]
    if unknown:
        raise ValueError(f"status 0x{value:03x} sets bits {unknown} that the package does not name")
    return "+".join(names[bit] for bit in sorted(names) if value >> bit & 1)


def decision_offsets(values, mode):
    """Each slicer's untrimmed decision offset at the pad in a mode: the held input at which its transfer
    reaches its StrongARM's threshold, negated, at trim code 0 (V)."""
    inputs = np.asarray(values[f"{mode}_transfer_input"], float)
    outputs = np.asarray(values[f"{mode}_transfer_output"], float)
    thresholds = np.asarray(values[f"{mode}_threshold"], float)
    if thresholds.size != 4 or outputs.size != 4 * inputs.size:
        raise ValueError(f"the {mode} transfer and thresholds do not hold four slicers")
    found = []
    for k, curve in enumerate(outputs.reshape(4, inputs.size)):
        if np.any(np.diff(curve) <= 0):
            raise ValueError(f"slicer {k}'s {mode} transfer does not rise")
        if not curve[0] < thresholds[k] < curve[-1]:
            raise ValueError(f"slicer {k}'s {mode} threshold lies outside its transfer")
        found.append(-float(np.interp(thresholds[k], curve, inputs)))
    return found


def train_seed(seed, corner, folder):
    """Characterise the corner with one seed and train the link on both traces: one record."""
    folder = Path(folder)
    before = os.times()
    record = {"seed": seed}
    request = argparse.Namespace(corner=corner, folder=str(folder), out=None, swing_long=characterise.SWING_LONG,
                                 swing_short=characterise.SWING_SHORT, vref_long=characterise.VREF["long"],
                                 vref_short=characterise.VREF["short"], mismatch_seed=seed)
    try:
        parameter_file, _ = characterise.characterise(request)
        values = params.read(parameter_file)
        record["offset"] = {mode: decision_offsets(values, mode) for mode in TRACES}
        record["cal_difference"] = {mode: list(values[f"{mode}_cal_difference"]) for mode in TRACES}
        trainer = sv.build(folder / "training", "training_bench", [HERE / "training_bench.sv"], logic=True)
        for trace in TRACES:
            cycles, statuses, (delay, trims), _ = model_bench.training(trainer, folder / "training", parameter_file,
                                                                        trace)
            text = (folder / "training" / f"training_{trace}.log").read_text()
            record[trace] = {"cycles": cycles, "status": die_statuses(text), "delay": delay, "trims": trims}
    except (characterise.CharacterisationError, sim.SimulationError, extract.ExtractionError, sv.ModelRunError,
            ValueError, OSError) as error:
        record["error"] = str(error)
    after = os.times()
    record["cpu_s"] = after.children_user + after.children_system - before.children_user - before.children_system
    return record


def die_statuses(text):
    """{die: status word} of a training run, from its closing lines."""
    found = model_bench.TRAINING_LINE.findall(text)
    if sorted(int(line[0]) for line in found) != [0, 1]:
        raise ValueError(f"the training bench reported dies {[line[0] for line in found]}, not 0 and 1")
    return {int(line[0]): int(line[3], 16) for line in found}


def lane_seeds(records):
    """The seeds that the transistor lane runs, {trace: seed}: on each trace the seed with the largest
    untrimmed offset among those that trained clean there, and a different seed for the second trace
    where one is left. A trace on which no seed trained clean takes the largest offset of all."""
    usable = [record for record in records if "error" not in record]
    if not usable:
        raise ValueError("no seed was characterised, so the lane has none to run")
    chosen = {}
    for trace in TRACES:
        def worst(record):
            return max(abs(value) for value in record["offset"][trace])
        clean = [record for record in usable if record[trace]["cycles"] is not None]
        pool = clean or usable
        fresh = [record for record in pool if record["seed"] not in chosen.values()]
        chosen[trace] = max(fresh or pool, key=lambda record: (worst(record), record["seed"]))["seed"]
    return chosen


def lane_figures(text):
    """The figures that a lane run printed, {name: number}; a run without errors and bits fails."""
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in ("errors", "bits") if name not in found]
    if missing:
        raise ValueError(f"the lane printed no {' and no '.join(missing)}")
    return found


def run_lane(trace, seed, corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(LANE), "--trace", trace, "--corner", corner, "--mismatch-seed", seed,
               "--folder", str(folder)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=LANE_MINUTES * 60, cwd=ROOT)
    except subprocess.TimeoutExpired:
        return {"trace": trace, "seed": seed, "error": f"the lane ran out of its {LANE_MINUTES} minutes"}
    (folder / "lane.out").write_text(done.stdout + done.stderr)
    record = {"trace": trace, "seed": seed}
    if done.returncode != 0:
        lines = [line for line in done.stderr.splitlines() if line.strip()]
        record["error"] = lines[-1] if lines else f"exit code {done.returncode}"
        return record
    try:
        record["figures"] = lane_figures(done.stdout)
    except ValueError as error:
        record["error"] = str(error)
    return record


def summary(records, lanes, names):
    lines = []
    for record in records:
        if "error" in record:
            lines.append(f"{record['seed']}: stopped: {record['error']}")
            continue
        for trace in TRACES:
            found = record[trace]
            state = "; ".join(f"die {die} {status_text(value, names)}" for die, value in sorted(found["status"].items()))
            cycles = f"{found['cycles']} word clocks" if found["cycles"] is not None else "no training time"
            worst = max(abs(value) for value in record["offset"][trace]) * 1e3
            tied = max(abs(value) for value in record["cal_difference"][trace]) * 1e3
            lines.append(f"{record['seed']} {trace}: {state}; {cycles}; delay {found['delay']}, trims "
                         f"{found['trims']}; untrimmed offset {worst:.1f} mV; tie {tied:.2f} mV; "
                         f"cpu {record['cpu_s']:.0f} s")
    for lane in lanes:
        if "error" in lane:
            lines.append(f"lane {lane['trace']} {lane['seed']}: stopped: {lane['error']}")
        else:
            shown = [f"{name} {lane['figures'][name]:g}" for name in LANE_FIGURES if name in lane["figures"]]
            lines.append(f"lane {lane['trace']} {lane['seed']}: " + ", ".join(shown))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--jobs", type=int, default=3, help="seeds characterised at once, one ngspice each")
    parser.add_argument("--folder", default=str(ROOT / "build" / "runs" / "seeds"))
    parser.add_argument("--seeds", default=",".join(mismatch.OFFSET_SEEDS))
    parser.add_argument("--no-lane", action="store_true", help="leave out the transistor lanes")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 3:
        print("seeds: at most three runs at once on the shared machine", file=sys.stderr)
        return 1
    seeds = [seed for seed in arguments.seeds.split(",") if seed]
    folder = Path(arguments.folder).resolve()
    began = time.time()
    names = status_names()

    with concurrent.futures.ProcessPoolExecutor(arguments.jobs) as pool:
        jobs = [pool.submit(train_seed, seed, arguments.corner, folder / seed) for seed in seeds]
        records = [job.result() for job in jobs]
    (folder / "records.json").write_text(json.dumps(records, indent=1))

    lanes = []
    if not arguments.no_lane:
        try:
            chosen = lane_seeds(records)
        except ValueError as error:
            print(f"seeds: {error}", file=sys.stderr)
            return 1
        with concurrent.futures.ThreadPoolExecutor(len(chosen)) as pool:
            jobs = [pool.submit(run_lane, trace, seed, arguments.corner, folder / f"lane_{trace}_{seed}")
                    for trace, seed in chosen.items()]
            lanes = [job.result() for job in jobs]
        (folder / "lanes.json").write_text(json.dumps(lanes, indent=1))

    lines = summary(records, lanes, names)
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    cpu = sum(record["cpu_s"] for record in records)
    print(f"note: {len(seeds)} seeds at {arguments.corner} in {(time.time() - began) / 60:.0f} minutes, "
          f"{cpu / 60:.0f} CPU minutes before the lanes; summary in {folder / 'summary.txt'}")
    stopped = [record["seed"] for record in records if "error" in record] + [lane["seed"] for lane in lanes
                                                                              if "error" in lane]
    if stopped:
        print(f"seeds: runs stopped on {', '.join(stopped)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
