#!/usr/bin/env python3
"""Husdiv divider model: the least input against frequency, and OUT's edge shift under the rail's ripple.

Every parameter is fitted from block benches at one corner (`fit_*` below, from the figures that the
decks print as `name = value`); the equations are these.

SENSITIVITY (least input amplitude ain, mVppd at a matched 100-ohm load, against the input frequency f)

    ain_min(f) = ck_need(f) / gain(f)
    ck_need(f) = max(ck_min(f), ck_floor(f))               the clock swing the whole chain needs

    gain(f)    = k_term(f) * k_in(f) * a_pair(f) * k_out(f)   pins' matched-load swing to div45's CK
    a_pair(f)  = a0 / sqrt(1 + (f / f_pole)^2)             the NMOS pair on its res_high_po loads,
                                                           loaded by the coupling cap and div45
    k_term(f)                                              the pins' swing over the matched load's:
                                                           100 ohm on chip against the source's 100
    k_in(f), k_out(f)                                      the MIM couplings against the gate and CK
                                                           loads; each ratio linear between its points
                                                           (inbuf_gain, .ac at 2.0 and 3.0 GHz)

    ck_min(f)  = ck_notch + slope_below * (f_lock - f)     f below f_lock
               = ck_notch + slope_above * (f - f_lock)     f above f_lock
    f_lock     = 4 f_self                                  div45 pulled by its clock (injection
                                                           locking: the least swing grows with the
                                                           distance from 4 x its free Q2 frequency);
                                                           div45_ckmin: div45 alone, from a source
                                                           with the buffer's output network

    ck_floor(f_k) = the CK swing at which q2(ck, f_k) = q2_need(f_k)
    q2_need(f_k)                                           the level shifter's least Q2 swing for
                                                           rail-to-rail outputs (lshift_q2min)
    q2(ck, f_k)                                            div45's Q2 swing against its CK swing
                                                           (div45_ckmin's sweep from its least swing up)
    ck_floor(f)                                            linear between the points f_k, flat beyond

HELD OUT: the model's own figure is ain_min(2.5 GHz) (model_agreement). No block's fit point lies
within 0.1 GHz of it (`held_out` refuses one), so that the figure is a prediction from fits elsewhere.

EDGE SHIFT (OUT's rising edge under a 50 mVpp rail square, peak to peak over one ripple period)

    shift_pp = front_pp + cmos_pp                          where the two move OUT the same way
             = |front_pp - cmos_pp|                        where they oppose (hilo of opposite signs)

    front_pp                                               the front end's answer (bias, buffer, div45
                                                           on the stepping rail) at OUT, the CMOS
                                                           stages on a steady rail fed Q2 less its ride
                                                           on the rail: Q2's crossing (q2_step_pp,
                                                           div45_step) and its levels and the level
                                                           shifter's bias (cmos_step)
    cmos_pp    = cmos_own_pp + threshold                   the CMOS stages' own answer (level shifter,
                                                           div8, retime flop, driver on the stepping
                                                           rail, Q2 riding on it), OUT at the centre's
                                                           half rail as the ripple bench reads it
                                                           (cmos_step); cmos_own_pp at their own half
                                                           rail, threshold the difference
    hilo                                                   each answer's mean shift in the rail's high
                                                           half less that in its low half (its sign is
                                                           the direction); each pp the worst of twelve
                                                           phases of the step over one output period

ADDITIVE JITTER: model/jitter.py (each stage's noise voltage over its slope, from .noise); this
model only hands it the stages' slopes when that file exists (see `additive_jitter`).
"""

import importlib
import math
import re
from dataclasses import dataclass
from pathlib import Path

FIGURE = re.compile(r"^(?P<name>[a-z][a-z0-9_]*) = (?P<value>\S+)\s*$")
# the model's own figure: the least input at 2.5 GHz (the row model_agreement); no block's fit point
# lies within 0.1 GHz of it, so that the figure is a prediction from fits elsewhere
FIGURE_HZ = 2.5e9
HELD_GUARD_HZ = 0.1e9
# the V is fitted on the points within 0.7 GHz of f_lock (div45_ckmin runs six there and four fixed
# ones); farther out the straight V is an extrapolation
FIT_HALF_WIDTH_HZ = 0.7e9


class ModelError(Exception):
    """A bench output that the model cannot be fitted from."""


