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


# ------------------------------------------------------------------------------------------
# End states
# ------------------------------------------------------------------------------------------

def stated(case, false_locks, cal_fail=1):
    entry = record(case, ("locks", True))
    entry["state"] = {"cal_fail": cal_fail, "reg_fail": 0, "out_en": 0, "lock": 0,
                      "reg_ready": 1, "false_locks": false_locks}
    return entry


@pytest.mark.parametrize("order", [1, -1])
def test_end_states_print_each_flag_and_sum_the_false_locks(order):
    records = [stated("dead_pump_n9", 3), record("plain", ("locks", True)),
               stated("brown_out_1us", 1, cal_fail=0)][::order]
    lines = logic.end_states(records)
    assert "dead_pump_n9_false_locks = 3" in lines
    assert "dead_pump_n9_cal_fail = 1" in lines and "brown_out_1us_cal_fail = 0" in lines
    assert lines[-1] == "logic_false_locks = 4"
    assert not any(line.startswith("plain_") for line in lines)
    assert len(lines) == 2 * len(logic.STATE) + 1


@pytest.mark.parametrize("state", [{"cal_fail": 1}, {**stated("a", 0)["state"], "lock": True},
                                   {**stated("a", 0)["state"], "false_locks": -1},
                                   {**stated("a", 0)["state"], "out_en": "0"}, "cal_fail"])
def test_a_garbled_end_state_is_refused(state):
    entry = record("broken", ("locks", True))
    entry["state"] = state
    with pytest.raises(logic.BenchError):
        logic.end_states([stated("fine", 0), entry])


def test_no_end_state_at_all_is_refused():
    with pytest.raises(logic.BenchError):
        logic.end_states(RECORDS)
