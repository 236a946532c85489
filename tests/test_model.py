"""Tests of the divider model (model/husdiv.py) and of the sensmodel search (benches/sensmodel.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import husdiv  # noqa: E402
import sensmodel  # noqa: E402
import count  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
GAIN_2G5 = 0.75 * 4.0 / math.sqrt(1 + (2.5 / 4.0) ** 2)       # inbuf_onepole.log at 2.5 GHz


def figures(name):
    return husdiv.read_figures(CASES / name)


def one_pole_buffer():
    return husdiv.fit_buffer(figures("inbuf_onepole.log"))


def v_only():
    return husdiv.fit_sensitivity(figures("inbuf_onepole.log"), figures("ckmin_v.log"), figures("lshift_low.log"))


def with_floor():
    return husdiv.fit_sensitivity(figures("inbuf_onepole.log"), figures("ckmin_v.log"), figures("lshift_floor.log"))


# SENSITIVITY
def test_one_pole_buffer_gives_its_known_curve():
    buffer = one_pole_buffer()
    assert buffer.a0 == pytest.approx(4.0, rel=1e-4)
    assert buffer.f_pole == pytest.approx(4.0e9, rel=1e-4)
    for f, ratio in ((0.5e9, 1.0), (2.0e9, 1.0), (2.5e9, 0.75), (3.0e9, 0.5), (6.0e9, 0.5)):
        assert husdiv.gain(buffer, f) == pytest.approx(ratio * 4.0 / math.sqrt(1 + (f / 4e9) ** 2), rel=1e-4)


def test_ratios_multiply_into_the_gain():
    one = ((2e9, 1.0), (3e9, 1.0))
    buffer = husdiv.Buffer(k_term=((2e9, 0.5), (3e9, 0.5)), k_in=((2e9, 0.8), (3e9, 0.8)), a0=4.0, f_pole=4e9,
                           k_out=one)
    assert husdiv.gain(buffer, 0.0) == pytest.approx(1.6)


def test_v_fit_recovers_its_parameters():
    _buffer, clock = v_only()
    assert clock.f_lock == pytest.approx(2.3e9)
    assert clock.ck_notch == pytest.approx(5.0, abs=1e-6)
    assert clock.slope_below * 1e9 == pytest.approx(150.0, rel=1e-6)
    assert clock.slope_above * 1e9 == pytest.approx(250.0, rel=1e-6)


def test_least_input_is_ck_min_over_gain_on_each_side():
    buffer, clock = v_only()
    assert clock.floor == ((2.0e9, 0.0), (2.3e9, 0.0), (2.7e9, 0.0), (3.0e9, 0.0))
    # 2.5 GHz: 5 + 250 x 0.2 = 55 mVppd at CK
    assert husdiv.ain_min(buffer, clock, 2.5e9) == pytest.approx(55.0 / GAIN_2G5, rel=1e-4)
    # 2.0 GHz: 5 + 150 x 0.3 = 50 mVppd at CK: below the lock the other slope, the ratios' 1
    assert husdiv.ain_min(buffer, clock, 2.0e9) == pytest.approx(50.0 / (4.0 / math.sqrt(1.25)), rel=1e-4)


def test_the_floor_is_mapped_through_q2_against_ck():
    buffer, clock = with_floor()
    # 2.0: over the sweep's first point, 20 mVppd back along its 1 mV/mV line; 2.3 and 2.7 between
    # points; 3.0: Q2 falls from the first point, no floor
    assert [f for f, _ in clock.floor] == [2.0e9, 2.3e9, 2.7e9, 3.0e9]
    assert [ck for _, ck in clock.floor] == pytest.approx([30.0, 210.0, 255.0, 0.0])
    assert husdiv.ck_floor(clock, 2.5e9) == pytest.approx(232.5)
    assert husdiv.ain_min(buffer, clock, 2.5e9) == pytest.approx(232.5 / GAIN_2G5, rel=1e-4)
    # the V wins where it is higher: 3.5 GHz, 5 + 250 x 1.2 against a flat 0
    assert husdiv.ck_need(clock, 3.5e9) == pytest.approx(305.0)


def test_a_factor_of_two_in_one_blocks_parameter_moves_the_prediction_as_expected():
    buffer, clock = v_only()
    right = husdiv.ain_min(buffer, clock, 2.5e9)
    # the pair's gain doubled halves it; an input coupling halved doubles it
    doubled = husdiv.Buffer(buffer.k_term, buffer.k_in, 2 * buffer.a0, buffer.f_pole, buffer.k_out)
    assert husdiv.ain_min(doubled, clock, 2.5e9) == pytest.approx(right / 2)
    halved = husdiv.Buffer(buffer.k_term, tuple((f, k / 2) for f, k in buffer.k_in), buffer.a0, buffer.f_pole,
                           buffer.k_out)
    assert husdiv.ain_min(halved, clock, 2.5e9) == pytest.approx(2 * right)
    # div45's slope above the lock doubled: 5 + 500 x 0.2 = 105 against 55
    steeper = husdiv.Clock(clock.f_lock, clock.ck_notch, clock.slope_below, 2 * clock.slope_above, clock.floor)
    assert husdiv.ain_min(buffer, steeper, 2.5e9) == pytest.approx(right * 105.0 / 55.0)
    # the level shifter's need doubled: 960 to 1080 mVppd, beyond every sweep but 2.0 GHz's top
    need = {name: 2 * value for name, value in figures("lshift_floor.log").items()}
    with pytest.raises(husdiv.ModelError):
        husdiv.fit_floor(figures("ckmin_v.log"), need)
    # its need 5% up moves the floor along the sweeps: 2.3 GHz, 525 between 500 at 210 and 550 at
    # 310; 2.7 GHz, 546 between 540 at 305 and 560 at 405
    up = {name: 1.05 * value for name, value in figures("lshift_floor.log").items()}
    up_clock = husdiv.Clock(clock.f_lock, clock.ck_notch, clock.slope_below, clock.slope_above,
                            husdiv.fit_floor(figures("ckmin_v.log"), up))
    assert husdiv.ck_floor(up_clock, 2.3e9) == pytest.approx(260.0)
    assert husdiv.ck_floor(up_clock, 2.7e9) == pytest.approx(335.0)
    assert husdiv.ain_min(buffer, up_clock, 2.5e9) == pytest.approx(297.5 / GAIN_2G5, rel=1e-4)


@pytest.mark.parametrize("log, name, value", [
    ("inbuf_onepole.log", "buf_gain_vv_f2500", 3.39),
    ("inbuf_onepole.log", "k_out_f2450", 1.0),
    ("ckmin_v.log", "ck_min_mvppd_f2500", 55.0),
    ("ckmin_v.log", "ck_min_mvppd_f2590", 77.5),
    ("lshift_floor.log", "q2_min_mvppd_f2500", 510.0),
])
def test_a_fit_point_within_0_1_ghz_of_the_figure_fails(log, name, value):
    """The held-out rule: no block's fit point within 0.1 GHz of 2.5 GHz."""
    given = {"inbuf_onepole.log": figures("inbuf_onepole.log"), "ckmin_v.log": figures("ckmin_v.log"),
             "lshift_floor.log": figures("lshift_floor.log")}
    given[log][name] = value
    with pytest.raises(husdiv.ModelError, match="within 0.1 GHz"):
        husdiv.fit_sensitivity(given["inbuf_onepole.log"], given["ckmin_v.log"], given["lshift_floor.log"])


