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
    assert budget.path_delay(budget.MODULUS_PATH_NS) == pytest.approx(1.27)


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


# COLLECTOR
import collect  # noqa: E402


def test_collector_reads_only_echoed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tc                  =  2.2e-08\nidd_ma = 0.114\nvbn_v = 0.813\nNo. of Data Rows : 10\n")
    assert collect.figures(log) == {"idd_ma": 0.114, "vbn_v": 0.813}


def test_collector_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no run log"):
        collect.measured(tmp_path)


def test_collector_scales_and_names_the_run(tmp_path):
    write_block_logs(tmp_path, "err_m2_pct = 1.5\nerr_vbck_pct = -3.25\nerr_vcmi_pct = 2.0\n")
    values = collect.measured(tmp_path)
    assert values["mod_q2_ns_ss_cold"][0] == pytest.approx(0.110)
    assert values["mod_or_ns_ss_hot"][0] == pytest.approx(0.420)
    # a negative sensitivity is still a shift: 684 ps/V x 50 mV
    assert values["ripple_sum_ps_ss_cold"][0] == pytest.approx(34.2)
    assert "div8_delay at ss_cold" in values["mod_toggle_b_ns_ss_cold"][1]
    # the worst bias branch by size, the negative one here, named in the run
    assert values["bias_err_pct_tt"][0] == pytest.approx(3.25)
    assert "err_vbck_pct" in values["bias_err_pct_tt"][1]
    assert values["vddi_tau_ns_ff_cold"][0] == pytest.approx(4.4)
    rendered = collect.render(values)
    path = tmp_path / "measured.toml"
    path.write_text(rendered)
    assert budget.load_measured(path)["idd_ma_inbuf_tt"][0] == pytest.approx(1.25)



def write_block_logs(tmp_path, bias_text):
    def log(bench, corner, text):
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(text)

    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        log("div8_delay", corner, "lshift_ckn_ps = 175\ntoggle_a_ps = 140\ntoggle_b_ps = 220\n"
            "toggle_c_ps = 225\nor_assert_ps = 420\nretime_ps_per_v = -684\n")
        log("div45_divide", corner, "clk_to_q_ps_div4_2600mhz_ck300 = 110\n")
        log("bias_op", corner, "idd_ma = 0.114\n" + bias_text)
        log("inbuf_supply", corner, "vddi_tau_ns = 4.4\n")
    log("inbuf_gain", "tt", "idd_ma = 1.25\ngain_vv = 2.8\n")
    log("div45_sens", "tt", "idd_ma_ck800 = 1.4\nck_min_mvppd_2g6 = 125\n")
    log("div8_func", "tt", "idd_lshift_ma = 0.37\nidd_div8_ma = 0.21\n")


@pytest.mark.parametrize("errors,worst", [((1.0, -4.0, 2.0), "vbck"), ((4.0, -1.0, 2.0), "m2"),
                                          ((1.0, 2.0, -4.5), "vcmi")])
def test_collector_bias_worst_in_any_order(tmp_path, errors, worst):
    write_block_logs(tmp_path, "".join(
        f"err_{name}_pct = {value}\n" for name, value in zip(("m2", "vbck", "vcmi"), errors)))
    values = collect.measured(tmp_path)
    assert values["bias_err_pct_ss_cold"][0] == pytest.approx(max(abs(e) for e in errors))
    assert f"err_{worst}_pct" in values["bias_err_pct_ss_cold"][1]


def test_collector_bias_branch_missing_fails(tmp_path):
    write_block_logs(tmp_path, "err_m2_pct = 1.0\nerr_vbck_pct = 2.0\n")
    with pytest.raises(ValueError, match="no figure err_vcmi_pct"):
        collect.measured(tmp_path)
