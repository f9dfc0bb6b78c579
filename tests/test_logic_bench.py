# ==========================================================================================
# test_logic_bench.py : failure count of the logic bench
# ==========================================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench_script", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


def record(case, *results):
    return {"case": case, "checks": [{"check": check, "ok": ok, "detail": "d"}
                                     for check, ok in results]}


RECORDS = [record("alpha", ("locks", True), ("band", False)),
           record("beta", ("locks", False), ("band", False), ("phase", True))]
LISTED = {"case": "beta", "check": "band", "reason": "tie read as the slower band"}


def test_every_unlisted_miss_counts():
    failures, lines = logic.tally(RECORDS, [])
    assert failures == 3
    assert "case alpha: miss" in lines and "listed misses: none" in lines


@pytest.mark.parametrize("records", [RECORDS, RECORDS[::-1]])
def test_a_listed_miss_is_printed_with_its_reason_and_not_counted(records):
    failures, lines = logic.tally(records, [LISTED])
    assert failures == 2
    assert "  listed miss: band (d), tie read as the slower band" in lines
    assert "  beta: band, tie read as the slower band" in lines
    assert "  miss: locks (d)" in lines


def test_a_listed_case_whose_misses_are_all_listed_reads_as_a_listed_miss():
    failures, lines = logic.tally([record("beta", ("band", False))], [LISTED])
    assert failures == 0 and "case beta: listed miss" in lines


def test_a_listed_miss_that_does_not_occur_counts():
    failures, lines = logic.tally([record("beta", ("band", True))], [LISTED])
    assert failures == 1 and "listed miss did not occur: beta: band" in lines


@pytest.mark.parametrize("listed", [[{"case": "beta", "check": "band"}],
                                    [{"case": "beta", "check": "band", "reason": " "}],
                                    ["beta band"], {"beta": "band"}])
def test_a_listed_miss_without_a_reason_is_refused(listed):
    with pytest.raises(logic.BenchError):
        logic.tally(RECORDS, listed)
