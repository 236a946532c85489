import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import edge_shift  # noqa: E402
import husdiv  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def path(front=30.0, cmos=20.0, own=18.0, front_hilo=-25.0, cmos_hilo=-15.0, q2=3.0, whole=48.0):
    return husdiv.EdgePath(front, cmos, own, front_hilo, cmos_hilo, q2, whole)


# THE EQUATIONS
def test_parts_that_move_out_the_same_way_add():
    assert husdiv.edge_shift_ps(path()) == pytest.approx(50.0)
    assert husdiv.edge_shift_ps(path(front_hilo=25.0, cmos_hilo=15.0)) == pytest.approx(50.0)


def test_parts_that_oppose_subtract_in_either_order():
    assert husdiv.edge_shift_ps(path(front_hilo=25.0)) == pytest.approx(10.0)
    assert husdiv.edge_shift_ps(path(front=20.0, cmos=30.0, cmos_hilo=25.0)) == pytest.approx(10.0)


def test_a_factor_of_two_in_a_part_moves_the_figure():
    assert husdiv.edge_shift_ps(path(front=60.0)) == pytest.approx(80.0)
    assert husdiv.edge_shift_ps(path(cmos=40.0)) == pytest.approx(70.0)


def test_fixed_threshold_term_is_the_centre_less_the_own_half_rail():
    assert path(cmos=20.0, own=18.0).threshold_ps == pytest.approx(2.0)
    assert path(cmos=18.0, own=20.0).threshold_ps == pytest.approx(-2.0)


# THE FIT FROM THE BENCHES' LOGS
def fitted(step_log="div45_step.log", cmos_log="cmos_step.log"):
    step = husdiv.read_figures(CASES / "edge" / step_log)
    cmos = husdiv.read_figures(CASES / "edge" / cmos_log)
    return husdiv.fit_edge_path(step, cmos, husdiv.read_phase_figures(CASES / "edge" / cmos_log))


def test_fit_reads_the_worst_phases_and_the_mean_direction():
    got = fitted()
    assert got.q2_step_pp_ps == pytest.approx(2.5)
    assert got.front_pp_ps == pytest.approx(31.0)
    assert got.cmos_pp_ps == pytest.approx(21.0)
    assert got.cmos_own_pp_ps == pytest.approx(19.5)
    assert got.path_pp_ps == pytest.approx(50.0)
    assert got.front_hilo_ps == pytest.approx(-29.0)   # (-28 - 30) / 2
    assert got.cmos_hilo_ps == pytest.approx(-19.0)    # (-20 - 18) / 2
    assert husdiv.edge_shift_ps(got) == pytest.approx(52.0)


def test_phase_figures_keep_every_value_in_order():
    phases = husdiv.read_phase_figures(CASES / "edge" / "cmos_step.log")
    assert phases["front_shift_ps"] == [31.0, 29.0]
    assert phases["cmos_shift_ps"] == [20.0, 21.0]


def test_a_lost_pairing_fails():
    with pytest.raises(husdiv.ModelError, match="lost its pair"):
        fitted(cmos_log="cmos_step_lost.log")


def test_a_missing_figure_fails():
    with pytest.raises(husdiv.ModelError, match="front_step_pp_ps"):
        fitted(cmos_log="cmos_step_short.log")


def test_a_garbled_figure_fails():
    with pytest.raises(husdiv.ModelError, match="not a number"):
        fitted(cmos_log="cmos_step_garbled.log")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(husdiv.ModelError, match="no bench output"):
        husdiv.read_phase_figures(tmp_path / "run.log")


def test_unpaired_q2_edges_fail():
    with pytest.raises(husdiv.ModelError, match="do not pair"):
        fitted(step_log="div45_step_unpaired.log")


# THE RIPPLE BENCH'S PHASES
def test_worst_phase_is_the_largest_in_either_order():
    assert edge_shift.worst_phase([(1.0, 40.0), (2.0, 55.0), (3.0, 50.0)]) == (1, 2.0, 55.0)
    assert edge_shift.worst_phase([(3.0, 55.0), (2.0, 40.0), (1.0, 50.0)]) == (0, 3.0, 55.0)
    assert edge_shift.worst_phase([(1.0, 50.0), (2.0, 40.0), (3.0, 55.0)]) == (2, 3.0, 55.0)


def ripple_tree(root, corner, body, bench="ripple", folder="ripple"):
    run = root / folder / "spec" / bench / f"{corner}_ain_0.4_fin_2600000000.0"
    run.mkdir(parents=True)
    (run / "post.log").write_text(body)
    return run


