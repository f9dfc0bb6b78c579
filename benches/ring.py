#!/usr/bin/env python3
# ==========================================================================================
# ring.py : ring bands over the control range
# ==========================================================================================

import argparse
import pathlib
import resource
import shutil
import sys
import time as clock
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ringclock import bandsearch, measure, sim, tuning  # noqa: E402

# ------------------------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------------------------

# chain node tapped by each code of L, code 0 being the fastest band
BAND_TAPS     = ("e2", "e3", "e4", "e5", "e6", "e7", "e8", "e9",
                 "e10", "e11", "e12", "e13", "e14", "e15", "e17", "e19")
BAND_ELEMENTS = tuple(int(tap[1:]) for tap in BAND_TAPS)

# tt frequency of each band at 0.15 V, which times its plateaus
GUESS_GHZ     = (3.22, 2.76, 2.44, 2.19, 2.05, 1.86, 1.71, 1.60,
                 1.50, 1.39, 1.31, 1.24, 1.19, 1.13, 1.04, 0.96)

# ------------------------------------------------------------------------------------------
# Test conditions
# ------------------------------------------------------------------------------------------

PRESET         = 0.30
STOP_VCTRL     = 0.45
STOP_SECONDS   = 0.6e-9
START_SECONDS  = 0.3e-9
EDGE_SECONDS   = 20e-12
SETTLE_SECONDS = 60e-12
PLATEAU        = 1.6
WARM_PERIODS   = 1.5
TMAX           = 1e-12
BAND_TMAX      = 4e-12
GROUPS         = 3
TARGET_HZ      = 3.0e9

# Control points of the sign-off run and of the curves. A band starts at the stop's 0.45 V
# and steps down, so vctrl does not move before its first plateau.
END_POINTS     = (0.45, 0.15)
PRESET_POINTS  = (0.45, 0.30, 0.15)
CURVE_POINTS   = (0.45, 0.40, 0.35, 0.30, 0.25, 0.20, 0.15)

# Ring-rate decks of other benches cap their step at TMAX. The band decks run at BAND_TMAX,
# the largest step at which halving moves none of this bench's rows by a tenth of its margin.
# Halving 4 ps still moves single plateau frequencies by up to 1 %, so the step study
# prints the move of every frequency figure beside the rows.

# Plateaus are timed from the tt guess, stretched by the process and a margin. A period
# between two like edges of n0 depends only on delays after the first, so one period is
# timed from the first edge of either sense once vctrl has settled. A plateau holds that
# edge and the period after it, with n0 high or low for at most 0.6 of a period. Every
# band runs at least 14 % and 26 % faster at 0.30 and 0.45 V than at 0.15 V, so those
# plateaus are shortened by less, and a point between them by no more than the nearest
# point below it.
PACE           = {"ss": 1.35, "tt": 1.0, "ff": 0.85}
SLOW_MARGIN    = 1.2
SPEED_UP       = {0.15: 1.0, 0.20: 1.0, 0.25: 1.0, 0.30: 1.1,
                  0.35: 1.1, 0.40: 1.1, 0.45: 1.2}

# a share of periods this large on whole steps means the ring has locked to the step
GRID_TOLERANCE = 0.02
GRID_SHARE_MAX = 0.25

VCTRL_OHM      = 10
VCTRL_FARAD    = 2.5e-12
CONTROL_OHM    = 100
CK_LOAD_FARAD  = 2e-15
DIODE_FINS     = 8


def code_levels(code):
    """Levels of l0..l3 for a code of L, LSB first."""
    if not 0 <= code < len(BAND_TAPS):
        raise ValueError(f"code {code} is outside 0..{len(BAND_TAPS) - 1}")
    return tuple((code >> bit) & 1 for bit in range(4))


def signoff_points(code):
    """Control points of a band in the sign-off run."""
    return PRESET_POINTS if code in (0, len(BAND_TAPS) - 1) else END_POINTS


def curve_points(code):
    return CURVE_POINTS


def junctions(fins):
    area = fins * 0.918e-15
    side = fins * 68e-9
    return f"asej={area:.4g} adej={area:.4g} psej={side:.4g} pdej={side:.4g}"


# ------------------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------------------

class Plateau:
    def __init__(self, code, vctrl, start, stop):
        self.code = code
        self.vctrl = vctrl
        self.start = start
        self.stop = stop


