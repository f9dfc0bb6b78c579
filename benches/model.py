#!/usr/bin/env python3
# ==========================================================================================
# model.py : loop model bench from block simulations
# ==========================================================================================

import argparse
import json
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pump  # noqa: E402
import ring  # noqa: E402
from model_decks import (  # noqa: E402,F401
    CODE_SWITCH, FREF, KICK_INPUT, KICK_NODE, NOISE_RATIO, PRESET, RESTART, SETTLE_SECONDS,
    STUDY_SHARE, VCTRL_EDGE, BenchError, Cost, filter_values, frequency_move, header_params,
    margin_to, model_limits, parse_value, probe_ring, ring_deck, run_ring, study_lines,
    study_rows)
import model_jitter  # noqa: E402
from ringclock import measure, model, sim  # noqa: E402

# ------------------------------------------------------------------------------------------
# Loop and test conditions
# ------------------------------------------------------------------------------------------

WINDOW        = 32
RATIOS        = tuple(range(6, 13))
VCTRL_POINTS  = (0.15, 0.30, 0.45)
VCTRL_LIMITS  = (0.05, 0.60)
WORKERS       = 2

# Deck steps, each set by its halving study (doc/results/step-model-CORNER.txt)
TABLE_STEP      = 2e-12



class Band:
    def __init__(self, code, frequencies, vpre, current, start_delay):
        self.code = code
        self.frequencies = np.asarray(frequencies)
        self.vpre = vpre
        self.current = current
        self.start_delay = start_delay

    def frequency(self, vctrl):
        """Quadratic through the three points, within the measured range only."""
        if not VCTRL_POINTS[0] - 1e-9 <= vctrl <= VCTRL_POINTS[-1] + 1e-9:
            raise BenchError(f"band {self.code}: {vctrl:.3f} V is outside the measured range")
        return float(np.polyval(np.polyfit(VCTRL_POINTS, self.frequencies, 2), vctrl))

    def gain(self, vctrl):
        return float(np.polyval(np.polyder(np.polyfit(VCTRL_POINTS, self.frequencies, 2)), vctrl))

    def lock_point(self, target):
        """Control voltage at which the band runs at target, or None outside the range."""
        grid = np.linspace(VCTRL_POINTS[0], VCTRL_POINTS[-1], 3001)
        curve = np.polyval(np.polyfit(VCTRL_POINTS, self.frequencies, 2), grid)
        if np.any(np.diff(curve) <= 0):
            raise BenchError(f"band {self.code}: frequency does not rise with vctrl")
        if not curve[0] <= target <= curve[-1]:
            return None
        return float(np.interp(target, curve, grid))


def run_band(ctx, code, period_guess, step=TABLE_STEP, tag=""):
    """One band at the three vctrl points, each timed over one period as in the ring bench."""
    period = 1.1 * period_guess
    plateaus = [SETTLE_SECONDS + ring.PLATEAU * period / ring.SPEED_UP[vctrl]
                for vctrl in VCTRL_POINTS]
    # the first periods after the restart run on chain nodes that are still settling
    first = RESTART + ring.WARM_PERIODS * period
    edges = list(first + np.concatenate(([0.0], np.cumsum(plateaus[:-1]))))
    stop = edges[-1] + plateaus[-1]
    points = [f"0 {VCTRL_POINTS[0]}"]
    for edge, before, value in zip(edges[1:], VCTRL_POINTS, VCTRL_POINTS[1:]):
        points.append(f"{edge:.6g} {before} {edge + VCTRL_EDGE:.6g} {value}")
    name = f"band{code}{tag}"
    time, values = run_ring(ctx, name, ring_deck(ctx, code, " ".join(points), stop, step), stop)
    ck, vreg, vpre, current = values[:, 0], values[:, 1], values[:, 2], values[:, 3]
    level = 0.5 * float(np.mean(vreg[time > RESTART]))
    frequencies = []
    for edge, plateau in zip(edges, plateaus):
        try:
            _, measured = measure.first_period(time, ck, level, edge + SETTLE_SECONDS,
                                               edge + plateau)
        except measure.MeasurementError as error:
            raise BenchError(f"band {code}: {error}") from error
        frequencies.append(1 / measured)
    first = measure.crossings(time, ck, level, "rise")
    first = first[first > RESTART]
    if len(first) == 0:
        raise BenchError(f"band {code}: the ring never started")
    window = time > edges[1]
    supply = float(np.mean(current[window]))
    return Band(code, frequencies, float(np.mean(vpre[window])), supply, float(first[0] - RESTART))


# ------------------------------------------------------------------------------------------
# Ring table: only the bands that search can choose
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