# FIGURES FROM A BENCH'S LOG
def read_figures(path):
    """The `name = value` lines of an ngspice log; a name printed twice keeps its first value.

    A missing log, or a value that is not a finite number, is an error, never a zero.
    """
    return {name: values[0] for name, values in read_phase_figures(path).items()}


def read_phase_figures(path):
    """Every value of each `name = value` line of an ngspice log, in order (a bench that runs several
    phases prints a figure once a phase). A missing log, or a value that is not a finite number, is
    an error, never a zero."""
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
        found.setdefault(match["name"], []).append(value)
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
    k_term: tuple        # ((f, ratio), ...): the pins' swing over the matched load's
    k_in: tuple          # ((f, ratio), ...): input coupling, pins to the pair's gates
    a0: float            # the pair's low-frequency gain, gates to drains (V/V)
    f_pole: float        # its pole with its real load (Hz)
    k_out: tuple         # ((f, ratio), ...): output coupling, drains to div45's CK


@dataclass(frozen=True)
class Clock:
    f_lock: float        # 4 x div45's self-oscillation (Hz)
    ck_notch: float      # least CK swing at f_lock (mVppd)
    slope_below: float   # its rise per Hz below f_lock (mVppd/Hz)
    slope_above: float   # its rise per Hz above f_lock (mVppd/Hz)
    floor: tuple = ()    # ((f, mVppd), ...): the level shifter's floor at its points, 0 where none


def held_out(frequencies, where, figure_hz=FIGURE_HZ, guard_hz=HELD_GUARD_HZ):
    """No fit point within guard_hz of the model's own figure's frequency: the prediction is made
    from fits elsewhere. A point inside the guard is an error, never dropped in silence."""
    near = sorted(f for f in frequencies if abs(f - figure_hz) < guard_hz)
    if near:
        raise ModelError(f"{where}: a fit point at {near[0] / 1e9:g} GHz, within {guard_hz / 1e9:g} GHz "
                         f"of the model's own figure at {figure_hz / 1e9:g} GHz")


def piecewise(points, f):
    """Linear between the points (f, value), flat beyond the first and the last."""
    points = sorted(points)
    if not points:
        raise ModelError("no points to interpolate")
    if f <= points[0][0]:
        return points[0][1]
    if f >= points[-1][0]:
        return points[-1][1]
    for (f0, v0), (f1, v1) in zip(points, points[1:]):
        if f0 <= f <= f1:
            return v0 + (v1 - v0) * (f - f0) / (f1 - f0)
    raise ModelError(f"no segment holds {f:.4g} Hz")


def a_pair(buffer, f):
    return buffer.a0 / math.sqrt(1.0 + (f / buffer.f_pole) ** 2)


def gain(buffer, f):
    return piecewise(buffer.k_term, f) * piecewise(buffer.k_in, f) * a_pair(buffer, f) * \
        piecewise(buffer.k_out, f)


def ck_min(clock, f):
    if f < clock.f_lock:
        return clock.ck_notch + clock.slope_below * (clock.f_lock - f)
    return clock.ck_notch + clock.slope_above * (f - clock.f_lock)


def ck_floor(clock, f):
    return piecewise(clock.floor, f) if clock.floor else 0.0


def ck_need(clock, f):
    return max(ck_min(clock, f), ck_floor(clock, f))


def ain_min(buffer, clock, f):
    """Least input amplitude (mVppd at a matched load) at which the prescaler divides, at f."""
    return ck_need(clock, f) / gain(buffer, f)