class Schedule:
    """Codes run one after another in one deck, each restarted from a stop.

    During each stop vctrl sits at its top, so the longest chain settles before the restart.
    """

    def __init__(self, codes, pace=1.0, points=signoff_points):
        self.codes = tuple(codes)
        self.plateaus = []
        self.enable = []
        self.ends = []
        self.levels = []
        self.vctrl = []
        now = START_SECONDS
        for code in self.codes:
            self.levels.append((now - STOP_SECONDS / 2, code))
            self.enable.append((now, now + EDGE_SECONDS))
            period = pace * SLOW_MARGIN / (GUESS_GHZ[code] * 1e9)
            # the first periods after a restart run on chain nodes that are still settling
            now += EDGE_SECONDS + WARM_PERIODS * period
            for vctrl in points(code):
                length = SETTLE_SECONDS + PLATEAU * period / SPEED_UP[vctrl]
                self.vctrl.append((now, vctrl))
                self.plateaus.append(Plateau(code, vctrl, now + EDGE_SECONDS, now + length))
                now += length
            self.ends.append(now)
            self.vctrl.append((now, STOP_VCTRL))
            now += STOP_SECONDS
        self.stop = now - STOP_SECONDS + EDGE_SECONDS

    def enable_pwl(self):
        points = ["0 0"]
        for rise, high in self.enable:
            points.append(f"{rise:.9g} 0 {high:.9g} {{vdd}}")
        for end in self.ends[:-1]:
            points.append(f"{end:.9g} {{vdd}} {end + EDGE_SECONDS:.9g} 0")
        return " ".join(sorted(points, key=lambda text: float(text.split()[0])))

    def vctrl_pwl(self):
        points = [f"0 {STOP_VCTRL}"]
        level = STOP_VCTRL
        for moment, value in self.vctrl:
            points.append(f"{moment:.9g} {level} {moment + EDGE_SECONDS:.9g} {value}")
            level = value
        return " ".join(points)

    def level_pwl(self, bit):
        first = "{vdd}" if code_levels(self.codes[0])[bit] else "0"
        points = [f"0 {first}"]
        level = first
        for moment, code in self.levels[1:]:
            value = "{vdd}" if code_levels(code)[bit] else "0"
            points.append(f"{moment:.9g} {level} {moment + EDGE_SECONDS:.9g} {value}")
            level = value
        return " ".join(points)


# ------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------

BANDS_DECK = ROOT / "benches" / "ring_bands.sp"
BLOCKS     = ("bias", "ldo", "ring")


def fill_deck(template, includes, lines, output):
    """A deck from its template: the .include block, whole lines by their first word, and
    the file that wrdata writes.

    Every named line must appear exactly once, so that a renamed source in the template
    fails here rather than leaving the template's own schedule in the run.
    """
    wanted = {key.lower(): line for key, line in lines.items()}
    found = dict.fromkeys(wanted, 0)
    out, included, written = [], False, 0
    for line in template.splitlines():
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".include":
            if not included:
                out.append(includes)
                included = True
            continue
        if key in wanted:
            found[key] += 1
            out.append(wanted[key])
            continue
        if key == "wrdata" and len(words) > 2:
            written += 1
            out.append(" ".join(["wrdata", output] + words[2:]))
            continue
        out.append(line)
    missing = [key for key, count in found.items() if count != 1]
    if not included or written != 1 or missing:
        raise sim.SimulationError(
            f"deck template: {', '.join(missing) or 'no .include or wrdata line'} "
            "not found exactly once")
    return "\n".join(out) + "\n"


def deck(ctx, schedule, name, tmax):
    lines = {f"Vl{bit}": f"Vl{bit}   ls{bit} 0 pwl({schedule.level_pwl(bit)})" for bit in range(4)}
    lines["Vctl"] = f"Vctl  vcs 0 pwl({schedule.vctrl_pwl()})"
    lines["Ven"] = f"Ven   ens 0 pwl({schedule.enable_pwl()})"
    lines[".tran"] = f".tran {tmax:.4g} {sim.tran_stop(schedule.stop):.12g} 0 {tmax:.4g}"
    return fill_deck(BANDS_DECK.read_text(), ctx.includes(*BLOCKS), lines, f"{name}.txt")


# ------------------------------------------------------------------------------------------
# One deck of bands
# ------------------------------------------------------------------------------------------