def chosen_codes(rows, ratio):
    """Codes whose count at the preset is nearest the target count, ties kept."""
    preset = VCTRL_POINTS.index(PRESET)
    counts = [np.floor(WINDOW * row[preset] / (ratio * FREF)) for row in rows]
    distance = [abs(count - WINDOW) for count in counts]
    best = min(distance)
    return [code for code, value in enumerate(distance) if value == best]


def ring_table(ctx, step=TABLE_STEP, tag=""):
    guesses = {code: 2 * 1.3 * (length * 30e-12 + 113e-12)
               for code, length in enumerate(ring.BAND_ELEMENTS)}
    # start from the two bands nearest the end ratios by the ring's first-cut equation
    first = [min(guesses, key=lambda code: abs(1 / guesses[code] * 1.3 - ratio * FREF))
             for ratio in (6, 12)]
    bands = {}
    wanted = set(first)
    with ThreadPoolExecutor(WORKERS) as pool:
        while wanted - bands.keys():
            todo = sorted(wanted - bands.keys())
            for band in pool.map(lambda code: run_band(ctx, code, guesses[code], step, tag),
                                 todo):
                bands[band.code] = band
                print(f"  band {band.code}: " + " ".join(f"{f / 1e9:.4f}" for f in band.frequencies)
                      + " GHz", file=sys.stderr)
            rows = table_from_fit(list(bands.values()))
            for code, row in enumerate(rows):
                guesses[code] = 1 / row[0]
            wanted = {code for ratio in RATIOS for code in chosen_codes(rows, ratio)}
    return bands, table_from_fit(list(bands.values()))



PUMP_CASES = (("u6", 6, "up"), ("d6", 6, "dn"), ("u12", 12, "up"), ("d12", 12, "dn"))


def pump_sweep(ctx):
    """Up and down current of the pump at ratios 6 and 12, each on its own bias block."""
    lines = ["* pump current over vctrl for the loop model", ctx.includes("bias", "cp"),
             "Vdd vdd 0 {vdd}", "Vvc vc 0 0.30", "Vhigh high 0 {vdd}"]
    for tag, ratio, mode in PUMP_CASES:
        up = mode == "up"
        levels = ("high", "0", "0", "high") if up else ("0", "high", "high", "0")
        lines += pump.bias_lines(tag, False)
        lines += pump.code_lines(tag, ratio)
        lines += [f"Vm_{tag} vc vc_{tag} 0", pump.pump_instance(tag, *levels, f"vc_{tag}")]
    vectors = " ".join(f"i(vm_{tag})" for tag, _, _ in PUMP_CASES)
    # A 10 GOhm shunt on every node lets the operating point converge at ff_cold.
    lines += [".options rshunt=1e10", ".control",
              f"dc vvc {VCTRL_POINTS[-1]} {VCTRL_POINTS[0]} -0.05",
              f"wrdata pump_sweep.dat {vectors}", ".endc", ".end"]
    sim.run_deck(ctx.directory, "pump_sweep", "\n".join(lines) + "\n")
    vctrl, columns = sim.read_wrdata(ctx.directory / "pump_sweep.dat", len(PUMP_CASES))
    if len(vctrl) != 7:
        raise BenchError(f"pump sweep gave {len(vctrl)} points, expected 7")
    order = np.argsort(vctrl)
    vctrl, columns = vctrl[order], columns[order]
    # the ammeters run from the holding source into the pump, so up current reads negative
    return vctrl, {tag: -columns[:, index] if mode == "up" else columns[:, index]
                   for index, (tag, _, mode) in enumerate(PUMP_CASES)}


# ------------------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------------------

def pump_current(vctrl, currents, ratio, point):
    """Mean of up and down at one vctrl, between the measured ratios 6 and 12."""
    unit = {}
    for measured in (6, 12):
        up = np.interp(point, vctrl, currents[f"u{measured}"])
        down = np.interp(point, vctrl, currents[f"d{measured}"])
        unit[measured] = (0.5 * (up + down) / measured, (up - down) / (0.5 * (up + down)))
    weight = (ratio - 6) / 6
    per_leg = (1 - weight) * unit[6][0] + weight * unit[12][0]
    mismatch = (1 - weight) * unit[6][1] + weight * unit[12][1]
    return ratio * per_leg, mismatch


