"""Worst slacks and violations of a flow run, from the folder that flow/flow.sh leaves."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95")
REPORTS = Path("reports/sky130hd/husdiv_mc/base")
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def corner_slacks(text, name):
    """(setup, hold) in ns from one corner's STA log: one 'worst slack max/min' line each."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise FlowError(f"{name}: worst slack {kind} printed twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"{name}: worst slack {kind} unreadable: {value!r}") from None
        if not math.isfinite(found[kind]):
            raise FlowError(f"{name}: worst slack {kind} is {value}: no path was timed")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{name}: no worst slack {kind}")
    return found["max"], found["min"]


def route_violations(text):
    """The detailed router reports each violation in three lines (violation type, srcs, bbox);
    an empty report has none."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    pattern = ("violation type:", "srcs:", "bbox =")
    for index, line in enumerate(lines):
        if not line.startswith(pattern[index % 3]):
            raise FlowError(f"route report: line {line!r} where {pattern[index % 3]!r} belongs")
    if len(lines) % 3:
        raise FlowError("route report: a violation cut short at the end")
    return len(lines) // 3


def drc_count(text):
    value = text.strip()
    if not value.isdigit():
        raise FlowError(f"DRC count unreadable: {value!r}")
    return int(value)


def figures(run):
    run = Path(run)
    slacks = {corner: corner_slacks(read(run / f"sta-{corner}.log"), corner) for corner in CORNERS}
    route = route_violations(read(run / REPORTS / "5_route_drc.rpt"))
    drc = drc_count(read(run / REPORTS / "6_drc_count.rpt"))
    return {
        "corners": slacks,
        "setup_slack_ns": min(setup for setup, _ in slacks.values()),
        "hold_slack_ns": min(hold for _, hold in slacks.values()),
        "route_violations": route + drc,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner, (setup, hold) in result["corners"].items():
        print(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
