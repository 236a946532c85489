#!/usr/bin/env python3
"""Least input amplitude that divides correctly, by bisection over ain with the divide bench.

A run divides when every counted period is right for both moduli: each n32 is 32 and each n33
is 33, and both are printed. A run whose count stops because OUT stayed still (no toggle before
the counting window, or fewer than two rises in it) miscounts. The search runs on a grid of ain from --low to --high in --step,
assumes that whatever divides at one amplitude divides at every higher one, and takes a fixed
count of steps: one run at --high, then ceil(log2(grid points)) runs at most. Its answer is the
least grid amplitude found to divide, with the next lower one found to miscount; a threshold
outside the grid is reported as below or above the range, and a run that gives no counts stops
that search as FAILED.

    least_input.py search --config C --corners tt,ss_hot --fin 2.0e9,2.5e9 --work DIR --record R.json
    least_input.py table R.json doc/sensitivity-min.md
"""

import argparse
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from count import OUT_STILL  # noqa: E402
from crossings_table import TableError, read_group  # noqa: E402

BENCH = "divide"
# MC from the swallow counter's register clocked by OUT; the other phases are the own rows' business
MC_TIMING = "mc_phase=0"
MODULI = {"n32": 32, "n33": 33}


class RunFailed(Exception):
    """A run gave no counts to judge."""


# SEARCH
def grid(low, high, step):
    """Grid amplitudes from low to high in step (high included, as the last point)."""
    if not (0 < low < high) or step <= 0:
        raise ValueError(f"range {low}..{high} in steps of {step}")
    count = math.ceil((high - low) / step - 1e-9)
    return [round(min(low + k * step, high), 12) for k in range(count + 1)]


def bisect(judge, points):
    """Search points (rising) for the least one where judge(ain) is True.

    judge returns True (divides) or False (miscounts), or raises RunFailed. Returns a dict:
    outcome "found" (least, miscounts), "below" (divides at the lowest point), "above"
    (miscounts at the highest) or "failed" (reason), with every run as (ain, verdict).
    """
    runs = []

    def ask(index):
        try:
            verdict = judge(points[index])
        except RunFailed as error:
            runs.append((points[index], "failed", str(error)))
            raise
        if verdict not in (True, False):
            raise RunFailed(f"verdict {verdict!r} at {points[index]}")
        runs.append((points[index], "divides" if verdict else "miscounts", ""))
        return verdict

    # fail: the highest index known to miscount (-1: below the range, never run)
    # good: the lowest index known to divide
    fail, good = -1, len(points) - 1
    steps = math.ceil(math.log2(len(points))) if len(points) > 1 else 0
    try:
        if not ask(good):
            return {"outcome": "above", "runs": runs, "steps": len(runs)}
        for _ in range(steps):
            if good - fail <= 1:
                break
            middle = (fail + good) // 2
            if ask(middle):
                good = middle
            else:
                fail = middle
    except RunFailed as error:
        return {"outcome": "failed", "reason": str(error), "runs": runs, "steps": len(runs)}
    if good - fail > 1:
        raise RuntimeError("the search did not close in its count of steps")
    if fail < 0:
        return {"outcome": "below", "runs": runs, "steps": len(runs), "divides": points[0]}
    return {"outcome": "found", "least": points[good], "miscounts": points[fail], "runs": runs,
            "steps": len(runs)}


# THE DIVIDE BENCH THROUGH SIGNOFF SIM
def verdict_of(figures):
    """True when every counted period is right for both moduli; False on any wrong count, even
    where the other modulus was not printed."""
    if any(value != modulus for name, modulus in MODULI.items() for value in figures.get(name) or []):
        return False
    for name in MODULI:
        if not figures.get(name):
            raise RunFailed(f"{name} not printed")
    return all(value == modulus for name, modulus in MODULI.items() for value in figures[name])


