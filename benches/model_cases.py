#!/usr/bin/env python3
# ==========================================================================================
# model_cases.py : band drift and band reach over corners
# ==========================================================================================

import argparse
import importlib.util
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ringclock import measure, model, sim  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# ------------------------------------------------------------------------------------------
# Corners of each case
# ------------------------------------------------------------------------------------------

# cold and hot at one process and supply, for the drift at fixed L
DRIFT_PAIRS = (("ss_cold", "ss_hot"), ("ff_cold", "ff_hot"))

# the supply tolerance at tt, with tt's own temperature and passives
SUPPLY_CORNERS = {"tt_low": 0.665, "tt_high": 0.735}

FOLDER = "model/cases"


def context(name):
    """A standalone context for a corner of the limits or a tt supply corner."""
    if name not in SUPPLY_CORNERS:
        return sim.Context.from_environment(FOLDER, name)
    directory = ROOT / "runs" / FOLDER / name
    directory.mkdir(parents=True, exist_ok=True)
    header = sim.standalone_header("tt", directory)
    text = header.read_text().replace(".param vdd=0.7", f".param vdd={SUPPLY_CORNERS[name]}")
    if f".param vdd={SUPPLY_CORNERS[name]}" not in text:
        raise bench.BenchError("the tt header does not set vdd=0.7")
    header.write_text(text.replace("* tt", f"* {name}", 1))
    return sim.Context(name, header, sim.standalone_netlist(directory), directory,
                       SUPPLY_CORNERS[name], 25.0)


class Corner:
    """Pump sweep, ring table and the RTL's lock on it at one corner."""

    def __init__(self, name, cost):
        self.name = name
        self.ctx = context(name)
        bench.probe_ring(self.ctx.directory, [bench.KICK_INPUT, bench.KICK_NODE])
        passives = bench.filter_values(ROOT / "build" / "blocks" / "lpf.sp",
                                       bench.header_params(self.ctx.header))
        print(f"corner {name}", file=sys.stderr)
        self.run = bench.table_run(self.ctx, passives, cost, held=False)
        self.bands, self.rows = self.run["bands"], self.run["rows"]
        self.failures = [f"{name} {text}" for text in self.run["failures"]]
        self.failures += [f"{name} N {ratio}: no lock in the RTL run"
                          for ratio, time in self.run["times"].items() if time is None]

    def band(self, code):
        """A band of this corner, measured now if the table only fitted it."""
        if code not in self.bands:
            guess = 1 / self.rows[code][0]
            self.bands[code] = bench.run_band(self.ctx, code, guess)
        return self.bands[code]

    def chosen(self):
        """Every band that the loop is judged on at each ratio."""
        codes = {}
        for ratio, code in self.run["pairs"]:
            codes.setdefault(ratio, []).append(code)
        return codes


# ------------------------------------------------------------------------------------------
# Drift at fixed L
# ------------------------------------------------------------------------------------------

def moves():
    """(start, end) for both ways of each pair."""
    return [way for first, second in DRIFT_PAIRS for way in ((first, second), (second, first))]


def drift_cases(corners, cost):
    """Loop cases at every corner: its own, and those whose band another corner chose and
    whose lock point moved there at fixed L. One lock-point pass a corner holds both."""
    wanted = {name: set(corner.run["pairs"]) for name, corner in corners.items()}
    for start, end in moves():
        for ratio, code in corners[start].run["pairs"]:
            if corners[end].band(code).lock_point(ratio * bench.FREF) is not None:
                wanted[end].add((ratio, code))
    cost.charge("bands measured for the drift")
    cases = {}
    for name, corner in corners.items():
        run = corner.run
        locks = bench.lock_points(corner.ctx, corner.bands, sorted(wanted[name]))
        cost.charge("lock points")
        cases[name] = {(case["ratio"], case["code"]): case for case in bench.loop_cases(
            locks, run["picks"], run["vctrl"], run["currents"], run["passives"])}
    return cases


def verdict(case, limits):
    """The rows that a case misses, or LOST when no lock point remains."""
    if case is None:
        return ["LOST"]
    figures = {"bw_min_mhz": case["bandwidth"] / 1e6, "bw_max_mhz": case["bandwidth"] / 1e6,
               "pm_min_deg": case["margin"]}
    return [name for name, value in figures.items() if bench.margin_to(limits[name], value) < 0]


def case_columns(case):
    return (f"{case['vctrl']:.4f} V {case['kvco_per_v']:.3f}/V {case['bandwidth'] / 1e6:6.2f} MHz "
            f"{case['margin']:5.1f} deg")