def test_bench_phases_pair_the_step_with_its_shift(tmp_path):
    run = ripple_tree(tmp_path, "tt", (CASES / "edge" / "ripple_post.log").read_text())
    phases = edge_shift.bench_phases(run)
    assert phases == [(8.634, 12.04), (0.171, 14.58), (1.229, 12.02)]
    assert edge_shift.worst_phase(phases) == (1, 0.171, 14.58)
    assert edge_shift.bench_shifts(tmp_path, "tt") == [12.04, 14.58, 12.02]


def test_a_garbled_shift_fails(tmp_path):
    run = ripple_tree(tmp_path, "tt", "n33 = 33\nstep_after_out_ns = 8.6\nshift_ps = 1.2.3\n")
    with pytest.raises(husdiv.ModelError, match="shift_ps"):
        edge_shift.bench_phases(run)


def test_a_shift_without_its_step_fails(tmp_path):
    run = ripple_tree(tmp_path, "tt", "n33 = 33\nshift_ps = 12.0\nstep_after_out_ns = 8.6\nshift_ps = 13.0\n")
    with pytest.raises(husdiv.ModelError, match="step times"):
        edge_shift.bench_phases(run)


def test_a_run_without_shifts_fails(tmp_path):
    run = ripple_tree(tmp_path, "tt", "n33 = 33\nn33 = 33\n")
    with pytest.raises(husdiv.ModelError, match="no shift_ps"):
        edge_shift.bench_phases(run)


def test_a_missing_ripple_run_fails(tmp_path):
    with pytest.raises(husdiv.ModelError, match="0 runs"):
        edge_shift.bench_shifts(tmp_path, "tt")
    run = tmp_path / "ripple" / "spec" / "ripple" / "tt_ain_0.4_fin_2600000000.0"
    run.mkdir(parents=True)
    with pytest.raises(husdiv.ModelError, match="no ripple figures"):
        edge_shift.bench_shifts(tmp_path, "tt")


def test_a_corner_is_not_taken_for_a_longer_one(tmp_path):
    body = (CASES / "edge" / "ripple_post.log").read_text()
    ripple_tree(tmp_path, "ss_cold_rclow", body)
    with pytest.raises(husdiv.ModelError, match="0 runs at ss_cold"):
        edge_shift.bench_shifts(tmp_path, "ss_cold")
    ripple_tree(tmp_path, "ss_cold", "step_after_out_ns = 1.0\nshift_ps = 30.0\n")
    assert edge_shift.bench_shifts(tmp_path, "ss_cold") == [30.0]
    assert edge_shift.bench_shifts(tmp_path, "ss_cold_rclow") == [12.04, 14.58, 12.02]


def test_split_runs_are_found_by_their_parameters(tmp_path):
    run = tmp_path / "tt_ain_0.4_fin_2600000000.0_ripple_back_1.0_ripple_front_0.0"
    run.mkdir()
    assert edge_shift.run_folder(tmp_path, "tt") == run
    (tmp_path / "tt_ain_0.4_fin_2600000000.0_ripple_back_0.0_ripple_front_1.0").mkdir()
    with pytest.raises(husdiv.ModelError, match="2 runs"):
        edge_shift.run_folder(tmp_path, "tt")


# THE RECORD, END TO END
def test_record_from_a_tree_of_runs(tmp_path):
    for bench in ("div45_step", "cmos_step"):
        folder = tmp_path / "blocks" / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text((CASES / "edge" / f"{bench}.log").read_text())
    body = (CASES / "edge" / "ripple_post.log").read_text()
    ripple_tree(tmp_path, "tt", body.replace("14.58", "65.00"))
    ripple_tree(tmp_path, "tt", body.replace("14.58", "40.00"), bench="ripple_split", folder="split_front")
    ripple_tree(tmp_path, "tt", body, bench="ripple_split", folder="split_back")
    text = edge_shift.record(tmp_path, ["tt"], "make edge-shift")
    row = [line for line in text.splitlines() if line.startswith("| tt |")][0]
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells == ["tt", "52.0", "31.0", "2.5", "21.0", "1.5", "50.0", "65.0", "0.17", "12.0", "0.80",
                     "40.0", "14.6"]
    assert text.startswith("<!-- generated by model/edge_shift.py (make edge-shift)")


def test_main_fails_on_a_missing_run(tmp_path, capsys):
    assert edge_shift.main([str(tmp_path), "--corners", "tt", "--command", "x"]) == 1
    assert "edge_shift:" in capsys.readouterr().err
