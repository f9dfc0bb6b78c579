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
from ringclock import measure, model, plant, sim, tuning  # noqa: E402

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
LOCK_STEP       = 2e-12

# Lock-point decks. The regulator finds its operating point under a current source that
# stands for the ring's load and ramps off as the ring starts, because unloaded it takes
# about 0.9 ns to settle and then creeps by 0.1 mV a nanosecond, which tilts the slope
# between plateaus. After a step of vctrl the ring has settled once vctrl has.
LOCK_WARM       = 0.6e-9
LOAD_RAMP       = 50e-12
LOCK_TIMED      = 1.6
LOCK_MARGIN     = 1.05

# first table guesses: the ring bench's tt frequencies at 0.15 V, and the rise to the preset
PRESET_RISE     = 1.15


class Band:
    """A band of the coarse table: three plateaus at VCTRL_POINTS in one deck."""

    def __init__(self, code, frequencies, vpre, current, start_delay):
        self.code = code
        self.frequencies = np.asarray(frequencies)
        self.vpre = vpre
        self.current = current
        self.start_delay = start_delay

    def curve(self):
        return np.polyfit(VCTRL_POINTS, self.frequencies, 2)

    def frequency(self, vctrl):
        """Quadratic through the three points, within the measured range only."""
        if not VCTRL_POINTS[0] - 1e-9 <= vctrl <= VCTRL_POINTS[-1] + 1e-9:
            raise BenchError(f"band {self.code}: {vctrl:.3f} V is outside the measured range")
        return float(np.polyval(self.curve(), vctrl))

    def gain(self, vctrl):
        return float(np.polyval(np.polyder(self.curve()), vctrl))

    def period_guess(self, vctrl):
        """Period on the quadratic, extended past the measured range to time a plateau."""
        frequency = float(np.polyval(self.curve(), vctrl))
        if not frequency > 0:
            raise BenchError(f"band {self.code}: no period guess at {vctrl:.3f} V")
        return 1 / frequency

    def lock_point(self, target):
        """Control voltage at which the band runs at target, or None outside the range."""
        grid = np.linspace(VCTRL_POINTS[0], VCTRL_POINTS[-1], 3001)
        curve = np.polyval(self.curve(), grid)
        if np.any(np.diff(curve) <= 0):
            raise BenchError(f"band {self.code}: frequency does not rise with vctrl")
        if not curve[0] <= target <= curve[-1]:
            return None
        return float(np.interp(target, curve, grid))


class Lock:
    """Lock point of one band at one target, from its three plateaus within SPAN of it.

    It stands in for the band wherever the lock point is used: code, current (the mean ring
    supply current on the middle plateau) and frequency(vctrl) within the plateaus.
    """

    def __init__(self, code, target, points, current, runs, table=None):
        self.code = code
        self.target = target
        self.points = dict(points)
        self.current = current
        self.runs = runs
        self.table = table
        self.vctrl, self.slope = tuning.local_gain(self.points, target)

    def frequency(self, vctrl):
        volts = sorted(self.points)
        if not volts[0] - 1e-9 <= vctrl <= volts[-1] + 1e-9:
            raise BenchError(f"band {self.code}: {vctrl:.4f} V lies outside the plateaus "
                             f"{volts[0]:.4f} to {volts[-1]:.4f} V")
        curve = np.polyfit(volts, [self.points[volt] for volt in volts], 2)
        return float(np.polyval(curve, vctrl))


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


def first_guesses(corner):
    """Period guesses at 0.15 V from the ring bench's tt table, slowed by the process."""
    pace = ring.pace(corner)
    return {code: pace * ring.SLOW_MARGIN / (ghz * 1e9) for code, ghz in enumerate(ring.GUESS_GHZ)}


def ring_table(ctx, base, step=TABLE_STEP, tag=""):
    """Bands measured until every band that search may keep at any ratio is measured."""
    guesses = first_guesses(ctx.corner)
    preset = {code: PRESET_RISE * ring.SLOW_MARGIN / period for code, period in guesses.items()}
    wanted = {min(preset, key=lambda code: abs(preset[code] - ratio * FREF)) for ratio in (6, 12)}
    bands = {}
    with ThreadPoolExecutor(WORKERS) as pool:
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
    return bands, table_from_fit(list(bands.values()))


# ------------------------------------------------------------------------------------------
# Lock points and their local gain
# ------------------------------------------------------------------------------------------