class Band:
    def __init__(self, code):
        self.code = code
        self.volts = []
        self.frequencies = []
        self.currents = []
        self.vregs = []
        self.vrefs = []

    def at(self, vctrl):
        for index, volt in enumerate(self.volts):
            if abs(volt - vctrl) < 1e-6:
                return float(self.frequencies[index])
        raise measure.MeasurementError(f"band {self.code} has no plateau at {vctrl} V")

    def sort(self):
        """Order every list by rising vctrl."""
        order = np.argsort(self.volts)
        self.volts = [float(self.volts[index]) for index in order]
        self.frequencies = np.asarray(self.frequencies, dtype=float)[order]
        self.currents = [self.currents[index] for index in order]
        self.vregs = [self.vregs[index] for index in order]
        self.vrefs = [self.vrefs[index] for index in order]


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time < stop)
    span = time[inside]
    if len(span) < 2:
        raise measure.MeasurementError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(value[inside], span) / (span[-1] - span[0]))


def pace(corner):
    process = corner[:2]
    if process not in PACE:
        raise measure.MeasurementError(f"no plateau timing for corner {corner}")
    return PACE[process]


def run_group(ctx, codes, tmax, label="", points=signoff_points):
    schedule = Schedule(codes, pace(ctx.corner), points)
    name = "bands" + "_".join(str(code) for code in codes) + label
    sim.run_deck(ctx.directory, name, deck(ctx, schedule, name, tmax))
    time, values = sim.read_wrdata(ctx.directory / f"{name}.txt", 5)
    sim.require_end(time, schedule.stop, name)
    # ngspice writes a breakpoint twice, so later copies of a time are dropped
    keep = np.concatenate(([True], np.diff(time) > 0))
    if np.any(np.diff(time) < 0):
        raise measure.MeasurementError(f"{name}: time runs backwards in the output")
    time, values = time[keep], values[keep]
    ring_node, ck, vreg, vref, current = values.T

    bands = {code: Band(code) for code in codes}
    for plateau in schedule.plateaus:
        level = 0.5 * window_mean(time, vreg, plateau.start, plateau.stop)
        settled = plateau.start + SETTLE_SECONDS
        try:
            first, period = measure.first_period(time, ring_node, level, settled, plateau.stop)
            _, check = measure.first_period(time, ck, level, first - 1e-12,
                                            first + 1.5 * period)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(
                f"{name}: band {plateau.code} at {plateau.vctrl} V: {error}") from error
        frequency = 1 / period
        if abs(period / check - 1) > 0.02:
            raise measure.MeasurementError(
                f"{name}: band {plateau.code} at {plateau.vctrl} V: ck runs at "
                f"{1 / check:.4g} Hz, n0 at {frequency:.4g} Hz")
        measured = (first, first + period)
        band = bands[plateau.code]
        band.volts.append(plateau.vctrl)
        band.frequencies.append(frequency)
        band.currents.append(window_mean(time, current, measured[0], measured[-1]))
        band.vregs.append(window_mean(time, vreg, measured[0], measured[-1]))
        band.vrefs.append(window_mean(time, vref, measured[0], measured[-1]))
    for band in bands.values():
        band.sort()
    return [bands[code] for code in codes]


def groups(codes, count):
    return [codes[index::count] for index in range(count) if codes[index::count]]


def run_all(ctx, codes, tmax, label="", jobs=GROUPS, points=signoff_points):
    with ThreadPoolExecutor(jobs) as pool:
        found = pool.map(lambda group: run_group(ctx, group, tmax, label, points),
                         groups(codes, GROUPS))
        bands = [band for result in found for band in result]
    return sorted(bands, key=lambda band: band.code)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------

def secant_gains(band):
    return measure.secant_gains(band.volts, band.frequencies)


def preset_gain(band):
    """Kvco/f at the preset, from the plateaus on either side of it."""
    index = next((index for index, volt in enumerate(band.volts) if abs(volt - PRESET) < 1e-6),
                 None)
    if index is None or index == 0 or index == len(band.volts) - 1:
        raise measure.MeasurementError(f"band {band.code} has no plateaus around the preset")
    low, high = band.volts[index - 1], band.volts[index + 1]
    return (band.at(high) - band.at(low)) / (high - low) / band.at(PRESET)


def current_at(bands, target):
    """Ring supply current at the target frequency, from the band whose preset lies nearest."""
    covering = [band for band in bands
                if np.min(band.frequencies) <= target <= np.max(band.frequencies)]
    if not covering:
        raise measure.MeasurementError(f"no band reaches {target / 1e9:.3g} GHz")
    band = min(covering, key=lambda band: abs(np.log(band.at(PRESET) / target)))
    order = np.argsort(band.frequencies)
    frequencies = np.asarray(band.frequencies)[order]
    current = float(np.interp(target, frequencies, np.asarray(band.currents)[order]))
    vreg = float(np.interp(target, frequencies, np.asarray(band.vregs)[order]))
    return band.code, current, vreg