def drift(corners, cases, limits):
    lines = ["  start    -> end      N  band pick  start lock point, Kvco/f, bw, pm        "
             "-> end lock point, Kvco/f, bw, pm", ]
    failures, ended = 0, []
    for start, end in moves():
        for ratio, code in corners[start].run["pairs"]:
            first = cases[start][(ratio, code)]
            moved = cases[end].get((ratio, code))
            misses = verdict(moved, limits)
            failures += bool(misses)
            if moved is not None:
                ended.append((start, end, moved))
            text = ("outside 0.15 to 0.45 V" if moved is None else case_columns(moved))
            lines.append(f"  {start:8s} -> {end:8s} N {ratio:2d} band {code:2d} "
                         f"{'rtl' if first['picked'] else 'may'}  {case_columns(first)} -> "
                         f"{text}  {'MISSES ' + ', '.join(misses) if misses else 'holds'}")
    if ended:
        named = bench.worst_cases([case for _, _, case in ended])
        for name, case in named.items():
            start, end = next((s, e) for s, e, each in ended if each is case)
            figure = (f"{case['bandwidth'] / 1e6:.2f} MHz" if name.startswith("bandwidth")
                      else f"{case['margin']:.1f} deg")
            lines.append(f"  worst drifted {name:14s} {figure:>10s}  {start} -> {end}, "
                         f"{bench.case_text(case)}")
    for corner in corners.values():
        failures += len(corner.failures)
        lines += [f"  failure: {text}" for text in corner.failures]
    return lines, failures


# ------------------------------------------------------------------------------------------
# Band reach against its budget
# ------------------------------------------------------------------------------------------

def reach(corners):
    """Each chosen band's reach from vpre on both sides against half a step, 1/W and drift."""
    lines, failures = [], 0
    drift_pct = {}
    for code in {code for corner in corners.values() for codes in corner.chosen().values()
                 for code in codes}:
        shift = lambda first, second: abs(corners[second].band(code).frequency(bench.PRESET)
                                          / corners[first].band(code).frequency(bench.PRESET) - 1)
        # temperature at the worse process, plus the supply tolerance at tt
        heat = max(shift(first, second) for first, second in DRIFT_PAIRS)
        drift_pct[code] = 100 * (heat + shift("tt_low", "tt_high"))
    for name in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        corner = corners[name]
        for ratio, codes in sorted(corner.chosen().items()):
            for code in codes:
                band = corner.band(code)
                vpre = band.vpre
                preset = band.frequency(vpre)
                above = 100 * (band.frequency(bench.VCTRL_POINTS[-1]) / preset - 1)
                below = 100 * (1 - band.frequency(bench.VCTRL_POINTS[0]) / preset)
                neighbours = [corner.rows[index][1] for index in (code - 1, code + 1)
                              if 0 <= index < len(corner.rows)]
                step = max(abs(np.log(value / corner.rows[code][1])) for value in neighbours)
                need = 100 * (0.5 * step + 1 / bench.WINDOW) + drift_pct[code]
                short = min(above, below) < need
                failures += short
                lines.append(f"  {name:8s} N {ratio:2d} band {code:2d} vpre {vpre:.3f} V reach "
                             f"+{above:5.1f} / -{below:5.1f} % need {need:5.1f} % "
                             f"(half step {50 * step:4.1f}, 1/W {100 / bench.WINDOW:.1f}, "
                             f"drift {drift_pct[code]:4.1f})  {'SHORT' if short else 'ok'}")
    return lines, failures


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

HEADLINE = {
    "drift": "model band drift (benches/model_cases.py drift): lock at one temperature, then "
             "the other at fixed L; ring tables and lock-point plateaus from the schematic",
    "reach": "model band reach (benches/model_cases.py reach): each chosen band's reach "
             "against its budget; ring tables from the schematic",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="band drift and band reach cases of the model")
    parser.add_argument("case", choices=("drift", "reach"))
    args = parser.parse_args(argv)
    print(HEADLINE[args.case], flush=True)
    names = [name for pair in DRIFT_PAIRS for name in pair]
    if args.case == "reach":
        names += ["tt", *SUPPLY_CORNERS]
    cost = bench.Cost()
    try:
        corners = {name: Corner(name, cost) for name in names}
        if args.case == "drift":
            cases = drift_cases(corners, cost)
            lines, failures = drift(corners, cases, bench.model_limits())
        else:
            lines, failures = reach(corners)
            cost.charge("bands measured for the reach")
    except (sim.SimulationError, measure.MeasurementError, model.ModelError,
            bench.BenchError) as error:
        print(f"model case {args.case} failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"{args.case}_failures = {failures}")
    print("\n".join(cost.lines()), file=sys.stderr)
    print(f"child cpu time {cost.now():.1f} s", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
