"""Tests of the divider model (model/husdiv.py) and of the sensmodel search (benches/sensmodel.py)."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import husdiv  # noqa: E402
import sensmodel  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def one_pole_buffer():
    return husdiv.fit_buffer(husdiv.read_figures(CASES / "inbuf_onepole.log"))


def v_clock():
    return husdiv.fit_clock(husdiv.read_figures(CASES / "ckmin_v.log"))


# SENSITIVITY
def test_one_pole_buffer_gives_its_known_curve():
    buffer = one_pole_buffer()
    assert buffer.a0 == pytest.approx(4.0, rel=1e-4)
    assert buffer.f_pole == pytest.approx(4.0e9, rel=1e-4)
    for f in (0.5e9, 2.5e9, 4.0e9, 6.0e9):
        assert husdiv.gain(buffer, f) == pytest.approx(4.0 / math.sqrt(1 + (f / 4e9) ** 2), rel=1e-4)


def test_ratios_multiply_into_the_gain():
    buffer = husdiv.Buffer(k_term=0.5, k_in=0.8, a0=4.0, f_pole=4e9, k_out=0.5)
    assert husdiv.gain(buffer, 0.0) == pytest.approx(0.8)


def test_v_fit_recovers_its_parameters_and_drops_the_floor_point():
    clock = v_clock()
    assert clock.f_lock == pytest.approx(2.3e9)
    assert clock.ck_notch == pytest.approx(5.0, abs=1e-6)
    assert clock.slope_below * 1e9 == pytest.approx(150.0, rel=1e-6)
    assert clock.slope_above * 1e9 == pytest.approx(250.0, rel=1e-6)


def test_least_input_is_ck_min_over_gain_on_each_side():
    buffer, clock = one_pole_buffer(), v_clock()
    # 2.5 GHz: 5 + 250 x 0.2 = 55 mVppd at CK, over 4 / sqrt(1 + 0.390625)
    assert husdiv.ain_min(buffer, clock, 2.5e9) == pytest.approx(55.0 / (4.0 / math.sqrt(1.390625)), rel=1e-4)
    # 2.0 GHz: 5 + 150 x 0.3 = 50 mVppd at CK: below the lock the other slope
    assert husdiv.ain_min(buffer, clock, 2.0e9) == pytest.approx(50.0 / (4.0 / math.sqrt(1.25)), rel=1e-4)


def test_a_factor_of_two_in_a_parameter_is_caught():
    buffer, clock = one_pole_buffer(), v_clock()
    right = husdiv.ain_min(buffer, clock, 2.5e9)
    for changed in (husdiv.Buffer(buffer.k_term, buffer.k_in, 2 * buffer.a0, buffer.f_pole, buffer.k_out),
                    husdiv.Buffer(buffer.k_term, buffer.k_in / 2, buffer.a0, buffer.f_pole, buffer.k_out),
                    husdiv.Buffer(buffer.k_term, buffer.k_in, buffer.a0, buffer.f_pole / 2, buffer.k_out)):
        assert abs(husdiv.ain_min(changed, clock, 2.5e9) - right) > 0.2 * right
    steeper = husdiv.Clock(clock.f_lock, clock.ck_notch, clock.slope_below, 2 * clock.slope_above)
    assert abs(husdiv.ain_min(buffer, steeper, 2.5e9) - right) > 0.2 * right


def test_a_missing_or_garbled_bench_output_fails():
    with pytest.raises(husdiv.ModelError):
        husdiv.read_figures(CASES / "no_such_bench.log")
    with pytest.raises(husdiv.ModelError):
        husdiv.read_figures(CASES / "inbuf_garbled.log")
    with pytest.raises(husdiv.ModelError):
        husdiv.fit_buffer(husdiv.read_figures(CASES / "inbuf_missing.log"))
    figures = husdiv.read_figures(CASES / "ckmin_v.log")
    del figures["f_self_x4_ghz"]
    with pytest.raises(husdiv.ModelError):
        husdiv.fit_clock(figures)


def test_a_one_sided_v_fails():
    figures = {name: value for name, value in husdiv.read_figures(CASES / "ckmin_v.log").items()
               if not name.endswith(("f2000", "f2200"))}
    with pytest.raises(husdiv.ModelError):
        husdiv.fit_clock(figures)


# EDGE SHIFT
def test_edge_shift_sums_the_stages_and_the_q2_answer():
    path = husdiv.fit_edge_path({"q2_step_pp_ps": 2.0},
                                {"out_lshift_ps_per_v": -20.0, "out_flop_ps_per_v": -100.0,
                                 "out_driver_ps_per_v": -80.0})
    assert husdiv.edge_shift_ps(path) == pytest.approx(2.0 + 200.0 * 0.05)
    with pytest.raises(husdiv.ModelError):
        husdiv.fit_edge_path({"q2_step_pp_ps": -2e9}, {"out_lshift_ps_per_v": 1, "out_flop_ps_per_v": 1,
                                                       "out_driver_ps_per_v": 1})


# THE SEARCH
def search(threshold_mv, predicted_mv):
    asked = []

    def judge(ain):
        asked.append(ain)
        return ain >= threshold_mv
    least, below, runs = sensmodel.bisect(predicted_mv, judge)
    return least, below, asked


@pytest.mark.parametrize("threshold, predicted", [(42.0, 40.0), (42.0, 90.0), (42.0, 12.0), (120.0, 30.0),
                                                  (30.0, 120.0)])
def test_bisection_finds_the_threshold_from_either_side(threshold, predicted):
    least, below, asked = search(threshold, predicted)
    assert least == sensmodel.snap(threshold, up=True)
    assert below == least - sensmodel.GRID_MV
    # both ends of the first bracket are run first
    half = max(0.15 * predicted, 10.0)
    assert asked[0] >= predicted + half
    assert asked[1] == max(sensmodel.FLOOR_MV, sensmodel.snap(predicted - half, up=False))
    assert len(asked) == len(set(asked))


def test_bisection_stops_at_the_floor():
    least, below, _asked = search(1.0, 8.0)
    assert least == sensmodel.FLOOR_MV and below is None


def test_no_division_up_to_the_ceiling_fails():
    with pytest.raises(sensmodel.SimulationFailed):
        search(1000.0, 50.0)


def test_agreement_uses_the_larger_of_15_percent_and_10_mv():
    assert sensmodel.agreement(60.0, 50.0) == pytest.approx(1.0)       # 10 mV over max(7.5, 10)
    assert sensmodel.agreement(230.0, 200.0) == pytest.approx(1.0)     # 30 mV over 30
    assert sensmodel.agreement(200.0, 230.0) == pytest.approx(30 / 34.5)


# THE RECORDS
import sensitivity  # noqa: E402
import edge_shift  # noqa: E402


def test_least_input_table_reads_found_cells_and_keeps_the_others_as_text():
    points = sensitivity.transistor_points(CASES / "least_table.md")
    assert points[("ss_hot", 2.5e9)][0] == 55.0
    assert points[("ss_hot", 2.0e9)][0] == 40.0
    assert points[("tt", 2.0e9)][0] == 25.0
    assert points[("tt", 2.5e9)][0] is None and "BELOW RANGE" in points[("tt", 2.5e9)][1]


def test_a_missing_or_garbled_least_input_table_fails():
    with pytest.raises(husdiv.ModelError):
        sensitivity.transistor_points(CASES / "no_such_table.md")
    with pytest.raises(husdiv.ModelError):
        sensitivity.transistor_points(CASES / "least_garbled.md")


def test_a_missing_ripple_run_fails(tmp_path):
    with pytest.raises(husdiv.ModelError):
        edge_shift.bench_shifts(tmp_path, "tt")


# THE LEVEL SHIFTER'S FLOOR
def floor_clock():
    return husdiv.fit_clock(husdiv.read_figures(CASES / "ckmin_floor.log"))


def test_floor_points_under_the_v_are_the_vs_own():
    assert v_clock().floor == ()
    # 3.0 GHz: 180 mVppd is the V's own 5 + 250 x 0.7, so only 2.0 and 2.5 GHz count
    assert floor_clock().floor == ((2.0e9, 150.0), (2.5e9, 250.0))


def test_the_floor_sets_the_least_input_where_it_is_above_the_v():
    buffer, clock = one_pole_buffer(), floor_clock()
    gain = 4.0 / math.sqrt(1.390625)
    assert husdiv.ain_min(buffer, clock, 2.5e9) == pytest.approx(250.0 / gain, rel=1e-4)
    # halfway between the floor points: 200 mVppd, far above the V's 12.5 there
    assert husdiv.ck_need(clock, 2.25e9) == pytest.approx(200.0)
    # beyond the last point the floor stays flat, and the V takes over where it is higher
    assert husdiv.ck_need(clock, 2.8e9) == pytest.approx(250.0)
    assert husdiv.ck_need(clock, 3.5e9) == pytest.approx(5.0 + 250.0 * 1.2)
    # the floor doubled is seen
    doubled = husdiv.Clock(clock.f_lock, clock.ck_notch, clock.slope_below, clock.slope_above,
                           tuple((f, 2 * v) for f, v in clock.floor))
    assert husdiv.ain_min(buffer, doubled, 2.5e9) == pytest.approx(2 * husdiv.ain_min(buffer, clock, 2.5e9))


def test_missing_floor_figures_fail():
    figures = {name: value for name, value in husdiv.read_figures(CASES / "ckmin_v.log").items()
               if not name.startswith("ck_floor_")}
    with pytest.raises(husdiv.ModelError):
        husdiv.fit_clock(figures)


def test_a_floor_point_without_div45s_own_swing_beside_it_fails():
    figures = {name: value for name, value in husdiv.read_figures(CASES / "ckmin_floor.log").items()
               if name != "ck_min_mvppd_f3000"}
    with pytest.raises(husdiv.ModelError):
        husdiv.fit_clock(figures)
