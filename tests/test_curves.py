import csv
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import curves  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "curves"


def records(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def test_supply_current_takes_the_larger_modulus_in_either_order(tmp_path):
    output = tmp_path / "idd.csv"
    assert curves.main(["curves.py", "record-idd", str(CASES / "idd"), str(output)]) == 0
    rows = {(row["fin_ghz"], row["ain_mvppd"]): float(row["idd_ma"]) for row in records(output)}
    # 3.1 then 3.4, and 3.9 then 3.5: the larger each time
    assert rows[("2.0", "400.0")] == pytest.approx(3.4)
    assert rows[("2.6", "400.0")] == pytest.approx(3.9)
    assert rows[("2.0", "150.0")] == pytest.approx(2.7)
    assert output.read_text().startswith("# generated:")


def test_ripple_pairs_keep_each_phase_with_its_shift(tmp_path):
    output = tmp_path / "ripple.csv"
    assert curves.main(["curves.py", "record-ripple", str(CASES / "ripple"), str(output)]) == 0
    rows = [(row["corner"], float(row["step_after_out_ns"]), float(row["shift_ps"]))
            for row in records(output)]
    assert ("tt", 1.5, 20.0) in rows and ("tt", 6.5, 45.5) in rows
    assert ("ss_cold_rclow", 2.0, 57.4) in rows and ("ss_cold_rclow", 8.0, 12.0) in rows
    assert len(rows) == 4


def test_a_run_with_one_modulus_current_fails(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "idd", runs)
    log = runs / "spec/divide/tt_ain_0.4_fin_2000000000.0_mc_phase_0.0/post.log"
    log.write_text("n32 = 32\nidd_ma = 3.1\n")
    assert curves.main(["curves.py", "record-idd", str(runs), str(tmp_path / "out.csv")]) == 1


def test_a_missing_post_log_or_odd_folder_fails(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "idd", runs)
    (runs / "spec/divide/tt_ain_0.4_fin_2000000000.0_mc_phase_0.0/post.log").unlink()
    assert curves.main(["curves.py", "record-idd", str(runs), str(tmp_path / "a.csv")]) == 1
    other = tmp_path / "other"
    shutil.copytree(CASES / "idd", other)
    (other / "spec/divide/garbled").mkdir()
    assert curves.main(["curves.py", "record-idd", str(other), str(tmp_path / "b.csv")]) == 1
    assert curves.main(["curves.py", "record-idd", str(tmp_path / "none"), str(tmp_path / "c.csv")]) == 1


def test_a_shift_without_its_phase_fails(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "ripple", runs)
    (runs / "spec/ripple/tt_ain_0.4_fin_2600000000.0/post.log").write_text(
        "step_after_out_ns = 1.5\nshift_ps = 20.0\nshift_ps = 30.0\n")
    assert curves.main(["curves.py", "record-ripple", str(runs), str(tmp_path / "r.csv")]) == 1


def test_a_plot_refuses_a_record_of_another_kind(tmp_path):
    ripple = tmp_path / "ripple.csv"
    assert curves.main(["curves.py", "record-ripple", str(CASES / "ripple"), str(ripple)]) == 0
    assert curves.main(["curves.py", "plot-idd", str(ripple), str(tmp_path / "idd.png")]) == 1


def test_plots_are_drawn_from_good_records(tmp_path):
    idd = tmp_path / "idd.csv"
    ripple = tmp_path / "ripple.csv"
    assert curves.main(["curves.py", "record-idd", str(CASES / "idd"), str(idd)]) == 0
    assert curves.main(["curves.py", "record-ripple", str(CASES / "ripple"), str(ripple)]) == 0
    assert curves.main(["curves.py", "plot-idd", str(idd), str(tmp_path / "idd.png")]) == 0
    assert curves.main(["curves.py", "plot-ripple", str(ripple), str(tmp_path / "ripple.png")]) == 0
    assert (tmp_path / "idd.png").stat().st_size > 1000
    assert (tmp_path / "ripple.png").stat().st_size > 1000
