#!/usr/bin/env python3
# ==========================================================================================
# ring.py : ring bands over the control range
# ==========================================================================================

import argparse
import pathlib
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ringclock import measure, sim  # noqa: E402

# ------------------------------------------------------------------------------------------
# Bands and test conditions
# ------------------------------------------------------------------------------------------

# tap of each code of L (code 0 is the fastest band) and its length in delay elements;
# h1 is the double-strength element after e1
BAND_TAPS   = ("e1", "h1") + tuple(f"e{index}" for index in range(2, 16))
BAND_LENGTH = (1.0, 1.5) + tuple(float(index) for index in range(2, 16))

VCTRL_POINTS   = (0.15, 0.25, 0.30, 0.35, 0.45)
PRESET         = 0.30
KVCO_STEP      = 0.05
PERIODS        = 1
SETTLE         = 0.15e-9
TMAX_CAP       = 10e-12
RESTART        = 0.3e-9
VCTRL_OHM      = 10
VCTRL_FARAD    = 2.5e-12
CONTROL_OHM    = 100
CK_LOAD_FARAD  = 2e-15
DIODE_FINS     = 8
WORKERS        = 2

# Plateaus are timed from the tt delays at 0.15 V, stretched to cover the slowest corner.
GUESS_ELEMENT  = 30e-12
GUESS_FIXED    = 113e-12
GUESS_MARGIN   = 1.3


def code_levels(code):
    """Levels of l0..l3 for a code of L, LSB first."""
    if not 0 <= code < len(BAND_TAPS):
        raise ValueError(f"code {code} is outside 0..{len(BAND_TAPS) - 1}")
    return tuple((code >> bit) & 1 for bit in range(4))


def junctions(fins):
    area = fins * 0.918e-15
    side = fins * 68e-9
    return f"asej={area:.4g} adej={area:.4g} psej={side:.4g} pdej={side:.4g}"


# ------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------

class Schedule:
    """Plateau times of one band's run from a guess of its slowest period."""

    def __init__(self, period, step_scale=1.0):
        self.period = period
        settle = SETTLE + period
        length = settle + (PERIODS + 1.1) * period
        self.start = RESTART + 0.1e-9
        self.edges = [self.start + index * length for index in range(len(VCTRL_POINTS))]
        self.windows = [(edge + settle, edge + length) for edge in self.edges]
        self.stop = self.windows[-1][1]
        self.tmax = step_scale * min(0.7 * period / 50, TMAX_CAP)


def deck(ctx, code, schedule):
    levels = code_levels(code)
    vctrl = [f"0 {VCTRL_POINTS[0]}"]
    for edge, before, value in zip(schedule.edges[1:], VCTRL_POINTS, VCTRL_POINTS[1:]):
        vctrl.append(f"{edge:.6g} {before} {edge + 50e-12:.6g} {value}")
    controls = "\n".join(
        f"Vl{bit} ls{bit} 0 {{{'vdd' if level else 0}}}\nRl{bit} ls{bit} l{bit} {CONTROL_OHM}"
        for bit, level in enumerate(levels))
    loads = "\n".join(
        f"Nlp{index} y{index} ck vreg vreg pmos_lvt l=20n nfin=2 {junctions(2)}\n"
        f"Nln{index} y{index} ck 0 0 nmos_lvt l=20n nfin=2 {junctions(2)}"
        for index in (1, 2))
    return f"""* ring band {code}, tap {BAND_TAPS[code]}
{ctx.includes("bias", "ldo", "ring")}

* supply and references
Vsup  vdd 0 {{vdd}}
Xbias vdd 0 vdd iu ibias vref vpre bias
Xldo  vdd 0 vdd vref ibias vreg ldo
Npd   iu iu vdd vdd pmos_lvt l=20n nfin={DIODE_FINS} {junctions(DIODE_FINS)}

* control voltage on the filter's shunt capacitor
Vctl  vcs 0 pwl({" ".join(vctrl)})
Rctl  vcs vctrl {VCTRL_OHM}
Cctl  vctrl 0 {{{VCTRL_FARAD:g}*c_scale}}

* band code and enable
{controls}
Ven   ens 0 pwl(0 0 {RESTART:.4g} 0 {RESTART + 20e-12:.4g} {{vdd}})
Ren   ens ring_en {CONTROL_OHM}

* ring and the divider inputs it drives
Vring vreg vring 0
Xring vring 0 vctrl ring_en l0 l1 l2 l3 ck ring
Cck   ck 0 {{{CK_LOAD_FARAD:g}*c_scale}}
{loads}

* A 10 GOhm shunt on every node keeps the operating point out of NaN at ss_cold, where
* some stack nodes are held by junction leakage alone.
.options method=trap rshunt=1e10
.tran {schedule.tmax:.4g} {schedule.stop:.12g} 0 {schedule.tmax:.4g}
.control
run
wrdata band{code}.txt v(ck) v(vreg) v(vref) i(vring) v(xring.n0)
.endc
.end
"""