def figures(bands, vdd, curves=False):
    """Figures of the sign-off run, and with curves those of every band's seven points."""
    if [band.code for band in bands] != list(range(len(BAND_TAPS))):
        raise measure.MeasurementError("the bench needs every code of L")
    for vctrl in END_POINTS:
        ends = [band.at(vctrl) for band in bands]
        for code in range(1, len(bands)):
            if ends[code] >= ends[code - 1]:
                raise measure.MeasurementError(
                    f"band {code} runs at {ends[code] / 1e9:.4g} GHz at {vctrl} V, not below "
                    f"band {code - 1} ({ends[code - 1] / 1e9:.4g} GHz)")

    result = {}
    fast, slow = bands[0], bands[-1]
    result["fmin_ghz"] = float(np.min(slow.frequencies)) / 1e9
    result["fmax_ghz"] = float(np.max(fast.frequencies)) / 1e9
    ranges = [(np.min(band.frequencies), np.max(band.frequencies)) for band in bands]
    result["overlap_min_pct"] = float(np.min(measure.band_overlaps(ranges)))
    result["vref_v"] = float(np.mean([np.mean(band.vrefs) for band in bands]))
    result["vreg_v"] = float(np.mean([np.mean(band.vregs) for band in bands]))
    result["headroom_mv"] = 1e3 * (vdd - float(min(min(band.vregs) for band in bands)))

    result["f_preset_fast_ghz"] = fast.at(PRESET) / 1e9
    result["f_preset_slow_ghz"] = slow.at(PRESET) / 1e9
    margin_fast, margin_slow = measure.end_band_margins(fast.at(PRESET), slow.at(PRESET))
    result["preset_margin_fast_pct"] = margin_fast
    result["preset_margin_slow_pct"] = margin_slow
    if curves:
        result.update(curve_figures(bands))
    return result


def curve_figures(bands):
    """Reach, gain, band step and ring current, which need every band's curve."""
    for band in bands:
        for vctrl in CURVE_POINTS:
            band.at(vctrl)

    result = {}
    lows, highs, gains, presets_gain = [], [], [], []
    for band in bands:
        low, high = measure.reach_pct(band.at(CURVE_POINTS[-1]), band.at(PRESET),
                                      band.at(CURVE_POINTS[0]))
        gain = secant_gains(band)
        result[f"reach_low_pct_b{band.code}"] = low
        result[f"reach_high_pct_b{band.code}"] = high
        result[f"kvco_min_b{band.code}"] = float(np.min(gain))
        result[f"kvco_max_b{band.code}"] = float(np.max(gain))
        lows.append(low)
        highs.append(high)
        gains.extend(gain)
        presets_gain.append(preset_gain(band))
    result["reach_min_pct"] = float(min(lows + highs))
    result["kvco_norm_min"] = float(min(gains))
    result["kvco_norm_max"] = float(max(gains))
    result["kvco_preset_min"] = float(min(presets_gain))
    result["kvco_preset_max"] = float(max(presets_gain))
    presets = [band.at(PRESET) for band in bands]
    steps = [100 * (presets[code - 1] / presets[code] - 1) for code in range(1, len(bands))]
    result["step_max_pct"] = float(max(steps))

    code, current, vreg = current_at(bands, TARGET_HZ)
    result["current_3ghz_ma"] = current * 1e3
    result["power_3ghz_mw"] = current * vreg * 1e3
    result["band_3ghz"] = code
    return result


def write_table(bands, path):
    volts = sorted({volt for band in bands for volt in band.volts})
    with open(path, "w") as handle:
        handle.write("code elements " + " ".join(f"f@{v:.3f}V" for v in volts)
                     + f"  I@{STOP_VCTRL:.2f}V_mA\n")
        for band in bands:
            cells = []
            for volt in volts:
                try:
                    cells.append(f"{band.at(volt) / 1e9:8.4f}")
                except measure.MeasurementError:
                    cells.append(f"{'-':>8}")
            current = band.currents[band.volts.index(STOP_VCTRL)]
            handle.write(f"{band.code:4d} {BAND_ELEMENTS[band.code]:8d} " + " ".join(cells)
                         + f"  {current * 1e3:8.3f}\n")