def edge_frequency(time, wave, level, start, stop):
    """Frequency from every pair of like crossings in [start, stop], rising and falling
    together, and the span of whole periods that the rising or else the falling ones cover."""
    periods, seconds, spans = 0, 0.0, []
    for edge in ("rise", "fall"):
        times = measure.crossings(time, wave, level, edge)
        times = times[(times >= start) & (times <= stop)]
        if len(times) >= 2:
            periods += len(times) - 1
            seconds += times[-1] - times[0]
            spans.append((float(times[0]), float(times[-1])))
    if not periods:
        raise BenchError(f"no two like crossings between {start:.4g} and {stop:.4g} s")
    return periods / seconds, spans[0]


def run_lock_deck(ctx, band, centres, step=LOCK_STEP, name=None):
    """One deck of a band holding the plateaus at each centre and SPAN either side of it.

    centres maps a key to its centre; returns, for each key, its plateaus {vctrl: frequency}
    and the mean ring supply current on its middle plateau.
    """
    plateaus = sorted((volt, key) for key, centre in centres.items()
                      for volt in tuning.span_points(centre))
    periods = [LOCK_MARGIN * band.period_guess(volt) for volt, _ in plateaus]
    lengths = [SETTLE_SECONDS + LOCK_TIMED * period for period in periods]
    first = RESTART + max(LOCK_WARM, ring.WARM_PERIODS * periods[0])
    edges = list(first + np.concatenate(([0.0], np.cumsum(lengths[:-1]))))
    stop = edges[-1] + lengths[-1]
    points = [f"0 {plateaus[0][0]}"]
    for edge, (before, _), (value, _) in zip(edges[1:], plateaus, plateaus[1:]):
        points.append(f"{edge:.6g} {before} {edge + VCTRL_EDGE:.6g} {value}")
    name = name or f"lock{band.code}"
    load = (f"Iload vreg 0 pwl(0 {band.current:.6g} {RESTART:.6g} {band.current:.6g} "
            f"{RESTART + LOAD_RAMP:.6g} 0)")
    time, values = run_ring(ctx, name, ring_deck(ctx, band.code, " ".join(points), stop, step,
                                                 load), stop)
    ck, vreg, current = values[:, 0], values[:, 1], values[:, 3]
    level = 0.5 * float(np.mean(vreg[time > RESTART]))
    found = {key: ({}, None) for key in centres}
    for edge, length, (volt, key) in zip(edges, lengths, plateaus):
        try:
            frequency, span = edge_frequency(time, ck, level, edge + SETTLE_SECONDS,
                                             edge + length)
        except BenchError as error:
            raise BenchError(f"{name}, {volt:.4f} V: {error}") from error
        found[key][0][volt] = frequency
        if volt == tuning.span_points(centres[key])[1]:
            found[key] = (found[key][0], ring.window_mean(time, current, *span))
    if any(supply is None for _, supply in found.values()):
        raise BenchError(f"{name}: a middle plateau gave no supply current")
    return found


def shape_offset(seen):
    """Move from the table's lock point to the measured one, as a line in the table's point
    fitted to the cases seen, or None before two cases spread over SPAN."""
    if len(seen) < 2:
        return None
    table, measured = np.array(seen).T
    if np.ptp(table) < tuning.SPAN:
        return None
    slope, intercept = np.polyfit(table, measured - table, 1)
    return lambda point: float(np.clip(intercept + slope * point, -2 * tuning.SPAN,
                                       2 * tuning.SPAN))


