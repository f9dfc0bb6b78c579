#!/usr/bin/env python3
# ==========================================================================================
# model.py : loop model bench from block simulations
# ==========================================================================================

import argparse
import json
import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402
from model_decks import (  # noqa: E402,F401
    FREF, KICK_INPUT, KICK_NODE, LOCK_STEP, PRESET, STUDY_SHARE, TABLE_STEP, VCTRL_POINTS,
    WINDOW, BenchError, Cost, filter_values, first_guesses, frequency_move,
    header_params, lock_points, loop_case, margin_to, model_limits, probe_ring, pump_current,
    pump_sweep, run_band, study_lines, study_rows)
from ringclock import measure, model, plant, progress, sim  # noqa: E402

# ------------------------------------------------------------------------------------------
# Loop and test conditions
# ------------------------------------------------------------------------------------------

RATIOS        = tuple(range(6, 13))
VCTRL_LIMITS  = (0.05, 0.60)

# first table guesses: the ring bench's tt frequencies at 0.15 V, and the rise to the preset
PRESET_RISE     = 1.15

# a fitted row may miss its band by this share, so a band this near a target is measured
FIT_MARGIN      = 0.05

# Ring decks at once, and the bench's CPU priority. CI runs every bench and corner together,
# and the loop bench's settling run sets its wall time, so this bench takes the cores that
# the others leave and then runs four decks at a time.
MODEL_WORKERS   = 4
NICENESS        = 19


# ------------------------------------------------------------------------------------------
# Ring table: every band in which the loop can lock
# ------------------------------------------------------------------------------------------

def ring_fit(bands, point):
    """de and fs of f = 1/(2 (L de + fs)) at one vctrl point, by least squares."""
    lengths = np.array([ring.BAND_ELEMENTS[band.code] for band in bands])
    halves = np.array([0.5 / band.frequencies[point] for band in bands])
    if len(set(lengths)) < 2:
        raise BenchError("the ring's equation needs two bands of different length")
    de, fs = np.polyfit(lengths, halves, 1)
    return de, fs


def table_from_fit(bands):
    """Sixteen rows of f at the three vctrl points: measured bands as measured, the rest fitted."""
    measured = {band.code: band for band in bands}
    rows = []
    for code in range(len(ring.BAND_ELEMENTS)):
        if code in measured:
            rows.append([float(value) for value in measured[code].frequencies])
            continue
        row = []
        for point in range(len(VCTRL_POINTS)):
            de, fs = ring_fit(bands, point)
            row.append(1 / (2 * (ring.BAND_ELEMENTS[code] * de + fs)))
        rows.append(row)
    return rows


def search_sets(params):
    """Nearest band and every band that the RTL's search may keep, at each ratio."""
    sets = {}
    for ratio in RATIOS:
        try:
            nearest, allowed, _ = plant.search_bands(params["freq_hz"], params, ratio, WINDOW)
        except plant.PlantError as error:
            raise BenchError(f"band search on the table: {error}") from error
        sets[ratio] = (nearest, allowed)
    return sets


def held_sets(rows, measured, margin=0.0):
    """Every band whose span over the control range holds N fref, at each ratio.

    The BAND override can hold any of these, and the loop then locks in it. A row that the
    table only fitted is widened by margin, so that a band near the edge gets measured.
    """
    if len(rows) != len(ring.BAND_ELEMENTS):
        raise BenchError(f"the table holds {len(rows)} rows, not {len(ring.BAND_ELEMENTS)}")
    sets = {}
    for ratio in RATIOS:
        target = ratio * FREF
        codes = []
        for code, row in enumerate(rows):
            if not all(np.isfinite(row)) or not all(np.diff(row) > 0):
                raise BenchError(f"band {code}: the table's row does not rise with vctrl")
            widen = 0.0 if code in measured else margin
            if row[0] * (1 - widen) <= target <= row[-1] * (1 + widen):
                codes.append(code)
        sets[ratio] = codes
    return sets


