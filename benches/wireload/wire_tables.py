"""Tables and plot of the wire-load sweep from the figures that each bench printed."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIGS = [ROOT / "signoff" / "trolleylink.limits.toml", ROOT / "signoff" / "trolleylink.toml"]
CASES = ["wire_1x", "slicer_2x", "all_2x"]
CORNERS = ["tt", "ss", "ff"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# margins of the study, as bench, figure and title
MARGINS = [
    ("lane_long", "errors", "PRBS7 bit errors, long trace", "errors"),
    ("lane_long", "eye_mv", "Eye height at the worst integrator output", "mV"),
    ("lane_long", "eye_error_pct", "Model eye against the transistors'", "%"),
    ("lane_long", "energy_pj", "Energy per bit, TX, RX and clock path", "pJ"),
    ("lane_long", "latency_ui", "Pad-to-decision latency", "UI"),
    ("model", "window_long_ui", "Window width at 1e-12, long trace", "UI"),
    ("model", "window_short_ui", "Window width at 1e-12, short trace", "UI"),
    ("model", "training_long_cycles", "Training, long trace", "word clocks"),
    ("model", "training_short_cycles", "Training, short trace", "word clocks"),
    ("offset", "residual_mv", "Residual offset after trim", "mV"),
    ("offset", "trim_range_mv", "Trim range, smaller side", "mV"),
    ("offset", "trim_step_max_mv", "Largest trim step", "mV"),
    ("delay", "step_ps", "Largest delay-line step", "ps"),
    ("delay", "range_ps", "Delay-line range", "ps"),
    ("delay", "duty_error_ps", "8 GHz duty error", "ps"),
    ("delay", "quadrature_error_ps", "Quadrature error of the 4 GHz phases", "ps"),
    ("retimer", "margin_ps", "Retimer setup or hold margin", "ps"),
    ("retimer", "capture_errors", "Retimer flops that captured a wrong value", "errors"),
    ("retimer", "word_errors", "Retimed word bits out of order", "errors"),
    ("tx_serialiser", "window_margin_ps", "tx_mux4 input margin to its window", "ps"),
    ("tx_serialiser", "order_errors", "Bits at the TX pad out of order", "errors"),
    ("rx_integrator", "cm_end_long_mv", "Window-end common mode, long trace", "mV"),
    ("rx_integrator", "cm_end_short_mv", "Window-end common mode, short trace", "mV"),
    ("rx_integrator", "saturation_margin_long_mv", "Pair headroom at 10 mV input, long trace", "mV"),
    ("rx_integrator", "saturation_margin_short_mv", "Pair headroom at 10 mV input, short trace", "mV"),
    ("rx_integrator", "pass_delay_ratio", "Pad switch delay at 0.4 V over that at Vref", "ratio"),
]


class SweepError(RuntimeError):
    pass


def rows(configs=CONFIGS):
    """Every [[spec]] row of the locked limits and the project's configuration, by its figure."""
    found = {}
    for path in configs:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                found.setdefault(row["figure"], []).append(row)
    return found


def read_figures(path):
    """The last value of each `name = number` line of a command log."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").split("\n"):
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def number(figures, name, path):
    if name not in figures:
        raise SweepError(f"{path} prints no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise SweepError(f"{path}: {name} = {figures[name]} is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{path}: {name} = {figures[name]}")
    return value


def point_name(corner, at=None):
    """A corner as signoff names its run, with the crossing that a row sets (ss, ss_temp_-20)."""
    words = [corner] + [f"{key}_{at[key]}" for key in sorted(at or {})]
    return "_".join(words)


def run_log(folder, case, bench, corner, at=None):
    """The command log of one run: the run folder is the corner's, or the crossing's where a row sets one."""
    spec = Path(folder) / case / bench / corner / "spec" / bench
    if not spec.is_dir():
        raise SweepError(f"{spec} is missing")
    wanted = set(f"{key}_{value}" for key, value in (at or {}).items())
    for run in sorted(spec.iterdir()):
        words = run.name.split("_")
        crossing = set(f"{words[k]}_{words[k + 1]}" for k in range(len(words) - 1) if words[k] in ("temp", "vdd"))
        if run.is_dir() and words[0] == corner and crossing == wanted:
            return run / "command.log"
    raise SweepError(f"no run of {bench} at {point_name(corner, at)} in {spec}")


def points(figure_rows):
    """The corners of a figure's table: tt, ss and ff, and each crossing that one of its rows sets."""
    found = [(corner, None) for corner in CORNERS]
    for row in figure_rows:
        if row.get("at"):
            for corner in row.get("corners", CORNERS):
                if (corner, row["at"]) not in found:
                    found.append((corner, row["at"]))
    return found


