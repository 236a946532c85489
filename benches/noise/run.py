#!/usr/bin/env python3
"""noise: the phase-noise floor at OUT, an estimate from .noise through model/jitter.py, calibrated.

A command bench: signoff runs it once a corner, from the project's root, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP set (and SIGNOFF_FIN, SIGNOFF_AIN where a
row sets them). It runs the chain's transient (the whole IP dividing by 32), finds the edges that OUT's
rises follow back to the input (their times, slopes and, on the limiting stages' inputs, 10-90%
times), runs each stage's .noise deck at that stage's crossing, and prints each stage's sigma_t in fs,
the rule's floor pn_floor_rule_dbc, the calibration's ratio and the record it comes from
(calibration.toml, made by `make noise-calibrate`), and pn_floor_dbc, the floor with the limiting
stages' sigma times the upper end of the calibration's 95% interval. With SIGNOFF_UNCALIBRATED set
(--at uncalibrated=1, the calibration's own run) it prints the rule alone and no pn_floor_dbc. Any
failed simulation or check, and a missing or garbled record, exits non-zero.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import jitter  # noqa: E402

DECKS = ROOT / "benches" / "noise"
FIN_HZ = 2.6e9          # the stretch row: 2.6 GHz, 400 mVppd at the pins
AIN_VPPD = 0.4
DIVIDE_BY = 32
SETTLE_S = 12e-9        # over three coupling R.C, as in the divide bench
OUT_RISES = 2           # OUT rises judged after the settling time
SERVO_TOL_V = 0.005     # a servoed stage must sit within 5 mV of VDD/2
RES_RATIO = (0.9, 1.1)  # the poly resistors' noise over sqrt(4kTR)
CHAIN_COLUMNS = ["ckp", "ckn", "m2p", "m2n", "q2p", "q2n", "lckp", "lckn", "mc5p", "mc5n", "rm", "rmb",
                 "r", "rb", "vbn", "outv", "ta", "tab", "tc", "tcb"]
STAGES = ["inbuf", "div45", "lshift", "retime", "outdrv"]
CALIBRATION = DECKS / "calibration.toml"   # the rule's calibration record (make noise-calibrate)


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run through signoff")
    return value


def ngspice(deck, folder, log_name):
    """Run one deck in folder; return its printed figures. A failed run raises."""
    log = folder / log_name
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if status != 0 or errors or "noise_done = 1" not in text and "chain_done = 1" not in text:
        raise BenchError(f"{deck.name} failed (exit {status}) in {log}: {' | '.join(errors[:3])}")
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"{log}: {match.group(1)} is not a number: {match.group(2)}") from None
    return figures


def write_op(folder, stage, values):
    text = "* levels at the crossing, from the chain (written by run.py)\n.param " + \
        " ".join(f"{k}={v:.9g}" for k, v in values.items()) + "\n"
    (folder / f"op_{stage}.spice").write_text(text)


def edge_chain(wave, t_out, vdd):
    """Back from one OUT rise: RB's fall, LCKN's rise, Q2's fall and CK's fall before it. Each edge
    is (time, |slope|, 10-90% time); the 10-90% time is taken on the limiting stages' inputs (Q2,
    LCKN, RB) and is None on the others."""
    t = wave["time"]
    half = vdd / 2
    ck = [p - n for p, n in zip(wave["ckp"], wave["ckn"])]
    q2 = [p - n for p, n in zip(wave["q2p"], wave["q2n"])]
    t_out, s_out = jitter.last_crossing(t, wave["outv"], half, +1, t_out)
    t_rb, s_rb = jitter.last_crossing(t, wave["rb"], half, -1, t_out)
    t_l, s_l = jitter.last_crossing(t, wave["lckn"], half, +1, t_rb)
    t_q2, s_q2 = jitter.last_crossing(t, q2, 0.0, -1, t_l)
    t_ck, s_ck = jitter.last_crossing(t, ck, 0.0, -1, t_q2)
    if not (t_ck < t_q2 < t_l < t_rb <= t_out) or t_out - t_ck > 2e-9:
        raise BenchError(f"the edges before OUT's rise at {t_out:.4g} s are out of order")
    return {"out": (t_out, abs(s_out), None), "rb": (t_rb, abs(s_rb), jitter.edge_10_90(t, wave["rb"], t_rb, half, -1)),
            "lckn": (t_l, abs(s_l), jitter.edge_10_90(t, wave["lckn"], t_l, half, +1)),
            "q2": (t_q2, abs(s_q2), jitter.edge_10_90(t, q2, t_q2, 0.0, -1)), "ck": (t_ck, abs(s_ck), None)}


def stage_sigmas(noise, edge, ratio):
    """Each stage's sigma on one edge: the linear stages' output noise over their output slope, the
    limiting stages' noise referred to their input up to 0.35 over their input's 10-90% time, over
    their input's slope, times the calibration ratio. noise: {stage: (freq, e_out, gain or None)}.
    Returns {stage: (sigma, v_n, slope, f_bw or None)}."""
    result = {}
    for stage, out in (("inbuf", "ck"), ("div45", "q2")):
        freq, density, _ = noise[stage]
        v_n = jitter.integrated_noise(freq, density)
        result[stage] = (jitter.sigma_t(v_n, edge[out][1]), v_n, edge[out][1], None)
    for stage, into in (("lshift", "q2"), ("retime", "lckn"), ("outdrv", "rb")):
        freq, density, gain = noise[stage]
        if gain is None:
            raise BenchError(f"{stage}: its spectrum has no input-referred column")
        _, slope, t_rise = edge[into]
        f_bw = jitter.edge_bandwidth(t_rise)
        result[stage] = (jitter.sigma_limiting(freq, density, gain, t_rise, slope, ratio),
                         jitter.input_noise(freq, density, gain, f_bw), slope, f_bw)
    return result


def worst_edges(per_edge):
    """Each stage's largest sigma over the edges, and the edge's figures it came with, whatever
    the edges' order: {stage: (sigma, ...)} from a list of stage_sigmas results."""
    if not per_edge:
        raise BenchError("no edges")
    worst = {}
    for figures in per_edge:
        for stage, entry in figures.items():
            if stage not in worst or entry[0] > worst[stage][0]:
                worst[stage] = entry
    return worst