def ring_table(ctx, base, step=TABLE_STEP, tag="", held=True):
    """Bands measured until every band that search may keep at any ratio is measured, and
    with held every band that the BAND override can hold in lock as well."""
    guesses = first_guesses(ctx.corner)
    preset = {code: PRESET_RISE * ring.SLOW_MARGIN / period for code, period in guesses.items()}
    wanted = {min(preset, key=lambda code: abs(preset[code] - ratio * FREF)) for ratio in (6, 12)}
    bands = {}
    with ThreadPoolExecutor(MODEL_WORKERS) as pool:
        while wanted - bands.keys():
            todo = sorted(wanted - bands.keys())
            for band in pool.map(lambda code: run_band(ctx, code, guesses[code], step, tag),
                                 todo):
                bands[band.code] = band
                print(f"  band {band.code}: " + " ".join(f"{f / 1e9:.4f}" for f in band.frequencies)
                      + " GHz", file=sys.stderr)
            if len(bands) < 2:
                wanted.add(min(set(range(len(ring.BAND_ELEMENTS))) - bands.keys(),
                               key=lambda code: abs(code - next(iter(bands)))))
                continue
            rows = table_from_fit(list(bands.values()))
            for code, row in enumerate(rows):
                guesses[code] = 1 / row[0]
            sets = search_sets(plant_params(bands, rows, base))
            wanted = {code for _, allowed in sets.values() for code in allowed}
            if held:
                wanted |= {code for codes in held_sets(rows, bands, FIT_MARGIN).values()
                           for code in codes}
    return bands, table_from_fit(list(bands.values()))


# ------------------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------------------

def loop_base(vctrl, currents, passives):
    """Plant parameters that come from the pump and the filter, not from the ring."""
    unit = float(np.mean([pump_current(vctrl, currents, ratio, PRESET)[0] / ratio
                          for ratio in (6, 12)]))
    return {"fref_hz": FREF, "icp_unit_a": unit, "r_ohm": passives["r_ohm"],
            "c1_f": passives["c1_f"], "c2_f": passives["c2_f"],
            "vctrl_min_v": VCTRL_LIMITS[0], "vctrl_max_v": VCTRL_LIMITS[1]}


def plant_params(bands, rows, base):
    return dict(base, vctrl_v=list(VCTRL_POINTS), freq_hz=rows,
                vpre_v=float(np.mean([band.vpre for band in bands.values()])),
                ring_start_s=float(max(band.start_delay for band in bands.values())),
                measured_codes=sorted(bands))


def band_cases(params, picks):
    """Every (ratio, code) over which the loop is judged: the bands that search may keep and
    the band that the RTL locked on, and the RTL's picks that search may not keep."""
    pairs, strays = [], []
    for ratio, (_, allowed) in search_sets(params).items():
        codes = set(allowed)
        pick = picks.get(ratio)
        if pick is not None and pick not in codes:
            strays.append(f"N {ratio}: the RTL locked on band {pick}, outside the allowed "
                          f"{', '.join(map(str, allowed))}")
            codes.add(pick)
        pairs += [(ratio, code) for code in sorted(codes)]
    return pairs, strays


def held_cases(params):
    """Every (ratio, code) that the BAND override can hold in lock, on the measured bands."""
    measured = set(params["measured_codes"])
    sets = held_sets(params["freq_hz"], measured)
    return [(ratio, code) for ratio, codes in sets.items() for code in codes
            if code in measured]


def loop_cases(locks, picks, vctrl, currents, passives, searched=None):
    """A loop case for every lock point, marked with what holds its band: the RTL's search
    in the lock-time run, a search that may keep it, or only the BAND override."""
    cases = []
    for (ratio, code), lock in sorted(locks.items()):
        case = loop_case(ratio, lock, vctrl, currents, passives, picks.get(ratio) == code)
        case["held"] = ("RTL" if case["picked"] else
                        "search" if searched is None or (ratio, code) in searched else "override")
        cases.append(case)
    return cases


def worst(cases):
    """Lowest and highest bandwidth and lowest phase margin over the cases."""
    if not cases:
        raise BenchError("no loop case")
    return (min(case["bandwidth"] for case in cases), max(case["bandwidth"] for case in cases),
            min(case["margin"] for case in cases))


def worst_cases(cases):
    """The case of the lowest and of the highest bandwidth and of the lowest phase margin."""
    if not cases:
        raise BenchError("no loop case")
    return {"bandwidth low": min(cases, key=lambda case: case["bandwidth"]),
            "bandwidth high": max(cases, key=lambda case: case["bandwidth"]),
            "phase margin": min(cases, key=lambda case: case["margin"])}


def sweep(cases):
    """Every case with Kvco and the passives at +-20 %, R and C crossed; Icp follows 1/R."""
    rows = []
    for kvco in (0.8, 1.0, 1.2):
        for r_factor in (0.8, 1.2):
            for c_factor in (0.8, 1.2):
                varied = []
                for case in cases:
                    params = dict(case["params"])
                    params["kvco_hz_per_v"] *= kvco
                    params["r_ohm"] *= r_factor
                    params["icp_a"] /= r_factor
                    params["c1_f"] *= c_factor
                    params["c2_f"] *= c_factor
                    varied.append(dict(bandwidth=model.bandwidth_hz(params),
                                       margin=model.phase_margin_deg(params)))
                rows.append((kvco, r_factor, c_factor, *worst(varied)))
    return rows


