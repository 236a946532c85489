"""layout/pair_caps.py: each pair's loads and the coupling between its halves."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pair_caps"
sys.path.insert(0, str(ROOT / "layout"))
import pair_caps  # noqa: E402


def caps(name):
    return pair_caps.read_caps((CASES / name).read_text().splitlines())


def test_known_pair():
    fig = pair_caps.pair_figures(caps("known.spice"), "QP", "QN")
    assert fig["p_ff"] == pytest.approx(3.0)
    assert fig["n_ff"] == pytest.approx(4.0)
    assert fig["between_ff"] == pytest.approx(1.0)
    assert fig["differ_pct"] == pytest.approx(100.0 / 3.0)


def test_halves_in_both_orders():
    c = caps("known.spice")
    a = pair_caps.pair_figures(c, "QP", "QN")
    b = pair_caps.pair_figures(c, "QN", "QP")
    assert (a["p_ff"], a["n_ff"]) == (b["n_ff"], b["p_ff"])
    assert a["differ_pct"] == pytest.approx(b["differ_pct"])
    assert a["between_ff"] == pytest.approx(b["between_ff"])


def test_names_fold_case():
    fig = pair_caps.pair_figures(caps("known.spice"), "qp", "qn")
    assert fig["n_ff"] == pytest.approx(4.0)


@pytest.mark.parametrize("name", ["garbled.spice", "short_line.spice", "no_caps.spice"])
def test_bad_netlist_fails(name):
    with pytest.raises(ValueError):
        caps(name)


def test_missing_net_fails():
    with pytest.raises(ValueError):
        pair_caps.pair_figures(caps("known.spice"), "QP", "NOPE")


def test_command_fails_on_garbled_input():
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "pair_caps.py"),
                          str(CASES / "garbled.spice"), "QP/QN"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "pair_caps:" in run.stderr


def test_command_prints_each_pair():
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "pair_caps.py"),
                          str(CASES / "known.spice"), "QP/QN"], capture_output=True, text=True)
    assert run.returncode == 0
    row = run.stdout.splitlines()[1].split()
    assert row[0] == "QP/QN"
    assert [float(v) for v in row[1:]] == pytest.approx([3.0, 4.0, 1.0, 33.3], abs=0.01)