def calibration_ratio(record):
    """The factor the limiting stages' sigma takes: the upper end of the measured ratio's 95%
    interval, so that the calibrated figure is not below what the calibration can rule out."""
    return record["ratio_95"][1]


def read_calibration(path):
    """The calibration's record (benches/noise/calibrate.py): its ratio and where it came from."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing (make noise-calibrate)")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by "):
        raise BenchError(f"{path}: not a generated calibration record")
    try:
        record = tomllib.loads("\n".join(lines))
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    for key in ("corner", "ratio", "ratio_95", "sigma_pred_fs", "sigma_meas_fs", "out_rises"):
        if key not in record:
            raise BenchError(f"{path}: no {key}")
    ratio, (lo, hi) = record["ratio"], record["ratio_95"]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in (ratio, lo, hi)) \
            or not lo <= ratio <= hi:
        raise BenchError(f"{path}: ratio {ratio} and its interval {lo}, {hi} are not a positive interval")
    record["made_by"] = lines[0][len("# generated by "):].split(" (")[0]
    return record


def spectrum(folder, stage):
    return jitter.read_spectrum(folder / f"{stage}_noise.dat")


def check_servo(figures, name, vdd, stage):
    value = figures.get(name)
    if value is None or abs(value / 1e3 - vdd / 2) > SERVO_TOL_V:
        raise BenchError(f"{stage}: {name} = {value} mV, not at its crossing {vdd / 2 * 1e3:.0f} mV")


def main():
    header, netlist = Path(env("SIGNOFF_HEADER")), Path(env("SIGNOFF_NETLIST"))
    work = Path(env("SIGNOFF_DIR"))
    vdd, temp = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))
    fin = float(os.environ.get("SIGNOFF_FIN") or FIN_HZ)
    ain = float(os.environ.get("SIGNOFF_AIN") or AIN_VPPD)
    pdk = env("PDK_ROOT")
    stdcells = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    for path in (header, netlist, stdcells):
        if not path.is_file():
            raise BenchError(f"{path}: missing")

    # the corner's models and cells, the kit's standard cells (OUT's load, the modulus register)
    # and the levels above the cells
    includes = "".join(f".include {p}\n" for p in (header, netlist, stdcells, ROOT / "spice/div8.spice",
                                                    ROOT / "spice/husdiv.spice"))
    (work / "signoff.spice").write_text("* written by benches/noise/run.py\n" + includes)
    t_stop = SETTLE_S + (OUT_RISES + 0.4) * DIVIDE_BY / fin
    (work / "params.spice").write_text(f".param fin={fin:.9g} ain={ain:.9g} t_stop={t_stop:.9g}\n")
    # the calibration's record; --at uncalibrated=1 (make noise-calibrate, which makes the record)
    # runs the rule alone and prints no pn_floor_dbc
    uncalibrated = os.environ.get("SIGNOFF_UNCALIBRATED", "0") not in ("0", "")
    calibration = None if uncalibrated else read_calibration(CALIBRATION)
    ratio = 1.0 if uncalibrated else calibration_ratio(calibration)
    print(f"estimate: additive phase-noise floor from .noise at each stage's crossing, "
          f"{fin / 1e9:g} GHz, {ain * 1e3:g} mVppd, divide by {DIVIDE_BY}, model/jitter.py")

    # the poly resistors make their noise in .noise
    res = ngspice(DECKS / "resistors.sp", work, "resistors.log")
    ratios = {}
    for part in ("term", "load"):
        ratios[part] = res[f"en_{part}_nv"] * 1e-9 / jitter.thermal_noise_density(res[f"r_{part}_ohm"], temp)
        print(f"{part}_noise_ratio = {ratios[part]:.4f}")
        if not RES_RATIO[0] <= ratios[part] <= RES_RATIO[1]:
            raise BenchError(f"res_high_po {part}: noise {ratios[part]:.3f} of sqrt(4kTR)")

    # the chain: every OUT rise after the settling time, back to the input
    ngspice(DECKS / "chain.sp", work, "chain.log")
    wave = jitter.read_waveform(work / "chain.dat", CHAIN_COLUMNS)
    rises = jitter.crossings(wave["time"], wave["outv"], vdd / 2, +1, SETTLE_S)
    if len(rises) < OUT_RISES:
        raise BenchError(f"OUT rose {len(rises)} times after {SETTLE_S * 1e9:g} ns, {OUT_RISES} expected")

    # stages with no level from the chain: the buffer (linear, balanced) and the driver (servoed)
    inb = ngspice(DECKS / "inbuf.sp", work, "inbuf.log")
    if abs(inb["op_ck_dc_mv"]) > 1.0:
        raise BenchError(f"inbuf: CK not balanced at its operating point ({inb['op_ck_dc_mv']} mV)")
    drv = ngspice(DECKS / "outdrv.sp", work, "outdrv.log")
    check_servo(drv, "op_out_mv", vdd, "outdrv")
    noise = {"inbuf": spectrum(work, "inbuf"), "outdrv": spectrum(work, "outdrv")}

    per_edge_rule, per_edge_cal = [], []
    for number, t_rise in enumerate(rises[:OUT_RISES], start=1):
        edge = edge_chain(wave, t_rise, vdd)
        at = {name: (lambda col, tt=entry[0]: jitter.value_at(wave["time"], wave[col], tt))
              for name, entry in edge.items()}
        folder = work / f"edge{number}"
        folder.mkdir(exist_ok=True)
        shutil.copy(work / "signoff.spice", folder / "signoff.spice")
        write_op(folder, "div45", {"ckp0": at["q2"]("ckp"), "ckn0": at["q2"]("ckn"),
                                   "mc5p0": at["q2"]("mc5p"), "mc5n0": at["q2"]("mc5n"),
                                   "m2cm0": (at["q2"]("m2p") + at["q2"]("m2n")) / 2,
                                   "vbn0": at["q2"]("vbn")})
        write_op(folder, "lshift", {"vbn0": at["lckn"]("vbn"),
                                    "q2cm0": (at["lckn"]("q2p") + at["lckn"]("q2n")) / 2,
                                    "c0": at["lckn"]("tc"), "cb0": at["lckn"]("tcb"),
                                    "a0": at["lckn"]("ta"), "ab0": at["lckn"]("tab"),
                                    "r0": at["lckn"]("r"), "rb0": at["lckn"]("rb")})
        write_op(folder, "retime", {"lckp0": at["rb"]("lckp"), "lckn0": at["rb"]("lckn"),
                                    "c0": at["rb"]("tc"), "cb0": at["rb"]("tcb"), "m0": at["rb"]("rm"),
                                    "mb0": at["rb"]("rmb"), "r0": at["rb"]("r")})
        d45 = ngspice(DECKS / "div45.sp", folder, "div45.log")
        if abs(d45["op_q2_dc_mv"]) > 1.0:
            raise BenchError(f"div45: Q2 not at its crossing ({d45['op_q2_dc_mv']} mV)")
        check_servo(ngspice(DECKS / "lshift.sp", folder, "lshift.log"), "op_lckn_mv", vdd, "lshift")
        check_servo(ngspice(DECKS / "retime.sp", folder, "retime.log"), "op_rb_mv", vdd, "retime")
        for stage in ("div45", "lshift", "retime"):
            noise[stage] = spectrum(folder, stage)

        rule = stage_sigmas(noise, edge, 1.0)
        per_edge_rule.append(rule)
        per_edge_cal.append(stage_sigmas(noise, edge, ratio))
        for stage, (sigma, v_n, slope, f_bw) in rule.items():
            band = f"input-referred up to {f_bw / 1e9:.3g} GHz" if f_bw else "output, 1 MHz to 100 GHz"
            print(f"edge {number} {stage}: v_n {v_n * 1e6:.1f} uV ({band}), slope {slope / 1e9:.3g} V/ns, "
                  f"sigma {sigma * 1e15:.1f} fs")

    rule, cal = worst_edges(per_edge_rule), worst_edges(per_edge_cal)
    for stage in STAGES:
        sigma, v_n, slope, f_bw = rule[stage]
        print(f"vn_{stage}_uv = {v_n * 1e6:.2f}")
        print(f"slope_{stage}_v_per_ns = {slope / 1e9:.4g}")
        if f_bw:
            print(f"fbw_{stage}_ghz = {f_bw / 1e9:.4g}")
        print(f"sigma_{stage}_fs = {cal[stage][0] * 1e15:.2f}")
    sigmas_rule = {stage: entry[0] for stage, entry in rule.items()}
    sigmas = {stage: entry[0] for stage, entry in cal.items()}
    f_out = fin / DIVIDE_BY
    print(f"largest stage: {jitter.largest_stage(sigmas)}")
    print(f"sigma_rule_fs = {jitter.total_sigma(sigmas_rule) * 1e15:.2f}")
    print(f"pn_floor_rule_dbc = {jitter.floor_dbc(f_out, jitter.total_sigma(sigmas_rule)):.2f}")
    if uncalibrated:
        print("uncalibrated: the rule alone, no pn_floor_dbc (the calibration's own run)")
        return 0
    print(f"calibration: the limiting stages' sigma times {ratio:.3g}, the upper end of the 95% interval "
          f"of measured over predicted ({calibration['ratio']:.3g}, {calibration['ratio_95'][0]:.3g} to "
          f"{calibration['ratio_95'][1]:.3g}, {calibration['out_rises']} OUT rises at {calibration['corner']}); "
          f"record {CALIBRATION.relative_to(ROOT)}, made by {calibration['made_by']}")
    print(f"calibration_ratio = {calibration['ratio']:.4g}")
    print(f"calibration_factor = {ratio:.4g}")
    total = jitter.total_sigma(sigmas)
    print(f"sigma_total_fs = {total * 1e15:.2f}")
    print(f"pn_floor_dbc = {jitter.floor_dbc(f_out, total):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