def lock_time(params, directory, folder="logic"):
    """Lock time and the band held at lock for each ratio, both None where it never locks."""
    try:
        from ringclock import logicrun
    except ImportError as error:
        raise BenchError(f"lock time needs ringclock.logicrun, which is missing "
                         f"({error})") from error
    try:
        runs = logicrun.lock_runs(params, ratios=RATIOS,
                                  workdir=pathlib.Path(directory) / folder)
    except Exception as error:
        # any failure of the RTL run leaves no figure, whatever raised it
        raise BenchError(f"lock-time run failed: {error}") from error
    times = {ratio: time for ratio, (time, _) in runs.items()}
    picks = {ratio: band for ratio, (_, band) in runs.items() if band is not None}
    return times, picks


def slowest_lock(times):
    missing = [ratio for ratio in RATIOS if times.get(ratio) is None]
    if missing:
        raise BenchError(f"no lock at ratio {', '.join(map(str, missing))}")
    return max(times.values())


def loop_figures(cases):
    low, high, margin = worst(cases)
    return {"bw_min_mhz": low / 1e6, "bw_max_mhz": high / 1e6, "pm_min_deg": margin}


WORST_NAMES = {"bandwidth low": "bw_min", "bandwidth high": "bw_max", "phase margin": "pm_min"}


def case_figures(cases):
    """The case behind each worst figure, and how many cases only the override holds."""
    figures = {"cases": len(cases),
               "override_cases": sum(case.get("held") == "override" for case in cases)}
    for name, case in worst_cases(cases).items():
        prefix = WORST_NAMES[name]
        figures.update({f"{prefix}_ratio": case["ratio"], f"{prefix}_band": case["code"],
                        f"{prefix}_vctrl_v": case["vctrl"],
                        f"{prefix}_kvco_per_v": case["kvco_per_v"],
                        f"{prefix}_override": int(case.get("held") == "override")})
    return figures


def case_text(case):
    return (f"N {case['ratio']:2d} band {case['code']:2d} at {case['vctrl']:.4f} V, "
            f"Kvco/f {case['kvco_per_v']:.3f}/V, held by {case.get('held', 'search')}")


CASE_HEADING = ("   N  band  held by   table     lock     Kvco/f     Icp    up-dn      bw        pm"
                "    decks")


def print_cases(cases, bands, rows, passives):
    print(CASE_HEADING, file=sys.stderr)
    for case in cases:
        print(f"  {case['ratio']:2d} {case['code']:5d}  {case['held']:8s} "
              f"{case['table']:7.4f} V {case['vctrl']:.4f} V {case['kvco_per_v']:6.3f}/V "
              f"{case['params']['icp_a'] * 1e6:6.1f} uA {case['mismatch_pct']:+5.1f} % "
              f"{case['bandwidth'] / 1e6:6.2f} MHz {case['margin']:5.1f} deg  {case['runs']}",
              file=sys.stderr)
    for name, case in worst_cases(cases).items():
        figure = (f"{case['bandwidth'] / 1e6:.2f} MHz" if name.startswith("bandwidth")
                  else f"{case['margin']:.1f} deg")
        print(f"  worst {name:14s} {figure:>10s}  {case_text(case)}", file=sys.stderr)
    fitted = [code for code in range(len(rows)) if code not in bands]
    print(f"  bands {', '.join(map(str, sorted(bands)))} measured; "
          f"{', '.join(map(str, fitted))} filled from f = 1/(2 (L de + fs)) fitted to them "
          f"at each vctrl", file=sys.stderr)
    print(f"  filter {passives['r_ohm']:.4g} ohm, {passives['c1_f'] * 1e12:.4g} pF, "
          f"{passives['c2_f'] * 1e12:.4g} pF", file=sys.stderr)


def print_sweep(cases):
    print("  sweep   Kvco   R     C     bw_min  bw_max  pm_min", file=sys.stderr)
    for kvco, r_factor, c_factor, low, high, margin in sweep(cases):
        print(f"  sweep   {kvco:.1f}    {r_factor:.1f}   {c_factor:.1f}   "
              f"{low / 1e6:6.2f}  {high / 1e6:6.2f}  {margin:5.1f}", file=sys.stderr)


