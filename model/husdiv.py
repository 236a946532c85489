#!/usr/bin/env python3
"""Husdiv divider model: the least input against frequency, and OUT's edge shift under the rail's ripple.

Every parameter is fitted from block benches at one corner (`fit_*` below, from the figures that the
decks print as `name = value`); the equations are these.

SENSITIVITY (least input amplitude ain, mVppd at a matched 100-ohm load, against the input frequency f)

    ain_min(f) = ck_need(f) / gain(f)
    ck_need(f) = max(ck_min(f), ck_floor(f))               the clock swing the whole chain needs

    gain(f)    = k_term * k_in * a_buf(f) * k_out          pins' matched-load swing to div45's CK
    a_buf(f)   = a0 / sqrt(1 + (f / f_pole)^2)             the NMOS pair on its res_high_po loads,
                                                           loaded by the coupling cap and div45
    k_term                                                 the pins' swing over the matched load's:
                                                           100 ohm on chip against the source's 100
    k_in, k_out                                            the MIM couplings against the gate and CK loads

    ck_min(f)  = ck_notch + slope_below * (f_lock - f)     f below f_lock
               = ck_notch + slope_above * (f - f_lock)     f above f_lock
    f_lock     = 4 f_self                                  div45 pulled by its clock (injection
                                                           locking: the least swing grows with the
                                                           distance from 4 x its free Q2 frequency)
    ck_floor(f)                                            the least swing at which the level
                                                           shifter's outputs also swing to the rails
                                                           (div45_ckmin at 2.0, 2.5, 3.0 GHz), where
                                                           it is above div45's own; piecewise linear
                                                           between those points, flat beyond them

EDGE SHIFT (OUT's rising edge under a 50 mVpp rail square, peak to peak)

    shift_pp = q2_step_pp + |sum over the CMOS stages of d(delay)/d(vdd)| * ripple_vpp

    q2_step_pp                                             the pins-to-Q2 path's answer to the rail's
                                                           step (div45_step, its bias and CK kick)
    CMOS stages                                            level shifter, retime flop, OUT driver
                                                           (div8_delay: the retime edge stage by stage)

ADDITIVE JITTER: model/jitter.py (each stage's noise voltage over its slope, from .noise); this
model only hands it the stages' slopes when that file exists (see `additive_jitter`).
"""

import importlib
import math
import re
from dataclasses import dataclass
from pathlib import Path

FIGURE = re.compile(r"^(?P<name>[a-z][a-z0-9_]*) = (?P<value>\S+)\s*$")
RIPPLE_VPP = 0.050
# the V is fitted on the points within 0.55 GHz of f_lock (div45_ckmin runs six there); farther
# out the straight V is an extrapolation (make sensitivity plots the block bench's points beside it)
FIT_HALF_WIDTH_HZ = 0.55e9
# a floor point counts where the chain needs 10% more swing than div45 alone at the same frequency
# (the bench's own ck_min there, not the V's straight lines); at or under that, the need is div45's
FLOOR_OVER_V = 1.1


class ModelError(Exception):
    """A bench output that the model cannot be fitted from."""


