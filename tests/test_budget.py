import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "budget"))
import budget  # noqa: E402


# KNOWN ANSWERS
def test_phase_noise_one_ps_at_81_mhz_misses_the_limit():
    floor = budget.phase_noise_floor_dbc(2.6e9 / 32, 1e-12)
    assert floor == pytest.approx(-144.9, abs=0.05)


def test_phase_noise_allocation_is_three_db_better():
    floor = budget.phase_noise_floor_dbc(2.6e9 / 32, 0.7e-12)
    assert floor == pytest.approx(-148.0, abs=0.05)
    # doubling the jitter costs 6 dB, not 3
    assert budget.phase_noise_floor_dbc(81.25e6, 2e-12) - budget.phase_noise_floor_dbc(81.25e6, 1e-12) \
        == pytest.approx(6.02, abs=0.01)


def test_modulus_limit_is_four_periods_at_2g6():
    assert budget.modulus_limit_ns() == pytest.approx(1.538, abs=1e-3)
    assert budget.path_delay(budget.MODULUS_PATH_NS) == pytest.approx(1.17)


def test_plan_current_sums_to_5p5():
    assert budget.total_current(budget.CURRENT_MA) == pytest.approx(5.5)


def test_ripple_shift_of_the_plan():
    # 0.55 ns x 1.6 /V x 50 mV = 44 ps, plus a 10 ps kick
    shift = budget.ripple_shift_ps({"out": 0.55}, {"out": 1.6}, 0.05, 10.0)
    assert shift == pytest.approx(54.0)
    # a sign slip in the sensitivity would shrink it
    assert budget.ripple_shift_ps({"out": 0.55}, {"out": -1.6}, 0.05, 10.0) < 0


def test_sensitivity_chain():
    gain = budget.divider_gain(1.0, budget.coupling_ratio(500e-15, 100e-15), 3.0,
                               budget.coupling_ratio(500e-15, 0.0))
    assert gain == pytest.approx(2.5)
    assert budget.min_input_mvppd(250.0, gain) == pytest.approx(100.0)
    assert budget.margin_db(150.0, 100.0) == pytest.approx(3.52, abs=0.01)


def test_ci_minutes():
    assert budget.ci_minutes(80, 1.5, 8) == pytest.approx(15.0)


# BAD INPUT FAILS
def test_bad_arguments_raise():
    with pytest.raises(ValueError):
        budget.phase_noise_floor_dbc(81e6, 0.0)
    with pytest.raises(ValueError):
        budget.min_input_mvppd(250.0, 0.0)
    with pytest.raises(ValueError):
        budget.coupling_ratio(0.0, 1e-15)


def test_measured_file_missing_value_fails(tmp_path):
    path = tmp_path / "measured.toml"
    path.write_text('[idd_ma_bias_tt]\nrun = "bias_op at tt"\n')
    with pytest.raises(ValueError):
        budget.load_measured(path)


def test_measured_file_garbled_fails(tmp_path):
    path = tmp_path / "measured.toml"
    path.write_text('[idd_ma_bias_tt\nvalue = 0.1\n')
    with pytest.raises(Exception):
        budget.load_measured(path)
    path.write_text('[idd_ma_bias_tt]\nvalue = "nan"\nrun = "x"\n')
    with pytest.raises(ValueError):
        budget.load_measured(path)


def test_measured_values_reach_the_table(tmp_path):
    path = tmp_path / "measured.toml"
    path.write_text('[inbuf_gain_vv_tt]\nvalue = 3.0\nrun = "inbuf_gain at tt"\n'
                    '[ck_min_mvppd_2g6_tt]\nvalue = 150.0\nrun = "div45_sens at tt"\n')
    rows = list(budget.rows(budget.load_measured(path)))
    chain = [row for row in rows if row[0].startswith("minimum input")]
    assert chain and chain[0][3] == "50 mVppd"
    assert chain[0][4] == "+9.54 dB"