def case_record(case):
    """A case as plain numbers, for the run folder's cases.json."""
    keep = ("ratio", "code", "vctrl", "table", "picked", "held", "kvco_per_v", "mismatch_pct",
            "runs", "bandwidth", "margin", "params")
    return {key: case[key] for key in keep}


# ------------------------------------------------------------------------------------------
# Loop dynamics of one corner
# ------------------------------------------------------------------------------------------

def table_run(ctx, passives, cost, pump=None, step=TABLE_STEP, tag="", held=True):
    """Pump sweep, ring table and the RTL's lock on it, and the cases that follow.

    An RTL pick that search may not keep is listed under failures, and its case is kept.
    Without held, the bands that only the BAND override can hold are neither measured nor
    listed.
    """
    if pump is None:
        pump = pump_sweep(ctx)
        cost.charge("pump sweep")
    vctrl, currents = pump
    base = loop_base(vctrl, currents, passives)
    bands, rows = ring_table(ctx, base, step, tag, held)
    cost.charge(f"ring table at {step * 1e12:g} ps")
    params = plant_params(bands, rows, base)
    (ctx.directory / f"plant{tag}.json").write_text(json.dumps(params, indent=1))
    times, picks = lock_time(params, ctx.directory, f"logic{tag}")
    cost.charge("lock time")
    pairs, strays = band_cases(params, picks)
    held = sorted(set(held_cases(params)) - set(pairs)) if held else []
    return dict(bands=bands, rows=rows, params=params, times=times, picks=picks, pairs=pairs,
                held=held, failures=strays, vctrl=vctrl, currents=currents, passives=passives)


def judged_locks(ctx, run, step, tag):
    """Lock points of every band that search or the override can hold. A band that only the
    override holds and whose measured lock point falls outside the control range cannot
    lock there, and is listed in run["outside"]."""
    wanted = sorted(set(run["pairs"]) | set(run["held"]))
    locks = lock_points(ctx, run["bands"], wanted, step, tag, optional=set(run["held"]),
                        workers=MODEL_WORKERS)
    run["outside"] = sorted(set(wanted) - locks.keys())
    return locks


def dynamics(ctx, passives, cost, step=LOCK_STEP, tag=""):
    """The table run, then the lock point and local gain of every case."""
    run = table_run(ctx, passives, cost)
    run["locks"] = judged_locks(ctx, run, step, tag)
    cost.charge(f"lock points at {step * 1e12:g} ps")
    run["cases"] = loop_cases(run["locks"], run["picks"], run["vctrl"], run["currents"],
                              passives, set(run["pairs"]))
    return run


DYNAMICS_PARTS = ("pump sweep", "ring table", "lock time", "lock points")


def dynamics_seconds(cost):
    return sum(seconds for part, seconds in cost.parts.items()
               if part.startswith(DYNAMICS_PARTS))


def lock_moves(first, second):
    """Largest move of a lock point in volts and of a local Kvco/f as a share, over the
    cases that two lock-point runs share."""
    common = sorted(first.keys() & second.keys())
    if not common:
        raise BenchError("the two lock-point runs share no case")
    volts = max(abs(second[pair].vctrl - first[pair].vctrl) for pair in common)
    share = max(abs(second[pair].slope / first[pair].slope - 1) for pair in common)
    return volts, share


