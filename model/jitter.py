#!/usr/bin/env python3
"""Husdiv additive jitter and phase-noise floor: an estimate from .noise and a short transient.

ngspice has no periodic noise analysis and its devices are silent in transient, so each stage on
OUT's path is linearised at its crossing: its output noise, integrated over the band, moves the
crossing by that noise over the slope the edge has there.

    v_n,i^2   = integral from F_MIN to F_MAX of e_n,i(f)^2 df          (.noise at the crossing)
    s_i       = s_out,i                       (a linear stage: buffer, MCML latch)
              = max(s_out,i, A_0,i * s_in,i)  (a limiting stage: its gain at the crossing A_0 is
                                               larger than its edge's s_out/s_in, so its noise is
                                               taken to its input and over the input's slope)
    sigma_i   = v_n,i / s_i
    sigma_t   = sqrt(sum of sigma_i^2)        (the stages' noises are independent)
    L         = 4 pi^2 f_out sigma_t^2        (white floor of edges with rms jitter sigma_t)

The band starts at F_MIN = 1 MHz: slower noise moves OUT's edges together over many periods and is
close-in phase noise, not the floor. Noise from 1 MHz up to f_out/2 is counted as if it were white,
which overstates the floor.
"""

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


def edge_slope(slope_out, gain0=0.0, slope_in=0.0):
    """The slope the stage's noise is divided by: its output's, or its gain times its input's."""
    if not (slope_out > 0 and math.isfinite(slope_out)):
        raise ValueError("the output slope must be positive and finite")
    if gain0 < 0 or slope_in < 0:
        raise ValueError("gain and input slope are magnitudes")
    return max(slope_out, gain0 * slope_in)


def sigma_t(v_n, slope_out, gain0=0.0, slope_in=0.0):
    """sigma_i = v_n / s: seconds for volts over volts per second."""
    if v_n < 0 or not math.isfinite(v_n):
        raise ValueError("noise must be a finite magnitude")
    return v_n / edge_slope(slope_out, gain0, slope_in)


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
    before `before`; the slope is taken between the two points around it, in V/s."""
    if edge not in (1, -1):
        raise ValueError("edge is +1 (rising) or -1 (falling)")
    for k in range(len(time) - 2, -1, -1):
        if time[k + 1] > before:
            continue
        v0, v1 = value[k] - level, value[k + 1] - level
        if (edge > 0 and v0 < 0 <= v1) or (edge < 0 and v0 > 0 >= v1):
            t0, t1 = time[k], time[k + 1]
            slope = (value[k + 1] - value[k]) / (t1 - t0)
            return t0 + (level - value[k]) / slope, slope
    raise ValueError(f"no {'rising' if edge > 0 else 'falling'} crossing of {level} before {before:.4g} s")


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