# ------------------------------------------------------------------------------------------
# One band
# ------------------------------------------------------------------------------------------

class Band:
    def __init__(self, code, frequencies, vreg, vref, power):
        self.code = code
        self.frequencies = np.asarray(frequencies)
        self.vreg = vreg
        self.vref = vref
        self.power = power

    def at(self, vctrl):
        index = int(np.argmin(np.abs(np.asarray(VCTRL_POINTS) - vctrl)))
        if abs(VCTRL_POINTS[index] - vctrl) > 1e-6:
            raise measure.MeasurementError(f"no plateau at {vctrl} V")
        return float(self.frequencies[index])


def run_band(ctx, code, period, step_scale=1.0):
    schedule = Schedule(period, step_scale)
    name = f"band{code}"
    sim.run_deck(ctx.directory, name, deck(ctx, code, schedule))
    time, values = sim.read_wrdata(ctx.directory / f"{name}.txt", 5)
    sim.require_end(time, schedule.stop, name)
    ck, vreg, vref, current, ring_node = values.T

    frequencies, vregs, vrefs, powers = [], [], [], []
    for start, stop in schedule.windows:
        inside = (time >= start) & (time < stop)
        level = 0.5 * float(np.mean(vreg[inside]))
        # The period is timed on n0, whose edges span several steps, and ck must agree.
        frequency = measure.window_frequency(time, ring_node, level, start, stop, PERIODS)
        check = measure.window_frequency(time, ck, level, start, stop, PERIODS)
        if abs(check / frequency - 1) > 0.05:
            raise measure.MeasurementError(f"{name}: ck runs at {check:.4g} Hz, n0 at {frequency:.4g} Hz")
        frequencies.append(frequency)
        span = time[inside]
        vregs.append(np.trapezoid(vreg[inside], span) / (span[-1] - span[0]))
        vrefs.append(np.trapezoid(vref[inside], span) / (span[-1] - span[0]))
        powers.append(np.trapezoid(current[inside] * vreg[inside], span) / (span[-1] - span[0]))
    return Band(code, frequencies, float(np.mean(vregs)), float(np.mean(vrefs)), powers)


def guess_period(length):
    return 2 * GUESS_MARGIN * (length * GUESS_ELEMENT + GUESS_FIXED)


def run_with_retry(ctx, code):
    """A band slower than the guess runs again with twice the plateau time, and a band whose
    transient stops early runs again with half the maximum step."""
    period = guess_period(BAND_LENGTH[code])
    try:
        return run_band(ctx, code, period)
    except measure.MeasurementError as error:
        print(f"ring: band {code}: {error}, running it again", file=sys.stderr)
        return run_band(ctx, code, 2 * period)
    except sim.SimulationError as error:
        print(f"ring: band {code}: {error}, running it again with half the step", file=sys.stderr)
        return run_band(ctx, code, period, step_scale=0.5)


def run_all(ctx):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda code: run_with_retry(ctx, code), range(len(BAND_TAPS))))


# ------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------

