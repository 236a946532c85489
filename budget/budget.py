#!/usr/bin/env python3
"""Husdiv error budget: the plan's allocations as equations, against measured block figures."""

import math
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
MEASURED = HERE / "measured.toml"

# LIMITS (Husdiv specification)
SUPPLY_LIMIT_MA = 7.0
SENSITIVITY_LIMIT_MVPPD = 150.0
FIN_MAX_HZ = 2.6e9
SETTLE_PERIODS = 4
RIPPLE_LIMIT_PS = 80.0
RIPPLE_VPP = 0.050
PHASE_NOISE_LIMIT_DBC = -145.0
CI_LIMIT_MINUTES = 120.0
CI_AIM_MINUTES = 30.0

# ALLOCATIONS (plan)
# the bias at its design (DR-22) draws 0.20 mA with IREF and a wake timer beside it: 0.05 mA moved to
# it from the buffer's 1.50 (which draws 1.29)
# the drawn level shifter switches 50 fF of wire at 650 MHz and draws 0.54 mA at tt (div8_func,
# extracted): 0.05 mA moved to it from div45's 2.50 (which draws 1.30)
CURRENT_MA = {"bias": 0.25, "inbuf": 1.45, "div45": 2.45, "lshift": 0.55, "div8": 0.80}
# the split after DR-15 (div8_delay and div45_divide at ss_hot and ss_cold): the OR has 0.28 of the
# plan's 0.25, because its MC5N stage gets no faster without MC5N falling before MC5P rises (the
# starving order of DR-6). Re-split with the drawn blocks (make budget-measure, extracted): the level
# shifter is timed to LCKN's rise, the edge that toggle A's slave fires on (toggle A from there, so
# it keeps 0.08 of its 0.15), and takes 0.27 (0.260 at ss_hot on its extraction); Q2 0.18 (0.175 at
# ss_hot, 300 mVppd of clock). The sum is 1.27, over the plan's 1.25 (a finding: 17% under the 1.54
# ns limit, where the plan kept 20%); the stages measured sum to 1.23 at ss_hot with setup's 0.10
MODULUS_PATH_NS = {"q2": 0.18, "lshift": 0.27, "toggle_a": 0.08, "toggle_b": 0.18,
                   "toggle_c": 0.18, "or": 0.28, "setup": 0.10}
MODULUS_ALLOC_NS = 1.25
# the least input these two give is 100 mVppd (3.5 dB under the specification's 150). DR-26: the
# redrawn core divides at 2.6 GHz on at most 100 mVppd of clock at every corner (div45_sens,
# extracted), so its allocation comes down from 250 to 200 mVppd and the buffer's least gain from 2.5
# to 2.0, which the drawn buffer keeps with 20% to spare (its wiring took 7% of its gain); the least
# input stays 100 mVppd
BUFFER_GAIN_MIN = 2.0
CK_MIN_MVPPD = 200.0
RIPPLE_ALLOC_PS = 55.0
RIPPLE_OUT_PATH_NS = 0.55
RIPPLE_SENS_PER_V = 1.6
RIPPLE_CK_KICK_PS = 10.0
JITTER_ALLOC_PS = 0.7
# DR-22: each bias branch within 5% of its design current (M2 stacks 44.4 uA, VBCK 55.6, VCMI 50 uA)
BIAS_BRANCH_TOL_PCT = 5.0
# DR-21: VDDI is fed by MS in triode beside R13, not by a current source; the ripple rows are met
# with the VDD-to-VDDI pole that this gives, 4.4 to 6.4 ns (inbuf_supply), so the budget holds the
# least of it, not the 10 ns once planned (no limit of its own: ripple_shift judges)
VDDI_TAU_MIN_NS = 4.0
# the last clean-clone .ci/run, wall time on 8 cores: with the four drawn blocks' extractions each
# whole-circuit run takes half as long again (divide at tt 1.08 core-min from 0.72), and the ripple
# bench's runs 19 min each; over the 30-minute aim (a finding), within the 120-minute limit (44.6 min
# for 0af70fe, whose div45 configuration still scanned three frequencies)
CI_MEASURED_MINUTES = 35.8
CI_MEASURED_RUN = "the clean-clone .ci/run of d938bb4, 2145 s wall"
CI_CORES = 8
CI_RUNS = 80
CI_RUN_CORE_MINUTES = 1.5


# EQUATIONS
def total_current(currents):
    return sum(currents.values())


def divider_gain(termination, coupling_in, buffer, coupling_out):
    """Gain from the pins (ain) to CK: each coupling is C / (C + C_load)."""
    return termination * coupling_in * buffer * coupling_out


