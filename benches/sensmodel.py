#!/usr/bin/env python3
"""sensmodel: the divider model against the transistors, least input at 2.5 GHz, at one corner.

A command bench of signoff (run once for each corner, in the project's root). It

1. simulates the model's block benches through $SIGNOFF_HEADER and $SIGNOFF_NETLIST: inbuf_gain
   (the buffer's ratios and gain), div45_ckmin (div45 alone from a source with the buffer's output
   network: its least CK swing around its self-oscillation, and its Q2 swing against CK),
   lshift_q2min (the level shifter's least Q2 swing for rail-to-rail outputs); no fit point of any
   of them lies within 0.1 GHz of 2.5 GHz (model/husdiv.py refuses one);
2. fits the model (model/husdiv.py) and predicts the least input at 2.5 GHz, vmin_model_mv;
3. bisects the transistors' least input with the divide deck's circuit (the whole prescaler, div45
   extracted) on a 5 mVppd grid, from a bracket around the prediction whose two ends it checks
   first, widening it while an end disagrees; each run stops at its first wrong count;
4. prints vmin_tr_mv, vmin_model_mv and agree = |model - transistors| / max(15% of transistors, 10 mV).

One ngspice run at a time, one thread each. Any failed simulation exits non-zero. A run divides
when every counted period is 32 with MC low and 33 with MC high, both seen at least three times, as
benches/count.py counts the divide bench; an OUT that never toggles does not divide.

    sensmodel.py                    (inside signoff; SIGNOFF_* set)
"""

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import husdiv  # noqa: E402
import count  # noqa: E402

FIN_HZ = husdiv.FIGURE_HZ       # the model's own figure: the least input at 2.5 GHz
GRID_MV = 5.0
FLOOR_MV = 5.0
CEILING_MV = 400.0
SETTLE_S = 12e-9
CHECK_CYCLES = 16               # the bisection deck checks its counts every 16 input cycles
# the level shifter's floor is found at these input frequencies (lshift_q2min, and div45_ckmin's Q2
# sweep), each with div45's own least swing beside it; div45_ckmin adds six around f_lock
MODEL_FINS = (2.0e9, 2.3e9, 2.7e9, 3.0e9)
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+", re.I)
NGSPICE_ERROR = re.compile(r"^\s*(error|Error|ERROR)\b")
# measures that a block deck guards itself (its may_fail in signoff/husdiv.toml)
BLOCK_MAY_FAIL = {"div45_ckmin": ("tq",)}


class SimulationFailed(Exception):
    """A simulation that gave nothing to judge."""


# DECKS
def subckts(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def kit_cell_names(texts):
    """The kit's standard cells that the texts instantiate and do not define themselves."""
    used, defined = set(), set()
    for text in texts:
        for line in text.splitlines():
            if line.lower().startswith(".subckt") and len(line.split()) > 1:
                defined.add(line.split()[1].lower())
            elif line[:1] in "xX+":
                used.update(name.lower() for name in KIT_CELL.findall(line))
    return used - defined


def kit_cells(names, out):
    """The kit's sky130_fd_sc_hd subcircuits named, copied from its SPICE library into out."""
    text = KIT_CELLS.read_text()
    blocks = []
    for name in sorted(names):
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise SimulationFailed(f"{name}: not in {KIT_CELLS}")
        blocks.append(match.group(0))
    out.write_text("* kit cells used by the decks, copied from the kit's library\n" + "\n".join(blocks) + "\n")


BLOCK_DECKS = ("inbuf_gain", "div45_ckmin", "lshift_q2min")


def deck_texts(netlist):
    """The text of every deck that sensmodel runs, of the levels they include and of the corner's
    cells: what the kit-cell list is taken from."""
    decks = [ROOT / "benches" / "blocks" / f"{name}.sp" for name in BLOCK_DECKS] + [ROOT / "benches" / "divide.sp"]
    texts = [Path(netlist).read_text()]
    for deck in decks:
        text = deck.read_text()
        texts.append(text)
        for match in re.finditer(r'^\.include\s+"?\$ROOT/([^"\s]+)"?\s*$', text, re.M | re.I):
            texts.append((ROOT / match.group(1)).read_text())
    return texts


def assemble(deck_text, folder, header, netlist, kit):
    """A runnable deck: the title, the corner's header, the configured cells, the kit cells, then the
    deck's own lines; a level it includes is dropped when the configured cells define its subcircuit
    (div45: its extracted netlist), as signoff drops a deck's own copy of a cell."""
    cells = subckts(Path(netlist).read_text())
    lines = deck_text.splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r'^\.include\s+"?\$ROOT/([^"\s]+)"?\s*$', line.strip(), re.I)
        if match:
            level = ROOT / match.group(1)
            if subckts(level.read_text()) & cells:
                continue
            body.append(f'.include "{level}"')
            continue
        body.append(line.replace("$ROOT", str(ROOT)))
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {kit}"] + body) + "\n"
    return text


