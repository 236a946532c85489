"""Worst slacks and violations of a flow run, from the folder that flow/flow.sh leaves."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95")
REPORTS = Path("reports/sky130hd/husdiv_mc/base")
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
MC_PIN = re.compile(r"^mc_pin (\S+) arrival (\S+) slack (\S+) period (\S+)\s*$", re.MULTILINE)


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


def mc_window(text, name):
    """(setup, hold) in ns that the register needs at the MC pin against OUT rising, from the
    MC path's arrival at the pin and its slack (flow.sh's mc_pin lines): MC may arrive as late as
    arrival + slack after the launching edge, which is period - (arrival + slack) before the next
    edge; it may change as early as arrival - slack after an edge, so its hold is that (negative:
    MC may change that long before OUT rises)."""
    found = {}
    for kind, *numbers in MC_PIN.findall(text):
        if kind not in ("max", "min"):
            raise FlowError(f"{name}: mc_pin {kind!r}, neither max nor min")
        if kind in found:
            raise FlowError(f"{name}: mc_pin {kind} printed twice")
        try:
            arrival, slack, period = (float(number) for number in numbers)
        except ValueError:
            raise FlowError(f"{name}: mc_pin {kind} unreadable: {' '.join(numbers)!r}") from None
        if not all(math.isfinite(v) for v in (arrival, slack, period)) or period <= 0:
            raise FlowError(f"{name}: mc_pin {kind}: {' '.join(numbers)}: no path was timed")
        found[kind] = (arrival, slack, period)
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{name}: no mc_pin {kind}")
    arrival, slack, period = found["max"]
    setup = period - (arrival + slack)
    arrival, slack, _ = found["min"]
    return setup, arrival - slack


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
    logs = {corner: read(run / f"sta-{corner}.log") for corner in CORNERS}
    slacks = {corner: corner_slacks(logs[corner], corner) for corner in CORNERS}
    windows = {corner: mc_window(logs[corner], corner) for corner in CORNERS}
    route = route_violations(read(run / REPORTS / "5_route_drc.rpt"))
    drc = drc_count(read(run / REPORTS / "6_drc_count.rpt"))
    return {
        "corners": slacks,
        "setup_slack_ns": min(setup for setup, _ in slacks.values()),
        "hold_slack_ns": min(hold for _, hold in slacks.values()),
        "route_violations": route + drc,
        "mc_windows": windows,
        "mc_setup": max(((setup, corner) for corner, (setup, _) in windows.items())),
        "mc_hold": max(((hold, corner) for corner, (_, hold) in windows.items())),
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
    for corner, (setup, hold) in result["mc_windows"].items():
        print(f"{corner}: MC pin setup {setup:.3f} ns, hold {hold:.3f} ns against OUT rising")
    (setup, setup_corner), (hold, hold_corner) = result["mc_setup"], result["mc_hold"]
    print(f"MC stable from {setup:.2f} ns before to {hold:.2f} ns after OUT rises "
          f"(setup at {setup_corner}, hold at {hold_corner})")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