def test_a_sweep_at_2_5_ghz_fails_too():
    clock_figures = figures("ckmin_v.log")
    clock_figures.update({"swp_ck_mvppd_f2500_k0": 50.0, "swp_q2_mvppd_f2500_k0": 500.0, "swp_div_f2500_k0": 1.0,
                          "swp_ck_mvppd_f2500_k1": 90.0, "swp_q2_mvppd_f2500_k1": 520.0, "swp_div_f2500_k1": 1.0})
    with pytest.raises(husdiv.ModelError, match="within 0.1 GHz"):
        husdiv.fit_floor(clock_figures, figures("lshift_floor.log"))


def test_points_just_outside_the_guard_are_fit_points():
    husdiv.held_out([2.4e9, 2.6e9, 2.0e9], "test")
    with pytest.raises(husdiv.ModelError):
        husdiv.held_out([2.41e9], "test")


def test_the_sweep_is_read_in_its_order():
    runs = husdiv.sweeps(figures("ckmin_v.log"))
    assert runs[2.3e9] == [(10, 400, True), (110, 450, True), (210, 500, True), (310, 550, True)]


@pytest.mark.parametrize("drop", ["swp_q2_mvppd_f2300_k1", "swp_ck_mvppd_f2700_k0", "swp_div_f2000_k2"])
def test_a_sweep_with_a_missing_figure_fails(drop):
    clock_figures = figures("ckmin_v.log")
    del clock_figures[drop]
    with pytest.raises(husdiv.ModelError):
        husdiv.fit_floor(clock_figures, figures("lshift_floor.log"))