def coupling_ratio(c_couple, c_load):
    if c_couple <= 0 or c_load < 0:
        raise ValueError("coupling needs a positive capacitor and a non-negative load")
    return c_couple / (c_couple + c_load)


def min_input_mvppd(ck_min_mvppd, gain):
    if gain <= 0:
        raise ValueError("gain must be positive")
    return ck_min_mvppd / gain


def margin_db(limit, value):
    return 20.0 * math.log10(limit / value)


def modulus_limit_ns(fin_hz=FIN_MAX_HZ, periods=SETTLE_PERIODS):
    return periods / fin_hz * 1e9


def path_delay(stages):
    return sum(stages.values())


def ripple_shift_ps(stage_delays_ns, stage_sens_per_v, ripple_vpp, kick_ps):
    """Edge shift pk-pk: sum of delay x (d delay / delay dV) x ripple, plus the CK kick."""
    shift = 0.0
    for name, delay in stage_delays_ns.items():
        shift += delay * 1e3 * stage_sens_per_v[name] * ripple_vpp
    return shift + kick_ps


def phase_noise_floor_dbc(f_out_hz, sigma_t_s):
    """White phase-noise floor of edges with rms jitter sigma_t: L = 4 pi^2 f_out sigma_t^2."""
    if f_out_hz <= 0 or sigma_t_s <= 0:
        raise ValueError("frequency and jitter must be positive")
    return 10.0 * math.log10(4.0 * math.pi ** 2 * f_out_hz * sigma_t_s ** 2)


def ci_minutes(runs, core_minutes_per_run, cores):
    return runs * core_minutes_per_run / cores


# MEASURED FIGURES
def load_measured(path=MEASURED):
    """Block figures from budget/measured.toml, each {value, run}; an absent file means none yet."""
    if not path.exists():
        return {}
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    figures = {}
    for key, entry in data.items():
        if not isinstance(entry, dict) or "value" not in entry or "run" not in entry:
            raise ValueError(f"{path.name}: entry {key} needs value and run")
        value = entry["value"]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"{path.name}: entry {key} has no finite number")
        figures[key] = (float(value), str(entry["run"]))
    return figures


def measured_or_none(figures, key):
    return figures[key][0] if key in figures else None


