#!/usr/bin/env python3
"""Gathers the counts of a divide sweep run by signoff sim into one CSV row per run and period."""

import csv
import re
import sys
from pathlib import Path

RUN_NAME = re.compile(r"^(?P<corner>[a-z_]+?)_ain_(?P<ain>[0-9.e+-]+)_fin_(?P<fin>[0-9.e+-]+?)"
                      r"(_mc_phase_(?P<phase>[0-9.e+-]+))?$")
FIGURE = re.compile(r"^(?P<name>n32|n33) = (?P<value>-?[0-9]+)$")


def runs(folder):
    """(corner, fin, ain, mc_phase, folder) of every run under a signoff sim output folder's divide
    bench; mc_phase is empty where the run's folder names none (the deck's default, 0)."""
    found = []
    for path in sorted(Path(folder).glob("spec/divide/*")):
        match = RUN_NAME.match(path.name)
        if not match:
            raise ValueError(f"{path.name}: not a corner, ain and fin run folder")
        phase = "" if match["phase"] is None else float(match["phase"])
        found.append((match["corner"], float(match["fin"]), float(match["ain"]), phase, path))
    if not found:
        raise ValueError(f"{folder}: no divide runs")
    return found


def counts(run_folder):
    """The n32 and n33 lines that count.py printed, or the reason the run gave none."""
    log = run_folder / "post.log"
    if not log.exists():
        return [], "no post.log: the simulation failed"
    rows, problems = [], []
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            rows.append((match["name"], int(match["value"])))
        elif line.startswith("count:"):
            problems.append(line[len("count:"):].strip())
    if not rows:
        return [], "; ".join(problems) or "no counts printed"
    return rows, ""


def table(folder):
    """One row per counted period, and one row per run that counted nothing."""
    result = []
    for corner, fin, ain, phase, path in runs(folder):
        rows, problem = counts(path)
        if problem:
            result.append({"corner": corner, "fin_ghz": f"{fin / 1e9:.3f}", "ain_v": ain, "mc_phase": phase,
                           "modulus": "", "count": "", "correct": "no", "note": problem})
        for name, value in rows:
            modulus = int(name[1:])
            result.append({"corner": corner, "fin_ghz": f"{fin / 1e9:.3f}", "ain_v": ain, "mc_phase": phase,
                           "modulus": modulus, "count": value,
                           "correct": "yes" if value == modulus else "no", "note": ""})
    return result


def main(argv):
    if len(argv) != 3:
        print("usage: sweep_table.py SIGNOFF_OUT_FOLDER CSV", file=sys.stderr)
        return 2
    try:
        rows = table(argv[1])
    except ValueError as error:
        print(f"sweep_table: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    wrong = sum(1 for row in rows if row["correct"] == "no")
    print(f"{len(rows)} rows, {wrong} wrong or missing, written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
