#!/usr/bin/env python3
# ==========================================================================================
# logic.py : control logic bench and reset test in Icarus
# ==========================================================================================

import json
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ringclock import logicrun, logicsta  # noqa: E402

CASES = json.loads((ROOT / "tests" / "cases" / "logic_cases.json").read_text())
STATE = ("cal_fail", "reg_fail", "out_en", "lock", "reg_ready", "false_locks")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------

def run_cases(runner, build_dir):
    results = build_dir / "logic_bench.jsonl"
    if results.exists():
        results.unlink()
    logicrun.run_module(runner, build_dir, "logic_bench", {logicrun.ENV_RESULTS: str(results)},
                        "logic_bench")
    if not results.exists():
        raise BenchError("the logic bench wrote no results")
    records = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    missing = sorted(set(CASES["cases"]) - {record["case"] for record in records})
    if missing:
        raise BenchError(f"cases without a result: {', '.join(missing)}")
    for record in records:
        if not record["checks"]:
            raise BenchError(f"case {record['case']} made no check")
    return records


def run_reset(runner, build_dir):
    results = build_dir / "logic_reset.json"
    if results.exists():
        results.unlink()
    logicrun.run_module(runner, build_dir, "logic_reset", {logicrun.ENV_RESULTS: str(results)},
                        "logic_reset")
    if not results.exists():
        raise BenchError("the reset test wrote no result")
    result = json.loads(results.read_text())
    if not result["searched"]:
        raise BenchError("the reset test did not get through a whole search")
    return result


# ------------------------------------------------------------------------------------------
# Tally
# ------------------------------------------------------------------------------------------

def listed_reasons(listed):
    if not isinstance(listed, list):
        raise BenchError("listed_misses must be a list")
    reasons = {}
    for entry in listed:
        fields = entry if isinstance(entry, dict) else {}
        filled = all(isinstance(value, str) and value.strip() for value in fields.values())
        if sorted(fields) != ["case", "check", "reason"] or not filled:
            raise BenchError(f"listed miss needs a case, a check and a reason: {entry!r}")
        reasons[(fields["case"], fields["check"])] = fields["reason"]
    return reasons


def tally(records, listed):
    """Failures and the lines to print.

    A miss counts unless its case and check are listed with a reason. A listed miss that
    does not occur counts too, so that the list never outlives the fault it excuses.
    """
    reasons = listed_reasons(listed)
    failures = 0
    seen = set()
    lines = []
    for record in records:
        misses = [check for check in record["checks"] if not check["ok"]]
        unlisted = [check for check in misses if (record["case"], check["check"]) not in reasons]
        verdict = "pass" if not misses else "miss" if unlisted else "listed miss"
        lines.append(f"case {record['case']}: {verdict}")
        for check in misses:
            key = (record["case"], check["check"])
            detail = check["detail"].strip()
            if key in reasons:
                seen.add(key)
                lines.append(f"  listed miss: {check['check']} ({detail}), {reasons[key]}")
            else:
                failures += 1
                lines.append(f"  miss: {check['check']} ({detail})")
    for case, check in sorted(set(reasons) - seen):
        failures += 1
        lines.append(f"listed miss did not occur: {case}: {check}")
    lines.append(f"listed misses: {len(reasons) or 'none'}")
    for (case, check), reason in sorted(reasons.items()):
        lines.append(f"  {case}: {check}, {reason}")
    return failures, lines


def end_states(records):
    """The lines of every case that keeps its end state, and the sum of its false locks."""
    lines = []
    total = 0
    for record in records:
        state = record.get("state")
        if state is None:
            continue
        if not isinstance(state, dict) or sorted(state) != sorted(STATE):
            raise BenchError(f"case {record['case']} has a garbled end state: {state!r}")
        for key in STATE:
            value = state[key]
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise BenchError(f"case {record['case']}: {key} reads {value!r}")
            lines.append(f"{record['case']}_{key} = {value}")
        total += state["false_locks"]
    if not lines:
        raise BenchError("no case kept its end state")
    lines.append(f"logic_false_locks = {total}")
    return lines


def in_lock_slacks(work):
    """Setup slack of the in-lock path from fb into ref's falling edge, at TT and SS."""
    slacks = {}
    for corner in ("tt", "ss"):
        folder = work / f"sta_{corner}"
        folder.mkdir(parents=True, exist_ok=True)
        cells = logicsta.libraries(folder, corner)
        netlist = logicsta.synthesise(folder, cells)
        slacks[corner] = logicsta.in_lock_slack(folder, cells, netlist, logicsta.SDC.read_text())
    return slacks


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    build_dir = (work / "logic_build").resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = logicrun.build(build_dir)
    records = run_cases(runner, build_dir)
    reset = run_reset(runner, build_dir)

    if "listed_misses" not in CASES:
        raise BenchError("the case file has no listed_misses")
    failures, lines = tally(records, CASES["listed_misses"])
    print("\n".join(lines))
    if reset["bits"]:
        print(f"unknown after reset: {', '.join(reset['bits'])}")
    states = end_states(records)

    # A timing run that cannot find the in-lock path is a failure of the logic, not a crash.
    try:
        slacks = in_lock_slacks(build_dir)
    except logicsta.TimingError as error:
        failures += 1
        slacks = {}
        print(f"miss: in-lock timing ({str(error).strip()[-300:]})")

    simulation = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time of the simulations: {simulation.ru_utime + simulation.ru_stime:.1f} s")
    print("\n".join(states))
    for corner, name in (("tt", "in_lock_slack_ps"), ("ss", "in_lock_slack_ss_ps")):
        if corner in slacks:
            print(f"{name} = {slacks[corner]:.1f}")
    print(f"failures = {failures}")
    print(f"cases = {len(records)}")
    print(f"reset_unknown_bits = {reset['reset_unknown_bits']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, logicrun.LogicRunError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
