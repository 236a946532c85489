#!/usr/bin/env python3
"""Husdiv additive jitter and phase-noise floor: an estimate from .noise and a short transient.

ngspice has no periodic noise analysis and its devices are silent in transient, so each stage on
OUT's path is linearised at its crossing (.noise there, with its real load), and its noise moves the
crossing by that noise over the slope of the edge it times.

A linear stage (the input buffer, div45's MCML latch): its output noise over the whole band, over its
output's slope,

    v_n,i^2   = integral from F_MIN to F_MAX of e_out,i(f)^2 df
    sigma_i   = v_n,i / s_out,i

A limiting stage (the level shifter, the retime flip-flop, the output driver): its output noise
referred to its input frequency by frequency, through its gain A_i(f) from its input to its output
at the crossing (onoise over inoise), over the band its input edge has, over its input's slope,

    t_r,i     = the 10-90% time of its input edge in the chain (between the levels before and
                after that edge)
    f_bw,i    = 0.35 / t_r,i                   (a one-pole edge's bandwidth)
    v_in,i^2  = integral from F_MIN to f_bw,i of (e_out,i(f) / |A_i(f)|)^2 df
    sigma_i   = c * v_in,i / s_in,i

c, the calibration ratio, is measured once on transistors (benches/noise/calibrate.py: a seeded
source at the level shifter's input in the chain's transient, OUT's spread over the rule's
prediction for that source; the noise bench takes the upper end of that ratio's 95% interval);
c = 1 is the rule uncalibrated. Then

    sigma_t   = sqrt(sum of sigma_i^2)         (the stages' noises are independent)
    L         = 4 pi^2 f_out sigma_t^2         (white floor of edges with rms jitter sigma_t)

The band starts at F_MIN = 1 MHz: slower noise moves OUT's edges together over many periods and is
close-in phase noise, not the floor. Noise from 1 MHz up to f_out/2 is counted as if it were white.
"""

import bisect
import math
from pathlib import Path

K_BOLTZMANN = 1.380649e-23
F_MIN_HZ = 1e6
F_MAX_HZ = 1e11
MIN_SPECTRUM_POINTS = 20


# EQUATIONS
def thermal_noise_density(r_ohm, temp_c):
    """A resistor's thermal noise density sqrt(4kTR), V/sqrt(Hz)."""
    if r_ohm <= 0:
        raise ValueError("resistance must be positive")
    return math.sqrt(4.0 * K_BOLTZMANN * (temp_c + 273.15) * r_ohm)


def integrated_noise(freq, density, f_min=F_MIN_HZ, f_max=F_MAX_HZ):
    """v_n = sqrt(integral of e_n(f)^2 df) over [f_min, f_max], trapezoids on the points given."""
    if len(freq) != len(density) or len(freq) < 2:
        raise ValueError("a spectrum needs matching frequency and density points")
    if freq[0] > f_min * (1 + 1e-9) or freq[-1] < f_max * (1 - 1e-9):
        raise ValueError(f"the spectrum ({freq[0]:.3g} to {freq[-1]:.3g} Hz) does not cover "
                         f"{f_min:.3g} to {f_max:.3g} Hz")
    total = 0.0
    for k in range(len(freq) - 1):
        f0, f1 = freq[k], freq[k + 1]
        if f1 <= f_min or f0 >= f_max:
            continue
        lo, hi = max(f0, f_min), min(f1, f_max)
        # density squared, linear between the points
        def s2(f):
            e = density[k] + (density[k + 1] - density[k]) * (f - f0) / (f1 - f0)
            return e * e
        total += 0.5 * (s2(lo) + s2(hi)) * (hi - lo)
    return math.sqrt(total)


def edge_bandwidth(t_rise):
    """f_bw = 0.35 / t_r: the bandwidth of a one-pole edge with 10-90% time t_r, Hz."""
    if not (t_rise > 0 and math.isfinite(t_rise)):
        raise ValueError("a 10-90% time must be positive and finite")
    return 0.35 / t_rise