def fit_buffer(figures):
    """From inbuf_gain (.ac, the buffer loaded by div45): the ratios at their points, and a0, f_pole
    by least squares on 1/|a|^2 against f^2, a straight line: 1/|a|^2 = 1/a0^2 + f^2 / (a0 f_pole)^2.
    """
    points = tagged(figures, "buf_gain_vv_")
    if len(points) < 3:
        raise ModelError(f"inbuf_gain: {len(points)} buf_gain_vv_f* figures, 3 needed")
    held_out(points, "inbuf_gain (the pair's gain)")
    if any(value <= 0 for value in points.values()):
        raise ModelError("inbuf_gain: a buffer gain is not positive")
    xs = [f ** 2 for f in points]
    ys = [1.0 / value ** 2 for value in points.values()]
    slope, intercept = line_fit(xs, ys)
    if intercept <= 0 or slope <= 0:
        raise ModelError(f"inbuf_gain: the buffer's gains fit no single pole ({intercept:.3g}, {slope:.3g})")
    ratios = {}
    for name in ("k_term", "k_in", "k_out"):
        found = tagged(figures, name + "_")
        if not found:
            raise ModelError(f"inbuf_gain: no {name}_f* figures")
        held_out(found, f"inbuf_gain ({name})")
        for f, value in found.items():
            if not 0.0 < value <= 1.5:
                raise ModelError(f"inbuf_gain: {name} = {value} at {f / 1e9:g} GHz is no ratio")
        ratios[name] = tuple(sorted(found.items()))
    return Buffer(ratios["k_term"], ratios["k_in"], 1.0 / math.sqrt(intercept), math.sqrt(intercept / slope),
                  ratios["k_out"])


def fit_clock(figures, half_width=FIT_HALF_WIDTH_HZ):
    """From div45_ckmin: f_lock, and the V's notch and slopes by least squares with a shared notch.

    Points farther than half_width from f_lock, or where the largest EMF did not divide (-1), are left
    out; at least two points on each side of f_lock are needed. No floor: see fit_floor.
    """
    f_lock = need(figures, "f_self_x4_ghz", "div45_ckmin") * 1e9
    if f_lock <= 0:
        raise ModelError("div45_ckmin: div45 does not self-oscillate")
    ck = tagged(figures, "ck_min_mvppd_")
    if not ck:
        raise ModelError("div45_ckmin: no ck_min_mvppd_f* figures")
    held_out(ck, "div45_ckmin")
    usable = {f: v for f, v in ck.items() if v > 0 and abs(f - f_lock) <= half_width}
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
    return Clock(f_lock, max(notch, 0.0), s_below, s_above)


SWEEP = re.compile(r"^swp_(?P<what>ck|q2|div)_(mvppd_)?f(?P<mhz>\d+)_k(?P<k>\d+)$")


def sweeps(figures):
    """{f: [(ck mVppd, q2 mVppd, divides), ...] in the sweep's order} from div45_ckmin's swp_* figures."""
    found = {}
    for name, value in figures.items():
        match = SWEEP.match(name)
        if match:
            point = found.setdefault(float(match["mhz"]) * 1e6, {}).setdefault(int(match["k"]), {})
            point[match["what"]] = value
    result = {}
    for f, points in sorted(found.items()):
        rows = []
        for k in sorted(points):
            if set(points[k]) != {"ck", "q2", "div"}:
                raise ModelError(f"div45_ckmin: the sweep at {f / 1e9:g} GHz, step {k}, lacks "
                                 f"{sorted({'ck', 'q2', 'div'} - set(points[k]))}")
            rows.append((points[k]["ck"], points[k]["q2"], points[k]["div"] > 0.5))
        if sorted(points) != list(range(len(points))):
            raise ModelError(f"div45_ckmin: the sweep at {f / 1e9:g} GHz misses a step")
        if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
            raise ModelError(f"div45_ckmin: the sweep's CK swing at {f / 1e9:g} GHz does not grow")
        result[f] = rows
    return result


def floor_point(rows, q2_need):
    """The CK swing at which div45's Q2 swing reaches q2_need, from one sweep (ck, q2, divides) that
    starts at div45's own least swing: linear between the sweep's points, and below its first point
    along the line through its first two (Q2 grows with the clock's swing there), 0 where that line
    does not rise or reaches q2_need at no positive swing. None where no point of the sweep gives it."""
    if len(rows) < 2 or not rows[0][2]:
        raise ModelError("a Q2 sweep needs two points from div45's least dividing swing up")
    (ck0, q0, _), (ck1, q1, _) = rows[0], rows[1]
    if q0 >= q2_need:
        if q1 <= q0:
            return 0.0
        return max(0.0, ck0 - (q0 - q2_need) * (ck1 - ck0) / (q1 - q0))
    for (ck0, q0, d0), (ck1, q1, d1) in zip(rows, rows[1:]):
        if d1 and q1 >= q2_need:
            if not d0:
                return ck1
            return ck0 + (ck1 - ck0) * (q2_need - q0) / (q1 - q0)
    return None