# REPORT
def rows(figures):
    """Yield (quantity, limit, allocation, measured, margin text, source)."""
    def line(name, limit, alloc, key, unit, better="lower"):
        value = measured_or_none(figures, key) if key else None
        if value is None:
            return (name, f"{limit} {unit}", f"{alloc} {unit}", "not measured yet", "", "")
        if better == "lower":
            margin = f"{alloc - value:+.3g} {unit} to allocation"
        else:
            margin = f"{value - alloc:+.3g} {unit} to allocation"
        return (name, f"{limit} {unit}", f"{alloc} {unit}", f"{value:.4g} {unit}", margin,
                figures[key][1])

    for block, alloc in CURRENT_MA.items():
        yield line(f"current {block} (tt, 2.5 GHz, 400 mVppd)", f"{SUPPLY_LIMIT_MA} (sum)", alloc,
                   f"idd_ma_{block}_tt", "mA")
    currents = {block: measured_or_none(figures, f"idd_ma_{block}_tt") for block in CURRENT_MA}
    if all(value is not None for value in currents.values()):
        total = total_current(currents)
        yield ("current, sum of blocks", f"{SUPPLY_LIMIT_MA} mA", f"{total_current(CURRENT_MA)} mA",
               f"{total:.4g} mA", f"{SUPPLY_LIMIT_MA - total:+.3g} mA to limit",
               "sum of the block rows above")
    else:
        yield ("current, sum of blocks", f"{SUPPLY_LIMIT_MA} mA", f"{total_current(CURRENT_MA)} mA",
               "not measured yet", "", "")

    yield line("buffer gain, pins to CK at 2.6 GHz, 150 mVppd (tt)", BUFFER_GAIN_MIN,
               BUFFER_GAIN_MIN, "inbuf_gain_vv_tt", "V/V", better="higher")
    yield line("div45 minimum CK swing at 2.6 GHz (tt)", CK_MIN_MVPPD, CK_MIN_MVPPD,
               "ck_min_mvppd_2g6_tt", "mVppd")
    gain = measured_or_none(figures, "inbuf_gain_vv_tt")
    ck_min = measured_or_none(figures, "ck_min_mvppd_2g6_tt")
    if gain is not None and ck_min is not None:
        ain = min_input_mvppd(ck_min, gain)
        yield ("minimum input, CK minimum over buffer gain (tt)", f"{SENSITIVITY_LIMIT_MVPPD} mVppd",
               f"{min_input_mvppd(CK_MIN_MVPPD, BUFFER_GAIN_MIN):.4g} mVppd", f"{ain:.4g} mVppd",
               f"{margin_db(SENSITIVITY_LIMIT_MVPPD, ain):+.2f} dB", "from the two rows above")

    limit_ns = modulus_limit_ns()
    for corner in ("ss_hot", "ss_cold"):
        stages = {stage: measured_or_none(figures, f"mod_{stage}_ns_{corner}") for stage in MODULUS_PATH_NS}
        for stage, alloc in MODULUS_PATH_NS.items():
            if stage == "setup":
                continue
            yield line(f"modulus path {stage} ({corner})", round(limit_ns, 3), alloc,
                       f"mod_{stage}_ns_{corner}", "ns")
        # no block bench measures the merged gate's setup: its allocation stands in
        stages["setup"] = MODULUS_PATH_NS["setup"]
        if all(value is not None for value in stages.values()):
            total = path_delay(stages)
            yield (f"modulus path, sum ({corner})", f"{limit_ns:.3f} ns", f"{MODULUS_ALLOC_NS} ns",
                   f"{total:.4g} ns", f"{limit_ns - total:+.3g} ns to limit",
                   "sum of the stage rows, setup from its allocation")
        else:
            yield (f"modulus path, sum ({corner})", f"{limit_ns:.3f} ns", f"{MODULUS_ALLOC_NS} ns",
                   "not measured yet", "", "")

    for corner in ("ss_cold", "ss_hot", "tt", "ff_cold"):
        yield line(f"ripple edge shift, block sum ({corner})", RIPPLE_LIMIT_PS, RIPPLE_ALLOC_PS,
                   f"ripple_sum_ps_{corner}", "ps")

    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        yield line(f"bias branch off its design, largest of three ({corner})", BIAS_BRANCH_TOL_PCT,
                   BIAS_BRANCH_TOL_PCT, f"bias_err_pct_{corner}", "%")
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        yield line(f"VDD-to-VDDI time constant ({corner})", "n/a",
                   VDDI_TAU_MIN_NS, f"vddi_tau_ns_{corner}", "ns", better="higher")

    yield line("jitter per output edge (tt, estimate)", 1.0, JITTER_ALLOC_PS, "sigma_t_ps_tt", "ps")
    f_out = FIN_MAX_HZ / 32
    yield ("phase-noise floor at the allocation", f"{PHASE_NOISE_LIMIT_DBC} dBc/Hz",
           f"{phase_noise_floor_dbc(f_out, JITTER_ALLOC_PS * 1e-12):.1f} dBc/Hz", "not measured yet",
           "", "")

    yield line("whole-circuit run (divide, tt)", CI_RUN_CORE_MINUTES, CI_RUN_CORE_MINUTES,
               "core_minutes_divide_tt", "core-min")
    per_run = measured_or_none(figures, "core_minutes_divide_tt")
    planned = ci_minutes(CI_RUNS, CI_RUN_CORE_MINUTES, CI_CORES)
    if per_run is not None:
        # an estimate in divide-sized runs only: the ripple and sensmodel runs each last about ten of
        # them, and the clean-clone run of fbc2bf1 took 31.7 min wall (README)
        yield (f"CI estimate, {CI_RUNS} divide-sized runs on {CI_CORES} cores",
               f"{CI_LIMIT_MINUTES} min (aim {CI_AIM_MINUTES})",
               f"{planned:.3g} min", f"{ci_minutes(CI_RUNS, per_run, CI_CORES):.3g} min",
               f"{CI_AIM_MINUTES - ci_minutes(CI_RUNS, per_run, CI_CORES):+.3g} min to aim",
               "from the row above")
    yield ("CI wall time, measured", f"{CI_LIMIT_MINUTES} min (aim {CI_AIM_MINUTES})", "-",
           f"{CI_MEASURED_MINUTES} min", f"{CI_AIM_MINUTES - CI_MEASURED_MINUTES:+.3g} min to aim",
           CI_MEASURED_RUN)


def main(argv):
    figures = load_measured(Path(argv[1]) if len(argv) > 1 else MEASURED)
    header = ("quantity", "limit", "allocation", "measured", "margin", "run")
    table = [header] + list(rows(figures))
    widths = [max(len(str(row[i])) for row in table) for i in range(len(header))]
    for row in table:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