def run_ngspice(deck, folder, tolerated=()):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck)
    log = folder / "run.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if NGSPICE_ERROR.match(line)
              and not any(re.match(rf"^\s*Error: measure\s+{name}\b", line) for name in tolerated)]
    if status != 0 or errors:
        raise SimulationFailed(f"{path}: ngspice exited {status}" + (f": {errors[0].strip()}" if errors else ""))
    return log


# BLOCK BENCHES
def set_line(text, pattern, line, name):
    """The deck with its one line that matches pattern replaced by line."""
    text, found = re.subn(pattern, line, text, flags=re.M)
    if found != 1:
        raise SimulationFailed(f"{name}: {found} lines match {pattern!r}, one needed")
    return text


def block_bench(name, folder, env, fins=None):
    """A block bench run through the corner's cells; its frequency list set where fins are given,
    with the model's own figure's frequency and guard, which the deck never runs within."""
    text = (ROOT / "benches" / "blocks" / f"{name}.sp").read_text()
    if fins is not None:
        text = set_line(text, r"^set fins = \(.*\)$", "set fins = ( " + " ".join(f"{f:.4e}" for f in fins) + " )",
                        name)
        text = set_line(text, r"^let f_held = \S+$", f"let f_held = {husdiv.FIGURE_HZ:.4e}", name)
        text = set_line(text, r"^let guard = \S+$", f"let guard = {husdiv.HELD_GUARD_HZ:.4e}", name)
    deck = assemble(text, folder, env["header"], env["netlist"], env["kit"])
    return husdiv.read_figures(run_ngspice(deck, folder / name, BLOCK_MAY_FAIL.get(name, ())))


def fit(folder, env, fins=MODEL_FINS):
    """The model from its three block benches at the corner."""
    return husdiv.fit_sensitivity(block_bench("inbuf_gain", folder, env),
                                  block_bench("div45_ckmin", folder, env, fins),
                                  block_bench("lshift_q2min", folder, env, fins))