def plot(bands, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for band in bands:
        axes.plot(band.volts, band.frequencies / 1e9, marker=".", linewidth=0.8)
    axes.axhline(3.0, color="grey", linestyle="--", linewidth=0.6)
    axes.axhline(1.5, color="grey", linestyle="--", linewidth=0.6)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("f (GHz)")
    axes.set_title(f"ring bands at {corner}, codes 0 (top) to {len(bands) - 1}")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------------------
# Supply gain
# ------------------------------------------------------------------------------------------

SUPPLY_DECK    = ROOT / "benches" / "ring_supply.sp"
SEARCH_RATIO   = 12
SUPPLY_SHARE   = 0.01
SUPPLY_TMAX    = 2e-12
SUPPLY_START   = 50e-12
PERIOD_MARGIN  = 1.1

# periods dropped and periods measured on each plateau, by deck
SUPPLY_PERIODS = (0.5, 2)
PROBE_PERIODS  = (0.0, 1)

# plateaus of the lock deck around the first estimate, so that one deck holds three within
# 20 mV of the lock point, and the lock within 10 mV of their middle, when the estimate is
# up to 30 mV off
LOCK_OFFSETS   = (-0.04, -0.02, 0.0, 0.02, 0.04)
NEAR_PROBE     = 0.01


class SupplyPlateau:
    def __init__(self, vctrl, step, start, stop, measured):
        self.vctrl = vctrl
        self.step = step
        self.start = start
        self.stop = stop
        self.measured = measured
        self.frequency = None
        self.supply = None
        self.control = None


def supply_plateaus(settings, period, periods=SUPPLY_PERIODS):
    """Timed plateaus of (vctrl, supply step) pairs for a ring of at most the given period.

    Each plateau drops the edge, the settling time and the given share of periods, then
    holds one more period than it measures, so its window always holds enough edges.
    """
    drop, count = periods
    if not settings or not period > 0 or count < 1 or drop < 0:
        raise measure.MeasurementError("a supply deck needs plateaus, a positive period and "
                                       "a period to measure")
    now = SUPPLY_START + EDGE_SECONDS + WARM_PERIODS * period
    skip = EDGE_SECONDS + SETTLE_SECONDS + drop * period
    length = skip + (count + 1) * period
    plateaus = []
    for vctrl, step in settings:
        plateaus.append(SupplyPlateau(vctrl, step, now, now + length, count))
        now += length
    return plateaus


def stepped_pwl(plateaus, value):
    """PWL text that holds value(plateau) from each plateau's start, moving over one edge."""
    level = value(plateaus[0])
    points = [f"0 {level:.6g}"]
    for plateau in plateaus[1:]:
        points.append(f"{plateau.start:.9g} {level:.6g} "
                      f"{plateau.start + EDGE_SECONDS:.9g} {value(plateau):.6g}")
        level = value(plateau)
    return " ".join(points)


def supply_deck(ctx, code, plateaus, follow, tmax, name):
    levels = code_levels(code)
    lines = {".param": " ".join([".param"] + [f"l{bit}={levels[bit]}" for bit in range(4)]
                                + [f"follow={int(follow)}"]),
             "Vctl": f"Vctl  vcs vfollow pwl({stepped_pwl(plateaus, lambda p: p.vctrl)})",
             "Vstep": f"Vstep vring vreg pwl({stepped_pwl(plateaus, lambda p: p.step)})",
             "Ven": f"Ven   ens 0 pwl(0 0 {SUPPLY_START:.9g} 0 "
                    f"{SUPPLY_START + EDGE_SECONDS:.9g} {{vdd}})",
             ".tran": f".tran {tmax:.4g} {sim.tran_stop(plateaus[-1].stop):.12g} 0 {tmax:.4g}"}
    return fill_deck(SUPPLY_DECK.read_text(), ctx.includes(*BLOCKS), lines, f"{name}.txt")


def run_supply(ctx, code, settings, period, periods, follow=False, tmax=SUPPLY_TMAX,
               name="supply"):
    """Frequency, ring supply and vctrl on each plateau of one band."""
    plateaus = supply_plateaus(settings, period, periods)
    sim.run_deck(ctx.directory, name, supply_deck(ctx, code, plateaus, follow, tmax, name))
    time, values = sim.read_wrdata(ctx.directory / f"{name}.txt", 3)
    sim.require_end(time, plateaus[-1].stop, name)
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, values = time[keep], values[keep]
    ring_node, supply, control = values.T
    for plateau in plateaus:
        start = plateau.start + EDGE_SECONDS + SETTLE_SECONDS + periods[0] * period
        plateau.supply = window_mean(time, supply, start, plateau.stop)
        plateau.control = window_mean(time, control, start, plateau.stop)
        try:
            plateau.frequency = measure.window_frequency(
                time, ring_node, 0.5 * plateau.supply, start, plateau.stop, plateau.measured)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"{name}: band {code}: {error}") from error
    return plateaus