def judge_run(folder, corner, fin, ain):
    """The verdict of one run: its report folder.log and its --out folder."""
    try:
        group = read_group(folder, [BENCH], [f"fin={fin!r}", f"ain={ain!r}", MC_TIMING], [corner])
    except TableError as error:
        raise RunFailed(f"unreadable run: {error}") from None
    run = group["results"][(BENCH, 0, corner)]
    if run["figures"] is None:
        # OUT still (benches/count.py's OUT_STILL): a miscount, as sensmodel judges it
        if any(f"count: {words}" in run["reason"] for words in OUT_STILL):
            return False
        raise RunFailed(run["reason"])
    return verdict_of(run["figures"])


def signoff_judge(config, corner, fin, work):
    def judge(ain):
        folder = Path(work) / f"{corner}_fin{fin / 1e9:g}G" / f"ain_{ain * 1e3:.0f}m"
        folder.parent.mkdir(parents=True, exist_ok=True)
        command = ["signoff", "sim", config, BENCH, "--corner", corner, "--at", f"fin={fin!r}",
                   "--at", f"ain={ain!r}", "--at", MC_TIMING, "--samples", "0", "-j", "1",
                   "--out", str(folder)]
        with open(folder.parent / (folder.name + ".log"), "w") as report:
            subprocess.run(command, stdout=report, stderr=subprocess.STDOUT)
        return judge_run(folder, corner, fin, ain)
    return judge


def search(args):
    corners = [c for c in args.corners.split(",") if c]
    fins = [float(f) for f in args.fin.split(",") if f]
    points = grid(args.low, args.high, args.step)
    tasks = [(corner, fin) for corner in corners for fin in fins]

    def one(task):
        corner, fin = task
        result = bisect(signoff_judge(args.config, corner, fin, args.work), points)
        result.update(corner=corner, fin=fin)
        print(f"least_input: {corner} fin={fin / 1e9:g} GHz: {describe(result)}", flush=True)
        return result

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, tasks))
    record = {"bench": BENCH, "config": args.config, "corners": corners, "fins": fins,
              "low": args.low, "high": args.high, "step": args.step, "results": results}
    Path(args.record).write_text(json.dumps(record, indent=1) + "\n")
    return 0


# TABLE
def mv(ain):
    return f"{ain * 1e3:.0f}"