def reference_log(folder, bench, corner, at=None):
    """The command log of a whole signoff run at the unchanged wire load (spec/BENCH/CORNER)."""
    return Path(folder) / "spec" / bench / point_name(corner, at) / "command.log"


def collect(folder, margins=MARGINS, limits=None, problems=None, reference=None):
    """Values by bench, figure, corner and case.

    A missing or garbled run raises, unless a list is given for the problems: the tables of a
    sweep that is still running then show what has finished, and the caller fails on the list.
    A 1x run that is missing is taken from the reference folder where one is given, and its key
    is listed in the table's "reference" entry."""
    limits = rows() if limits is None else limits
    table = {"reference": set(), "failed": set()}
    for bench, name, _, _ in margins:
        for corner, at in points(limits.get(f"{bench}.{name}", [])):
            for case in CASES:
                key = (bench, name, point_name(corner, at), case)
                path = None
                try:
                    path = run_log(folder, case, bench, corner, at)
                    table[key] = number(read_figures(path), name, path)
                except SweepError as error:
                    if problems is None:
                        raise
                    problems.append(str(error))
                    if path is not None and path.is_file():
                        table["failed"].add(key)
                    if case == "wire_1x" and reference:
                        path = reference_log(reference, bench, corner, at)
                        table[key] = number(read_figures(path), name, path)
                        table["reference"].add(key)
    return table


def applies(row, corner, at):
    return corner in row.get("corners", CORNERS) and (row.get("at") or None) == (at or None)