def fit_floor(clock_figures, lshift_figures):
    """The level shifter's floor: at each frequency of its own bench (lshift_q2min: the least Q2 swing
    for rail-to-rail outputs), the CK swing at which div45's Q2 reaches it (div45_ckmin's sweep)."""
    q2_need = tagged(lshift_figures, "q2_min_mvppd_")
    if not q2_need:
        raise ModelError("lshift_q2min: no q2_min_mvppd_f* figures")
    held_out(q2_need, "lshift_q2min")
    runs = sweeps(clock_figures)
    held_out(runs, "div45_ckmin (the Q2 sweep)")
    floor = []
    for f, need_mv in sorted(q2_need.items()):
        if need_mv <= 0:
            raise ModelError(f"lshift_q2min: no Q2 swing up to the bench's largest gives rail-to-rail "
                             f"outputs at {f / 1e9:g} GHz")
        if f not in runs:
            raise ModelError(f"div45_ckmin: no Q2 sweep at {f / 1e9:g} GHz, where the level shifter's need is")
        ck = floor_point(runs[f], need_mv)
        if ck is None:
            raise ModelError(f"div45_ckmin: Q2 does not reach the level shifter's {need_mv:.0f} mVppd "
                             f"at {f / 1e9:g} GHz up to the sweep's largest CK")
        floor.append((f, ck))
    return tuple(floor)


def fit_sensitivity(buffer_figures, clock_figures, lshift_figures):
    """The whole sensitivity model from its three block benches."""
    buffer = fit_buffer(buffer_figures)
    v = fit_clock(clock_figures)
    floor = fit_floor(clock_figures, lshift_figures)
    return buffer, Clock(v.f_lock, v.ck_notch, v.slope_below, v.slope_above, floor)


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
# a figure this large is the bench's mark of a lost edge pairing, never a shift
LOST_PAIRING_PS = 1e6


@dataclass(frozen=True)
class EdgePath:
    front_pp_ps: float          # the front end's answer at OUT, CMOS stages steady (cmos_step)
    cmos_pp_ps: float           # the CMOS stages' own answer, Q2 riding, OUT at the centre's half rail
    cmos_own_pp_ps: float       # the same at their own half rail
    front_hilo_ps: float        # direction: mean shift in the rail's high half less that in its low half
    cmos_hilo_ps: float
    q2_step_pp_ps: float        # Q2's crossing alone (div45_step): the timing part of front_pp
    path_pp_ps: float           # cmos_step's copy of the whole path (dividing by 32), beside the model

    @property
    def threshold_ps(self):
        """The fixed-threshold term: OUT read at the centre's half rail rather than its own."""
        return self.cmos_pp_ps - self.cmos_own_pp_ps


def mean_direction(phases, name):
    values = phases.get(name)
    if not values:
        raise ModelError(f"cmos_step: no figure {name}")
    return sum(values) / len(values)


def fit_edge_path(step_figures, cmos_figures, cmos_phases):
    q2 = need(step_figures, "q2_step_pp_ps", "div45_step")
    if q2 < 0:
        raise ModelError("div45_step: the stepped and steady Q2 edges do not pair")
    pp = {}
    for name in ("front_step_pp_ps", "cmos_step_pp_ps", "cmos_step_own_pp_ps", "path_step_pp_ps"):
        value = need(cmos_figures, name, "cmos_step")
        if not 0 <= value < LOST_PAIRING_PS:
            raise ModelError(f"cmos_step: {name} = {value}: an OUT edge lost its pair")
        pp[name] = value
    return EdgePath(pp["front_step_pp_ps"], pp["cmos_step_pp_ps"], pp["cmos_step_own_pp_ps"],
                    mean_direction(cmos_phases, "front_hilo_ps"), mean_direction(cmos_phases, "cmos_hilo_ps"),
                    q2, pp["path_step_pp_ps"])


def edge_shift_ps(path):
    if path.front_hilo_ps * path.cmos_hilo_ps >= 0:
        return path.front_pp_ps + path.cmos_pp_ps
    return abs(path.front_pp_ps - path.cmos_pp_ps)


# ADDITIVE JITTER
def additive_jitter():
    """The place of the additive jitter: model/jitter.py, written apart (each stage's noise voltage
    over its slope, from .noise). Returns that module, or None while the file is absent."""
    if not (Path(__file__).resolve().parent / "jitter.py").is_file():
        return None
    return importlib.import_module("jitter")
