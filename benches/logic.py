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

from ringclock import logicrun  # noqa: E402

CASES = json.loads((ROOT / "tests" / "cases" / "logic_cases.json").read_text())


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
# Main
# ------------------------------------------------------------------------------------------

def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    build_dir = (work / "logic_build").resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = logicrun.build(build_dir)
    records = run_cases(runner, build_dir)
    reset = run_reset(runner, build_dir)

    failures = 0
    for record in records:
        misses = [check for check in record["checks"] if not check["ok"]]
        failures += len(misses)
        print(f"case {record['case']}: {'miss' if misses else 'pass'}")
        for check in misses:
            print(f"  miss: {check['check']} ({check['detail'].strip()})")
    if reset["bits"]:
        print(f"unknown after reset: {', '.join(reset['bits'])}")
    simulation = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time of the simulations: {simulation.ru_utime + simulation.ru_stime:.1f} s")

    print(f"failures = {failures}")
    print(f"cases = {len(records)}")
    print(f"reset_unknown_bits = {reset['reset_unknown_bits']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, logicrun.LogicRunError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