def loop_cases(bands, rows, vctrl, currents, passives):
    cases = []
    for ratio in RATIOS:
        for code in chosen_codes(rows, ratio):
            if code not in bands:
                raise BenchError(f"ratio {ratio} can choose band {code}, which was not measured")
            band = bands[code]
            target = ratio * FREF
            point = band.lock_point(target)
            if point is None:
                raise BenchError(f"ratio {ratio}, band {code}: {target / 1e9:.3f} GHz lies "
                                 f"outside {band.frequencies[0] / 1e9:.3f} to "
                                 f"{band.frequencies[-1] / 1e9:.3f} GHz")
            icp, mismatch = pump_current(vctrl, currents, ratio, point)
            params = dict(fref_hz=FREF, ratio=ratio, icp_a=icp, kvco_hz_per_v=band.gain(point),
                          **passives)
            cases.append(dict(ratio=ratio, code=code, vctrl=point,
                              kvco_per_v=band.gain(point) / target,
                              mismatch_pct=100 * mismatch, params=params,
                              bandwidth=model.bandwidth_hz(params),
                              margin=model.phase_margin_deg(params)))
    return cases


def worst(cases):
    """Lowest and highest bandwidth and lowest phase margin over the cases."""
    if not cases:
        raise BenchError("no loop case")
    return (min(case["bandwidth"] for case in cases), max(case["bandwidth"] for case in cases),
            min(case["margin"] for case in cases))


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


def plant_params(bands, rows, vctrl, currents, passives):
    unit = float(np.mean([pump_current(vctrl, currents, ratio, PRESET)[0] / ratio
                          for ratio in (6, 12)]))
    return {"fref_hz": FREF, "vctrl_v": list(VCTRL_POINTS), "freq_hz": rows, "icp_unit_a": unit,
            "r_ohm": passives["r_ohm"], "c1_f": passives["c1_f"], "c2_f": passives["c2_f"],
            "vpre_v": float(np.mean([band.vpre for band in bands.values()])),
            "vctrl_min_v": VCTRL_LIMITS[0], "vctrl_max_v": VCTRL_LIMITS[1],
            "ring_start_s": float(max(band.start_delay for band in bands.values())),
            "measured_codes": sorted(bands)}


def lock_time(params, directory, folder="logic"):
    try:
        from ringclock import logicrun
    except ImportError as error:
        raise BenchError(f"lock time needs ringclock.logicrun, which is missing "
                         f"({error})") from error
    try:
        times = logicrun.lock_time_us(params, ratios=RATIOS,
                                      workdir=pathlib.Path(directory) / folder)
    except Exception as error:
        # any failure of the RTL run leaves no figure, whatever raised it
        raise BenchError(f"lock-time run failed: {error}") from error
    missing = [ratio for ratio in RATIOS if times.get(ratio) is None]
    if missing:
        raise BenchError(f"no lock at ratio {', '.join(map(str, missing))}")
    return max(times.values()), times



def loop_figures(cases):
    low, high, margin = worst(cases)
    return {"bw_min_mhz": low / 1e6, "bw_max_mhz": high / 1e6, "pm_min_deg": margin}


def noise_case(cases):
    return next(case for case in cases if case["ratio"] == NOISE_RATIO)


def print_cases(cases, bands, rows, passives):
    for case in cases:
        print(f"  N {case['ratio']:2d} band {case['code']:2d} vctrl {case['vctrl']:.3f} V "
              f"Kvco/f {case['kvco_per_v']:.3f}/V Icp {case['params']['icp_a'] * 1e6:6.1f} uA "
              f"up-dn {case['mismatch_pct']:+.1f} % bw {case['bandwidth'] / 1e6:6.2f} MHz "
              f"pm {case['margin']:5.1f} deg", file=sys.stderr)
    fitted = [code for code in range(len(rows)) if code not in bands]
    print(f"  bands {', '.join(map(str, sorted(bands)))} measured; "
          f"{', '.join(map(str, fitted))} filled from f = 1/(2 (L de + fs)) fitted to them "
          f"at each vctrl", file=sys.stderr)
    print(f"  filter {passives['r_ohm']:.4g} ohm, {passives['c1_f'] * 1e12:.4g} pF, "
          f"{passives['c2_f'] * 1e12:.4g} pF", file=sys.stderr)


