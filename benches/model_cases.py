#!/usr/bin/env python3
# ==========================================================================================
# model_cases.py : band drift and band reach over corners
# ==========================================================================================

import argparse
import importlib.util
import pathlib
import resource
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


def context(name):
    """A standalone context for a corner of the limits or a tt supply corner."""
    if name not in SUPPLY_CORNERS:
        return sim.Context.from_environment("model_cases", name)
    directory = ROOT / "runs" / "model_cases" / name
    directory.mkdir(parents=True, exist_ok=True)
    header = sim.standalone_header("tt", directory)
    text = header.read_text().replace(".param vdd=0.7", f".param vdd={SUPPLY_CORNERS[name]}")
    if f".param vdd={SUPPLY_CORNERS[name]}" not in text:
        raise bench.BenchError("the tt header does not set vdd=0.7")
    header.write_text(text.replace("* tt", f"* {name}", 1))
    return sim.Context(name, header, sim.standalone_netlist(directory), directory,
                       SUPPLY_CORNERS[name], 25.0)


class Corner:
    def __init__(self, name):
        self.name = name
        self.ctx = context(name)
        bench.probe_ring(self.ctx.directory, [bench.KICK_INPUT, bench.KICK_NODE])
        self.bands, self.rows = bench.ring_table(self.ctx)

    def band(self, code):
        """A band of this corner, measured now if the table only fitted it."""
        if code not in self.bands:
            guess = 1 / self.rows[code][0]
            self.bands[code] = bench.run_band(self.ctx, code, guess)
        return self.bands[code]

    def chosen(self):
        return {ratio: bench.chosen_codes(self.rows, ratio)[0] for ratio in bench.RATIOS}


# ------------------------------------------------------------------------------------------
# Drift at fixed L
# ------------------------------------------------------------------------------------------

def drift(corners):
    lines, failures = [], 0
    for first, second in DRIFT_PAIRS:
        for start, end in ((first, second), (second, first)):
            for ratio, code in corners[start].chosen().items():
                target = ratio * bench.FREF
                locked = corners[start].band(code).lock_point(target)
                moved = corners[end].band(code).lock_point(target)
                verdict = "holds" if moved is not None else "LOST"
                failures += moved is None
                text = "outside 0.15 to 0.45 V" if moved is None else f"{moved:.3f} V"
                lines.append(f"  {start:8s} -> {end:8s} N {ratio:2d} band {code:2d} "
                             f"vctrl {locked:.3f} V -> {text}  {verdict}")
    return lines, failures


# ------------------------------------------------------------------------------------------
# Band reach against its budget
# ------------------------------------------------------------------------------------------

def reach(corners):
    """Each chosen band's reach from vpre on both sides against half a step, 1/W and drift."""
    lines, failures = [], 0
    drift_pct = {}
    for code in {code for corner in corners.values() for code in corner.chosen().values()}:
        shift = lambda first, second: abs(corners[second].band(code).frequency(bench.PRESET)
                                          / corners[first].band(code).frequency(bench.PRESET) - 1)
        # temperature at the worse process, plus the supply tolerance at tt
        heat = max(shift(first, second) for first, second in DRIFT_PAIRS)
        drift_pct[code] = 100 * (heat + shift("tt_low", "tt_high"))
    for name in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        corner = corners[name]
        for ratio, code in sorted(corner.chosen().items()):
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

def main(argv=None):
    parser = argparse.ArgumentParser(description="band drift and band reach cases of the model")
    parser.add_argument("case", choices=("drift", "reach"))
    args = parser.parse_args(argv)
    names = [name for pair in DRIFT_PAIRS for name in pair]
    if args.case == "reach":
        names += ["tt", *SUPPLY_CORNERS]
    try:
        corners = {name: Corner(name) for name in names}
        lines, failures = (drift if args.case == "drift" else reach)(corners)
    except (sim.SimulationError, measure.MeasurementError, model.ModelError,
            bench.BenchError) as error:
        print(f"model case {args.case} failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"{args.case}_failures = {failures}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"child cpu time {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
