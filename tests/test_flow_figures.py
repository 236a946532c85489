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
    path = folder / f"sta-{corner}.log"
    kept = [line for line in path.read_text().splitlines() if line.startswith("mc_pin")]
    path.write_text("\n".join([f"worst slack max {setup}", f"worst slack min {hold}"] + kept) + "\n")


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


def set_mc_pin(folder, corner, setup_slack, hold_slack, arrival_max=2.0, arrival_min=0.1, period=11.4286):
    path = folder / f"sta-{corner}.log"
    kept = [line for line in path.read_text().splitlines() if not line.startswith("mc_pin")]
    kept += [f"mc_pin max arrival {arrival_max} slack {setup_slack} period {period}",
             f"mc_pin min arrival {arrival_min} slack {hold_slack} period {period}"]
    path.write_text("\n".join(kept) + "\n")


def test_mc_window_known_run():
    result = figures.figures(CASES / "run")
    # ss_n40C_1v60: 11.4286 - (2.0 + 8.5615); ff_n40C_1v95: 0.1 - 0.1415
    assert result["mc_windows"]["ss_n40C_1v60"] == pytest.approx((0.8671, -0.3214))
    assert result["mc_setup"] == (pytest.approx(0.8671), "ss_n40C_1v60")
    assert result["mc_hold"] == (pytest.approx(-0.0415), "ff_n40C_1v95")


def test_mc_window_period_and_signs(run):
    # a slack twice as large, a period twice as long: setup 20 - (2 + 16) = 2, hold 0.5 - 0.2 = 0.3
    set_mc_pin(run, "ss_n40C_1v60", 16.0, 0.2, arrival_min=0.5, period=20.0)
    setup, hold = figures.figures(run)["mc_windows"]["ss_n40C_1v60"]
    assert setup == pytest.approx(2.0) and hold == pytest.approx(0.3)


@pytest.mark.parametrize("first, last", [((1.2, 0.3), (0.4, 0.9)), ((0.4, 0.9), (1.2, 0.3))])
def test_mc_window_worst_in_either_order(run, first, last):
    # the required setup and hold: setup = 11.4286 - 2 - slack, hold = 0.1 - slack
    for corner, (setup, hold) in (("ss_100C_1v60", first), ("ff_n40C_1v95", last)):
        set_mc_pin(run, corner, 11.4286 - 2.0 - setup, 0.1 - hold)
    set_mc_pin(run, "ss_n40C_1v60", 11.4286 - 2.0 - 0.1, 0.1 + 0.5)
    result = figures.figures(run)
    assert result["mc_setup"][0] == pytest.approx(1.2)
    assert result["mc_hold"][0] == pytest.approx(0.9)
    assert result["mc_setup"][1] == ("ss_100C_1v60" if first[0] == 1.2 else "ff_n40C_1v95")
    assert result["mc_hold"][1] == ("ff_n40C_1v95" if last[1] == 0.9 else "ss_100C_1v60")


@pytest.mark.parametrize("lines", [
    ["mc_pin max arrival 2.0 slack 8.5 period 11.4"],
    ["mc_pin min arrival 0.1 slack 0.4 period 11.4"],
    ["mc_pin max arrival 2.0 slack abc period 11.4", "mc_pin min arrival 0.1 slack 0.4 period 11.4"],
    ["mc_pin max arrival 2.0 slack INF period 11.4", "mc_pin min arrival 0.1 slack 0.4 period 11.4"],
    ["mc_pin max arrival 2.0 slack 8.5 period 0", "mc_pin min arrival 0.1 slack 0.4 period 11.4"],
    ["mc_pin max arrival 2.0 slack 8.5 period 11.4", "mc_pin min arrival 0.1 slack 0.4 period 11.4",
     "mc_pin min arrival 0.1 slack 0.3 period 11.4"],
    ["mc_pin typ arrival 2.0 slack 8.5 period 11.4", "mc_pin max arrival 2.0 slack 8.5 period 11.4",
     "mc_pin min arrival 0.1 slack 0.4 period 11.4"],
])
def test_garbled_mc_pin_fails(run, lines):
    path = run / "sta-ss_100C_1v60.log"
    kept = [line for line in path.read_text().splitlines() if not line.startswith("mc_pin")]
    path.write_text("\n".join(kept + lines) + "\n")
    with pytest.raises(figures.FlowError):
        figures.figures(run)


def test_main_prints_the_mc_window(capsys):
    assert figures.main(["figures.py", str(CASES / "run")]) == 0
    out = capsys.readouterr().out
    assert "MC stable from 0.87 ns before to -0.04 ns after OUT rises" in out
    assert "setup at ss_n40C_1v60, hold at ff_n40C_1v95" in out
