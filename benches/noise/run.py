#!/usr/bin/env python3
"""noise: the phase-noise floor at OUT, an estimate from .noise through model/jitter.py.

A command bench: signoff runs it once a corner, from the project's root, with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP set (and SIGNOFF_FIN, SIGNOFF_AIN where a
row sets them). It runs the chain's transient (the whole IP dividing by 32), finds the edges that OUT's
rises follow back to the input, runs each stage's .noise deck at that stage's crossing, and prints
each stage's sigma_t in fs and pn_floor_dbc. Any failed simulation or check exits non-zero.
"""

import math
import os
import re
import shutil
import subprocess
import sys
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
    """Back from one OUT rise: RB's fall, LCKN's rise, Q2's fall and CK's fall before it."""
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
    return {"out": (t_out, abs(s_out)), "rb": (t_rb, abs(s_rb)), "lckn": (t_l, abs(s_l)),
            "q2": (t_q2, abs(s_q2)), "ck": (t_ck, abs(s_ck))}


def spectrum_noise(folder, stage):
    freq, density, gain = jitter.read_spectrum(folder / f"{stage}_noise.dat")
    v_n = jitter.integrated_noise(freq, density)
    gain0 = jitter.gain_at(freq, gain, jitter.F_MIN_HZ) if gain is not None else 0.0
    return v_n, gain0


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
    noise = {"inbuf": spectrum_noise(work, "inbuf"), "outdrv": spectrum_noise(work, "outdrv")}

    sigmas = {stage: 0.0 for stage in STAGES}
    worst = {}
    for number, t_rise in enumerate(rises[:OUT_RISES], start=1):
        edge = edge_chain(wave, t_rise, vdd)
        at = {name: (lambda col, tt=tt: jitter.value_at(wave["time"], wave[col], tt))
              for name, (tt, _) in edge.items()}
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
            noise[stage] = spectrum_noise(folder, stage)

        # each stage's noise over its slope: (v_n, gain, output slope, input slope)
        parts = {
            "inbuf": (noise["inbuf"][0], 0.0, edge["ck"][1], 0.0),
            "div45": (noise["div45"][0], 0.0, edge["q2"][1], 0.0),
            "lshift": (noise["lshift"][0], noise["lshift"][1], edge["lckn"][1], edge["q2"][1]),
            "retime": (noise["retime"][0], noise["retime"][1], edge["rb"][1], edge["lckn"][1]),
            "outdrv": (noise["outdrv"][0], noise["outdrv"][1], edge["out"][1], edge["rb"][1]),
        }
        for stage, (v_n, gain0, s_out, s_in) in parts.items():
            sigma = jitter.sigma_t(v_n, s_out, gain0, s_in)
            print(f"edge {number} {stage}: v_n {v_n * 1e6:.1f} uV, gain {gain0:.3g}, slope out "
                  f"{s_out / 1e9:.3g} V/ns, in {s_in / 1e9:.3g} V/ns, sigma {sigma * 1e15:.1f} fs")
            if sigma >= sigmas[stage]:
                sigmas[stage], worst[stage] = sigma, parts[stage]

    for stage in STAGES:
        v_n, gain0, s_out, s_in = worst[stage]
        print(f"vn_{stage}_uv = {v_n * 1e6:.2f}")
        print(f"slope_{stage}_v_per_ns = {jitter.edge_slope(s_out, gain0, s_in) / 1e9:.4g}")
        print(f"sigma_{stage}_fs = {sigmas[stage] * 1e15:.2f}")
    total = jitter.total_sigma(sigmas)
    f_out = fin / DIVIDE_BY
    print(f"largest stage: {jitter.largest_stage(sigmas)}")
    print(f"sigma_total_fs = {total * 1e15:.2f}")
    print(f"pn_floor_dbc = {jitter.floor_dbc(f_out, total):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