def test_a_sweep_whose_clock_does_not_grow_fails():
    clock_figures = figures("ckmin_v.log")
    clock_figures["swp_ck_mvppd_f2300_k2"] = 100.0
    with pytest.raises(husdiv.ModelError):
        husdiv.sweeps(clock_figures)


def test_a_level_shifter_that_never_swings_fails():
    need = figures("lshift_floor.log")
    need["q2_min_mvppd_f2700"] = -1.0
    with pytest.raises(husdiv.ModelError):
        husdiv.fit_floor(figures("ckmin_v.log"), need)
    with pytest.raises(husdiv.ModelError):
        husdiv.fit_floor(figures("ckmin_v.log"), {})


def test_a_missing_or_garbled_bench_output_fails():
    with pytest.raises(husdiv.ModelError):
        husdiv.read_figures(CASES / "no_such_bench.log")
    with pytest.raises(husdiv.ModelError):
        husdiv.read_figures(CASES / "inbuf_garbled.log")
    with pytest.raises(husdiv.ModelError):
        husdiv.fit_buffer(figures("inbuf_missing.log"))
    clock_figures = figures("ckmin_v.log")
    del clock_figures["f_self_x4_ghz"]
    with pytest.raises(husdiv.ModelError):
        husdiv.fit_clock(clock_figures)


def test_a_one_sided_v_fails():
    clock_figures = {name: value for name, value in figures("ckmin_v.log").items()
                     if not name.endswith(("f2000", "f2200"))}
    with pytest.raises(husdiv.ModelError):
        husdiv.fit_clock(clock_figures)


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




# THE VERDICT ON A RUN (sensmodel.divides): hand-made waveforms in the divide deck's columns
FIN = 2.5e9


