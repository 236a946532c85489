#!/usr/bin/env python3
"""Counts input cycles between output edges of the prescaler benches and prints their figures."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("time", "vin", "vsupply", "out", "mc", "q2", "mc5p", "mc5n", "idd")
POWERDOWN_COLUMNS = COLUMNS + ("pd",)
# the modulus register's setup and hold around OUT rising (kit dfrtp_1, D against CLK, fast edges, at
# the slow corners: setup under 0.40 ns, hold negative); MC may not cross in this window
MC_SETUP_S = 0.45e-9
MC_HOLD_S = 0.10e-9
ASSERT_HOLD_PERIODS = 2.0  # an MC5 rise shorter than this is a ripple glitch
WRAP_AFTER = 3             # Q2 falls from OUT's launching fall to the counter's wrap
SETTLED_SHARE = 0.1        # MC5 settled: within 10% of each rail
PD_LEAST_HIGH_S = 30e-9    # first power-down interval
IPD_WINDOW_S = 20e-9       # power-down current window
IPD_GAP_S = 2e-9           # window end before PD falls
PD_TAIL_S = 10e-9          # run after PD's second rise
STOP_PERIODS = 1.2         # OUT stops within this many periods
RUNT_SHARE = 0.1           # rail bands of a runt
# what the count says of a run that ends with OUT still (the input did not clock the divider): a
# result of the circuit, which the least-input searches read as a miscount
OUT_STILL = ("OUT did not toggle before the counting window",
             "fewer than two OUT rising edges in the counting window")
# its note beside printed wrong counts, which are the run's result
WRONG_COUNTS_NOTE = "wrong counts, so no settling or delay figure"


class BenchError(Exception):
    """The waveform cannot give a trustworthy figure."""


# WAVEFORMS
def read_waveforms(path, columns=COLUMNS):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into named columns.

    Rows whose time equals the row before are dropped (steps shorter than the printed digits); a
    time that decreases, a missing file, a wrong header and an unreadable or non-finite value fail.
    """
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path}: no waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: unreadable line: {error}") from None
    if [name.lower() for name in header] != [name.lower() for name in columns[:len(header)]] \
            or len(header) != len(columns):
        raise BenchError(f"{path}: columns {header}, expected {list(columns)}")
    if data.shape[0] < 100 or data.shape[1] != len(columns):
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not a number")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise BenchError(f"{path}: time decreases")
    # ngspice's steps shorter than the printed digits (under 1e-17 s at 9 digits, at a sharp edge of
    # a source) print as equal times: keep the first row of each such run
    data = data[np.concatenate([[True], step > 0])]
    wave = {name: data[:, index] for index, name in enumerate(columns)}
    return wave


def crossings(time, value, level, hysteresis, rising=True):
    """Interpolated times where value crosses level, re-armed only past level -+ hysteresis."""
    sign = 1.0 if rising else -1.0
    signal = sign * (np.asarray(value) - level)
    armed = signal[0] < -hysteresis
    result = []
    for index in range(1, len(signal)):
        if not armed:
            armed = signal[index] < -hysteresis
            continue
        if signal[index] >= 0.0:
            before, after = signal[index - 1], signal[index]
            share = 0.0 if after == before else -before / (after - before)
            result.append(time[index - 1] + share * (time[index] - time[index - 1]))
            armed = False
    return np.array(result)


def value_at(time, value, instant):
    return float(np.interp(instant, time, value))


# INPUT CYCLES
def input_edges(wave):
    """Rising zero crossings of the differential input, with the input period."""
    amplitude = np.max(np.abs(wave["vin"]))
    if amplitude <= 0.0:
        raise BenchError("the input is flat")
    edges = crossings(wave["time"], wave["vin"], 0.0, 0.2 * amplitude)
    if len(edges) < 10:
        raise BenchError(f"only {len(edges)} input cycles")
    period = float(np.median(np.diff(edges)))
    return edges, period


