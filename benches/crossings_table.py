#!/usr/bin/env python3
"""Writes the crossings table from signoff sim runs: corner by bench, point and figure.

Each group of runs is one signoff sim call: its --out folder DIR and its printed report DIR.log.
The report names every run and gives either a summary of its figures or why the run gave none;
the folder holds each run's logs under spec/BENCH/RUN, and every "name = number" line of the
deck's log (run.log) and of its script's (post.log) is a figure, as the report counts them. The
values come from the folder and must agree with the report's summary. A run that is expected and
not reported, or reported without figures, is a FAILED cell; a line that can't be read, or a
folder that disagrees with its report, stops the table.
"""

import argparse
import itertools
import math
import re
import sys
import tomllib
from pathlib import Path

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RUN_LINE = re.compile(rf"^(?P<bench>{NAME}) (?P<corner>{NAME})(?P<at>(?: {NAME}=\S+?)*): (?P<body>.*)$")
SUMMARY = re.compile(rf"^(?P<name>{NAME})=(?P<least>{NUMBER})(?:\.\.(?P<greatest>{NUMBER}))?"
                     rf"(?: and (?P<more>\d+) more)?$")
LOG_FIGURE = re.compile(rf"^\s*(?P<name>{NAME})\s*=\s*(?P<value>{NUMBER})(?:\s|$)")
OTHER_LINES = (re.compile(r"^row \S+, "), re.compile(r"^Not a sign-off\. "))
LOGS = ("run.log", "post.log")
RELATIVE = 1e-9
SUMMARY_RELATIVE = 1e-4   # the report prints five significant digits


class TableError(Exception):
    """The runs or the limits can't be read: no table is written."""


# REPORT OF ONE SIGNOFF SIM CALL
def parse_number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def parse_point(text):
    """' ain=0.4 fin=2600000000.0' into {'ain': 0.4, 'fin': 2.6e9} and its run folder's suffix."""
    point, suffix = {}, ""
    for item in text.split():
        name, _, value = item.partition("=")
        try:
            point[name] = parse_number(value)
        except ValueError:
            raise TableError(f"unreadable point {item!r}") from None
        suffix += f"_{name}_{value}"
    return point, suffix


def parse_body(body):
    """A run's summary as ({name: (least, greatest)}, figures left out), or None for a reason."""
    items = body.split(", ")
    if not all(re.match(rf"^{NAME}=", item) for item in items):
        return None
    summary, more = {}, 0
    for number, item in enumerate(items, 1):
        match = SUMMARY.match(item)
        if not match or (match["more"] and number != len(items)):
            raise TableError(f"unreadable figure {item!r}")
        least = parse_number(match["least"])
        greatest = parse_number(match["greatest"]) if match["greatest"] else least
        if greatest < least:
            raise TableError(f"figure {item!r} gives its greatest value first")
        if match["name"] in summary:
            raise TableError(f"figure {match['name']} reported twice in one run")
        summary[match["name"]] = (least, greatest)
        more = int(match["more"] or 0)
    return summary, more


def read_report(path, benches):
    """Run lines of a signoff sim report: [(bench, corner, point, folder name, summary, reason)].

    Also returns the report's netlist line ("Not a sign-off. Schematic of ..."), or None.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no report")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise TableError(f"{path}: not text") from None
    runs, netlist = [], None
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = RUN_LINE.match(line)
        if match and match["bench"] in benches:
            try:
                point, suffix = parse_point(match["at"])
                summary = parse_body(match["body"])
            except TableError as error:
                raise TableError(f"{path}:{number}: {error}") from None
            reason = None if summary else match["body"].strip() or "no figure"
            runs.append((match["bench"], match["corner"], point, match["corner"] + suffix, summary, reason))
        elif OTHER_LINES[0].match(line):
            continue
        elif OTHER_LINES[1].match(line):
            netlist = line.split("; runs in ")[0]
        else:
            raise TableError(f"{path}:{number}: unread line: {line[:120]!r}")
    return runs, netlist


# ONE RUN'S FOLDER
def read_run_figures(folder):
    """Every "name = number" line of the run's logs, as {name: [values in order]}."""
    folder = Path(folder)
    if not (folder / LOGS[0]).is_file():
        raise TableError(f"{folder}: no {LOGS[0]}")
    figures = {}
    for log in LOGS:
        path = folder / log
        if not path.is_file():
            continue
        try:
            text = path.read_text()
        except UnicodeDecodeError:
            raise TableError(f"{path}: not text") from None
        for line in text.splitlines():
            match = LOG_FIGURE.match(line)
            if match:
                try:
                    figures.setdefault(match["name"], []).append(parse_number(match["value"]))
                except ValueError:
                    raise TableError(f"{path}: unreadable value in {line!r}") from None
    return figures