def search_band(ctx, bands, tmax=SUPPLY_TMAX):
    """The RTL's band for N = 12, each counted band probed with vctrl held at vpre.

    A band whose ends at 0.15 and 0.45 V both count on one side of W takes the same branch
    of the bisection at vpre, so it is counted at its nearer end instead of being probed.
    The pair that the search compares last is always probed, and the search repeated when
    it was not.
    """
    probes, bounds, forced = {}, {}, set()

    def count(code):
        band = bands[code]
        top = bandsearch.window_count(float(np.max(band.frequencies)), SEARCH_RATIO)
        bottom = bandsearch.window_count(float(np.min(band.frequencies)), SEARCH_RATIO)
        if code not in forced and (top < bandsearch.WINDOW or bottom >= bandsearch.WINDOW):
            bounds[code] = top if top < bandsearch.WINDOW else bottom
            return bounds[code]
        if code not in probes:
            period = PERIOD_MARGIN / float(np.min(band.frequencies))
            probes[code] = run_supply(ctx, code, [(0.0, 0.0)], period, PROBE_PERIODS, True,
                                      tmax, f"search_b{code}")[0]
        return bandsearch.window_count(probes[code].frequency, SEARCH_RATIO)

    while True:
        bounds.clear()
        code, trials = bandsearch.rtl_search(count)
        compared = {band for band, _ in trials[-2:]}
        if not compared & bounds.keys():
            break
        forced |= compared
    for band, reading in trials:
        if band in bounds:
            print(f"  search N {SEARCH_RATIO}: band {band:2d} reads {reading} at its end "
                  f"({bands[band].frequencies[0] / 1e9:.4f} to "
                  f"{bands[band].frequencies[-1] / 1e9:.4f} GHz)", file=sys.stderr)
            continue
        probe = probes[band]
        print(f"  search N {SEARCH_RATIO}: band {band:2d} {probe.frequency / 1e9:.4f} GHz at "
              f"vpre {probe.control:.4f} V, reads {reading}", file=sys.stderr)
    return code, probes[code]


def lock_point(ctx, band, probe, tmax=SUPPLY_TMAX):
    """Lock point and local slope of a band at the target, from plateaus within 20 mV."""
    target = SEARCH_RATIO * bandsearch.FREF
    # The end bands hold a plateau at 0.30 V as well, a fraction of a millivolt from vpre and
    # at the coarser step, so a band plateau that near the probe gives way to it.
    known = {volt: float(freq) for volt, freq in zip(band.volts, band.frequencies)
             if abs(volt - probe.control) > NEAR_PROBE}
    known[round(probe.control, 4)] = probe.frequency
    centre = round(tuning.recentre(known, target), 4)
    plateaus = run_supply(ctx, band.code, [(centre + offset, 0.0) for offset in LOCK_OFFSETS],
                          PERIOD_MARGIN / target, PROBE_PERIODS, False, tmax,
                          f"lock_b{band.code}")
    points = {round(plateau.vctrl, 4): plateau.frequency for plateau in plateaus}
    vctrl, slope = tuning.local_gain(points, target)
    low, high = min(END_POINTS), max(END_POINTS)
    if not low <= vctrl <= high:
        raise measure.MeasurementError(f"band {band.code} locks at {vctrl:.4f} V, outside "
                                       f"{low} to {high} V")
    return vctrl, slope


def supply_figures(ctx, bands, tmax=SUPPLY_TMAX):
    """ring_supply_gain at the RTL's band for N = 12, at its lock point."""
    code, probe = search_band(ctx, {band.code: band for band in bands}, tmax)
    band = bands[code]
    vctrl, slope = lock_point(ctx, band, probe, tmax)
    step = SUPPLY_SHARE * float(np.mean(band.vregs))
    period = PERIOD_MARGIN / (SEARCH_RATIO * bandsearch.FREF)
    # Each supply level is its own deck that starts from its own operating point, so that a
    # slow node of the control path (a low-pass on the ring's supply) is settled from the
    # start and the gain is the static one.
    nominal, up, down = (
        run_supply(ctx, code, [(vctrl, offset)], period, SUPPLY_PERIODS, False, tmax,
                   f"supply_b{code}_{label}")[0]
        for label, offset in (("nominal", 0.0), ("up", step), ("down", -step)))
    gain_up, gain_down, gain = measure.supply_gain(
        nominal.frequency, up.frequency, down.frequency,
        nominal.supply, up.supply, down.supply)
    print(f"  supply step at band {code}, lock point {vctrl:.4f} V "
          f"(Kvco/f {slope / nominal.frequency:.3f}/V): {nominal.frequency / 1e9:.4f} GHz at "
          f"{nominal.supply:.4f} V; up {100 * (up.supply / nominal.supply - 1):+.3f} % moves "
          f"{100 * (up.frequency / nominal.frequency - 1):+.3f} % ({gain_up:.3f}); down "
          f"{100 * (down.supply / nominal.supply - 1):+.3f} % moves "
          f"{100 * (down.frequency / nominal.frequency - 1):+.3f} % ({gain_down:.3f})",
          file=sys.stderr)
    return {"ring_supply_gain": gain}