def cycle_counts(in_edges, period, out_edges):
    """Input cycles between consecutive OUT edges, each edge referred to its mean input phase.

    Each count is the number of input rising crossings between two cut points placed half an
    input period away from the mean position of OUT within a cycle, so an edge that moves by
    less than half a cycle keeps its count (a ripple shift is no miscount).
    """
    if len(out_edges) < 2:
        raise BenchError("fewer than two OUT edges to count between")
    index = np.searchsorted(in_edges, out_edges, side="right") - 1
    if np.any(index < 0):
        raise BenchError("an OUT edge comes before the first input edge")
    phase = (out_edges - in_edges[index]) / period
    mean = math.atan2(np.mean(np.sin(2 * np.pi * phase)), np.mean(np.cos(2 * np.pi * phase)))
    mean_phase = (mean / (2 * np.pi)) % 1.0
    cuts = out_edges - (mean_phase - 0.5) * period
    found = np.searchsorted(in_edges, cuts, side="left")
    return np.diff(found).astype(int)


# LABELS
def modulus_labels(wave, out_edges, threshold):
    """The MC pin's level at each OUT rising edge; an MC edge in the register's window is an error."""
    mc_edges = np.concatenate([
        crossings(wave["time"], wave["mc"], threshold, 0.1 * threshold, rising=True),
        crossings(wave["time"], wave["mc"], threshold, 0.1 * threshold, rising=False)])
    labels = []
    for edge in out_edges:
        inside = (mc_edges > edge - MC_SETUP_S) & (mc_edges < edge + MC_HOLD_S)
        if np.any(inside):
            offset = (mc_edges[inside][0] - edge) * 1e9
            raise BenchError(f"MC changes {offset:+.2f} ns from OUT at {edge * 1e9:.2f} ns, "
                             "inside the register's setup and hold")
        labels.append(1 if value_at(wave["time"], wave["mc"], edge) > threshold else 0)
    return labels


# PERIODS
def supply_half(wave, settle):
    window = wave["time"] >= settle
    return 0.5 * float(np.median(wave["vsupply"][window]))


def measured_periods(wave, settle):
    """OUT periods after settle: (start, end, count, label), with the input edges and period."""
    time = wave["time"]
    half = supply_half(wave, settle)
    rises = crossings(time, wave["out"], half, 0.2 * half, rising=True)
    falls = crossings(time, wave["out"], half, 0.2 * half, rising=False)
    toggles = np.concatenate([rises, falls])
    if not np.any(toggles < settle):
        raise BenchError(OUT_STILL[0])
    if settle >= time[-1]:
        raise BenchError("the run ends before its settling time")
    in_edges, period = input_edges(wave)
    out_edges = rises[rises >= settle]
    if len(out_edges) < 2:
        raise BenchError(OUT_STILL[1])
    counts = cycle_counts(in_edges, period, out_edges)
    labels = modulus_labels(wave, out_edges[:-1], half)
    periods = [(out_edges[k], out_edges[k + 1], int(counts[k]), labels[k]) for k in range(len(counts))]
    return periods, in_edges, period


def trapezoid_mean(time, value):
    """The mean of value over time's whole span, by trapezoids."""
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def average_current_ma(wave, start, end):
    window = (wave["time"] >= start) & (wave["time"] <= end)
    time, current = wave["time"][window], wave["idd"][window]
    if len(time) < 2:
        raise BenchError("no samples to average the supply current over")
    mean = trapezoid_mean(time, current)
    if mean <= 0.0:
        raise BenchError(f"the supply current averages {mean * 1e3:.3f} mA: check its sign")
    return mean * 1e3


# MODULUS FEEDBACK
def launch_edges(wave, polarity):
    """Input crossings of the polarity that launches Q2's fall."""
    amplitude = np.max(np.abs(wave["vin"]))
    return crossings(wave["time"], wave["vin"], 0.0, 0.2 * amplitude, rising=(polarity == "rising"))


def q2_falls(wave, vdd):
    return crossings(wave["time"], wave["q2"], 0.0, 0.05 * vdd, rising=False)


def launch_edge(edges, in_period, instant):
    """The last launching input crossing before an instant, within one input period."""
    before = edges[edges < instant]
    if not before.size or instant - before[-1] > in_period:
        raise BenchError(f"no launching input edge within a period before {instant * 1e9:.3f} ns")
    return before[-1]


