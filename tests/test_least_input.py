import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import least_input as li  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "least_input"
POINTS = li.grid(0.010, 0.400, 0.005)
STEP = 0.005


class FakeDivider:
    """Divides at and above its threshold, miscounts below it; counts its runs."""

    def __init__(self, threshold, fails_at=None):
        self.threshold, self.fails_at, self.asked = threshold, fails_at, []

    def __call__(self, ain):
        self.asked.append(ain)
        if self.fails_at is not None and math.isclose(ain, self.fails_at):
            raise li.RunFailed("the post of bench divide exited with 1")
        return ain >= self.threshold


def test_grid_ends_and_step():
    assert POINTS[0] == 0.010 and POINTS[-1] == 0.400 and len(POINTS) == 79
    assert all(math.isclose(b - a, STEP) for a, b in zip(POINTS, POINTS[1:]))


@pytest.mark.parametrize("threshold", [0.0123, 0.020, 0.0601, 0.1234, 0.125, 0.2, 0.3999, 0.4])
def test_answer_within_one_step(threshold):
    fake = FakeDivider(threshold)
    result = li.bisect(fake, POINTS)
    assert result["outcome"] == "found"
    assert result["least"] >= threshold > result["least"] - STEP - 1e-12
    assert math.isclose(result["least"] - result["miscounts"], STEP)
    # one run at the top, then at most ceil(log2(79)) = 7 steps
    assert len(fake.asked) <= 8 and result["steps"] == len(fake.asked)


def test_a_threshold_twice_as_high_is_told_apart():
    assert li.bisect(FakeDivider(0.1), POINTS)["least"] == pytest.approx(0.1)
    assert li.bisect(FakeDivider(0.2), POINTS)["least"] == pytest.approx(0.2)


def test_below_the_range_is_no_number():
    result = li.bisect(FakeDivider(0.004), POINTS)
    assert result["outcome"] == "below" and "least" not in result
    assert li.describe(result).startswith("BELOW RANGE")


def test_above_the_range_is_no_number():
    fake = FakeDivider(0.45)
    result = li.bisect(fake, POINTS)
    assert result["outcome"] == "above" and "least" not in result and fake.asked == [0.4]
    assert li.describe(result).startswith("ABOVE RANGE")


def test_a_failed_run_fails_the_search():
    fake = FakeDivider(0.1, fails_at=POINTS[38])   # the first step's midpoint, 200 mVppd
    result = li.bisect(fake, POINTS)
    assert result["outcome"] == "failed" and "least" not in result
    assert li.describe(result) == "FAILED at 200 (divides at 400)"
    assert len(fake.asked) == 2


def test_a_failed_search_tells_what_its_runs_found():
    fake = FakeDivider(0.03, fails_at=POINTS[4])   # 30 mVppd, after 200, 100, 50, 25 and 35
    result = li.bisect(fake, POINTS)
    assert result["outcome"] == "failed"
    assert li.describe(result) == "FAILED at 30 (divides at 35, miscounts at 25)"


def test_a_failed_first_run_fails_the_search():
    result = li.bisect(FakeDivider(0.1, fails_at=0.4), POINTS)
    assert result["outcome"] == "failed" and li.describe(result) == "FAILED at 400"


def judge(case, corner="tt", fin=2.5e9, ain=0.125):
    return li.judge_run(CASES / case, corner, fin, ain)


def test_run_verdicts():
    assert judge("divides") is True
    assert judge("miscounts32") is False
    assert judge("miscounts33") is False


def test_a_wrong_count_is_a_miscount_with_one_modulus_printed():
    assert li.verdict_of({"n32": [32, 88]}) is False
    assert li.verdict_of({"n33": [33, 34]}) is False
    with pytest.raises(li.RunFailed, match="n33 not printed"):
        li.verdict_of({"n32": [32, 32]})
    assert li.verdict_of({"n32": [32], "n33": [33]}) is True


def test_a_still_out_is_a_miscount():
    assert judge("silent") is False
    assert judge("fewer") is False


def test_a_run_without_counts_fails():
    with pytest.raises(li.RunFailed, match="post of bench"):
        judge("failed")
    with pytest.raises(li.RunFailed, match="n33 not printed"):
        judge("no33")
    with pytest.raises(li.RunFailed, match="unreadable"):
        judge("garbled")
    with pytest.raises(li.RunFailed, match="no report"):
        judge("nothing")


def test_a_run_of_another_point_fails():
    with pytest.raises(li.RunFailed):
        judge("divides", fin=2.6e9)
    with pytest.raises(li.RunFailed):
        judge("divides", corner="ss_hot")


def write_table(tmp_path, record):
    path = tmp_path / "record.json"
    path.write_text(record if isinstance(record, str) else json.dumps(record))
    output = tmp_path / "table.md"
    status = li.main(["table", str(path), str(output)])
    return status, output.read_text() if output.exists() else None


def test_table_of_a_known_record(tmp_path):
    status, text = write_table(tmp_path, (CASES / "record.json").read_text())
    assert status == 0
    assert "| tt | 60 (55 miscounts) | BELOW RANGE (divides at 10, the lowest point) |" in text
    assert ("| ff_hot_low | ABOVE RANGE (miscounts at 400, the highest point) "
            "| FAILED at 100 (divides at 200) [1] |") in text
    assert "1. ff_hot_low at 2.5 GHz, 100 mVppd: the post of bench divide exited with 1" in text
    assert "generated by benches/least_input.py" in text


def test_a_search_missing_from_the_record_fails_its_cell(tmp_path):
    record = json.loads((CASES / "record.json").read_text())
    record["results"] = record["results"][1:]
    status, text = write_table(tmp_path, record)
    assert status == 0
    assert "| tt | FAILED [1] |" in text and "tt at 2 GHz: not searched" in text


@pytest.mark.parametrize("garble", ["not json", "least", "outcome", "missing key"])
def test_garbled_record_fails(tmp_path, garble):
    text = (CASES / "record.json").read_text()
    if garble == "not json":
        text = text[: len(text) // 2]
    record = None if garble == "not json" else json.loads(text)
    if garble == "least":
        record["results"][0]["least"] = 0.05      # not the run that divided
    elif garble == "outcome":
        record["results"][0]["outcome"] = "maybe"
    elif garble == "missing key":
        del record["results"][0]["runs"]
    status, table = write_table(tmp_path, text if record is None else record)
    assert status == 1 and table is None
