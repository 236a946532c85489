#!/usr/bin/env python3
"""The datasheet's curves: records of divide and ripple runs made by signoff sim, and their plots.

    curves.py record-idd RUNS CSV       supply current against fin and ain, from divide runs
    curves.py record-ripple RUNS CSV    edge shift against the rail step's phase, from ripple runs
    curves.py plot-idd CSV PNG
    curves.py plot-ripple CSV PNG
"""

import csv
import re
import sys
from pathlib import Path

RUN_NAME = re.compile(r"^(?P<corner>[a-z_]+?)_ain_(?P<ain>[0-9.e+-]+)_fin_(?P<fin>[0-9.e+-]+)"
                      r"(_mc_phase_[0-9.e+-]+)?$")
FIGURE = re.compile(r"^(?P<name>[a-z_0-9]+) = (?P<value>-?[0-9.]+(e[+-]?[0-9]+)?)$")


class CurveError(Exception):
    pass


def runs(folder, bench):
    """(corner, fin, ain, run folder) of every run of one bench under a signoff sim output folder."""
    found = []
    for path in sorted(Path(folder).glob(f"spec/{bench}/*")):
        match = RUN_NAME.match(path.name)
        if not match:
            raise CurveError(f"{path.name}: not a corner, ain and fin run folder")
        found.append((match["corner"], float(match["fin"]), float(match["ain"]), path))
    if not found:
        raise CurveError(f"{folder}: no {bench} runs")
    return found


def figures(run_folder):
    """The (name, value) lines that the bench's post script printed, in order."""
    log = run_folder / "post.log"
    if not log.exists():
        raise CurveError(f"{run_folder}: no post.log, the simulation failed")
    found = []
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.append((match["name"], float(match["value"])))
    return found


# SUPPLY CURRENT
def supply_current(run_folder):
    """The larger of the run's two supply currents (one for each modulus), in mA."""
    values = [value for name, value in figures(run_folder) if name == "idd_ma"]
    if len(values) != 2:
        raise CurveError(f"{run_folder}: {len(values)} idd_ma values, expected one for each modulus")
    return max(values)


def record_idd(folder, csv_path):
    rows = []
    for corner, fin, ain, path in runs(folder, "divide"):
        rows.append((corner, fin / 1e9, ain * 1e3, supply_current(path)))
    rows.sort()
    write(csv_path, ["corner", "fin_ghz", "ain_mvppd", "idd_ma"], rows,
          f"supply current of the divide bench (benches/curves.py record-idd {folder})")


# RIPPLE SHIFT
def ripple_shifts(run_folder):
    """(step after OUT in ns, shift in ps) for every phase of the rail step the run printed."""
    pairs, step = [], None
    for name, value in figures(run_folder):
        if name == "step_after_out_ns":
            if step is not None:
                raise CurveError(f"{run_folder}: a step phase with no shift")
            step = value
        elif name == "shift_ps":
            if step is None:
                raise CurveError(f"{run_folder}: a shift with no step phase")
            pairs.append((step, value))
            step = None
    if step is not None or not pairs:
        raise CurveError(f"{run_folder}: no complete phase and shift pairs")
    return pairs


def record_ripple(folder, csv_path):
    rows = []
    for corner, fin, ain, path in runs(folder, "ripple"):
        for step, shift in ripple_shifts(path):
            rows.append((corner, fin / 1e9, ain * 1e3, step, shift))
    rows.sort()
    write(csv_path, ["corner", "fin_ghz", "ain_mvppd", "step_after_out_ns", "shift_ps"], rows,
          f"edge shift of the ripple bench (benches/curves.py record-ripple {folder})")


def write(csv_path, header, rows, what):
    Path(csv_path).parent.mkdir(parents=True, exist_ok=True)
    with open(csv_path, "w", newline="") as handle:
        handle.write(f"# generated: {what}; do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def read(csv_path, header):
    with open(csv_path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    table = list(csv.DictReader(lines))
    if not table or list(table[0].keys()) != header:
        raise CurveError(f"{csv_path}: not a record with columns {', '.join(header)}")
    return table


# PLOTS
def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    return plt, fig, axes


def plot_idd(csv_path, png):
    table = read(csv_path, ["corner", "fin_ghz", "ain_mvppd", "idd_ma"])
    plt, fig, axes = figure()
    for corner in sorted({row["corner"] for row in table}):
        for ain in sorted({float(row["ain_mvppd"]) for row in table if row["corner"] == corner}):
            points = sorted((float(row["fin_ghz"]), float(row["idd_ma"])) for row in table
                            if row["corner"] == corner and float(row["ain_mvppd"]) == ain)
            axes.plot(*zip(*points), marker="o", label=f"{corner}, {ain:g} mVppd")
    axes.axhline(7.0, color="black", linestyle="--", linewidth=0.8, label="limit 7 mA")
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("supply current (mA)")
    axes.set_ylim(0, 8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Supply current, extracted div45 (generated from {Path(csv_path).name})", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)


def plot_ripple(csv_path, png):
    table = read(csv_path, ["corner", "fin_ghz", "ain_mvppd", "step_after_out_ns", "shift_ps"])
    plt, fig, axes = figure()
    for corner in sorted({row["corner"] for row in table}):
        points = sorted((float(row["step_after_out_ns"]), float(row["shift_ps"])) for row in table
                        if row["corner"] == corner)
        axes.plot(*zip(*points), marker="o", label=corner)
    axes.axhline(80.0, color="black", linestyle="--", linewidth=0.8, label="limit 80 ps")
    axes.set_xlabel("rail step after OUT rising (ns)")
    axes.set_ylabel("edge shift, peak to peak (ps)")
    axes.set_ylim(0, 90)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Ripple edge shift, extracted div45 (generated from {Path(csv_path).name})",
                   fontsize=8)
    fig.tight_layout()
    fig.savefig(png)


COMMANDS = {"record-idd": record_idd, "record-ripple": record_ripple,
            "plot-idd": plot_idd, "plot-ripple": plot_ripple}


def main(argv):
    if len(argv) != 4 or argv[1] not in COMMANDS:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[1]](argv[2], argv[3])
    except (CurveError, OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    print(f"curves: wrote {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