# FIGURES FROM A BENCH'S LOG
def read_figures(path):
    """The `name = value` lines of an ngspice log; a name printed twice keeps its first value.

    A missing log, or a value that is not a finite number, is an error, never a zero.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no bench output")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise ModelError(f"{path}: {match['name']} = {match['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: {match['name']} is not finite")
        found.setdefault(match["name"], value)
    return found


def need(figures, name, where="bench"):
    if name not in figures:
        raise ModelError(f"{where}: no figure {name}")
    return figures[name]


def tagged(figures, prefix):
    """{frequency in Hz: value} of the figures named prefix + 'f<MHz>'."""
    result = {}
    for name, value in figures.items():
        if name.startswith(prefix + "f") and name[len(prefix) + 1:].isdigit():
            result[float(name[len(prefix) + 1:]) * 1e6] = value
    return dict(sorted(result.items()))


# SENSITIVITY
@dataclass(frozen=True)
class Buffer:
    k_term: float        # pins' swing over the matched load's
    k_in: float          # input coupling: pins to the pair's gates
    a0: float            # the pair's low-frequency gain, gates to drains (V/V)
    f_pole: float        # its pole with its real load (Hz)
    k_out: float         # output coupling: drains to div45's CK


@dataclass(frozen=True)
class Clock:
    f_lock: float        # 4 x div45's self-oscillation in its place (Hz)
    ck_notch: float      # least CK swing at f_lock (mVppd)
    slope_below: float   # its rise per Hz below f_lock (mVppd/Hz)
    slope_above: float   # its rise per Hz above f_lock (mVppd/Hz)
    floor: tuple = ()    # (f, mVppd) where the level shifter needs more swing than div45


def a_buf(buffer, f):
    return buffer.a0 / math.sqrt(1.0 + (f / buffer.f_pole) ** 2)


def gain(buffer, f):
    return buffer.k_term * buffer.k_in * a_buf(buffer, f) * buffer.k_out


def ck_min(clock, f):
    if f < clock.f_lock:
        return clock.ck_notch + clock.slope_below * (clock.f_lock - f)
    return clock.ck_notch + clock.slope_above * (f - clock.f_lock)


def ck_floor(clock, f):
    if not clock.floor:
        return 0.0
    points = sorted(clock.floor)
    if f <= points[0][0]:
        return points[0][1]
    if f >= points[-1][0]:
        return points[-1][1]
    for (f0, v0), (f1, v1) in zip(points, points[1:]):
        if f0 <= f <= f1:
            return v0 + (v1 - v0) * (f - f0) / (f1 - f0)
    raise ModelError(f"no floor segment holds {f:.4g} Hz")


def ck_need(clock, f):
    return max(ck_min(clock, f), ck_floor(clock, f))


def ain_min(buffer, clock, f):
    """Least input amplitude (mVppd at a matched load) at which the prescaler divides, at f."""
    return ck_need(clock, f) / gain(buffer, f)


def fit_buffer(figures):
    """From inbuf_gain: the ratios at 2.5 GHz, and a0, f_pole by least squares on 1/|a|^2 against f^2.

    1/|a|^2 = 1/a0^2 + f^2 / (a0^2 f_pole^2) is a straight line in f^2.
    """
    points = tagged(figures, "buf_gain_vv_")
    if len(points) < 3:
        raise ModelError(f"inbuf_gain: {len(points)} buf_gain_vv_f* figures, 3 needed")
    if any(value <= 0 for value in points.values()):
        raise ModelError("inbuf_gain: a buffer gain is not positive")
    xs = [f ** 2 for f in points]
    ys = [1.0 / value ** 2 for value in points.values()]
    slope, intercept = line_fit(xs, ys)
    if intercept <= 0 or slope <= 0:
        raise ModelError(f"inbuf_gain: the buffer's gains fit no single pole ({intercept:.3g}, {slope:.3g})")
    a0 = 1.0 / math.sqrt(intercept)
    f_pole = math.sqrt(intercept / slope)
    ratios = {name: need(figures, name, "inbuf_gain") for name in ("k_term", "k_in", "k_out")}
    for name, value in ratios.items():
        if not 0.0 < value <= 1.5:
            raise ModelError(f"inbuf_gain: {name} = {value} is no ratio")
    return Buffer(ratios["k_term"], ratios["k_in"], a0, f_pole, ratios["k_out"])


def fit_clock(figures, half_width=FIT_HALF_WIDTH_HZ):
    """From div45_ckmin: f_lock, and the V's notch and slopes by least squares with a shared notch.

    Points farther than half_width from f_lock, where 200 mVppd did not divide (-1), or where the bisection's lowest
    amplitude divided (no threshold seen) are left out; at least two points on each side of f_lock are needed.
    """
    f_lock = need(figures, "f_self_x4_ghz", "div45_ckmin") * 1e9
    if f_lock <= 0:
        raise ModelError("div45_ckmin: div45 does not self-oscillate in its place")
    ck = tagged(figures, "ck_min_mvppd_")
    ain = tagged(figures, "ain_min_mvppd_")
    if not ck or set(ck) != set(ain):
        raise ModelError("div45_ckmin: ck_min and ain_min figures do not pair")
    usable = {f: v for f, v in ck.items() if v > 0 and ain[f] > 1.0 + 1e-9 and abs(f - f_lock) <= half_width}
    below = {f: v for f, v in usable.items() if f < f_lock}
    above = {f: v for f, v in usable.items() if f >= f_lock}
    if len(below) < 2 or len(above) < 2:
        raise ModelError(f"div45_ckmin: {len(below)} points below and {len(above)} above "
                         f"{f_lock / 1e9:.3f} GHz, two each needed")
    # ck = notch + slope_below * (f_lock - f) or notch + slope_above * (f - f_lock): three unknowns
    rows = [(1.0, f_lock - f, 0.0, v) for f, v in below.items()] + \
           [(1.0, 0.0, f - f_lock, v) for f, v in above.items()]
    notch, s_below, s_above = least_squares(rows)
    if s_below <= 0 or s_above <= 0:
        raise ModelError("div45_ckmin: the least swing does not grow away from f_lock")
    v = Clock(f_lock, max(notch, 0.0), s_below, s_above)
    # the level shifter's floor: the chain's least swing where it is above the V (-1: the chain did
    # not divide up to the bisection's top, a point the floor cannot use)
    chain = tagged(figures, "ck_floor_mvppd_")
    if not chain:
        raise ModelError("div45_ckmin: no ck_floor_mvppd_f* figures")
    missing = sorted(f for f in chain if f not in ck)
    if missing:
        raise ModelError(f"div45_ckmin: no ck_min figure beside the floor at {missing[0] / 1e9:g} GHz")
    floor = tuple(sorted((f, value) for f, value in chain.items()
                         if value > 0 and ck[f] > 0 and value > FLOOR_OVER_V * ck[f]))
    return Clock(f_lock, v.ck_notch, s_below, s_above, floor)


def line_fit(xs, ys):
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise ModelError("a line through points at one abscissa")
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return slope, my - slope * mx


def least_squares(rows):
    """Solve the normal equations of rows (a1, a2, a3, y) for three unknowns."""
    size = 3
    m = [[sum(r[i] * r[j] for r in rows) for j in range(size)] + [sum(r[i] * r[3] for r in rows)]
         for i in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(m[r][col]))
        if abs(m[pivot][col]) < 1e-300:
            raise ModelError("the V fit is singular")
        m[col], m[pivot] = m[pivot], m[col]
        for r in range(size):
            if r != col:
                k = m[r][col] / m[col][col]
                m[r] = [a - k * b for a, b in zip(m[r], m[col])]
    return [m[i][size] / m[i][i] for i in range(size)]


# EDGE SHIFT
CMOS_STAGES = ("out_lshift", "out_flop", "out_driver")


@dataclass(frozen=True)
class EdgePath:
    q2_step_pp_ps: float        # pins to Q2: peak-to-peak answer to the rail's step
    stage_ps_per_v: tuple       # each CMOS stage's d(delay)/d(vdd), ps/V, in CMOS_STAGES order


def fit_edge_path(step_figures, div8_figures):
    q2 = need(step_figures, "q2_step_pp_ps", "div45_step")
    if q2 < 0:
        raise ModelError("div45_step: the stepped and steady Q2 edges do not pair")
    stages = tuple(need(div8_figures, f"{stage}_ps_per_v", "div8_delay") for stage in CMOS_STAGES)
    return EdgePath(q2, stages)


def edge_shift_ps(path, ripple_vpp=RIPPLE_VPP):
    return path.q2_step_pp_ps + abs(sum(path.stage_ps_per_v)) * ripple_vpp


# ADDITIVE JITTER
def additive_jitter():
    """The place of the additive jitter: model/jitter.py, written apart (each stage's noise voltage
    over its slope, from .noise). Returns that module, or None while the file is absent."""
    if not (Path(__file__).resolve().parent / "jitter.py").is_file():
        return None
    return importlib.import_module("jitter")