def margin(row, value):
    """Distance to the row's limit, positive while met; a band gives its nearer edge."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    if not distances:
        raise SweepError(f"row {row['name']} has no limit")
    return min(distances)


def normalised(row, value):
    """The margin over the size of the limit it is taken to, the nearer side of a band; None for a zero limit."""
    parts = []
    for side, sign in (("min", 1), ("max", -1)):
        if side in row:
            if row[side] == 0:
                return None
            parts.append(sign * (value - row[side]) / abs(row[side]))
    if not parts:
        raise SweepError(f"row {row['name']} has no limit")
    return min(parts)


def worst_normalised(table, bench, name, row, case, among=None):
    """The smallest normalised margin over the corners where the row applies, with its corner."""
    found = []
    for corner, at in points([row]):
        point = point_name(corner, at)
        if among is not None and point not in among:
            continue
        if applies(row, corner, at) and (bench, name, point, case) in table:
            value = normalised(row, table[(bench, name, point, case)])
            if value is not None:
                found.append((value, point))
    return min(found) if found else None


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    where = "every corner" if "corners" not in row else ", ".join(row["corners"])
    if row.get("at"):
        where += " at " + ", ".join(f"{key} {value}" for key, value in sorted(row["at"].items()))
    return f"{' and '.join(parts)} ({where}{', stretch' if row.get('stretch') else ''})"


def show(value, failed=False):
    if value is None:
        return "no figure" if failed else "not run"
    return f"{value:.4g}"


def change(value, reference):
    if value is None or reference is None:
        return ""
    difference = value - reference
    if reference:
        return f"{difference:+.3g} ({100 * difference / abs(reference):+.1f} %)"
    return f"{difference:+.3g}"


def simple_table(header, body):
    widths = [max(len(line[k]) for line in [header] + body) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    return lines + [rule]


def rst_tables(table, limits, margins=MARGINS):
    lines = [".. Written by benches/wireload/wire_tables.py from the runs of make wireload.", ""]
    header = ["Corner", "1x", "Slicer nets 2x", "Change", "All nets 2x", "Change"]
    for bench, name, title, unit in margins:
        figure_rows = limits.get(f"{bench}.{name}", [])
        heading = f"{title} ({unit})"
        lines += [heading, "~" * len(heading), ""]
        limit = "; ".join(limit_text(row) for row in figure_rows) or "no row"
        lines += [f"``{bench}.{name}``, limit {limit}.", ""]
        body = []
        for corner, at in points(figure_rows):
            point = point_name(corner, at)
            reference = table.get((bench, name, point, "wire_1x"))
            slicer = table.get((bench, name, point, "slicer_2x"))
            every = table.get((bench, name, point, "all_2x"))
            label = corner if not at else f"{corner}, " + ", ".join(f"{key} {value}" for key, value in sorted(at.items()))
            if (bench, name, point, "wire_1x") in table["reference"]:
                label += " (1x from CI)"
            failed = [(bench, name, point, case) in table["failed"] for case in CASES]
            body.append([label, show(reference, failed[0]), show(slicer, failed[1]), change(slicer, reference),
                         show(every, failed[2]), change(every, reference)])
        lines += simple_table(header, body) + [""]
    return "\n".join(lines)


def plot(table, limits, path, margins=MARGINS):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    every_row = [(bench, name, row) for bench, name, _, _ in margins for row in limits.get(f"{bench}.{name}", [])]
    colours = plt.get_cmap("tab20")
    figure, axes = plt.subplots(1, 2, figsize=(10, 5.5), sharey=True)
    for axis, case, title in ((axes[0], "slicer_2x", "slicer nets"), (axes[1], "all_2x", "all nets")):
        lost = []
        for index, (bench, name, row) in enumerate(every_row):
            applied = [point_name(corner, at) for corner, at in points([row]) if applies(row, corner, at)]
            both = [point for point in applied if (bench, name, point, "wire_1x") in table
                    and (bench, name, point, case) in table]
            lost += [f"{row['name']} ({point})" for point in applied if (bench, name, point, case) in table["failed"]]
            before = worst_normalised(table, bench, name, row, "wire_1x", both)
            after = worst_normalised(table, bench, name, row, case, both)
            if before is None or after is None:
                continue
            axis.plot([1, 2], [before[0], after[0]], marker="o", color=colours(index % 20))
            if after[0] < 0.1 or abs(after[0] - before[0]) > 0.15:
                axis.annotate(f"{row['name']} ({after[1]})", (2, after[0]), fontsize=6, xytext=(4, 0),
                              textcoords="offset points", va="center")
        if lost:
            axis.text(0.02, 0.98, "no figure at 2x:\n" + "\n".join(lost), transform=axis.transAxes, fontsize=6,
                      va="top", color="darkred")
        axis.axhline(0, color="black", linewidth=0.8)
        axis.set_xticks([1, 2], ["1x", "2x"])
        axis.set_xlim(0.8, 2.9)
        axis.set_xlabel(f"wire load of the {title}")
        axis.set_title(f"{title} 2x, worst corner of each row")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("margin over the limit")
    source = "make wireload, schematic netlists; rows with a zero limit left out, corners with a figure at 1x and 2x"
    if table.get("reference"):
        source += "\nsome 1x figures from a whole signoff run"
    figure.suptitle(source, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description="Tables and plot of the wire-load sweep.")
    parser.add_argument("folder", help="the sweep's folder (build/wireload)")
    parser.add_argument("--rst", help="write the tables here (default FOLDER/tables.rst)")
    parser.add_argument("--figure", help="write the plot here")
    parser.add_argument("--reference", help="a whole signoff run's folder for the 1x runs that are missing")
    args = parser.parse_args()
    limits = rows()
    problems = []
    table = collect(args.folder, limits=limits, problems=problems, reference=args.reference)
    Path(args.rst or Path(args.folder) / "tables.rst").write_text(rst_tables(table, limits))
    if args.figure:
        plot(table, limits, args.figure)
    for problem in problems:
        print(f"wire-load tables: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
