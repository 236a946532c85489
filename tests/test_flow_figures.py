import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    return folder


def set_slacks(folder, corner, setup, hold):
    (folder / f"sta-{corner}.log").write_text(f"worst slack max {setup}\nworst slack min {hold}\n")


def test_known_run():
    result = figures.figures(CASES / "run")
    assert result["setup_slack_ns"] == pytest.approx(2.3432)
    assert result["hold_slack_ns"] == pytest.approx(0.1415)
    assert result["route_violations"] == 0


@pytest.mark.parametrize("first, last", [(1.5, -0.2), (-0.2, 1.5)])
def test_worst_in_either_order(run, first, last):
    set_slacks(run, "ss_100C_1v60", first, last)
    set_slacks(run, "ff_n40C_1v95", last, first)
    result = figures.figures(run)
    assert result["setup_slack_ns"] == pytest.approx(-0.2)
    assert result["hold_slack_ns"] == pytest.approx(-0.2)


def test_setup_and_hold_not_swapped(run):
    for corner in figures.CORNERS:
        set_slacks(run, corner, 4.0, 0.3)
    result = figures.figures(run)
    assert result["setup_slack_ns"] == pytest.approx(4.0)
    assert result["hold_slack_ns"] == pytest.approx(0.3)


def test_router_and_drc_added(run):
    reports = run / figures.REPORTS
    shutil.copy(CASES / "route_drc_two.rpt", reports / "5_route_drc.rpt")
    (reports / "6_drc_count.rpt").write_text("3\n")
    assert figures.figures(run)["route_violations"] == 5


@pytest.mark.parametrize("name", ["sta-ss_n40C_1v60.log", "reports/sky130hd/husdiv_mc/base/5_route_drc.rpt",
                                  "reports/sky130hd/husdiv_mc/base/6_drc_count.rpt"])
def test_missing_file_fails(run, name):
    (run / name).unlink()
    with pytest.raises(figures.FlowError):
        figures.figures(run)


@pytest.mark.parametrize("text", ["worst slack max 2.1\n", "worst slack max 2.1\nworst slack min abc\n",
                                  "worst slack max INF\nworst slack min 0.2\n",
                                  "worst slack max 2.1\nworst slack min 0.2\nworst slack min 0.1\n", ""])
def test_garbled_timing_fails(run, text):
    (run / "sta-ff_n40C_1v95.log").write_text(text)
    with pytest.raises(figures.FlowError):
        figures.figures(run)


@pytest.mark.parametrize("text", ["", "none\n", "-1\n", "2 errors\n"])
def test_garbled_drc_count_fails(run, text):
    (run / figures.REPORTS / "6_drc_count.rpt").write_text(text)
    with pytest.raises(figures.FlowError):
        figures.figures(run)


def test_garbled_route_report_fails(run):
    lines = (CASES / "route_drc_two.rpt").read_text().splitlines()
    (run / figures.REPORTS / "5_route_drc.rpt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(figures.FlowError):
        figures.figures(run)
    (run / figures.REPORTS / "5_route_drc.rpt").write_text("Number of violations = 0\n")
    with pytest.raises(figures.FlowError):
        figures.figures(run)


def test_command_line(run, capsys):
    assert figures.main(["figures.py", str(run)]) == 0
    printed = capsys.readouterr().out
    assert "setup_slack_ns = 2.3432" in printed
    assert "hold_slack_ns = 0.1415" in printed
    assert "route_violations = 0" in printed
    (run / "sta-ss_100C_1v60.log").unlink()
    assert figures.main(["figures.py", str(run)]) == 1
    assert "_ns =" not in capsys.readouterr().out