def settled_after(wave, start, vdd, high):
    """First instant after start where MC5P and MC5N both sit within 10% of their rails."""
    time = wave["time"]
    if high:
        good = (wave["mc5p"] >= (1 - SETTLED_SHARE) * vdd) & (wave["mc5n"] <= SETTLED_SHARE * vdd)
    else:
        good = (wave["mc5p"] <= SETTLED_SHARE * vdd) & (wave["mc5n"] >= (1 - SETTLED_SHARE) * vdd)
    candidates = np.nonzero(good & (time >= start))[0]
    return time[candidates[0]] if candidates.size else None


def modulus_settling(wave, periods, in_period, launches, falls):
    """Assert and release times of MC5, in input periods, for every period with MC high."""
    time = wave["time"]
    vdd = 2.0 * supply_half(wave, periods[0][0])
    difference = wave["mc5p"] - wave["mc5n"]
    results = []
    for start, end, _count, label in periods:
        if label != 1:
            continue
        launch_q2 = falls[falls < start]
        if not launch_q2.size:
            raise BenchError("no Q2 fall before an OUT edge")
        position = len(launch_q2) - 1
        if position + WRAP_AFTER + 1 >= len(falls):
            raise BenchError("the run ends before the modulus decision")
        wrap = falls[position + WRAP_AFTER]
        decision = falls[position + WRAP_AFTER + 1]
        if wrap >= end:
            raise BenchError("the counter wraps after the period ends")
        launch = launch_edge(launches, in_period, wrap)
        assert_time = genuine_assert(time, difference, wrap, end, in_period, vdd)
        settled = None if assert_time is None else settled_after(wave, assert_time, vdd, high=True)
        # never settled in the period: the period's end is printed, a bound that fails the row
        assert_periods = (end - launch) / in_period if settled is None else (settled - launch) / in_period
        release_launch = launch_edge(launches, in_period, decision)
        released = settled_after(wave, release_launch, vdd, high=False)
        release_periods = (end - release_launch) / in_period if released is None \
            else (released - release_launch) / in_period
        results.append((assert_periods, release_periods))
    return results


def genuine_assert(time, difference, start, end, in_period, vdd):
    """The first MC5 rise after start that stays high for ASSERT_HOLD_PERIODS (not a glitch)."""
    rises = crossings(time, difference, 0.0, 0.1 * vdd, rising=True)
    falls = crossings(time, difference, 0.0, 0.1 * vdd, rising=False)
    for rise in rises[(rises >= start) & (rises < end)]:
        later = falls[falls > rise]
        if not later.size or later[0] - rise >= ASSERT_HOLD_PERIODS * in_period:
            return rise
    return None


def out_delays_ps(periods, in_period, launches, falls):
    """From the launching input edge to each OUT rising edge, through Q2's fall."""
    delays = []
    for start, _end, _count, _label in periods:
        before = falls[falls < start]
        if not before.size:
            raise BenchError("no Q2 fall before an OUT edge")
        delays.append((start - launch_edge(launches, in_period, before[-1])) * 1e12)
    return delays


# FIGURES
def divide_figures(wave, settle, polarity, need=3):
    """Counts, current, first periods after a change, modulus settling and the OUT delay.

    Too few periods fail the run only while every count is right: a wrong count is printed, so
    its row fails, and the figures that need a working divider are then left out (a modulus with
    no period at all among wrong counts prints nothing, and its rows have no figure).
    """
    periods, _in_edges, in_period = measured_periods(wave, settle)
    wrong = any(p[2] != 32 + p[3] for p in periods)
    lines = []
    for modulus, label in ((32, 0), (33, 1)):
        chosen = [p for p in periods if p[3] == label]
        if not chosen and wrong:
            continue
        if not chosen or (len(chosen) < need and not wrong):
            raise BenchError(f"{len(chosen)} periods with MC = {label}, {need} needed")
        lines += [f"n{modulus} = {p[2]}" for p in chosen]
        charge = sum(average_current_ma(wave, p[0], p[1]) * (p[1] - p[0]) for p in chosen)
        lines.append(f"idd_ma = {charge / sum(p[1] - p[0] for p in chosen):.4f}")
    for previous, period in zip(periods, periods[1:]):
        if period[3] != previous[3]:
            lines.append(f"n{32 + period[3]}_first = {period[2]}")
    launches = launch_edges(wave, polarity)
    falls = q2_falls(wave, 2.0 * supply_half(wave, settle))
    try:
        for assert_periods, release_periods in modulus_settling(wave, periods, in_period, launches, falls):
            lines.append(f"mc_settle = {assert_periods:.3f}")
            lines.append(f"mc_settle = {release_periods:.3f}")
        delays = out_delays_ps(periods, in_period, launches, falls)
        lines.append(f"out_delay_ps = {float(np.median(delays)):.2f}")
    except BenchError as error:
        if not wrong:
            raise
        print(f"count: {WRONG_COUNTS_NOTE}: {error}", file=sys.stderr)
    return lines


