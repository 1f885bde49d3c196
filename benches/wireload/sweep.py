"""Margin benches at 1x, slicer nets 2x and all nets 2x wire load, through signoff sim."""

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "wireload"
CONFIG = "signoff/trolleylink.toml"

# wire-load cases and the parameter each sets
CASES = {
    "wire_1x": [],
    "slicer_2x": ["slicer_wire=2"],
    "all_2x": ["cwire=0.3e-15"],
}

# cheapest first, the lane last
BENCHES = ["retimer", "tx_serialiser", "rx_integrator", "offset", "model", "delay", "lane_long"]
CORNERS = ["tt", "ss", "ff"]


def run_folder(out, case, bench, corner):
    return Path(out) / case / bench / corner


def job_order(benches, cases, corners):
    """Every run, the doubled loads ahead of the 1x reference.

    The 1x runs repeat the netlist values of the last CI run, whose figures stand as a reference
    until they finish, so the doubled cases go first. The model runs ahead of the lane at each
    case and corner because the lane then takes the model's characterisation from build/decks."""
    doubled = [case for case in cases if CASES[case]]
    reference = [case for case in cases if not CASES[case]]
    early = [bench for bench in benches if bench != "lane_long"]
    late = [bench for bench in benches if bench == "lane_long"]
    order = []
    for group in (doubled, reference):
        for stage in (early, late):
            order += [(bench, case, corner) for bench in stage for case in group for corner in corners]
    return order


def command(bench, case, corner, folder):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    for setting in CASES[case]:
        words += ["--at", setting]
    return words


def run(job, out):
    bench, case, corner = job
    folder = run_folder(out, case, bench, corner)
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = folder.with_suffix(".log")
    start = time.time()
    with open(log, "w") as handle:
        process = subprocess.Popen(command(bench, case, corner, folder), cwd=ROOT, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    wall = time.time() - start
    with open(Path(out) / "runs.csv", "a") as table:
        table.write(f"{bench},{case},{corner},{code},{cpu:.0f},{wall:.0f}\n")
    return bench, case, corner, code, cpu, wall


def main():
    parser = argparse.ArgumentParser(description="Run the margin benches at each wire load and corner.")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3), help="signoff sims at once, one ngspice each")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()
    benches = [name for name in args.benches.split(",") if name]
    cases = [name for name in args.cases.split(",") if name]
    corners = [name for name in args.corners.split(",") if name]
    unknown = [name for name in benches if name not in BENCHES] + [name for name in cases if name not in CASES]
    if unknown:
        parser.error(f"unknown bench or case: {', '.join(unknown)}")

    Path(args.out).mkdir(parents=True, exist_ok=True)
    runs = Path(args.out) / "runs.csv"
    if not runs.exists():
        runs.write_text("bench,case,corner,exit,cpu_s,wall_s\n")
    failed = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for bench, case, corner, code, cpu, wall in pool.map(lambda job: run(job, args.out),
                                                             job_order(benches, cases, corners)):
            print(f"{bench} {case} {corner}: exit {code}, {cpu:.0f} CPU s, {wall:.0f} s", flush=True)
            failed += code != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