# THE TRANSISTORS: THE DIVIDE DECK'S CIRCUIT, STOPPED AT ITS FIRST WRONG COUNT
def divide_deck(ain_v, fin, vdd):
    """benches/divide.sp up to its .control, at fin and ain, with a control that checks the counts
    every CHECK_CYCLES input cycles and quits at the first wrong one."""
    text = (ROOT / "benches" / "divide.sp").read_text()
    circuit, _control = text.split("\n.control", 1)
    circuit, found = re.subn(r"^\.param fin=\S+ ain=\S+$", f".param fin={fin!r} ain={ain_v!r}",
                             circuit, flags=re.M)
    if found != 1:
        raise SimulationFailed("benches/divide.sp: no single '.param fin=... ain=...' line")
    t_stop = 305 / fin      # the deck's own t_stop
    checks = [SETTLE_S + k * CHECK_CYCLES / fin for k in range(1, 1000)]
    checks = [t for t in checks if t < t_stop - CHECK_CYCLES / fin / 2]
    vh = vdd / 2
    columns = "vin vsupply out mc q2 mc5p mc5n idd"
    lets = """let vin = v(inp) - v(inn)
let vsupply = v(vdd)
let out = v(out)
let mc = v(mc)
let q2 = v(xdut.q2p) - v(xdut.q2n)
let mc5p = v(xdut.mc5p)
let mc5n = v(xdut.mc5n)
let idd = -i(vdd)"""
    check = f"""let tnow = time[length(time)-1]
let o = v(out)
let nn = length(o)
let oc = (o[0,nn-2] lt {vh}) and (o[1,nn-1] ge {vh}) and (time[1,nn-1] ge {SETTLE_S})
let nr = floor(mean(oc)*length(oc) + 0.5)
let wrong = 0
let tlast = {SETTLE_S}
if nr > 0
 meas tran tlast when v(out)={vh} rise=$&nr from={SETTLE_S}
end
if (tnow - tlast)*{fin} > 34
 let wrong = 1
end
if nr >= 2
 meas tran tfirst when v(out)={vh} rise=1 from={SETTLE_S}
 let ref = tfirst*{fin} - floor(tfirst*{fin}) - 0.5
 let tprev = tfirst
 let k = 1
 while k < nr
  let k1 = k + 1
  meas tran tk when v(out)={vh} rise=$&k1 from={SETTLE_S}
  meas tran mcl find v(mc) at=$&tprev
  let modulus = 32
  if mcl > {vh}
   let modulus = 33
  end
  let cycles = floor(tk*{fin} - ref) - floor(tprev*{fin} - ref)
  if cycles ne modulus
   let wrong = 1
  end
  let tprev = tk
  let k = k1
 end
end
if wrong > 0
 echo "sensmodel_wrong_ns = $&tnow"
 {lets.replace(chr(10), chr(10) + ' ')}
 wrdata divide.dat {columns}
 quit
end"""
    control = ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=9"]
    control += [f"stop when time = {t!r}" for t in checks]
    control += ["let ib = 0", f"while ib < {len(checks)}", " if ib = 0", "  run", " else", "  resume",
                " end"]
    control += [" " + line for line in check.splitlines()]
    control += [" let ib = ib + 1", "end", "resume"]
    control += lets.splitlines() + [f"wrdata divide.dat {columns}", 'echo "sensmodel_complete = 1"',
                                    ".endc", ".end", ""]
    return circuit + "\n".join(control)


def divides(wave_path, stopped):
    """The verdict on a run's waveform, as benches/count.py counts the divide bench."""
    wave = count.read_waveforms(wave_path)
    try:
        periods, _edges, period = count.measured_periods(wave, SETTLE_S)
    except count.BenchError as error:
        if any(words in str(error) for words in count.OUT_STILL):
            return False, str(error)
        raise
    wrong = [p for p in periods if p[2] != 32 + p[3]]
    if wrong:
        first = wrong[0]
        return False, f"{first[2]} cycles with MC {'high' if first[3] else 'low'} at {first[0] * 1e9:.2f} ns"
    last = periods[-1][1]
    gap = (wave["time"][-1] - last) / period
    if gap > 34:
        return False, f"no OUT edge for the last {gap:.1f} input cycles"
    if stopped:
        raise SimulationFailed(f"{wave_path}: the run stopped on a wrong count that count.py does not see")
    for label in (0, 1):
        if sum(1 for p in periods if p[3] == label) < 3:
            raise SimulationFailed(f"{wave_path}: fewer than three periods with MC = {label}")
    return True, f"{len(periods)} periods right"


def transistor_run(ain_mv, folder, env, fin=FIN_HZ):
    run_folder = folder / f"divide_{ain_mv:g}mV"
    deck = assemble(divide_deck(ain_mv / 1e3, fin, env["vdd"]), run_folder, env["header"], env["netlist"],
                    env["kit"])
    start = time.time()
    log = run_ngspice(deck, run_folder)
    text = log.read_text(errors="replace")
    stopped = "sensmodel_wrong_ns" in text
    if not stopped and "sensmodel_complete" not in text:
        raise SimulationFailed(f"{log}: the run neither finished nor stopped on a wrong count")
    verdict, why = divides(run_folder / "divide.dat", stopped)
    return {"ain_mv": ain_mv, "divides": verdict, "why": why, "stopped_early": stopped,
            "seconds": round(time.time() - start, 1)}


# THE SEARCH
def snap(value_mv, up):
    steps = value_mv / GRID_MV
    return GRID_MV * (math.ceil(steps - 1e-9) if up else math.floor(steps + 1e-9))