def outside_in(codes, first):
    """Codes ordered from both ends of their first lock points inwards."""
    order = sorted(codes, key=lambda code: first[code])
    return [order[index // 2 if index % 2 == 0 else -(index // 2) - 1]
            for index in range(len(order))]


def lock_points(ctx, bands, pairs, step=LOCK_STEP, tag=""):
    """Lock point and local gain of every (ratio, code): plateaus around a first estimate,
    and once more around the straight-line estimate of those plateaus when the lock lands
    more than half of SPAN from the middle one."""
    table = {}
    for ratio, code in pairs:
        if code not in bands:
            raise BenchError(f"ratio {ratio} can choose band {code}, which was not measured")
        band = bands[code]
        point = band.lock_point(ratio * FREF)
        if point is None:
            raise BenchError(f"ratio {ratio}, band {code}: {ratio * FREF / 1e9:.3f} GHz lies "
                             f"outside {band.frequencies[0] / 1e9:.3f} to "
                             f"{band.frequencies[-1] / 1e9:.3f} GHz")
        table[(ratio, code)] = point
    locks, centres, seen = {}, {}, []

    def settle(found, run):
        for (ratio, code), (points, current) in found.items():
            try:
                lock = Lock(code, ratio * FREF, points, current, run, table[(ratio, code)])
            except tuning.TuningError as error:
                if run == 2:
                    raise BenchError(f"N {ratio} band {code}: {error}") from error
                centres[(ratio, code)] = tuning.recentre(points, ratio * FREF)
                seen.append((table[(ratio, code)], centres[(ratio, code)]))
                continue
            locks[(ratio, code)] = lock
            seen.append((lock.table, lock.vctrl))

    # The table's parabola misses the S-shaped bands in the same way, low in the steep part
    # and high above it, so after the first decks each band's first estimate is moved by the
    # line that the cases seen so far give. Decks run in fixed waves to keep this repeatable.
    codes = sorted({code for _, code in table})
    first = {code: min(point for (_, each), point in table.items() if each == code)
             for code in codes}
    order = outside_in(codes, first)
    with ThreadPoolExecutor(WORKERS) as pool:
        for wave in range(0, len(order), WORKERS):
            offset = shape_offset(seen)
            wanted = {code: {pair: point + (offset(point) if offset else 0.0)
                             for pair, point in table.items() if pair[1] == code}
                      for code in order[wave:wave + WORKERS]}
            for code in wanted:
                centres.update(wanted[code])
            for found in pool.map(lambda code: run_lock_deck(
                    ctx, bands[code], wanted[code], step, f"lock{code}{tag}"), wanted):
                settle(found, 1)
        again = sorted(set(table) - locks.keys())
        codes = sorted({code for _, code in again})
        for found in pool.map(lambda code: run_lock_deck(
                ctx, bands[code], {pair: centres[pair] for pair in again if pair[1] == code},
                step, f"lock{code}{tag}_again"), codes):
            settle(found, 2)
    for (ratio, code), lock in locks.items():
        if not VCTRL_POINTS[0] <= lock.vctrl <= VCTRL_POINTS[-1]:
            raise BenchError(f"N {ratio} band {code} locks at {lock.vctrl:.3f} V, outside "
                             f"{VCTRL_POINTS[0]} to {VCTRL_POINTS[-1]} V")
    return locks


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


def loop_case(ratio, lock, vctrl, currents, passives, picked):
    icp, mismatch = pump_current(vctrl, currents, ratio, lock.vctrl)
    params = dict(fref_hz=FREF, ratio=ratio, icp_a=icp, kvco_hz_per_v=lock.slope, **passives)
    return dict(ratio=ratio, code=lock.code, vctrl=lock.vctrl, table=lock.table, picked=picked,
                kvco_per_v=lock.slope / lock.target, mismatch_pct=100 * mismatch,
                runs=lock.runs, params=params, bandwidth=model.bandwidth_hz(params),
                margin=model.phase_margin_deg(params))


def loop_cases(locks, picks, vctrl, currents, passives):
    return [loop_case(ratio, lock, vctrl, currents, passives, picks.get(ratio) == code)
            for (ratio, code), lock in sorted(locks.items())]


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


def noise_case(cases):
    """The case of the band that the RTL locked on at the noise ratio."""
    for case in cases:
        if case["ratio"] == NOISE_RATIO and case["picked"]:
            return case
    raise BenchError(f"no case of the RTL's own band at N = {NOISE_RATIO}")


def case_text(case):
    return (f"N {case['ratio']:2d} band {case['code']:2d} at {case['vctrl']:.4f} V, "
            f"Kvco/f {case['kvco_per_v']:.3f}/V")


CASE_HEADING = ("   N  band  band by   table     lock     Kvco/f     Icp    up-dn      bw        pm"
                "    decks")


def print_cases(cases, bands, rows, passives):
    print(CASE_HEADING, file=sys.stderr)
    for case in cases:
        print(f"  {case['ratio']:2d} {case['code']:5d}  {'RTL    ' if case['picked'] else 'search '}"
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
    keep = ("ratio", "code", "vctrl", "table", "picked", "kvco_per_v", "mismatch_pct", "runs",
            "bandwidth", "margin", "params")
    return {key: case[key] for key in keep}


# ------------------------------------------------------------------------------------------
# Loop dynamics of one corner
# ------------------------------------------------------------------------------------------

def table_run(ctx, passives, cost, pump=None, step=TABLE_STEP, tag=""):
    """Pump sweep, ring table and the RTL's lock on it, and the cases that follow.

    An RTL pick that search may not keep is listed under failures, and its case is kept.
    """
    if pump is None:
        pump = pump_sweep(ctx)
        cost.charge("pump sweep")
    vctrl, currents = pump
    base = loop_base(vctrl, currents, passives)
    bands, rows = ring_table(ctx, base, step, tag)
    cost.charge(f"ring table at {step * 1e12:g} ps")
    params = plant_params(bands, rows, base)
    (ctx.directory / f"plant{tag}.json").write_text(json.dumps(params, indent=1))
    times, picks = lock_time(params, ctx.directory, f"logic{tag}")
    cost.charge("lock time")
    pairs, strays = band_cases(params, picks)
    return dict(bands=bands, rows=rows, params=params, times=times, picks=picks, pairs=pairs,
                failures=strays, vctrl=vctrl, currents=currents, passives=passives)


def dynamics(ctx, passives, cost, step=LOCK_STEP, tag=""):
    """The table run, then the lock point and local gain of every case."""
    run = table_run(ctx, passives, cost)
    run["locks"] = lock_points(ctx, run["bands"], run["pairs"], step, tag)
    cost.charge(f"lock points at {step * 1e12:g} ps")
    run["cases"] = loop_cases(run["locks"], run["picks"], run["vctrl"], run["currents"],
                              passives)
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
    """Ring table and lock-point decks at the chosen step and half of it, then the kick and
    .noise decks at the chosen setting and its halving, with every figure that each feeds."""
    limits = model_limits()

    # ring table at both steps, lock points on the chosen table at both steps
    chosen = dynamics(ctx, passives, cost)
    halved_table = table_run(ctx, passives, cost, (chosen["vctrl"], chosen["currents"]),
                             TABLE_STEP / 2, "_half")
    halved_locks = lock_points(ctx, chosen["bands"], chosen["pairs"], LOCK_STEP / 2, "_half")
    cost.charge(f"lock points at {LOCK_STEP * 0.5e12:g} ps")
    halved_cases = loop_cases(halved_locks, chosen["picks"], chosen["vctrl"], chosen["currents"],
                              passives)
    for title, cases in ((f"lock points at {LOCK_STEP * 1e12:g} ps", chosen["cases"]),
                         (f"lock points at {LOCK_STEP * 0.5e12:g} ps", halved_cases)):
        print(f"  {title}:", file=sys.stderr)
        print_cases(cases, chosen["bands"], chosen["rows"], passives)

    # kick and .noise decks at the chosen noise case; the halved lock points' noise case
    # on the chosen kicks and noise
    jitter_lines, jitter_rows, rj_chosen, rj_halved = model_jitter.step_rows(
        ctx, noise_case(chosen["cases"]), locks_by_code(chosen, NOISE_RATIO),
        noise_case(halved_cases), limits, cost)

    table_rows = study_rows(limits, {"lock_time_us": slowest_lock(chosen["times"])},
                            {"lock_time_us": slowest_lock(halved_table["times"])})
    lock_chosen = dict(loop_figures(chosen["cases"]), rj_rms_ps=rj_chosen)
    lock_halved = dict(loop_figures(halved_cases), rj_rms_ps=rj_halved)
    lock_rows = study_rows(limits, lock_chosen, lock_halved)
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
    lines += jitter_lines
    every = table_rows + lock_rows + jitter_rows
    settled = same_bands and not chosen["failures"] and all(row[-1] for row in every)
    lines.append(f"  chosen: ring table {TABLE_STEP * 1e12:g} ps, lock points "
                 f"{LOCK_STEP * 1e12:g} ps, {model_jitter.chosen_settings()}: "
                 f"{'converged' if settled else 'NOT CONVERGED'}")
    lines += [f"  failure: {text}" for text in chosen["failures"]]
    return lines, settled


def locks_by_code(run, ratio):
    """The lock points at one ratio by code, standing in for their bands."""
    return {code: lock for (each, code), lock in run["locks"].items() if each == ratio}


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
        print_cases(cases, run["bands"], run["rows"], passives)
        if args.sweep:
            print_sweep(cases)
        print(f"  cpu loop dynamics {dynamics_seconds(cost):.1f} s", file=sys.stderr)

        # noise at the ratio of the jitter row, on the band that the RTL locked on
        case = noise_case(cases)
        figures.update(model_jitter.bench_jitter(ctx, case, locks_by_code(run, NOISE_RATIO),
                                                 cost, args.plot))
    except errors as error:
        failed.append(str(error))

    for text in failed:
        print(f"model bench failed: {text}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("\n".join(cost.lines()), file=sys.stderr)
    print(f"child cpu time {cost.now():.1f} s", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