def reconcile(summary, more, figures, where):
    """The folder's figures must be the report's: the same names, least and greatest."""
    if len(figures) != len(summary) + more:
        raise TableError(f"{where}: the report counts {len(summary) + more} figures, "
                         f"the run folder holds {len(figures)}")
    for name, (least, greatest) in summary.items():
        values = figures.get(name)
        if not values or not (math.isclose(min(values), least, rel_tol=SUMMARY_RELATIVE, abs_tol=1e-15)
                              and math.isclose(max(values), greatest, rel_tol=SUMMARY_RELATIVE,
                                               abs_tol=1e-15)):
            raise TableError(f"{where}: {name} is {least}..{greatest} in the report and "
                             f"{values and (min(values), max(values))} in the run folder")


def run_folder_name(corner, point):
    return corner + "".join(f"_{name}_{value!r}" for name, value in sorted(point.items()))


def same_point(first, second):
    return first.keys() == second.keys() and all(
        math.isclose(first[name], second[name], rel_tol=RELATIVE) for name in first)


# GROUPS OF RUNS
def expected_points(sweeps):
    """['fin=2e9,2.6e9', 'ain=0.4'] into every combination as a list of dicts."""
    names, values = [], []
    for sweep in sweeps:
        name, _, text = sweep.partition("=")
        if not re.fullmatch(NAME, name) or not text:
            raise TableError(f"unreadable sweep {sweep!r}")
        try:
            values.append([parse_number(item) for item in text.split(",")])
        except ValueError:
            raise TableError(f"unreadable sweep {sweep!r}") from None
        names.append(name)
    return [dict(zip(names, combination)) for combination in itertools.product(*values)]


def read_group(folder, benches, sweeps, corners):
    """Results of one signoff sim call: {(bench, index of point, corner): run}, its points."""
    folder = Path(folder)
    report = folder.parent / (folder.name + ".log")
    runs, netlist = read_report(report, benches)
    points = expected_points(sweeps)
    results = {}
    for bench, corner, point, name, summary, reason in runs:
        if corner not in corners:
            raise TableError(f"{report}: corner {corner} was not asked for")
        index = next((k for k, p in enumerate(points) if same_point(p, point)), None)
        if index is None:
            raise TableError(f"{report}: point {point} of {bench} was not asked for")
        key = (bench, index, corner)
        if key in results:
            raise TableError(f"{report}: {bench} at {corner} {point} reported twice")
        run_folder = folder / "spec" / bench / name
        figures = None
        if summary is not None:
            if not run_folder.is_dir():
                raise TableError(f"{report}: no run folder {run_folder}: the report is not of this folder")
            figures = read_run_figures(run_folder)
            reconcile(*summary, figures, run_folder)
        results[key] = {"figures": figures, "reason": reason, "folder": str(run_folder)}
    for bench in benches:
        for index, point in enumerate(points):
            for corner in corners:
                if (bench, index, corner) not in results:
                    run_folder = folder / "spec" / bench / run_folder_name(corner, point)
                    why = "run folder left without a result" if run_folder.is_dir() else "not run"
                    results[(bench, index, corner)] = {
                        "figures": None, "reason": f"{why} (no line in {report})", "folder": str(run_folder)}
    return {"folder": str(folder), "report": str(report), "benches": benches, "points": points,
            "netlist": netlist, "results": results}