def bisect(predicted_mv, judge):
    """Least grid amplitude that divides, from a bracket around the prediction.

    judge(ain_mv) -> bool. The bracket is the prediction +- max(15%, 10 mV), on the grid; both ends
    are run first (the top, then the bottom), and an end that disagrees moves the bracket out by
    twice its half-width (a larger amplitude is taken to divide whenever a smaller one does). Returns
    (least amplitude that divides, highest that miscounts or None at the floor, runs).
    """
    half = max(0.15 * predicted_mv, 10.0)
    low = max(FLOOR_MV, snap(predicted_mv - half, up=False))
    high = max(low + GRID_MV, snap(predicted_mv + half, up=True))
    runs = {}

    def ask(ain):
        if ain not in runs:
            runs[ain] = judge(ain)
        return runs[ain]

    ask(high)
    ask(low)
    while not ask(high):
        if high >= CEILING_MV:
            raise SimulationFailed(f"the transistors do not divide up to {CEILING_MV:g} mVppd")
        low, high = high, min(CEILING_MV, snap(high + 2 * half, up=True))
    while ask(low):
        if low <= FLOOR_MV:
            return low, None, runs
        low, high = max(FLOOR_MV, snap(low - 2 * half, up=False)), low
    while high - low > GRID_MV + 1e-9:
        middle = snap((low + high) / 2, up=False)
        if ask(middle):
            high = middle
        else:
            low = middle
    return high, low, runs


def agreement(model_mv, transistors_mv):
    return abs(model_mv - transistors_mv) / max(0.15 * transistors_mv, 10.0)


def main():
    start = time.time()
    try:
        env = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
               "vdd": float(os.environ["SIGNOFF_VDD"]), "corner": os.environ["SIGNOFF_CORNER"]}
        folder = Path(os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as error:
        print(f"sensmodel: no signoff environment: {error}", file=sys.stderr)
        return 2
    try:
        kit = folder / "kitcells.spice"
        # the kit cells that the decks, their levels and the corner's cells instantiate
        kit_cells(kit_cell_names(deck_texts(env["netlist"])), kit)
        env["kit"] = str(kit)
        buffer, clock = fit(folder / "blocks", env)
        predicted = husdiv.ain_min(buffer, clock, FIN_HZ)
        print(f"model_gain_vv = {husdiv.gain(buffer, FIN_HZ):.4f}")
        print(f"model_f_pole_ghz = {buffer.f_pole / 1e9:.4f}")
        print(f"model_f_lock_ghz = {clock.f_lock / 1e9:.4f}")
        print(f"model_ck_min_mvppd = {husdiv.ck_min(clock, FIN_HZ):.3f}")
        print(f"model_ck_floor_mvppd = {husdiv.ck_floor(clock, FIN_HZ):.3f}")
        print(f"vmin_model_mv = {predicted:.3f}", flush=True)
        model_seconds = time.time() - start
        record = []

        def judge(ain_mv):
            result = transistor_run(ain_mv, folder / "transistors", env)
            record.append(result)
            print(f"sensmodel: {ain_mv:g} mVppd {'divides' if result['divides'] else 'miscounts'} "
                  f"({result['why']}; {result['seconds']} s)", file=sys.stderr, flush=True)
            return result["divides"]

        least, below, _runs = bisect(predicted, judge)
    except (SimulationFailed, husdiv.ModelError, count.BenchError, OSError) as error:
        print(f"sensmodel: {error}", file=sys.stderr)
        return 1
    wall = time.time() - start
    if below is None:
        print(f"sensmodel: the transistors divide at the grid's floor, {FLOOR_MV:g} mVppd", file=sys.stderr)
    (folder / "sensmodel.json").write_text(json.dumps({
        "corner": env["corner"], "fin": FIN_HZ, "buffer": vars(buffer), "clock": vars(clock),
        "vmin_model_mv": predicted, "vmin_tr_mv": least, "miscounts_mv": below, "runs": record,
        "model_seconds": round(model_seconds, 1), "wall_seconds": round(wall, 1)}, indent=1) + "\n")
    print(f"vmin_tr_mv = {least:g}")
    print(f"transistor_runs = {len(record)}")
    print(f"agree = {agreement(predicted, least):.4f}")
    print(f"wall_s = {wall:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