def figures(bands):
    result = {}
    fast, slow = bands[0], bands[-1]
    result["fmin_ghz"] = float(np.min(slow.frequencies)) / 1e9
    result["fmax_ghz"] = float(np.max(fast.frequencies)) / 1e9
    ranges = [(np.min(band.frequencies), np.max(band.frequencies)) for band in bands]
    result["overlap_min_pct"] = float(np.min(measure.band_overlaps(ranges)))
    result["vref_v"] = float(np.mean([band.vref for band in bands]))
    result["vreg_v"] = float(np.mean([band.vreg for band in bands]))

    lows, highs, kvcos = [], [], []
    for band in bands:
        low, high = measure.reach_pct(band.at(VCTRL_POINTS[0]), band.at(PRESET),
                                      band.at(VCTRL_POINTS[-1]))
        result[f"reach_low_pct_b{band.code}"] = low
        result[f"reach_high_pct_b{band.code}"] = high
        lows.append(low)
        highs.append(high)
        kvcos.append(measure.kvco_norm(band.at(PRESET - KVCO_STEP), band.at(PRESET + KVCO_STEP),
                                       band.at(PRESET), KVCO_STEP))
    result["reach_min_pct"] = float(min(lows + highs))

    result["f_preset_fast_ghz"] = fast.at(PRESET) / 1e9
    result["f_preset_slow_ghz"] = slow.at(PRESET) / 1e9
    margin_fast, margin_slow = measure.end_band_margins(fast.at(PRESET), slow.at(PRESET))
    result["preset_margin_fast_pct"] = margin_fast
    result["preset_margin_slow_pct"] = margin_slow
    result["range_margin_fast_pct"] = 100 * (result["fmax_ghz"] / 3.0 - 1)
    result["range_margin_slow_pct"] = 100 * (1 - result["fmin_ghz"] / 1.5)
    result["kvco_norm_min"] = float(min(kvcos))
    result["kvco_norm_max"] = float(max(kvcos))

    points = [(abs(f - 3.0e9), power) for band in bands
              for f, power in zip(band.frequencies, band.power)]
    result["power_3ghz_mw"] = min(points)[1] * 1e3
    return result


def plot(bands, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for band in bands:
        axes.plot(VCTRL_POINTS, band.frequencies / 1e9, marker=".", linewidth=0.8,
                  label=f"{band.code}" if band.code in (0, len(bands) - 1) else None)
    axes.axhline(3.0, color="grey", linestyle="--", linewidth=0.6)
    axes.axhline(1.5, color="grey", linestyle="--", linewidth=0.6)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("f (GHz)")
    axes.set_title(f"ring bands, {corner}, codes 0 (top) to {len(bands) - 1}")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def regulator_figures(ctx):
    """Headroom and rejection from the regulator's own bench.

    A resistor and capacitor drawing 5 mA stand for the ring there, because the ring as the
    load costs about ten CPU minutes a corner. vreg with the ring running is this bench's own."""
    import importlib.util

    path = ROOT / "benches" / "regulator.py"
    spec = importlib.util.spec_from_file_location("regulator_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    found = module.measure(ctx, load="resistor")
    return {name: found[name] for name in ("headroom_mv", "psrr_50mhz_db", "iunit_ua", "vpre_v")}


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="ring oscillator bands")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--no-regulator", action="store_true",
                        help="skip the regulator bench's rejection run")
    args = parser.parse_args(argv)
    ctx = sim.Context.from_environment("ring", args.corner)

    started = clock.time()
    try:
        bands = run_all(ctx)
        result = figures(bands)
        cpu_bands = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        if not args.no_regulator:
            result.update(regulator_figures(ctx))
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"ring: ngspice cpu {cpu_bands:.0f} s for the bands, {cpu:.0f} s in all, "
          f"wall {clock.time() - started:.0f} s", file=sys.stderr)

    plot(bands, ctx.directory / "ring_tuning.png", ctx.corner)
    table = ctx.directory / "ring_bands.txt"
    with open(table, "w") as handle:
        handle.write("code tap " + " ".join(f"f@{v:.2f}V" for v in VCTRL_POINTS) + "\n")
        for band in bands:
            handle.write(f"{band.code:4d} {BAND_TAPS[band.code]:>3} "
                         + " ".join(f"{f / 1e9:8.4f}" for f in band.frequencies) + "\n")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