def modulus_33_figures(wave, settle, need=3):
    periods, _in_edges, _in_period = measured_periods(wave, settle)
    if any(p[3] != 1 for p in periods):
        raise BenchError("MC is low in a period of a divide-by-33 bench")
    if len(periods) < need:
        raise BenchError(f"{len(periods)} periods, {need} needed")
    return [f"n33 = {p[2]}" for p in periods]


def edge_shift_ps(free, rippled, start, window):
    """Peak-to-peak shift of OUT's rising edges against the ripple-free run, over one window."""
    half = supply_half(free, start)
    free_edges = crossings(free["time"], free["out"], half, 0.2 * half, rising=True)
    ripple_edges = crossings(rippled["time"], rippled["out"], half, 0.2 * half, rising=True)
    if free_edges.size < 4 or ripple_edges.size < 4:
        raise BenchError("too few OUT edges to compare")
    if free_edges[-1] < start + window:
        raise BenchError("the run ends inside the ripple window")
    chosen = free_edges[(free_edges >= start) & (free_edges <= start + window)]
    if chosen.size < 3:
        raise BenchError("fewer than three OUT edges in the ripple window")
    out_period = float(np.median(np.diff(free_edges)))
    nearest = ripple_edges[np.argmin(np.abs(ripple_edges[None, :] - chosen[:, None]), axis=1)]
    shift = nearest - chosen
    if np.max(np.abs(shift)) > 0.25 * out_period:
        raise BenchError("an OUT edge moved by over a quarter period: the edges do not pair")
    return (float(np.max(shift)) - float(np.min(shift))) * 1e12


def first_step(wave, settle):
    """The rail's first rising step after settle, where it crosses the middle of its swing."""
    window = wave["time"] >= 0.5 * settle
    low, high = np.min(wave["vsupply"][window]), np.max(wave["vsupply"][window])
    if high - low < 0.01:
        raise BenchError(f"the rail moves {(high - low) * 1e3:.1f} mV: no ripple")
    steps = crossings(wave["time"], wave["vsupply"], 0.5 * (low + high), 0.25 * (high - low))
    steps = steps[steps >= 0.5 * settle]
    if not steps.size:
        raise BenchError("no rising step of the rail")
    return float(steps[0])


def ripple_figures(free, rippled_runs, settle, window):
    """Per phase of the rail step: n33 for every period, the step's delay after OUT, the shift."""
    half = supply_half(free, settle)
    free_rises = crossings(free["time"], free["out"], half, 0.2 * half, rising=True)
    lines = modulus_33_figures(free, settle)
    for rippled in rippled_runs:
        step = first_step(rippled, settle)
        if step < settle:
            raise BenchError(f"the rail steps at {step * 1e9:.2f} ns, before the settling time")
        before = free_rises[free_rises <= step]
        if not before.size:
            raise BenchError("no OUT edge before the rail step")
        lines += modulus_33_figures(rippled, settle)
        lines.append(f"step_after_out_ns = {(step - before[-1]) * 1e9:.3f}")
        lines.append(f"shift_ps = {edge_shift_ps(free, rippled, step, window):.2f}")
    return lines