def input_noise(freq, density, gain, f_max, f_min=F_MIN_HZ):
    """v_in = sqrt(integral from f_min to f_max of (e_out(f) / |A(f)|)^2 df): a limiting stage's
    output noise referred to its input point by point, then integrated as integrated_noise does."""
    if gain is None or len(gain) != len(freq):
        raise ValueError("referring noise to the input needs the gain at every frequency")
    if any(not (g > 0 and math.isfinite(g)) for g in gain):
        raise ValueError("gains are positive magnitudes")
    return integrated_noise(freq, [e / g for e, g in zip(density, gain)], f_min, f_max)


def sigma_t(v_n, slope):
    """sigma_i = v_n / s: seconds for volts over volts per second (a linear stage: its output noise
    over its output slope; a limiting stage: its input-referred noise over its input slope)."""
    if v_n < 0 or not math.isfinite(v_n):
        raise ValueError("noise must be a finite magnitude")
    if not (slope > 0 and math.isfinite(slope)):
        raise ValueError("the slope must be positive and finite")
    return v_n / slope


def sigma_limiting(freq, density, gain, t_rise_in, slope_in, ratio=1.0):
    """A limiting stage: sigma_i = c * v_in(F_MIN to 0.35 / t_r,in) / s_in."""
    if not (ratio > 0 and math.isfinite(ratio)):
        raise ValueError("the calibration ratio must be positive")
    return ratio * sigma_t(input_noise(freq, density, gain, edge_bandwidth(t_rise_in)), slope_in)


def total_sigma(stage_sigmas):
    """Independent stages add in power: sqrt(sum sigma_i^2)."""
    if not stage_sigmas:
        raise ValueError("no stages")
    return math.sqrt(sum(s * s for s in stage_sigmas.values()))


def largest_stage(stage_sigmas):
    """The stage with the largest sigma_i, whatever the order the stages are given in."""
    return max(sorted(stage_sigmas), key=lambda name: stage_sigmas[name])


def floor_dbc(f_out_hz, sigma_s):
    """L = 4 pi^2 f_out sigma_t^2, dBc/Hz."""
    if f_out_hz <= 0 or sigma_s <= 0:
        raise ValueError("frequency and jitter must be positive")
    return 10.0 * math.log10(4.0 * math.pi ** 2 * f_out_hz * sigma_s ** 2)


# READING THE SIMULATOR'S FILES
def _read_table(path, first, columns):
    """A wrdata table with a header line of vector names: {name: [values]}; any fault raises."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    names = lines[0]
    if not names or names[0] != first or any(c not in names for c in columns):
        raise ValueError(f"{path}: header {' '.join(names)!r} lacks {first} {' '.join(columns)}")
    table = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise ValueError(f"{path}:{number}: {len(row)} fields, {len(names)} expected")
        try:
            values = [float(x) for x in row]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(v) for v in values):
            raise ValueError(f"{path}:{number}: not finite")
        for name, value in zip(names, values):
            table[name].append(value)
    return table


def read_spectrum(path):
    """A .noise spectrum written by wrdata: frequency, onoise_spectrum and, where the deck injects
    its reference at the stage's input, inoise_spectrum. Returns (freq, e_n, gain or None)."""
    table = _read_table(path, "frequency", ["onoise_spectrum"])
    freq, onoise = table["frequency"], table["onoise_spectrum"]
    if len(freq) < MIN_SPECTRUM_POINTS:
        raise ValueError(f"{path}: {len(freq)} points, at least {MIN_SPECTRUM_POINTS} expected")
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise ValueError(f"{path}: frequencies not rising")
    if any(v < 0 for v in onoise) or not any(v > 0 for v in onoise):
        raise ValueError(f"{path}: noise densities must be positive")
    gain = None
    if "inoise_spectrum" in table:
        inoise = table["inoise_spectrum"]
        if any(v <= 0 for v in inoise):
            raise ValueError(f"{path}: input-referred densities must be positive")
        gain = [o / i for o, i in zip(onoise, inoise)]
    return freq, onoise, gain


def gain_at(freq, gain, f):
    """The stage's small-signal gain at f (the lowest point at or above it)."""
    for fk, gk in zip(freq, gain):
        if fk >= f * (1 - 1e-9):
            return gk
    raise ValueError(f"no gain point at or above {f:.3g} Hz")


