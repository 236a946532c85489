#!/usr/bin/env python3
"""The phase-noise rule's calibration on transistors: a seeded noise source at the level shifter's input.

    python3 benches/noise/calibrate.py RUN_FOLDER RECORD --command "make noise-calibrate"

RUN_FOLDER is a noise bench's run folder at one corner (signoff sim signoff/husdiv.toml noise
--corner tt --out ...: spec/noise/tt), whose chain, level-shifter spectrum and signoff.spice this
script reads. It writes RECORD, a short generated file that benches/noise/run.py reads.

The source: white noise of density e_src = K_SOURCE * v_in / sqrt(f_bw - F_MIN), K_SOURCE times the
level shifter's own input-referred noise over the rule's band (v_in over F_MIN to f_bw, from its
.noise spectrum at the bench's first edge), as a PWL of seeded normal samples every T_SAMPLE,
linear between them. Its one-sided density is

    S_src(f) = 2 sigma_s^2 T sinc^4(f T)      (sigma_s: the samples' rms; flat to 1% up to 0.05/T)

so sigma_s = e_src / sqrt(2 T). It is added to Q2 at the level shifter's input in the chain's
transient (calibrate.sp), once with the source at zero (the same PWL points, so the same step
control) and once sized. The rule's prediction for that source, at the level shifter's input:

    sigma_pred = sqrt(integral from F_MIN to f_bw of S_src(f) df) / s_in

with f_bw = 0.35 / t_r and s_in, Q2's 10-90% time and slope on the edge that each OUT rise
follows (the noiseless run's own edges). The measurement: sigma_meas, the rms about their mean of
the shifts of OUT's rises (noisy minus noiseless), every rise after the settling time, with a 95%
interval from the chi-square law of n - 1 degrees of freedom. ratio = sigma_meas / sigma_pred.
CK's shifts (upstream of the source: the simulator's step control alone) give the floor; Q2's, at
div45's output, show how far the source moves Q2 itself through the level shifter's input.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(HERE))
import jitter  # noqa: E402
import run as bench  # noqa: E402

SEED = 20260319          # the source's samples: numpy's default generator from this seed
T_SAMPLE = 10e-12        # PWL points every 10 ps: S_src within 1% of white to 5 GHz, -3 dB at 32 GHz
K_SOURCE = 1.0           # the level shifter's own input-referred noise (the floor, CK's shifts, is ~1 fs)
OUT_RISES = 48           # OUT rises compared after the settling time
SETTLE_S = bench.SETTLE_S
WAVE_COLUMNS = ["ckp", "ckn", "q2p", "q2n", "q2pl", "q2nl", "lckn", "rb", "outv", "nsrc"]
Z_975 = 1.959964         # the normal law's 97.5% point


class CalibrationError(Exception):
    pass


# EQUATIONS
def source_density(f, sigma_s, t_sample):
    """One-sided density of a PWL of independent samples (rms sigma_s, every t_sample), V^2/Hz."""
    x = np.pi * np.asarray(f, dtype=float) * t_sample
    sinc = np.where(x == 0, 1.0, np.sin(x) / np.where(x == 0, 1.0, x))
    return 2.0 * sigma_s ** 2 * t_sample * sinc ** 4


def source_noise(sigma_s, t_sample, f_max, f_min=jitter.F_MIN_HZ, points=4001):
    """sqrt(integral from f_min to f_max of S_src(f) df), trapezoids on a fine linear grid."""
    if not 0 < f_min < f_max:
        raise ValueError("the band must be 0 < f_min < f_max")
    f = np.linspace(f_min, f_max, points)
    return math.sqrt(float(np.trapezoid(source_density(f, sigma_s, t_sample), f)))


def chi2_quantile(p, dof):
    """The chi-square law's p quantile, Wilson and Hilferty's cube (within 1% from 10 degrees)."""
    z = {0.025: -Z_975, 0.975: Z_975}[p]
    a = 2.0 / (9.0 * dof)
    return dof * (1.0 - a + z * math.sqrt(a)) ** 3


def spread(shifts):
    """(rms about the mean, low and high ends of its 95% interval) of a list of shifts."""
    n = len(shifts)
    if n < 10:
        raise ValueError(f"{n} shifts: at least 10 are needed for an interval")
    s = float(np.std(np.asarray(shifts, dtype=float), ddof=1))
    dof = n - 1
    return s, s * math.sqrt(dof / chi2_quantile(0.975, dof)), s * math.sqrt(dof / chi2_quantile(0.025, dof))


def paired_shifts(clean, noisy, tolerance):
    """noisy - clean for each clean time, matched to the nearest noisy one; a missing edge fails."""
    if len(clean) != len(noisy):
        raise ValueError(f"{len(clean)} edges without the source, {len(noisy)} with it")
    shifts = [b - a for a, b in zip(clean, noisy)]
    if any(abs(d) > tolerance for d in shifts):
        raise ValueError(f"an edge moved by more than {tolerance:.3g} s: the edges do not pair")
    return shifts


# THE DECKS
def write_source(path, n_points, t_sample, seed):
    """The unit-variance PWL source, one pair a line."""
    values = np.random.default_rng(seed).standard_normal(n_points)
    lines = [f"* written by benches/noise/calibrate.py: {n_points} normal samples of unit variance "
             f"every {t_sample:g} s, numpy default_rng({seed})",
             "vnsrc nsrc 0 pwl("]
    lines += [f"+ {k * t_sample:.6e} {v:.6f}" for k, v in enumerate(values)]
    lines.append("+ )")
    path.write_text("\n".join(lines) + "\n")
    return values


def write_husdiv_cal(path):
    """spice/husdiv.spice with the source in series with Q2's lines at the level shifter's input."""
    text = (ROOT / "spice" / "husdiv.spice").read_text()
    head = ".subckt husdiv VDD VSS INP INN IREF MC RSTN PD OUT\n"
    shifter = "xlshift VDD VSS q2p q2n vbn hold lckp lckn lshift\n"
    if text.count(head) != 1 or text.count(shifter) != 1 or text.count(".ends husdiv") != 1:
        raise CalibrationError("spice/husdiv.spice: the top level or its level shifter line has changed")
    text = text.replace(head, ".subckt husdiv_cal VDD VSS INP INN IREF MC RSTN PD OUT nsrc\n")
    text = text.replace(shifter, "* the calibration source, half on each line of Q2\n"
                        "ecalp q2pl q2p vol='kcal * v(nsrc) / 2'\n"
                        "ecaln q2nl q2n vol='-kcal * v(nsrc) / 2'\n"
                        "xlshift VDD VSS q2pl q2nl vbn hold lckp lckn lshift\n")
    text = text.replace(".ends husdiv", ".ends husdiv_cal")
    path.write_text("* written by benches/noise/calibrate.py from spice/husdiv.spice\n" + text)


def run_deck(folder, log_name):
    log = folder / log_name
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(HERE / "calibrate.sp")], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if status != 0 or errors or "chain_done = 1" not in text:
        raise CalibrationError(f"calibrate.sp failed (exit {status}) in {log}: {' | '.join(errors[:3])}")


def read_wave(path):
    table = jitter.read_waveform(path, WAVE_COLUMNS)
    return {name: np.asarray(values) for name, values in table.items()}


# THE CALIBRATION
def lshift_input_noise(run_folder, chain, vdd):
    """The bench's first OUT rise: Q2's edge there, f_bw and the level shifter's v_in up to f_bw."""
    out_rises = jitter.crossings(chain["time"], chain["outv"], vdd / 2, +1, SETTLE_S)
    if not out_rises:
        raise CalibrationError("the bench's chain has no OUT rise after the settling time")
    edge = bench.edge_chain(chain, out_rises[0], vdd)
    f_bw = jitter.edge_bandwidth(edge["q2"][2])
    freq, density, gain = jitter.read_spectrum(run_folder / "edge1" / "lshift_noise.dat")
    if gain is None:
        raise CalibrationError("the level shifter's spectrum has no input-referred column")
    return edge, f_bw, jitter.input_noise(freq, density, gain, f_bw)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("record", type=Path)
    parser.add_argument("--command", required=True, help="the command that made the record")
    parser.add_argument("--rises", type=int, default=OUT_RISES)
    args = parser.parse_args(argv)
    folder = args.run_folder.resolve()
    for name in ("signoff.spice", "params.spice", "chain.dat", "edge1/lshift_noise.dat", "header.spice"):
        if not (folder / name).is_file():
            raise CalibrationError(f"{folder / name}: missing (run the noise bench first)")
    header = (folder / "header.spice").read_text()
    corner = header.splitlines()[0].lstrip("* ").split()[0]
    vdd = float(re.search(r"^\.param vdd=(\S+)", header, re.M).group(1))
    params = (folder / "params.spice").read_text()
    fin = float(re.search(r"fin=(\S+)", params).group(1))
    ain = float(re.search(r"ain=(\S+)", params).group(1))

    # sizing from .noise: the level shifter's own input-referred noise over the rule's band
    chain = jitter.read_waveform(folder / "chain.dat", bench.CHAIN_COLUMNS)
    edge, f_bw, v_in = lshift_input_noise(folder, chain, vdd)
    e_src = K_SOURCE * v_in / math.sqrt(f_bw - jitter.F_MIN_HZ)
    kcal = e_src / math.sqrt(2.0 * T_SAMPLE)
    print(f"{corner}: level shifter v_in {v_in * 1e6:.1f} uV up to f_bw {f_bw / 1e9:.3g} GHz "
          f"(Q2 10-90% {edge['q2'][2] * 1e12:.1f} ps, slope {edge['q2'][1] / 1e9:.3g} V/ns); "
          f"source {e_src * 1e9:.2f} nV/sqrt(Hz), samples {kcal * 1e3:.3f} mV rms every {T_SAMPLE * 1e12:g} ps")

    work = folder.parent / f"{folder.name}-calibrate"
    work.mkdir(exist_ok=True)
    shutil.copy(folder / "signoff.spice", work / "signoff.spice")
    spiceinit = folder.parents[2] / "spice" / ".spiceinit"      # signoff's ngspice settings for the run
    if not spiceinit.is_file():
        raise CalibrationError(f"{spiceinit}: missing (the run folder is not a signoff sim's)")
    shutil.copy(spiceinit, work / ".spiceinit")
    t_stop = SETTLE_S + (args.rises + 0.9) * bench.DIVIDE_BY / fin   # RB rises again after the last
    write_source(work / "calsrc.spice", int(t_stop / T_SAMPLE) + 2, T_SAMPLE, SEED)
    write_husdiv_cal(work / "husdiv_cal.spice")

    waves, seconds = {}, {}
    for name, k in (("clean", 0.0), ("noisy", kcal)):
        (work / "params.spice").write_text(f".param fin={fin:.9g} ain={ain:.9g} t_stop={t_stop:.9g} kcal={k:.9g}\n")
        if not (work / f"{name}.dat").is_file() or os.environ.get("CALIBRATE_RERUN"):
            start = time.time()
            run_deck(work, f"{name}.log")
            shutil.move(work / "calibrate.dat", work / f"{name}.dat")
            (work / f"{name}.seconds").write_text(f"{time.time() - start:.0f}\n")
        seconds[name] = float((work / f"{name}.seconds").read_text())
        waves[name] = jitter.read_waveform(work / f"{name}.dat", WAVE_COLUMNS)
        print(f"{name}: kcal {k * 1e3:.3f} mV, {seconds[name]:.0f} s")

    clean, noisy = waves["clean"], waves["noisy"]
    # the source as run: the time-weighted rms of what the noisy run added to Q2 (2/3 of the
    # samples' variance, from the linear interpolation)
    drive = np.asarray(noisy["q2pl"]) - np.asarray(noisy["q2nl"]) - (np.asarray(noisy["q2p"]) - np.asarray(noisy["q2n"]))
    period = bench.DIVIDE_BY / fin
    # the first `rises` OUT rises after the settling time, and the LCKN rises up to the last of them
    out_clean = jitter.crossings(clean["time"], clean["outv"], vdd / 2, +1, SETTLE_S)[:args.rises]
    out_noisy = jitter.crossings(noisy["time"], noisy["outv"], vdd / 2, +1, SETTLE_S - period / 4)
    out_noisy = [t for t in out_noisy if t > out_clean[0] - period / 4][:len(out_clean)]
    if len(out_clean) < args.rises:
        raise CalibrationError(f"{len(out_clean)} OUT rises after the settling time, {args.rises} expected")
    shifts_out = paired_shifts(out_clean, out_noisy, period / 8)
    lck_clean = [t for t in jitter.crossings(clean["time"], clean["lckn"], vdd / 2, +1, SETTLE_S)
                 if t < out_clean[-1]]
    lck_noisy = [t for t in jitter.crossings(noisy["time"], noisy["lckn"], vdd / 2, +1, SETTLE_S - period / 64)
                 if t > lck_clean[0] - period / 64]
    shifts_lck = paired_shifts(lck_clean[:len(lck_noisy)], lck_noisy[:len(lck_clean)], period / 64)
    # Q2 at div45's output (moved by the source through the level shifter's input capacitance) and
    # CK (upstream: the simulator's step control alone, the floor)
    shifts_up = {}
    for name, plus, minus in (("q2", "q2p", "q2n"), ("ck", "ckp", "ckn")):
        vc = [p - n for p, n in zip(clean[plus], clean[minus])]
        vn = [p - n for p, n in zip(noisy[plus], noisy[minus])]
        t_clean = [t for t in jitter.crossings(clean["time"], vc, 0.0, -1, SETTLE_S) if t < out_clean[-1]]
        t_noisy = [t for t in jitter.crossings(noisy["time"], vn, 0.0, -1, SETTLE_S - period / 64)
                   if t > t_clean[0] - period / 64][:len(t_clean)]
        shifts_up[name] = paired_shifts(t_clean, t_noisy, period / 64)

    # the prediction, edge by edge from the noiseless run's own Q2 edges
    preds, t_rs, slopes = [], [], []
    for t_out in out_clean:
        e = bench.edge_chain(clean, t_out, vdd)
        f_edge = jitter.edge_bandwidth(e["q2"][2])
        v_src = source_noise(kcal, T_SAMPLE, f_edge)
        preds.append(v_src / e["q2"][1])
        t_rs.append(e["q2"][2])
        slopes.append(e["q2"][1])
    sigma_pred = math.sqrt(sum(p * p for p in preds) / len(preds))
    meas, lo, hi = spread(shifts_out)
    meas_lck, lo_lck, hi_lck = spread(shifts_lck)
    floor = spread(shifts_up["ck"])[0]
    kickback = spread(shifts_up["q2"])[0]
    t_n = np.asarray(noisy["time"])
    keep = t_n > SETTLE_S
    drive_rms = math.sqrt(float(np.trapezoid(drive[keep] ** 2, t_n[keep])) / float(t_n[keep][-1] - t_n[keep][0]))
    ratio = meas / sigma_pred
    lines = [
        f"# generated by {args.command} (benches/noise/calibrate.py); do not edit",
        f"# the noise rule's calibration: a seeded source at the level shifter's input in the chain's transient",
        f'corner = "{corner}"',
        f"fin_hz = {fin:.6g}",
        f"ain_vppd = {ain:.6g}",
        f"seed = {SEED}",
        f"t_sample_ps = {T_SAMPLE * 1e12:.6g}",
        f"k_source = {K_SOURCE:.6g}",
        f"lshift_vin_uv = {v_in * 1e6:.4g}",
        f"source_nv_per_rthz = {e_src * 1e9:.4g}",
        f"source_rms_mv = {drive_rms * 1e3:.4g}",
        f"q2_t10_90_ps = {np.mean(t_rs) * 1e12:.4g}",
        f"f_bw_ghz = {0.35 / np.mean(t_rs) / 1e9:.4g}",
        f"q2_slope_v_per_ns = {np.mean(slopes) / 1e9:.4g}",
        f"out_rises = {len(shifts_out)}",
        f"sigma_pred_fs = {sigma_pred * 1e15:.4g}",
        f"sigma_meas_fs = {meas * 1e15:.4g}",
        f"sigma_meas_95_fs = [{lo * 1e15:.4g}, {hi * 1e15:.4g}]",
        f"ratio = {ratio:.4g}",
        f"ratio_95 = [{lo / sigma_pred:.4g}, {hi / sigma_pred:.4g}]",
        f"lckn_rises = {len(shifts_lck)}",
        f"sigma_lckn_fs = {meas_lck * 1e15:.4g}",
        f"ratio_lckn = {meas_lck / sigma_pred:.4g}",
        f"ratio_lckn_95 = [{lo_lck / sigma_pred:.4g}, {hi_lck / sigma_pred:.4g}]",
        f"floor_ck_fs = {floor * 1e15:.4g}",
        f"q2_shift_fs = {kickback * 1e15:.4g}",
        f"mean_shift_out_fs = {np.mean(shifts_out) * 1e15:.4g}",
        f"seconds_clean = {seconds['clean']:.0f}",
        f"seconds_noisy = {seconds['noisy']:.0f}",
    ]
    args.record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CalibrationError, ValueError, OSError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        sys.exit(1)
