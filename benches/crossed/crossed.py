"""Block benches at the crossed corners, each bench once a crossing, through signoff sim."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/trolleylink.toml"

# the locked corner that each crossing starts from, and what it changes
CROSSINGS = {
    "ss_cold": ("ss", {"temp": -20}),
    "ff_hot_low_supply": ("ff", {"temp": 110, "vdd": 0.665}),
    "ss_rc_low": ("ss", {"rscale": 0.8, "cscale": 0.8}),
    "ff_rc_high": ("ff", {"rscale": 1.2, "cscale": 1.2}),
}

# the shortest bench of each block, by its name in the sign-off configuration
BENCHES = ("tx_serialiser", "retimer", "rx_integrator", "delay")


def command(bench, crossing, out):
    """The signoff sim command line of one bench at one crossing."""
    if bench not in BENCHES:
        raise ValueError(f"unknown bench {bench!r}; known are {', '.join(BENCHES)}")
    if crossing not in CROSSINGS:
        raise ValueError(f"unknown crossing {crossing!r}; known are {', '.join(CROSSINGS)}")
    corner, changes = CROSSINGS[crossing]
    line = ["signoff", "sim", CONFIG, bench, "-j", "1", "--corner", corner, "--out", str(out)]
    for name, value in changes.items():
        line += ["--at", f"{name}={value}"]
    return line


def run(bench, crossing, folder):
    out = folder / bench / crossing
    line = command(bench, crossing, out)
    done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    out.mkdir(parents=True, exist_ok=True)
    (out / "crossed.log").write_text(" ".join(line) + "\n" + text)
    return bench, crossing, done.returncode, text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", default=["tx_serialiser", "retimer"])
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS),
                        help="one crossing (repeat for more; default: all)")
    parser.add_argument("--jobs", type=int, default=2, help="benches run at once, one ngspice each")
    parser.add_argument("--folder", default=str(ROOT / "build" / "crossed"))
    args = parser.parse_args()
    crossings = args.crossing or list(CROSSINGS)
    folder = Path(args.folder)
    for bench in args.benches:
        command(bench, crossings[0], folder)

    jobs = [(bench, crossing) for bench in args.benches for crossing in crossings]
    failed = []
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for bench, crossing, code, text in pool.map(lambda job: run(*job, folder), jobs):
            print(f"== {bench} at {crossing} (exit {code})")
            print(text.rstrip())
            if code != 0 or not text.strip():
                failed.append(f"{bench} at {crossing}")

    # signoff's own verdicts, gathered in one place
    print("== rows")
    for bench in args.benches:
        for crossing in crossings:
            log = (folder / bench / crossing / "crossed.log").read_text()
            rows = [line for line in log.split("\n") if line.startswith("row ")]
            if not rows:
                failed.append(f"{bench} at {crossing} printed no row")
            print("\n".join(rows))
    if failed:
        print("failed: " + "; ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