def describe(result):
    outcome = result["outcome"]
    if outcome == "found":
        return f"{mv(result['least'])} ({mv(result['miscounts'])} miscounts)"
    if outcome == "below":
        return f"BELOW RANGE (divides at {mv(result['divides'])}, the lowest point)"
    if outcome == "above":
        return f"ABOVE RANGE (miscounts at {mv(result['runs'][-1][0])}, the highest point)"
    if outcome == "failed":
        divided = [ain for ain, verdict, _ in result["runs"] if verdict == "divides"]
        missed = [ain for ain, verdict, _ in result["runs"] if verdict == "miscounts"]
        known = ([f"divides at {mv(min(divided))}"] if divided else []) \
            + ([f"miscounts at {mv(max(missed))}"] if missed else [])
        return f"FAILED at {mv(result['runs'][-1][0])}" + (f" ({', '.join(known)})" if known else "")
    raise TableError(f"unknown outcome {outcome!r}")


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no record")
    try:
        record = json.loads(path.read_text())
        corners, fins, results = record["corners"], record["fins"], record["results"]
        for key in ("config", "low", "high", "step"):
            record[key]
    except (ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: unreadable record: {error}") from None
    cells = {}
    for result in results:
        try:
            key = (result["corner"], float(result["fin"]))
            outcome = result["outcome"]
            runs = result["runs"]
            if outcome == "found":
                least, fail = float(result["least"]), float(result["miscounts"])
                verdicts = {float(r[0]): r[1] for r in runs}
                if verdicts.get(least) != "divides" or verdicts.get(fail) != "miscounts" or fail >= least:
                    raise TableError(f"{path}: {key}: its runs do not bear out {mv(least)}")
            elif outcome == "failed":
                if not runs or runs[-1][1] != "failed":
                    raise TableError(f"{path}: {key}: failed without a failed run")
            elif outcome not in ("below", "above"):
                raise TableError(f"{path}: {key}: unknown outcome {outcome!r}")
        except (KeyError, TypeError, ValueError, IndexError) as error:
            raise TableError(f"{path}: unreadable result: {error}") from None
        if key in cells:
            raise TableError(f"{path}: {key} recorded twice")
        cells[key] = result
    return record, cells


def render(record, cells, command, note=None):
    fins = [float(f) for f in record["fins"]]
    lines = ["<!-- generated by benches/least_input.py (make sensitivity-min); do not edit -->", "",
             "# Least input amplitude", "",
             f"The least ain (mVppd, at a matched 100-ohm load) at which the {BENCH} bench divides "
             "correctly: every counted period 32 with MC low and 33 with MC high. Found by bisection "
             f"over ain from {mv(record['low'])} to {mv(record['high'])} mVppd on a "
             f"{mv(record['step'])} mVppd grid, one `signoff sim` run of the {BENCH} bench per step "
             "(the configuration's netlists: div45 extracted from its layout, the other leaves "
             "from their schematics; nominal devices). A cell gives the least "
             "amplitude that divided and, in brackets, the next grid amplitude below it, which "
             "miscounted (a run in which OUT stayed still counts as a miscount); the search assumes "
             "that a larger input never divides worse.", "",
             f"Command: `{command}`" + (f", {note}" if note else ""), "",
             "| corner | " + " | ".join(f"{fin / 1e9:g} GHz" for fin in fins) + " |",
             "|---|" + "---|" * len(fins)]
    failures = []
    for corner in record["corners"]:
        texts = []
        for fin in fins:
            result = cells.get((corner, fin))
            if result is None:
                failures.append(f"{corner} at {fin / 1e9:g} GHz: not searched")
                texts.append(f"FAILED [{len(failures)}]")
                continue
            text = describe(result)
            if result["outcome"] == "failed":
                failures.append(f"{corner} at {fin / 1e9:g} GHz, {mv(result['runs'][-1][0])} mVppd: "
                                f"{result['reason']}")
                text += f" [{len(failures)}]"
            texts.append(text)
        lines.append(f"| {corner} | " + " | ".join(texts) + " |")
    lines += ["", "Runs of each search, in order (mVppd: d divides, m miscounts, F failed):", ""]
    for corner in record["corners"]:
        for fin in fins:
            result = cells.get((corner, fin))
            if result is not None:
                steps = ", ".join(f"{mv(a)} {v[0] if v != 'failed' else 'F'}" for a, v, _ in result["runs"])
                lines.append(f"- {corner}, {fin / 1e9:g} GHz: {steps}")
    if failures:
        lines += ["", "## FAILED cells", ""]
        lines += [f"{number}. {text}" for number, text in enumerate(failures, 1)]
    lines.append("")
    return "\n".join(lines), failures


def table(args):
    try:
        record, cells = read_record(args.record)
        text, failures = render(record, cells, args.command, args.note)
    except TableError as error:
        print(f"least_input: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"least_input: {args.output}: {len(failures)} FAILED cells")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="action", required=True)
    run = commands.add_parser("search", help="run the searches and record them")
    run.add_argument("--config", required=True)
    run.add_argument("--corners", required=True)
    run.add_argument("--fin", required=True, help="input frequencies in Hz, with commas between them")
    run.add_argument("--low", type=float, default=0.010, help="least ain of the grid, Vppd")
    run.add_argument("--high", type=float, default=0.400, help="greatest ain of the grid, Vppd")
    run.add_argument("--step", type=float, default=0.005, help="grid step, Vppd")
    run.add_argument("-j", "--jobs", type=int, default=1, help="searches at once, one core each")
    run.add_argument("--work", required=True, help="folder for the runs")
    run.add_argument("--record", required=True)
    write = commands.add_parser("table", help="write the table from a record")
    write.add_argument("record")
    write.add_argument("output")
    write.add_argument("--command", default="make sensitivity-min")
    write.add_argument("--note", help="words on how the run differs from the command")
    args = parser.parse_args(argv)
    return search(args) if args.action == "search" else table(args)


if __name__ == "__main__":
    sys.exit(main())