def startup_time(wave, modulus=33):
    """From the ramp's start (time 0) to the first OUT rising edge after which every period is right."""
    time = wave["time"]
    rail = float(np.median(wave["vsupply"][time >= 0.5 * time[-1]]))
    if rail < 0.5:
        raise BenchError(f"the rail ends at {rail:.2f} V: not up")
    up = np.nonzero(wave["vsupply"] >= 0.9 * rail)[0]
    half = 0.5 * rail
    rises = crossings(time, wave["out"], half, 0.2 * half, rising=True)
    rises = rises[rises >= time[up[0]]]
    if rises.size < 4:
        raise BenchError(f"{rises.size} OUT rising edges after the ramp, 4 needed")
    return first_right_edge(wave, rises, modulus)


def first_right_edge(wave, rises, modulus):
    """The first of the OUT rising edges after which every period counts modulus input cycles."""
    in_edges, period = input_edges(wave)
    counts = cycle_counts(in_edges, period, rises)
    wrong = np.nonzero(counts != modulus)[0]
    first_right = 0 if not wrong.size else int(wrong[-1]) + 1
    return float(rises[first_right]), counts


def startup_figures(wave, bound):
    """The start-up time, then the count of every period from the bound on (not later)."""
    start, _counts = startup_time(wave)
    return [f"t_start_ns = {start * 1e9:.2f}"] + modulus_33_figures(wave, bound)


# POWER-DOWN
def pd_edges(wave, rail):
    """PD's first rise, its fall and its second rise, at half rail; PD starts low."""
    time, half = wave["time"], 0.5 * rail
    if wave["pd"][0] >= 0.8 * half:
        raise BenchError("PD does not start low")
    rises = crossings(time, wave["pd"], half, 0.2 * half, rising=True)
    falls = crossings(time, wave["pd"], half, 0.2 * half, rising=False)
    if rises.size != 2 or falls.size != 1 or not rises[0] < falls[0] < rises[1]:
        raise BenchError(f"PD rises {rises.size} and falls {falls.size} times, "
                         "expected a rise, a fall and a rise")
    if time[-1] - rises[1] < PD_TAIL_S:
        raise BenchError(f"the run ends {(time[-1] - rises[1]) * 1e9:.1f} ns after PD's second rise, "
                         f"{PD_TAIL_S * 1e9:.0f} ns needed")
    return float(rises[0]), float(falls[0]), float(rises[1])


def mean_between(time, value, start, end):
    """Trapezoid mean from start to end, the ends interpolated."""
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    return trapezoid_mean(points, np.interp(points, time, value))


def powerdown_current_ua(wave, rise, fall):
    """Mean VDD current over the window that ends IPD_GAP_S before PD falls."""
    if fall - rise < PD_LEAST_HIGH_S:
        raise BenchError(f"PD is high for {(fall - rise) * 1e9:.1f} ns, "
                         f"{PD_LEAST_HIGH_S * 1e9:.0f} ns needed")
    end = fall - IPD_GAP_S
    mean = mean_between(wave["time"], wave["idd"], end - IPD_WINDOW_S, end)
    if mean < 0.0:
        raise BenchError(f"the power-down current averages {mean * 1e6:.4f} uA: check its sign")
    return mean * 1e6


def wake_time(wave, fall, second_rise, half, modulus=33):
    """From PD's fall to the first OUT rising edge after which every period up to PD's second rise
    is right."""
    rises = crossings(wave["time"], wave["out"], half, 0.2 * half, rising=True)
    rises = rises[(rises > fall) & (rises < second_rise)]
    if rises.size < 4:
        raise BenchError(f"{rises.size} OUT rising edges between PD's fall and second rise, 4 needed")
    start, _counts = first_right_edge(wave, rises, modulus)
    return start - fall


def out_edges_powered_down(toggles, falls, downs, out_period):
    """OUT crossings while the IP should be down, summed over the (PD rise, end) intervals."""
    total = 0
    for rise, end in downs:
        limit = min(rise + STOP_PERIODS * out_period, end)
        stop = falls[(falls > rise) & (falls <= limit)]
        # after OUT's first fall within 1.2 periods of PD's rise; without one, after 1.2 periods, plus 1
        if stop.size:
            total += int(np.sum((toggles > stop[0]) & (toggles <= end)))
        else:
            total += 1 + int(np.sum((toggles > limit) & (toggles <= end)))
    return total