# ------------------------------------------------------------------------------------------
# Step study
# ------------------------------------------------------------------------------------------

def ring_limits(path=sim.LIMITS):
    """Limits of the ring rows as {figure: (min or max, value)}, from the limits file."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    limits = {}
    for row in table.get("spec", []):
        bench, _, figure = str(row.get("figure", "")).partition(".")
        if bench != "ring":
            continue
        for kind in ("min", "max"):
            if kind in row:
                limits[figure] = (kind, float(row[kind]))
    if not limits:
        raise measure.MeasurementError(f"no ring rows in {path}")
    return limits


def least_overlap(bands):
    """Codes of the neighbouring pair with the least overlap, and that overlap in percent."""
    ranges = [(np.min(band.frequencies), np.max(band.frequencies)) for band in bands]
    overlaps = measure.band_overlaps(ranges)
    index = int(np.argmin(overlaps))
    return bands[index].code, bands[index + 1].code, float(overlaps[index])


def band_periods(bands):
    """Period of every plateau, since the end bands hold more plateaus than the rest."""
    return np.concatenate([1 / np.asarray(band.frequencies, dtype=float) for band in bands])


def frequency_move(coarse, fine):
    """Largest move of any plateau's frequency in percent, with its code and vctrl."""
    if len(coarse) != len(fine):
        raise measure.MeasurementError("the two runs do not hold the same bands")
    worst = (0.0, None, None)
    for first, second in zip(coarse, fine):
        if first.code != second.code or list(first.volts) != list(second.volts):
            raise measure.MeasurementError("the two runs do not hold the same plateaus")
        moves = 100 * np.abs(np.asarray(first.frequencies) / np.asarray(second.frequencies) - 1)
        index = int(np.argmax(moves))
        if moves[index] > worst[0] or worst[1] is None:
            worst = (float(moves[index]), first.code, first.volts[index])
    return worst


def frequency_figure_moves(coarse, fine):
    """Move of each frequency figure (GHz) in percent of its value at the finer step."""
    moves = {}
    for name in coarse:
        if not name.endswith("_ghz"):
            continue
        if name not in fine:
            raise measure.MeasurementError(f"no figure {name} at the finer step")
        first, second = measure._positive(coarse[name], fine[name])
        moves[name] = float(100 * abs(first / second - 1))
    if not moves:
        raise measure.MeasurementError("no frequency figures to compare")
    return moves