def step_study(ctx, passives, cost):
    """Ring table and lock-point decks at the chosen step and half of it, with every figure
    that each feeds."""
    limits = model_limits()

    # ring table at both steps, lock points on the chosen table at both steps
    chosen = dynamics(ctx, passives, cost)
    halved_table = table_run(ctx, passives, cost, (chosen["vctrl"], chosen["currents"]),
                             TABLE_STEP / 2, "_half")
    halved_locks = judged_locks(ctx, dict(chosen), LOCK_STEP / 2, "_half")
    cost.charge(f"lock points at {LOCK_STEP * 0.5e12:g} ps")
    halved_cases = loop_cases(halved_locks, chosen["picks"], chosen["vctrl"], chosen["currents"],
                              passives, set(chosen["pairs"]))
    for title, cases in ((f"lock points at {LOCK_STEP * 1e12:g} ps", chosen["cases"]),
                         (f"lock points at {LOCK_STEP * 0.5e12:g} ps", halved_cases)):
        print(f"  {title}:", file=sys.stderr)
        print_cases(cases, chosen["bands"], chosen["rows"], passives)

    table_rows = study_rows(limits, {"lock_time_us": slowest_lock(chosen["times"])},
                            {"lock_time_us": slowest_lock(halved_table["times"])})
    lock_rows = study_rows(limits, loop_figures(chosen["cases"]), loop_figures(halved_cases))
    volts, share = lock_moves(chosen["locks"], halved_locks)

    lines = [f"step study at {ctx.corner}",
             f"  limits from the locked limits; a figure converges when halving moves it by "
             f"less than {STUDY_SHARE:g} of its margin"]
    lines += study_lines(f"ring table decks, {TABLE_STEP * 1e12:g} ps against "
                         f"{TABLE_STEP * 0.5e12:g} ps", table_rows)
    lines.append(f"    largest move of a measured band frequency "
                 f"{100 * frequency_move(chosen['bands'], halved_table['bands']):.3f} %")
    same_bands = (chosen["picks"] == halved_table["picks"]
                  and chosen["pairs"] == halved_table["pairs"])
    lines.append(f"    RTL picks and allowed bands at every ratio "
                 f"{'unchanged' if same_bands else 'CHANGED'}")
    lines += study_lines(f"lock-point decks on the chosen table, {LOCK_STEP * 1e12:g} ps against "
                         f"{LOCK_STEP * 0.5e12:g} ps", lock_rows)
    lines.append(f"    largest move of a lock point {volts * 1e3:.2f} mV, of a local Kvco/f "
                 f"{100 * share:.2f} %")
    every = table_rows + lock_rows
    settled = same_bands and not chosen["failures"] and all(row[-1] for row in every)
    lines.append(f"  chosen: ring table {TABLE_STEP * 1e12:g} ps, lock points "
                 f"{LOCK_STEP * 1e12:g} ps: "
                 f"{'converged' if settled else 'NOT CONVERGED'}")
    lines += [f"  failure: {text}" for text in chosen["failures"]]
    return lines, settled


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="loop model from block simulations at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--sweep", action="store_true",
                        help="also sweep Kvco and the passives by 20 %%")
    parser.add_argument("--step-study", action="store_true",
                        help="halve each deck's step instead")
    args = parser.parse_args(argv)
    os.nice(NICENESS)
    ctx = sim.Context.from_environment("model", args.corner)
    print(f"model bench at {ctx.corner}", file=sys.stderr)
    cost = Cost()
    errors = (sim.SimulationError, measure.MeasurementError, model.ModelError, BenchError)

    if args.step_study:
        try:
            passives = filter_values(ROOT / "build" / "blocks" / "lpf.sp",
                                     header_params(ctx.header))
            probe_ring(ctx.directory, [KICK_INPUT, KICK_NODE])
            lines, settled = step_study(ctx, passives, cost)
        except errors as error:
            print(f"model step study failed: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines + cost.lines()))
        print(f"child cpu time {cost.now():.1f} s")
        return 0 if settled else 1

    figures = {}
    failed = []
    try:
        passives = filter_values(ROOT / "build" / "blocks" / "lpf.sp", header_params(ctx.header))
        probe_ring(ctx.directory, [KICK_INPUT, KICK_NODE])
        run = dynamics(ctx, passives, cost)
        failed += run["failures"]
        for ratio, value in run["times"].items():
            text = "no lock" if value is None else f"{value:.3f} us on band {run['picks'][ratio]}"
            print(f"  lock N {ratio}: {text}", file=sys.stderr)
        try:
            figures["lock_time_us"] = slowest_lock(run["times"])
        except BenchError as error:
            failed.append(str(error))
        cases = run["cases"]
        (ctx.directory / "cases.json").write_text(
            json.dumps([case_record(case) for case in cases], indent=1))
        figures.update(loop_figures(cases))
        figures.update(case_figures(cases))
        print_cases(cases, run["bands"], run["rows"], passives)
        for ratio, code in run["outside"]:
            print(f"  N {ratio:2d} band {code:2d}: the override's lock point lies outside "
                  f"{VCTRL_POINTS[0]} to {VCTRL_POINTS[-1]} V, so the band cannot lock there",
                  file=sys.stderr)
        if args.sweep:
            print_sweep(cases)
        print(f"  cpu loop dynamics {dynamics_seconds(cost):.1f} s", file=sys.stderr)
    except errors as error:
        failed.append(str(error))

    for text in failed:
        print(f"model bench failed: {text}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    progress.show("model", figures)
    print("\n".join(cost.lines()), file=sys.stderr)
    print(f"child cpu time {cost.now():.1f} s", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