def shortest_pulse(toggles):
    """The shortest time between consecutive OUT crossings, either polarity."""
    if toggles.size < 2:
        raise BenchError(f"OUT crosses half rail {toggles.size} times, 2 needed")
    return float(np.min(np.diff(toggles)))


def runt_count(wave, rail):
    """OUT excursions that leave a rail's 10% band and return to it without reaching the other."""
    out = wave["out"][wave["time"] > 0.0]
    band = np.where(out <= RUNT_SHARE * rail, -1, np.where(out >= (1 - RUNT_SHARE) * rail, 1, 0))
    inside = np.nonzero(band)[0]
    returned = band[inside][1:] == band[inside][:-1]
    away = np.diff(inside) > 1
    return int(np.sum(returned & away))


def powerdown_figures(wave, bound):
    """Power-down current, wake time, counts from the bound on, OUT's activity while down."""
    time = wave["time"]
    rail = float(np.median(wave["vsupply"]))
    half = 0.5 * rail
    rise, fall, second_rise = pd_edges(wave, rail)
    current = powerdown_current_ua(wave, rise, fall)
    wake = wake_time(wave, fall, second_rise, half)
    awake = {name: column[time < second_rise] for name, column in wave.items()}
    counts = modulus_33_figures(awake, fall + bound)
    rises = crossings(time, wave["out"], half, 0.2 * half, rising=True)
    falls = crossings(time, wave["out"], half, 0.2 * half, rising=False)
    toggles = np.sort(np.concatenate([rises, falls]))
    _in_edges, in_period = input_edges(wave)
    downs = ((rise, fall), (second_rise, time[-1]))
    edges = out_edges_powered_down(toggles, falls, downs, 33 * in_period)
    return [f"ipd_ua = {current:.4f}", f"wake_ns = {wake * 1e9:.2f}"] + counts + [
        f"out_edges_pd = {edges}",
        f"out_min_pulse_ns = {shortest_pulse(toggles) * 1e9:.3f}",
        f"out_runts = {runt_count(wave, rail)}"]


# COMMAND
def run_directory():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("divide", "ripple", "startup", "powerdown"))
    parser.add_argument("--settle-ns", type=float, help="start of counting (divide, ripple, startup)")
    parser.add_argument("--bound-ns", type=float, help="start of counting after PD falls (powerdown)")
    parser.add_argument("--launch", choices=("rising", "falling"),
                        help="input crossing that launches Q2's fall (divide)")
    parser.add_argument("--window-ns", type=float, default=100.0, help="ripple period")
    parser.add_argument("--phases", type=int, default=12, help="ripple runs, one per phase of the step")
    args = parser.parse_args(argv)
    if args.bench == "divide" and args.launch is None:
        parser.error("divide needs --launch")
    if args.bench == "powerdown" and args.bound_ns is None:
        parser.error("powerdown needs --bound-ns")
    if args.bench != "powerdown" and args.settle_ns is None:
        parser.error(f"{args.bench} needs --settle-ns")
    settle = None if args.settle_ns is None else args.settle_ns * 1e-9
    folder = run_directory()
    try:
        if args.bench == "powerdown":
            wave = read_waveforms(folder / "powerdown.dat", POWERDOWN_COLUMNS)
            lines = powerdown_figures(wave, args.bound_ns * 1e-9)
        elif args.bench == "divide":
            lines = divide_figures(read_waveforms(folder / "divide.dat"), settle, args.launch)
        elif args.bench == "startup":
            lines = startup_figures(read_waveforms(folder / "startup.dat"), settle)
        else:
            free = read_waveforms(folder / "ripple_free.dat")
            rippled = [read_waveforms(folder / f"ripple_{phase}.dat") for phase in range(args.phases)]
            lines = ripple_figures(free, rippled, settle, args.window_ns * 1e-9)
    except BenchError as error:
        print(f"count: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