def step_study(ctx, passives, cost):
    """Ring table and kick decks at the chosen step and half of it, .noise at the chosen
    number of phases and twice it, with every figure that each feeds."""
    limits = model_limits()
    vctrl, currents = pump_sweep(ctx)
    cost.charge("pump sweep")

    # ring table
    tables = {}
    for tag, step in (("", TABLE_STEP), ("_half", TABLE_STEP / 2)):
        bands, rows = ring_table(ctx, step, tag)
        cost.charge(f"ring table at {step * 1e12:g} ps")
        cases = loop_cases(bands, rows, vctrl, currents, passives)
        params = plant_params(bands, rows, vctrl, currents, passives)
        figures = loop_figures(cases)
        figures["lock_time_us"] = lock_time(params, ctx.directory, f"logic{tag}")[0]
        cost.charge("lock time")
        tables[tag] = dict(bands=bands, rows=rows, cases=cases, figures=figures)
        print(f"  ring table at {step * 1e12:g} ps:", file=sys.stderr)
        print_cases(cases, bands, rows, passives)

    # kick and .noise decks at the chosen table's noise case, and the jitter of the halved
    # table's loop on the chosen kicks and noise
    jitter_lines, jitter_rows, rj_chosen, rj_halved = model_jitter.step_rows(
        ctx, noise_case(tables[""]["cases"]), tables[""]["bands"],
        noise_case(tables["_half"]["cases"]), limits, cost)
    tables[""]["figures"]["rj_rms_ps"] = rj_chosen
    tables["_half"]["figures"]["rj_rms_ps"] = rj_halved

    lines = [f"step study at {ctx.corner}",
             f"  limits from the locked limits; a figure converges when halving moves it by "
             f"less than {STUDY_SHARE:g} of its margin"]
    rows = study_rows(limits, tables[""]["figures"], tables["_half"]["figures"])
    lines += study_lines(f"ring table decks, {TABLE_STEP * 1e12:g} ps against "
                         f"{TABLE_STEP * 0.5e12:g} ps", rows)
    lines.append(f"    largest move of a measured band frequency "
                 f"{100 * frequency_move(tables['']['bands'], tables['_half']['bands']):.3f} %")
    lines += jitter_lines
    choices = [[(case["ratio"], case["code"]) for case in tables[tag]["cases"]]
               for tag in ("", "_half")]
    same_bands = choices[0] == choices[1]
    lines.append(f"    band choice at every ratio {'unchanged' if same_bands else 'CHANGED'}")
    every = rows + jitter_rows
    settled = same_bands and all(row[-1] for row in every)
    lines.append(f"  chosen: ring table {TABLE_STEP * 1e12:g} ps, "
                 f"{model_jitter.chosen_settings()}: "
                 f"{'converged' if settled else 'NOT CONVERGED'}")
    return lines, settled


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="loop model from block simulations at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--plot", default=None, help="write the phase noise by source to this PNG")
    parser.add_argument("--sweep", action="store_true",
                        help="also sweep Kvco and the passives by 20 %%")
    parser.add_argument("--step-study", action="store_true",
                        help="halve each deck's step and double the .noise phases instead")
    args = parser.parse_args(argv)
    ctx = sim.Context.from_environment("model", args.corner)
    print(f"model bench at {ctx.corner}", file=sys.stderr)
    cost = Cost()

    if args.step_study:
        try:
            passives = filter_values(ROOT / "build" / "blocks" / "lpf.sp",
                                     header_params(ctx.header))
            probe_ring(ctx.directory, [KICK_INPUT, KICK_NODE])
            lines, settled = step_study(ctx, passives, cost)
        except (sim.SimulationError, measure.MeasurementError, model.ModelError,
                BenchError) as error:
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
        bands, rows = ring_table(ctx)
        cost.charge(f"ring table at {TABLE_STEP * 1e12:g} ps")
        vctrl, currents = pump_sweep(ctx)
        cost.charge("pump sweep")
        cases = loop_cases(bands, rows, vctrl, currents, passives)
        figures.update(loop_figures(cases))
        print_cases(cases, bands, rows, passives)

        if args.sweep:
            print("  sweep   Kvco   R     C     bw_min  bw_max  pm_min", file=sys.stderr)
            for kvco, r_factor, c_factor, low, high, margin in sweep(cases):
                print(f"  sweep   {kvco:.1f}    {r_factor:.1f}   {c_factor:.1f}   "
                      f"{low / 1e6:6.2f}  {high / 1e6:6.2f}  {margin:5.1f}", file=sys.stderr)

        # noise at the ratio of the jitter row
        figures.update(model_jitter.bench_jitter(ctx, noise_case(cases), bands, cost, args.plot))

        params = plant_params(bands, rows, vctrl, currents, passives)
        (ctx.directory / "plant.json").write_text(json.dumps(params, indent=1))
    except (sim.SimulationError, measure.MeasurementError, model.ModelError, BenchError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        failed.append(str(error))
        params = None

    if params is not None:
        try:
            figures["lock_time_us"], times = lock_time(params, ctx.directory)
            for ratio, value in times.items():
                print(f"  lock N {ratio}: {value:.3f} us", file=sys.stderr)
        except BenchError as error:
            print(f"model bench failed: {error}", file=sys.stderr)
            failed.append(str(error))
        cost.charge("lock time")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("\n".join(cost.lines()), file=sys.stderr)
    print(f"child cpu time {cost.now():.1f} s", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
