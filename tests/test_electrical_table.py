import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import electrical_table as et  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "electrical"


def table(tmp_path, values=CASES / "values.csv"):
    output = tmp_path / "electrical.md"
    status = et.main(["--values", str(values), "--rows", str(CASES / "limits.toml"),
                      "--corners", "tt,slow", "--source", "divide=extracted core",
                      "--run", "a test run", "--output", str(output)])
    rows = {}
    if output.exists():
        for line in output.read_text().splitlines():
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if len(cells) == 7:
                rows[cells[0]] = cells
    return status, rows


def test_worst_values_margins_and_sources(tmp_path):
    status, rows = table(tmp_path)
    assert status == 0
    # settle: 2.0 then 2.5 at tt, 3.0 then 2.2 at slow: the larger each time, 25% below the limit 4
    assert rows["settle"][2:] == ["2.5", "3", "3", "25%", "extracted core"]
    # a count outside its bounds at one corner is unmet
    assert rows["count"][2:5] == ["32", "31", "31"] and rows["count"][5] == "**unmet**"
    # a row at tt only: a dash at the other corner
    assert rows["current"][2:6] == ["3.5", "-", "3.5", "50%"]
    assert rows["noise"][2:] == ["not measured", "not measured", "not measured", "-", "not stated"]
    # a bound at zero: the margin in the row's unit
    assert rows["slack"][4:6] == ["2.5", "2.5 ns"]
    # a window (not a count): the distance inside the nearer bound, 82 is 2 ohm above 80
    assert rows["window"][2:6] == ["96.5", "82", "82", "2 ohm"]
    # a count met at every corner
    assert rows["count33"][2:6] == ["33", "33", "33", "exact count"]


def test_missing_or_garbled_values_fail(tmp_path):
    assert table(tmp_path, values=tmp_path / "none.csv")[0] == 1
    garbled = tmp_path / "values.csv"
    garbled.write_text((CASES / "values.csv").read_text().replace("3.5,mA", "3.5x,mA"))
    assert table(tmp_path, values=garbled)[0] == 1
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("name,value\ncount,32\n")
    assert table(tmp_path, values=wrong)[0] == 1