def step_study(ctx, step, limits, jobs=GROUPS, points=signoff_points):
    """The bench's own figures at the step and at half of it, and whether the step converged."""
    codes = list(range(len(BAND_TAPS)))
    curves = points is curve_points
    runs = []
    for cap in (step, step / 2):
        before = cpu_seconds()
        bands = run_all(ctx, codes, cap, f"_cap{cap * 1e15:.0f}fs", jobs, points)
        runs.append((cap, bands, figures(bands, ctx.vdd, curves), cpu_seconds() - before))
    (_, coarse, coarse_figures, _), (_, fine, fine_figures, _) = runs
    moves = measure.step_moves(coarse_figures, fine_figures, limits)
    frequency_moves = frequency_figure_moves(coarse_figures, fine_figures)

    role = "the bench's step" if abs(step / BAND_TMAX - 1) < 1e-9 else "a trial step"
    print(f"ring step study at {ctx.corner}: every code of L at {step * 1e12:g} ps ({role}) "
          f"and at {step * 0.5e12:g} ps, trap")
    for cap, _, _, cpu in runs:
        print(f"ngspice cpu at {cap * 1e12:g} ps: {cpu:.0f} s")

    print()
    volts = sorted({volt for band in coarse for volt in band.volts})
    print(f"{'cap_ps':>7} {'code':>4} " + " ".join(f"{v:>9.3f}V" for v in volts))
    for cap, bands, _, _ in runs:
        for band in bands:
            cells = [f"{band.at(volt) / 1e9:10.5f}" if volt in band.volts else f"{'-':>10}"
                     for volt in volts]
            print(f"{cap * 1e12:7.3f} {band.code:4d} " + " ".join(cells))

    print()
    coarse_label, fine_label = f"{step * 1e12:g} ps", f"{step * 0.5e12:g} ps"
    print(f"{'figure':<24} {coarse_label:>12} {fine_label:>12} {'move':>11} {'margin':>11}  verdict")
    for row in moves:
        margin = "-" if row.margin is None else f"{row.margin:11.5g}"
        verdict = {None: "no limit", True: "converged", False: "not converged"}[row.converged]
        print(f"{row.name:<24} {row.coarse:12.6g} {row.fine:12.6g} {row.move:11.3e} "
              f"{margin:>11}  {verdict}")

    print()
    print(f"{'frequency figure':<24} {'move_pct':>9}")
    for name, move in frequency_moves.items():
        print(f"{name:<24} {move:9.3f}")

    print()
    for cap, bands, _, _ in runs:
        low, high, overlap = least_overlap(bands)
        print(f"least overlap at {cap * 1e12:g} ps: codes {low} and {high}, {overlap:.4f} %")
    move, code, vctrl = frequency_move(coarse, fine)
    print(f"largest frequency move: {move:.3f} %, code {code} at {vctrl:.2f} V")
    share = measure.grid_share(band_periods(coarse), step, GRID_TOLERANCE)
    print(f"periods at {coarse_label} within {GRID_TOLERANCE:g} of a whole number of steps: "
          f"{100 * share:.1f} % (about {200 * GRID_TOLERANCE:g} % when not locked to the step)")

    failed = [row.name for row in moves if row.converged is False]
    if share > GRID_SHARE_MAX:
        failed.append("periods on the step grid")
    if failed:
        print(f"step {coarse_label}: not converged ({', '.join(failed)})")
        return False
    print(f"step {coarse_label}: converged, every limited figure moves by less than a tenth "
          "of its margin")
    return True


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="ring oscillator bands")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--curves", action="store_true",
                        help="every band at seven vctrl points, with reach, gain and the plot")
    parser.add_argument("--plot", default=None, help="write the tuning curves to this PNG")
    parser.add_argument("--step", type=float, default=BAND_TMAX * 1e12,
                        help="maximum time step of the band decks in ps")
    parser.add_argument("--supply-step", type=float, default=SUPPLY_TMAX * 1e12,
                        help="maximum time step of the search, lock and supply decks in ps")
    parser.add_argument("--step-study", action="store_true",
                        help="every band at the step and at half of it, with each figure's move")
    parser.add_argument("--jobs", type=int, default=GROUPS,
                        help=f"decks run at once, at most {GROUPS}")
    args = parser.parse_args(argv)
    ctx = sim.Context.from_environment("ring", args.corner)
    step = args.step * 1e-12
    if not 1 <= args.jobs <= GROUPS:
        parser.error(f"--jobs must lie between 1 and {GROUPS}")
    if args.plot and not args.curves:
        parser.error("--plot needs --curves")
    jobs = args.jobs
    points = curve_points if args.curves else signoff_points

    started = clock.time()
    if args.step_study:
        try:
            converged = step_study(ctx, step, ring_limits(), jobs, points)
        except (sim.SimulationError, measure.MeasurementError, OSError) as error:
            print(f"ring: {error}", file=sys.stderr)
            return 1
        print(f"ring: ngspice cpu {cpu_seconds():.0f} s, wall {clock.time() - started:.0f} s")
        return 0 if converged else 1

    try:
        bands = run_all(ctx, list(range(len(BAND_TAPS))), step, jobs=jobs, points=points)
        result = figures(bands, ctx.vdd, args.curves)
        band_cpu = cpu_seconds()
        result.update(supply_figures(ctx, bands, args.supply_step * 1e-12))
    except (sim.SimulationError, measure.MeasurementError, tuning.TuningError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    print(f"ring: ngspice cpu {cpu_seconds():.0f} s (user and system), of which the band "
          f"decks {band_cpu:.0f} s and the supply gain {cpu_seconds() - band_cpu:.0f} s; "
          f"wall {clock.time() - started:.0f} s", file=sys.stderr)

    write_table(bands, ctx.directory / "ring_bands.txt")
    if args.curves:
        plot(bands, ctx.directory / "ring_tuning.png", ctx.corner)
    if args.plot:
        shutil.copyfile(ctx.directory / "ring_tuning.png", args.plot)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