def divide_wave(path, counts, mc_high, first_rise=4e-9, rail=1.8):
    """A run whose OUT rises after `counts` input cycles each, MC high in the periods listed, MC moving
    half a period after each OUT rise (outside the register's window); OUT high for 10 cycles."""
    period = 1 / FIN
    rises = [first_rise + 0.3 * period]
    for n in counts:
        rises.append(rises[-1] + n * period)
    t = np.arange(0.0, rises[-1] + 20 * period, 5e-12)
    out = np.zeros_like(t)
    for r in rises:
        out[(t >= r) & (t < r + 10 * period)] = rail
    mc = np.zeros_like(t)
    for k in mc_high:
        # the level at rise k sets period k: MC moves 16 cycles before it and back 16 cycles after
        mc[(t >= rises[k] - 16 * period) & (t < rises[k] + 16 * period)] = rail
    vin = 0.2 * np.sin(2 * np.pi * FIN * t)
    columns = [t, vin, np.full_like(t, rail), out, mc, vin, mc, rail - mc, np.full_like(t, 1e-3)]
    with open(path, "w") as handle:
        handle.write(" ".join(count.COLUMNS) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.9e")
    return path


RIGHT = [32, 32, 32, 33, 33, 33, 32, 33]
RIGHT_MC = [3, 4, 5, 7]        # the periods that divide by 33, each opened by an OUT rise with MC high


def test_a_run_that_counts_right_divides(tmp_path):
    verdict, why = sensmodel.divides(divide_wave(tmp_path / "d.dat", RIGHT, RIGHT_MC), stopped=False)
    assert verdict, why


def test_a_period_of_33_with_mc_low_does_not_divide(tmp_path):
    wrong = list(RIGHT)
    wrong[2] = 33                # the window's second period: 33 with MC low
    verdict, why = sensmodel.divides(divide_wave(tmp_path / "d.dat", wrong, RIGHT_MC), stopped=False)
    assert not verdict and "33 cycles with MC low" in why


def test_a_period_of_32_with_mc_high_does_not_divide(tmp_path):
    wrong = list(RIGHT)
    wrong[4] = 32
    verdict, why = sensmodel.divides(divide_wave(tmp_path / "d.dat", wrong, RIGHT_MC), stopped=False)
    assert not verdict and "32 cycles with MC high" in why


def test_an_out_that_never_toggles_does_not_divide(tmp_path):
    path = divide_wave(tmp_path / "d.dat", RIGHT, RIGHT_MC)
    data = np.loadtxt(path, skiprows=1)
    data[:, 3] = 0.0
    with open(path, "w") as handle:
        handle.write(" ".join(count.COLUMNS) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
    verdict, why = sensmodel.divides(path, stopped=False)
    assert not verdict and "did not toggle" in why


def test_a_run_stopped_on_a_count_that_is_right_fails(tmp_path):
    with pytest.raises(sensmodel.SimulationFailed):
        sensmodel.divides(divide_wave(tmp_path / "d.dat", RIGHT, RIGHT_MC), stopped=True)


def test_a_garbled_or_missing_waveform_fails(tmp_path):
    path = divide_wave(tmp_path / "d.dat", RIGHT, RIGHT_MC)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(count.BenchError):
        sensmodel.divides(path, stopped=False)
    with pytest.raises(count.BenchError):
        sensmodel.divides(tmp_path / "none.dat", stopped=False)


# THE KIT CELLS THAT THE DECKS NEED
def test_kit_cells_are_taken_from_the_decks_text():
    texts = ["* sky130_fd_sc_hd__buf_8 in a comment\nxa a b 0 0 v v q sky130_fd_sc_hd__dfxtp_1\n"
             "xb a 0 0 v v\n+ y sky130_fd_sc_hd__inv_1\n",
             ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
             "XC a 0 0 v v y SKY130_FD_SC_HD__MUX2_1\n"]
    assert sensmodel.kit_cell_names(texts) == {"sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__mux2_1"}


def test_the_decks_name_the_power_down_flip_flop():
    names = sensmodel.kit_cell_names(sensmodel.deck_texts(ROOT / "spice" / "husdiv.spice"))
    assert "sky130_fd_sc_hd__dfrtn_1" in names and "sky130_fd_sc_hd__dfxtp_1" in names


def test_a_run_whose_out_stops_does_not_divide(tmp_path):
    path = divide_wave(tmp_path / "d.dat", RIGHT, RIGHT_MC)
    data = np.loadtxt(path, skiprows=1)
    tail = np.arange(data[-1, 0] + 5e-12, data[-1, 0] + 20 / FIN, 5e-12)
    more = np.repeat(data[-1:], len(tail), axis=0)
    more[:, 0], more[:, 1], more[:, 5] = tail, 0.2 * np.sin(2 * np.pi * FIN * tail), 0.2 * np.sin(2 * np.pi * FIN * tail)
    with open(path, "w") as handle:
        handle.write(" ".join(count.COLUMNS) + "\n")
        np.savetxt(handle, np.vstack([data, more]), fmt="%.9e")
    verdict, why = sensmodel.divides(path, stopped=False)
    assert not verdict and "no OUT edge for the last" in why


def test_the_model_decks_run_sensmodels_frequencies_by_default():
    """make sensitivity runs the decks as they stand, sensmodel sets their lists: the same lists."""
    line = "set fins = ( " + " ".join(f"{f:.4e}" for f in sensmodel.MODEL_FINS) + " )"
    for name in ("div45_ckmin", "lshift_q2min"):
        text = (ROOT / "benches" / "blocks" / f"{name}.sp").read_text()
        defaults = [l for l in text.splitlines() if l.startswith("set fins = (")]
        assert len(defaults) == 1
        assert [float(x) for x in defaults[0].split("(")[1].split(")")[0].split()] == list(sensmodel.MODEL_FINS)
        assert sensmodel.set_line(text, r"^set fins = \(.*\)$", line, name).count(line) == 1
        assert f"let f_held = {husdiv.FIGURE_HZ:g}".replace("2.5e+09", "2.5e9") in text
        assert f"let guard = {husdiv.HELD_GUARD_HZ:g}".replace("1e+08", "0.1e9") in text