# LIMITS
def read_toml(path, what):
    """A TOML file's contents; a missing or unreadable file stops the table."""
    if not path.is_file():
        raise TableError(f"{path}: no {what}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def read_limits(path):
    """The specification's rows that bound one figure of a bench at nominal runs."""
    path = Path(path)
    data = read_toml(path, "limits file")
    limits = []
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise TableError(f"{path}: a row without name or figure")
        if "min" not in row and "max" not in row:
            raise TableError(f"{path}: row {row['name']} has no bound")
        if row.get("samples", 0):
            continue  # mismatch samples: the crossings run nominal devices
        at = {}
        for name, value in row.get("at", {}).items():
            at[name] = [float(v) for v in value] if isinstance(value, list) else [float(value)]
        limits.append({"name": row["name"], "figure": row["figure"], "min": row.get("min"),
                       "max": row.get("max"), "at": at, "corners": row.get("corners"),
                       "stretch": bool(row.get("stretch", False)), "unit": row.get("unit", "")})
    return limits


# bench parameters that a row leaves at the deck's default: the divide bench's MC from the register
# clocked by OUT (benches/divide.sp, mc_phase = 0)
DEFAULTS = {"mc_phase": 0.0}


def applies(limit, bench, figure, point, corner=None):
    if limit["figure"] != f"{bench}.{figure}":
        return False
    if corner is not None and limit["corners"] is not None and corner not in limit["corners"]:
        return False
    extra = set(point) - set(limit["at"])
    if set(limit["at"]) - set(point) or any(
            name not in DEFAULTS or not math.isclose(point[name], DEFAULTS[name], abs_tol=1e-12)
            for name in extra):
        return False
    return all(any(math.isclose(point[name], value, rel_tol=RELATIVE) for value in values)
               for name, values in limit["at"].items())


def margin(limit, value):
    """Distance inside the nearer bound; negative outside."""
    margins = []
    if limit["min"] is not None:
        margins.append(value - limit["min"])
    if limit["max"] is not None:
        margins.append(limit["max"] - value)
    return min(margins)


def worst(values, limits):
    """The value nearest to, or furthest beyond, a bound of any of the limits."""
    if not values:
        raise TableError("no value to judge")
    return min(values, key=lambda value: min(margin(limit, value) for limit in limits))


def bound_text(limit):
    parts = []
    if limit["min"] is not None:
        parts.append(f"≥ {limit['min']:g}")
    if limit["max"] is not None:
        parts.append(f"≤ {limit['max']:g}")
    text = " and ".join(parts)
    if limit["corners"] is not None:
        text += f" at {', '.join(limit['corners'])} only"
    return f"{text} ({limit['name']}{', stretch' if limit['stretch'] else ''})"


# CELLS
def note(failures, text):
    """The footnote number of a failure, one for each distinct text."""
    if text not in failures:
        failures.append(text)
    return failures.index(text) + 1


def format_value(value):
    return f"{value:.6g}"


def cell(run, bench, figure, point, corner, limits, failures):
    """The text of one cell and whether it is a miss: value, MISS value, or FAILED [n]."""
    where = f"{corner}{point_text(point, ', ')}"
    if run["figures"] is None:
        return f"FAILED [{note(failures, f'{bench} at {where}: ' + run['reason'])}]", False
    if figure not in run["figures"]:
        reason = f"{bench}.{figure} at {where}: not printed (run folder {run['folder']})"
        return f"FAILED [{note(failures, reason)}]", False
    values = run["figures"][figure]
    bounding = [limit for limit in limits if applies(limit, bench, figure, point, corner)]
    if not bounding:
        least, greatest = format_value(min(values)), format_value(max(values))
        return (least if least == greatest else f"{least}..{greatest}"), False
    value = worst(values, bounding)
    missed = [limit for limit in bounding if margin(limit, value) < 0]
    if not missed:
        return format_value(value), False
    stretch_only = all(limit["stretch"] for limit in missed)
    return f"**MISS{' (stretch)' if stretch_only else ''}** {format_value(value)}", not stretch_only


def point_text(point, lead=""):
    if not point:
        return ""
    words = []
    for name, value in sorted(point.items()):
        words.append(f"{name} {value / 1e9:g} GHz" if name == "fin" else f"{name} {value:g}")
    return lead + ", ".join(words)


def figure_names(group, bench, index, corners):
    names = []
    for corner in corners:
        figures = group["results"][(bench, index, corner)]["figures"] or {}
        names += [name for name in figures if name not in names]
    return names


def render(groups, corners, corner_rows, limits, limits_path, command, note=None):
    failures, misses, lines = [], [], []
    lines += ["<!-- generated by benches/crossings_table.py (make crossings); do not edit -->", "",
              "# Crossings", "",
              "Each block's shortest bench once at its default point, and the divide and ripple benches, "
              "at the crossings that the specification's ranges allow. Written by `make crossings` from "
              "these runs:", ""]
    for group in groups:
        lines.append(f"- `{group['report']}` with the runs in `{group['folder']}`: "
                     f"{group['netlist'] or 'the report has no netlist line (the call did not finish)'}")
    lines += ["", f"Command: `{command}`" + (f", {note}" if note else ""), "", "| corner | process | vdd (V) | temp (C) | res, cap |",
              "|---|---|---|---|---|"]
    for name in corners:
        row = corner_rows.get(name)
        if row is None:
            lines.append(f"| {name} | not in the configuration | | | |")
        else:
            passives = f"{row.get('res', 'typical')}, {row.get('cap', 'typical')}"
            lines.append(f"| {name} | {row.get('process')} | {row.get('vdd')} | {row.get('temp')} "
                         f"| {passives} |")
    lines += ["", "A cell gives the run's value to six significant digits; where the run printed several, "
              "the worst against the limit, or least..greatest where no limit applies. **MISS** marks a "
              "value beyond the specification's limit at that point and corner; FAILED marks a run that "
              "gave no figure, or gave none of that name, with its reason at the end. Limits are the rows "
              f"of `{limits_path}` that bound the figure at that point (mismatch rows left out: these "
              "runs are nominal); a row set at fewer corners bounds only those.", ""]
    body = []
    for group in groups:
        for bench in group["benches"]:
            body += [f"## {bench}", "", "| point | figure | limit | " + " | ".join(corners) + " |",
                     "|---|---|---|" + "---|" * len(corners)]
            for index, point in enumerate(group["points"]):
                names = figure_names(group, bench, index, corners)
                if not names:
                    cells = [cell(group["results"][(bench, index, c)], bench, None, point, c, limits,
                                  failures)[0] for c in corners]
                    body.append(f"| {point_text(point) or 'default'} | (none reported) | | "
                                + " | ".join(cells) + " |")
                    continue
                for name in names:
                    bounding = [limit for limit in limits if applies(limit, bench, name, point)]
                    texts = []
                    for corner in corners:
                        text, missed = cell(group["results"][(bench, index, corner)], bench, name, point,
                                            corner, limits, failures)
                        texts.append(text)
                        if missed:
                            misses.append(f"{bench}.{name} at {corner}{point_text(point, ', ')}: "
                                          f"{text.replace('**', '')}")
                    limit_text = "; ".join(bound_text(limit) for limit in bounding) or "none set"
                    body.append(f"| {point_text(point) or 'default'} | {name} | {limit_text} | "
                                + " | ".join(texts) + " |")
            body.append("")
    lines += ["## Summary", ""]
    lines.append(f"- Misses of a binding limit: {len(misses)}" + (":" if misses else "."))
    lines += [f"  - {miss}" for miss in misses]
    lines.append(f"- Failed runs and figures not printed: {len(failures)}"
                 + (" (listed under the tables)." if failures else "."))
    lines.append("")
    lines += body
    if failures:
        lines += ["## Failed runs and figures not printed", ""]
        lines += [f"{number}. {text}" for number, text in enumerate(failures, 1)]
        lines.append("")
    return "\n".join(lines), misses, failures


# CONFIGURATION (for the corners' definitions)
def read_corners(path, root, seen=None):
    """Every [[corner]] of a configuration and the files it includes, by name."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path.resolve() in seen:
        return {}
    seen.add(path.resolve())
    data = read_toml(path, "configuration")
    corners = {}
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        corners.update(read_corners(Path(root) / name, root, seen))
    for row in data.get("corner", []):
        corners[row["name"]] = row
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True, help="the configuration that defines the corners")
    parser.add_argument("--limits", action="append", required=True,
                        help="a file of rows: the specification's limits file, and again for the "
                             "configuration's own rows")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--runs", action="append", nargs="+", required=True,
                        metavar=("DIR BENCHES", "NAME=VALUES"),
                        help="a signoff sim --out folder (its report is DIR.log), its benches with "
                             "commas between them, and its --at sweeps")
    parser.add_argument("--command", default="make crossings", help="the command named in the table")
    parser.add_argument("--note", help="words on how the run differs from the command")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    corners = [name for name in args.corners.split(",") if name]
    try:
        if len(args.runs) != len({tuple(r) for r in args.runs}):
            raise TableError("a group of runs is named twice")
        groups = []
        for spec in args.runs:
            if len(spec) < 2:
                raise TableError(f"--runs {' '.join(spec)}: needs a folder and its benches")
            groups.append(read_group(spec[0], spec[1].split(","), spec[2:], corners))
        limits = [row for path in args.limits for row in read_limits(path)]
        corner_rows = read_corners(args.config, Path.cwd())
        limits_text = "` and `".join(args.limits)
        text, misses, failures = render(groups, corners, corner_rows, limits, limits_text, args.command,
                                         args.note)
    except TableError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"crossings_table: {args.output}: {len(misses)} misses, {len(failures)} failures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