def read_waveform(path, columns):
    """A transient written by wrdata with a time column: {name: [values]}."""
    table = _read_table(path, "time", columns)
    if len(table["time"]) < 3 or any(b < a for a, b in zip(table["time"], table["time"][1:])):
        raise ValueError(f"{path}: time must rise over three points at least")
    return table


def last_crossing(time, value, level, edge, before):
    """(time, slope) of the last crossing of level, rising (edge > 0) or falling (edge < 0), at or
    before `before` (a crossing at `before` itself counts: the segment that holds it is searched
    too); the slope is taken between the two points around it, in V/s."""
    if edge not in (1, -1):
        raise ValueError("edge is +1 (rising) or -1 (falling)")
    for k in range(min(len(time) - 2, bisect.bisect_right(time, before) - 1), -1, -1):
        v0, v1 = value[k] - level, value[k + 1] - level
        if (edge > 0 and v0 < 0 <= v1) or (edge < 0 and v0 > 0 >= v1):
            t0, t1 = time[k], time[k + 1]
            slope = (value[k + 1] - value[k]) / (t1 - t0)
            t = t0 + (level - value[k]) / slope
            if t <= before + 1e-6 * (t1 - t0):
                return t, slope
    raise ValueError(f"no {'rising' if edge > 0 else 'falling'} crossing of {level} before {before:.4g} s")


def first_crossing(time, value, level, edge, after):
    """Time of the first crossing of level in the given direction at or after `after`."""
    if edge not in (1, -1):
        raise ValueError("edge is +1 (rising) or -1 (falling)")
    for k in range(max(0, bisect.bisect_left(time, after) - 1), len(time) - 1):
        v0, v1 = value[k] - level, value[k + 1] - level
        if (edge > 0 and v0 < 0 <= v1) or (edge < 0 and v0 > 0 >= v1):
            t = time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])
            if t >= after:
                return t
    raise ValueError(f"no {'rising' if edge > 0 else 'falling'} crossing of {level} after {after:.4g} s")


def edge_10_90(time, value, t_mid, level, edge):
    """The 10-90% time of the edge that crosses level at t_mid (rising, edge > 0, or falling).
    Its levels are the extremes of the waveform between it and the crossings of the opposite
    direction before and after it (the edges on either side); both must be in the waveform."""
    t_before, _ = last_crossing(time, value, level, -edge, t_mid)
    t_after = first_crossing(time, value, level, -edge, t_mid)
    k0, k1 = bisect.bisect_left(time, t_before), bisect.bisect_right(time, t_mid)
    k2 = bisect.bisect_right(time, t_after)
    before, after = value[k0:k1], value[k1 - 1:k2]
    start, end = (min(before), max(after)) if edge > 0 else (max(before), min(after))
    if (end - start) * edge <= 0:
        raise ValueError(f"the edge at {t_mid:.4g} s does not move from one level to the other")
    v10, v90 = start + 0.1 * (end - start), start + 0.9 * (end - start)
    t10, _ = last_crossing(time, value, v10, edge, t_mid)
    t90 = first_crossing(time, value, v90, edge, t_mid)
    if not t_before <= t10 <= t_mid <= t90 <= t_after:
        raise ValueError(f"the edge at {t_mid:.4g} s leaves its levels' window")
    return t90 - t10


def crossings(time, value, level, edge, after):
    """Times of every crossing of level in the given direction after `after`."""
    found = []
    for k in range(len(time) - 1):
        if time[k] < after:
            continue
        v0, v1 = value[k] - level, value[k + 1] - level
        if (edge > 0 and v0 < 0 <= v1) or (edge < 0 and v0 > 0 >= v1):
            found.append(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))
    return found


def value_at(time, value, t):
    """Linear interpolation of a waveform at t."""
    for k in range(len(time) - 1):
        if time[k] <= t <= time[k + 1]:
            if time[k + 1] == time[k]:
                return value[k]
            return value[k] + (value[k + 1] - value[k]) * (t - time[k]) / (time[k + 1] - time[k])
    raise ValueError(f"{t:.4g} s is outside the waveform")
