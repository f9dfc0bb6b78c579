#!/usr/bin/env python3
# ==========================================================================================
# model.py : loop model bench from block simulations
# ==========================================================================================

import argparse
import json
import pathlib
import re
import resource
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pump  # noqa: E402
import ring  # noqa: E402
from ringclock import measure, model, noise, sim  # noqa: E402

# ------------------------------------------------------------------------------------------
# Loop and test conditions
# ------------------------------------------------------------------------------------------

FREF          = 250e6
WINDOW        = 32
RATIOS        = tuple(range(6, 13))
NOISE_RATIO   = 12
OUTPUT_DIVIDE = 2
VCTRL_POINTS  = (0.15, 0.30, 0.45)
PRESET        = 0.30
VCTRL_LIMITS  = (0.05, 0.60)
WORKERS       = 2

# Deck steps, each set by its halving study (doc/results/step-model-CORNER.txt)
TABLE_STEP      = 2e-12
KICK_STEP       = 1.25e-12
STEPS_JITTER    = 200
RESTART         = 0.3e-9
CODE_SWITCH     = 0.1e-9
TIMED_PERIODS   = 2
VCTRL_EDGE      = 50e-12
SETTLE_SECONDS  = VCTRL_EDGE + ring.SETTLE_SECONDS

# Kicks into e1, which every band's loop passes through.
KICK_NODE       = "e1"
KICK_ELEMENT    = "xd1"
KICK_INPUT      = "n0"
KICK_COUNT      = 20
# The fit drops the edges within 1.5 periods of a kick and needs an unmoved edge between two
# kicks, so kicks lie more than 2.5 periods apart. The fraction 0.618 spreads their phases.
KICK_SPACING    = 2.618
KICK_CHARGE     = 200e-18
KICK_WIDTH      = 4e-12
SUPPLY_STEP     = 10e-3
NOISE_PHASES    = 12

# Halving study: every figure must move by less than this share of its margin
STUDY_SHARE     = 0.1
LIMITS          = ROOT / "signoff" / "ringclock.limits.toml"

# source impedances and loads as in the ring bench
CONTROL_OHM   = ring.CONTROL_OHM
VCTRL_OHM     = ring.VCTRL_OHM
VCTRL_FARAD   = ring.VCTRL_FARAD
CK_LOAD_FARAD = ring.CK_LOAD_FARAD
DIODE_FINS    = ring.DIODE_FINS

NOISE_FREQUENCIES = np.logspace(3, 9.5, 66)


class BenchError(RuntimeError):
    pass


def junctions(fins):
    return ring.junctions(fins)


def parse_value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise BenchError(f"cannot read the value {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def header_params(header):
    params = {}
    for line in pathlib.Path(header).read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            params[match.group(1).lower()] = match.group(2)
    for key in ("r_scale", "c_scale"):
        if key not in params:
            raise BenchError(f"the header sets no {key}")
    return {key: parse_value(value) for key, value in params.items()
            if key in ("r_scale", "c_scale")}


def filter_values(path, scales):
    """R1, C1 and C2 of the built loop filter at the corner's passive scale."""
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        tokens = line.split()
        if len(tokens) < 4 or tokens[0].upper() not in ("R1", "C1", "C2"):
            continue
        match = re.fullmatch(r"\{\s*([^*}]+)\s*\*\s*([rc]_scale)\s*\}", tokens[3])
        if not match:
            raise BenchError(f"{path}: {tokens[0]} is not written as value*scale: {tokens[3]}")
        values[tokens[0].upper()] = parse_value(match.group(1)) * scales[match.group(2)]
    missing = {"R1", "C1", "C2"} - values.keys()
    if missing:
        raise BenchError(f"{path}: no {', '.join(sorted(missing))}")
    return {"r_ohm": values["R1"], "c1_f": values["C1"], "c2_f": values["C2"]}


# ------------------------------------------------------------------------------------------
# Ring decks
# ------------------------------------------------------------------------------------------

def probe_ring(directory, nodes):
    """The built ring with the named inner nodes brought out as ports."""
    text = (ROOT / "build" / "blocks" / "ring.sp").read_text()
    line = re.search(r"^\.subckt ring (.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not line:
        raise BenchError("the built ring has no .subckt ring line")
    for node in nodes:
        if not re.search(rf"\s{node}\s", text):
            raise BenchError(f"the ring has no node {node}")
    text = text.replace(line.group(0), f".subckt ring_probe {line.group(1)} {' '.join(nodes)}")
    path = pathlib.Path(directory) / "ring_probe.sp"
    path.write_text(text)
    return path


def ring_deck(ctx, code, vctrl_pwl, stop, tmax, extra="", supply_pwl="0 0"):
    levels = [(code >> bit) & 1 for bit in range(4)]
    # Every deck finds its operating point at code 0 and sets its code while the ring is
    # still held, because at ss_cold the operating point of code 13 failed on the bias.
    step = f"{CODE_SWITCH:.4g} 0 {CODE_SWITCH + 20e-12:.4g} {{vdd}}"
    controls = "\n".join(f"Vl{bit} ls{bit} 0 {f'pwl(0 0 {step})' if level else 0}\n"
                         f"Rl{bit} ls{bit} l{bit} {CONTROL_OHM}"
                         for bit, level in enumerate(levels))
    loads = "\n".join(f"Nlp{index} y{index} ck vring vring pmos_lvt l=20n nfin=2 {junctions(2)}\n"
                      f"Nln{index} y{index} ck 0 0 nmos_lvt l=20n nfin=2 {junctions(2)}"
                      for index in (1, 2))
    saves = (f"v(ck) v(vreg) v(vpre) i(vring) v({KICK_INPUT}) v({KICK_NODE}) "
             f"v(xring.{KICK_ELEMENT}.mid) v(vring) v(vctrl)")
    return f"""* ring band {code} for the loop model
{ctx.includes("bias", "ldo")}
.include "{ctx.directory / 'ring_probe.sp'}"

* supply and references
Vsup  vdd 0 {{vdd}}
Xbias vdd 0 vdd iu ibias vref vpre bias
Xldo  vdd 0 vdd vref ibias vreg ldo
Npd   iu iu vdd vdd pmos_lvt l=20n nfin={DIODE_FINS} {junctions(DIODE_FINS)}

* control voltage on the filter's shunt capacitor
Vctl  vcs 0 pwl({vctrl_pwl})
Rctl  vcs vctrl {VCTRL_OHM}
Cctl  vctrl 0 {{{VCTRL_FARAD:g}*c_scale}}

* band code and enable
{controls}
Ven   ens 0 pwl(0 0 {RESTART:.4g} 0 {RESTART + 20e-12:.4g} {{vdd}})
Ren   ens ring_en {CONTROL_OHM}

* ring, its supply probe and the divider inputs it drives
Vring vreg vring pwl({supply_pwl})
Xring vring 0 vctrl ring_en l0 l1 l2 l3 ck {KICK_INPUT} {KICK_NODE} ring_probe
Cck   ck 0 {{{CK_LOAD_FARAD:g}*c_scale}}
{loads}
{extra}

.options method=trap rshunt=1e10
.tran {tmax:.4g} {sim.tran_stop(stop):.12g} 0 {tmax:.4g}
.control
run
wrdata {{name}}.txt {saves}
.endc
.end
"""


def run_ring(ctx, name, text, stop):
    sim.run_deck(ctx.directory, name, text.replace("{name}", name))
    time, values = sim.read_wrdata(ctx.directory / f"{name}.txt", 9)
    sim.require_end(time, stop, name)
    time, keep = np.unique(time, return_index=True)
    return time, values[keep]


def plateau_frequency(time, wave, level, start, stop):
    edges = measure.crossings(time, wave, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < TIMED_PERIODS + 1:
        raise BenchError(f"{len(edges)} edges between {start:.3g} and {stop:.3g} s")
    edges = edges[-(TIMED_PERIODS + 1):]
    return TIMED_PERIODS / (edges[-1] - edges[0])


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


# ------------------------------------------------------------------------------------------
# Impulse sensitivity and supply gain of the ring at the noise ratio's lock point
# ------------------------------------------------------------------------------------------

def kick_run(ctx, band, vctrl, kicked, tmax=KICK_STEP, tag=""):
    """The ring at the lock point, with or without kicks into e1, then a step of its supply."""
    period = 1 / band.frequency(vctrl)
    if period / tmax < STEPS_JITTER:
        raise BenchError(f"a {tmax * 1e12:.3g} ps step gives fewer than {STEPS_JITTER} steps "
                         f"a {period * 1e12:.1f} ps cycle")
    first = RESTART + 1.5e-9
    kicks = first + period * (0.13 + KICK_SPACING * np.arange(KICK_COUNT))
    step_at = kicks[-1] + 4 * period
    # The kicked run stops one period after the supply step, because the supply gain comes
    # from the quiet run alone. The extra period keeps a partner for a late quiet edge.
    stop = step_at + (period if kicked else 2e-9)
    extra = ""
    if kicked:
        points = ["0 0"]
        peak = 2 * KICK_CHARGE / KICK_WIDTH
        for kick in kicks:
            points.append(f"{kick - KICK_WIDTH / 2:.6e} 0 {kick:.6e} {peak:.6e} "
                          f"{kick + KICK_WIDTH / 2:.6e} 0")
        extra = f"Ikick 0 {KICK_NODE} pwl({' '.join(points)})"
    supply = f"0 0 {step_at:.6e} 0 {step_at + 20e-12:.6e} {-SUPPLY_STEP}"
    deck = ring_deck(ctx, band.code, f"0 {vctrl}", stop, tmax, extra, supply_pwl=supply)
    name = f"{'kick' if kicked else 'quiet'}{band.code}{tag}"
    time, values = run_ring(ctx, name, deck, stop)
    return time, values, kicks, period, step_at, stop


def impulse_and_supply(ctx, band, vctrl, step=KICK_STEP, tag=""):
    with ThreadPoolExecutor(2) as pool:
        quiet, loud = pool.map(lambda kicked: kick_run(ctx, band, vctrl, kicked, step, tag),
                               (False, True))
    time, values, kicks, period, step_at, stop = quiet
    level = 0.5 * float(np.mean(values[time > RESTART + 1e-9, 1]))
    window = lambda edges: edges[(edges > kicks[0] - 3 * period) & (edges < step_at)]
    quiet_edges = window(measure.crossings(time, values[:, 5], level, "rise"))
    loud_edges = model.pair_edges(quiet_edges,
                                  measure.crossings(loud[0], loud[1][:, 5], level, "rise"), period)
    phase, sensitivity = model.impulse_sensitivity(kicks, loud_edges, quiet_edges, KICK_CHARGE)

    # element delay from its input to e1 sets how many equal nodes the loop holds
    inputs = measure.crossings(time, values[:, 4], level, "rise")
    delays = [edge - inputs[inputs < edge][-1] for edge in quiet_edges[-3:]]
    element_delay = float(np.median(delays))

    # supply gain from the step of the ring's own supply after the kicks
    before = plateau_frequency(time, values[:, 0], level, step_at - 1.5e-9, step_at)
    after = plateau_frequency(time, values[:, 0], level, stop - 1.5e-9, stop)
    supply_before = float(np.mean(values[(time > step_at - 1.5e-9) & (time < step_at), 7]))
    supply_after = float(np.mean(values[time > stop - 1.5e-9, 7]))
    kvdd = (after - before) / (supply_after - supply_before)

    hot = dict(phase=phase, sensitivity=sensitivity, element_delay=element_delay, kvdd=kvdd,
               period=period, ring_current=band.current, cycle=(time, values, quiet_edges[-2]))
    return bias_points(hot, NOISE_PHASES)


def bias_points(hot, count):
    """The quiet run's last whole cycle before the supply step, sampled at count phases."""
    time, values, start = hot["cycle"]
    period = hot["period"]
    grid = start + period * (np.arange(count) + 0.5) / count
    waves = {name: np.interp(grid, time, values[:, column])
             for name, column in (("in", 4), ("out", 5), ("mid", 6), ("vreg", 7))}
    return dict(hot, bias_phases=(grid - start) / period, bias=waves)


# ------------------------------------------------------------------------------------------
# Device noise
# ------------------------------------------------------------------------------------------

def cell_text(netlist, cell):
    text = pathlib.Path(netlist).read_text()
    match = re.search(rf"^\.subckt {cell} .*?^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"the netlist has no cell {cell}")
    return match.group(0)


def element_probe(ctx):
    """The ring's delay element with its inner node brought out."""
    text = cell_text(ctx.netlist, "ring_delay")
    first = text.splitlines()[0].split()
    if first[2:] != ["in", "vctrl", "out", "vreg", "vss"]:
        raise BenchError(f"ring_delay ports are {first[2:]}, not in vctrl out vreg vss")
    if not re.search(r"\smid\s", text):
        raise BenchError("ring_delay has no inner node mid")
    return text.replace(text.splitlines()[0],
                        ".subckt ring_delay_probe in vctrl out vreg vss mid", 1)


def noise_deck(ctx, hot, vctrl, ratio, load_ohm, tag=""):
    """Current noise into e1 at bias points over the cycle, pump and filter noise, vreg noise."""
    bias = hot["bias"]
    spectra = " ".join(f"{value:g}" for value in (NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]))
    decades = 10
    lines = [f"* device noise for the loop model", ctx.includes("bias", "ldo", "cp", "lpf"),
             element_probe(ctx),
             "Vsup vdd 0 {vdd} ac 1", "Vhigh high 0 {vdd}",
             "* delay element held at one point of its cycle",
             f"Vein ein 0 {bias['in'][0]:.6f}", f"Vemid emid 0 {bias['mid'][0]:.6f}",
             f"Veout eout_s 0 {bias['out'][0]:.6f}", "Vesense eout_s eout 0",
             f"Vevreg evreg 0 {bias['vreg'][0]:.6f}", f"Vevc evc 0 {vctrl:.6f}",
             "Xel ein evc eout evreg 0 emid ring_delay_probe",
             "Hel esense 0 Vesense 1",
             "* pump with both legs on, into a held vctrl",
             *pump.bias_lines("p", False),
             f"Vpvc pvc_s 0 {vctrl:.6f}", "Vpsense pvc_s pvc 0"]
    lines += pump.code_lines("p", ratio)
    lines += [pump.pump_instance("p", "high", "0", "high", "0", "pvc"), "Hpump psense 0 Vpsense 1",
              "* filter alone, preset off",
              f"Vfvp fvp 0 {PRESET}", f"Rfbias fvc fvp 1e12",
              "Xlpf fvc 0 0 fvp lpf",
              "* regulator loaded by the ring's mean current",
              "Xrb vdd 0 vdd iunit_r ibias_r vref_r vpre_r bias",
              f"Nrd iunit_r iunit_r vdd vdd pmos_lvt l=20n nfin={DIODE_FINS} "
              f"{junctions(DIODE_FINS)}",
              "Xldo vdd 0 vdd vref_r ibias_r vreg_r ldo", f"Rload vreg_r 0 {load_ohm:.6g}",
              ".control"]
    for index in range(len(bias["in"])):
        lines += [f"alter @vein[dc] = {bias['in'][index]:.6f}",
                  f"alter @vemid[dc] = {bias['mid'][index]:.6f}",
                  f"alter @veout[dc] = {bias['out'][index]:.6f}",
                  f"alter @vevreg[dc] = {bias['vreg'][index]:.6f}",
                  f"noise v(esense) vsup dec {decades} {spectra}", f"setplot noise{2 * index + 1}",
                  f"wrdata element{index}{tag}.txt onoise_spectrum"]
    outputs = (("psense", "pump"), ("fvc", "filter"), ("vreg_r", "regulator"))
    for index, (output, name) in enumerate(outputs):
        lines += [f"noise v({output}) vsup dec {decades} {spectra}",
                  f"setplot noise{2 * (len(bias['in']) + index) + 1}",
                  f"wrdata {name}_noise{tag}.txt onoise_spectrum"]
    lines += [
              ".endc", ".end"]
    return "\n".join(line for line in lines if line) + "\n"


def read_spectrum(path):
    frequency, values = sim.read_wrdata(path, 1)
    density = values[:, 0] ** 2
    if len(frequency) < 20 or not np.all(np.isfinite(density)):
        raise BenchError(f"{path}: spectrum is short or not finite")
    return frequency, density


def device_noise(ctx, hot, vctrl, ratio, tag=""):
    load_ohm = float(np.mean(hot["bias"]["vreg"])) / hot["ring_current"]
    sim.run_deck(ctx.directory, f"noise{tag}", noise_deck(ctx, hot, vctrl, ratio, load_ohm, tag))
    element = [read_spectrum(ctx.directory / f"element{index}{tag}.txt")
               for index in range(len(hot["bias"]["in"]))]
    frequency = element[0][0]
    spectra = {"element": np.array([density for _, density in element])}
    for name in ("pump", "filter", "regulator"):
        grid, density = read_spectrum(ctx.directory / f"{name}_noise{tag}.txt")
        if len(grid) != len(frequency) or not np.allclose(grid, frequency):
            raise BenchError(f"{name} noise is on another frequency grid")
        spectra[name] = density
    return frequency, spectra


def ring_free_running(frequency, element, hot, carrier):
    """L(f) of the free ring from e1's sensitivity and its current noise over the cycle."""
    phase, sensitivity = hot["phase"], hot["sensitivity"]
    order = np.argsort(phase)
    wrapped_phase = np.concatenate((phase[order][-1:] - 1, phase[order], phase[order][:1] + 1))
    wrapped = np.concatenate((sensitivity[order][-1:], sensitivity[order], sensitivity[order][:1]))
    h = np.interp(hot["bias_phases"], wrapped_phase, wrapped)
    white = element[:, -1]
    flicker = np.maximum(element - white[:, None], 0)
    white_term = float(np.mean(h ** 2 * white))
    flicker_term = np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2
    # every element of the loop carries two nodes like e1
    nodes = 2 * hot["period"] / (2 * hot["element_delay"])
    fractional = nodes * (white_term + flicker_term)
    return (carrier / frequency) ** 2 * fractional / 2, nodes


# ------------------------------------------------------------------------------------------
# Detector reset width
# ------------------------------------------------------------------------------------------

RESET_START  = 0.5e-9
RESET_CYCLES = 2


def reset_deck(ctx):
    """Detector and pump at zero phase error, ref and fb rising together every cycle."""
    edges = [RESET_START + cycle * pump.PERIOD for cycle in range(RESET_CYCLES)]
    stop = RESET_CYCLES * pump.PERIOD + 0.2e-9
    lines = ["* detector reset width for the loop model", ctx.includes(*pump.blocks(False)),
             "Vdd vdd 0 {vdd}", "Vhold vc 0 0.30"]
    lines += pump.clock_source("ref", "ref", edges)
    lines += pump.clock_source("fb", "fb", edges)
    lines += pump.bias_lines("p", False)
    lines += pump.code_lines("p", NOISE_RATIO)
    lines += ["Xpfd vdd 0 ref fb up upb dn dnb pfd",
              pump.pump_instance("p", "up", "upb", "dn", "dnb", "vc"),
              ".options method=trap", ".control", f"tran 1p {stop:.4e} 0 5p",
              "wrdata reset.txt v(up) v(dn)", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def reset_width(ctx):
    """Time both legs are on in the last cycle, the first one settling the detector."""
    text, stop = reset_deck(ctx)
    sim.run_deck(ctx.directory, "reset", text)
    time, values = sim.read_wrdata(ctx.directory / "reset.txt", 2)
    sim.require_end(time, stop, "reset")
    time, keep = np.unique(time, return_index=True)
    values = values[keep]
    window = time >= (RESET_CYCLES - 1) * pump.PERIOD
    try:
        return pump.overlap(time[window], values[window, 0], values[window, 1], ctx.vdd / 2)
    except pump.MeasurementError as error:
        raise BenchError(f"reset width: {error}") from error


# ------------------------------------------------------------------------------------------
# Pump current over vctrl
# ------------------------------------------------------------------------------------------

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


def plot_noise(path, frequency, sources, carrier):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=100)
    output = 20 * np.log10(OUTPUT_DIVIDE)
    for name, density in sources.items():
        axes.semilogx(frequency, 10 * np.log10(np.maximum(density, 1e-30)) - output, label=name)
    axes.semilogx(frequency, 10 * np.log10(sum(sources.values())) - output, "k", label="total")
    axes.set_xlim(1e4, 1.25e8)
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel(f"L(f) at {carrier / OUTPUT_DIVIDE / 1e9:.2f} GHz (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


# ------------------------------------------------------------------------------------------
# Figures of one corner
# ------------------------------------------------------------------------------------------

class Cost:
    """CPU of the child processes, charged to the part of the bench that just ran."""

    def __init__(self):
        self.parts = {}
        self.mark = self.now()

    @staticmethod
    def now():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def charge(self, part):
        now = self.now()
        self.parts[part] = self.parts.get(part, 0.0) + now - self.mark
        self.mark = now

    def lines(self):
        return [f"  cpu {part:28s} {seconds:7.1f} s" for part, seconds in self.parts.items()]


def loop_figures(cases):
    low, high, margin = worst(cases)
    return {"bw_min_mhz": low / 1e6, "bw_max_mhz": high / 1e6, "pm_min_deg": margin}


def noise_case(cases):
    return next(case for case in cases if case["ratio"] == NOISE_RATIO)


def jitter(ctx, case, hot, duty, tag=""):
    """Output jitter by source at the noise ratio, from the kicks and the .noise deck."""
    frequency, spectra = device_noise(ctx, hot, case["vctrl"], NOISE_RATIO, tag)
    return jitter_from(case, hot, duty, frequency, spectra)


def jitter_from(case, hot, duty, frequency, spectra):
    carrier = NOISE_RATIO * FREF
    ring_ssb, nodes = ring_free_running(frequency, spectra["element"], hot, carrier)
    sources = noise.ring_output(case["params"], frequency, ring_ssb, duty * spectra["pump"],
                                spectra["filter"], spectra["regulator"], hot["kvdd"])
    return dict(by_source=noise.jitter_by_source(frequency, sources, carrier), nodes=nodes,
                frequency=frequency, spectra=spectra, sources=sources)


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


def print_jitter(result, hot, duty):
    h_mean, h_rms = model.sensitivity_moments(hot["phase"], hot["sensitivity"])
    print(f"  e1 sensitivity mean {h_mean:.4g} rms {h_rms:.4g} s/C, {result['nodes']:.1f} equal "
          f"nodes, supply gain {hot['kvdd'] / 1e9:.3f} GHz/V, pump on {duty * 100:.2f} % of a "
          f"cycle", file=sys.stderr)
    # devices are silent in a transient, so this is an estimate from .noise and the kicks
    print("  random jitter 10 kHz to 125 MHz at 1.5 GHz, estimated from device noise "
          "(flicker from the BSIM-CMG defaults NOIA, NOIB, NOIC):", file=sys.stderr)
    for name, value in result["by_source"].items():
        print(f"  jitter {name:14s} {value * 1e12:.3f} ps rms", file=sys.stderr)


# ------------------------------------------------------------------------------------------
# Halving study of the deck settings
# ------------------------------------------------------------------------------------------

def model_limits(path=LIMITS):
    """Lower and upper limit of each model figure, from the locked limits."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the limits: {error}") from error
    limits = {}
    for spec in table.get("spec", []):
        figure = str(spec.get("figure", ""))
        if not figure.startswith("model."):
            continue
        low, high = spec.get("min"), spec.get("max")
        if low is None and high is None:
            raise BenchError(f"{figure} has neither min nor max")
        limits[figure.split(".", 1)[1]] = (low, high)
    wanted = {"lock_time_us", "bw_min_mhz", "bw_max_mhz", "pm_min_deg", "rj_rms_ps"}
    if wanted - limits.keys():
        raise BenchError(f"the limits give no {', '.join(sorted(wanted - limits.keys()))}")
    return limits


def margin_to(limit, value):
    """Distance from a figure to the nearer of its limits, negative when it misses."""
    low, high = limit
    distances = [value - low] if low is not None else []
    distances += [high - value] if high is not None else []
    if not distances or not np.isfinite(value):
        raise BenchError(f"no margin for {value!r} against {limit!r}")
    return min(distances)


def study_rows(limits, chosen, halved):
    """Each figure with its margin at the chosen setting, its move on halving, and whether
    that move stays under STUDY_SHARE of the margin."""
    rows = []
    for name in chosen:
        if name not in halved:
            raise BenchError(f"the halved run gave no {name}")
        margin = margin_to(limits[name], chosen[name])
        move = halved[name] - chosen[name]
        converged = margin > 0 and abs(move) < STUDY_SHARE * margin
        rows.append((name, chosen[name], halved[name], move, margin, converged))
    return rows


def study_lines(title, rows):
    lines = [f"  {title}",
             f"    {'figure':12s} {'chosen':>9s} {'halved':>9s} {'move':>9s} {'margin':>9s}  verdict"]
    for name, first, second, move, margin, converged in rows:
        lines.append(f"    {name:12s} {first:9.4f} {second:9.4f} {move:+9.4f} {margin:9.4f}  "
                     f"{'converged' if converged else 'MOVES'}")
    return lines


def frequency_move(first, second):
    """Largest relative move of a measured band frequency between two ring tables."""
    common = sorted(set(first) & set(second))
    if not common:
        raise BenchError("the two ring tables share no measured band")
    return max(float(np.max(np.abs(second[code].frequencies / first[code].frequencies - 1)))
               for code in common)


def step_study(ctx, passives, cost):
    """Ring table and kick decks at the chosen step and half of it, .noise at the chosen
    number of phases and twice it, with every figure that each feeds."""
    limits = model_limits()
    vctrl, currents = pump_sweep(ctx)
    duty = reset_width(ctx) * FREF
    cost.charge("pump sweep and reset width")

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

    # kick decks at the chosen table's noise case
    case = noise_case(tables[""]["cases"])
    band = tables[""]["bands"][case["code"]]
    kicked = {}
    for tag, step in (("", KICK_STEP), ("_half", KICK_STEP / 2)):
        hot = impulse_and_supply(ctx, band, case["vctrl"], step, tag)
        cost.charge(f"kick decks at {step * 1e12:g} ps")
        kicked[tag] = dict(hot=hot, result=jitter(ctx, case, hot, duty, tag))
        cost.charge(f"noise, {NOISE_PHASES} phases")
    doubled = bias_points(kicked[""]["hot"], 2 * NOISE_PHASES)
    phases_result = jitter(ctx, case, doubled, duty, "_double")
    cost.charge(f"noise, {2 * NOISE_PHASES} phases")

    # jitter of the halved table's loop on the chosen kicks and noise
    chosen = kicked[""]["result"]
    halved_case = noise_case(tables["_half"]["cases"])
    table_jitter = jitter_from(halved_case, kicked[""]["hot"], duty, chosen["frequency"],
                               chosen["spectra"])
    rj = lambda result: result["by_source"]["total"] * 1e12
    tables[""]["figures"]["rj_rms_ps"] = rj(chosen)
    tables["_half"]["figures"]["rj_rms_ps"] = rj(table_jitter)

    lines = [f"step study at {ctx.corner}",
             f"  limits from the locked limits; a figure converges when halving moves it by "
             f"less than {STUDY_SHARE:g} of its margin"]
    rows = study_rows(limits, tables[""]["figures"], tables["_half"]["figures"])
    lines += study_lines(f"ring table decks, {TABLE_STEP * 1e12:g} ps against "
                         f"{TABLE_STEP * 0.5e12:g} ps", rows)
    lines.append(f"    largest move of a measured band frequency "
                 f"{100 * frequency_move(tables['']['bands'], tables['_half']['bands']):.3f} %")
    period = kicked[""]["hot"]["period"]
    kick_rows = study_rows(limits, {"rj_rms_ps": rj(chosen)},
                           {"rj_rms_ps": rj(kicked["_half"]["result"])})
    lines += study_lines(f"kick decks, {KICK_STEP * 1e12:g} ps against {KICK_STEP * 0.5e12:g} ps "
                         f"({period / KICK_STEP:.0f} and {2 * period / KICK_STEP:.0f} steps a "
                         f"cycle)", kick_rows)
    noise_rows = study_rows(limits, {"rj_rms_ps": rj(chosen)}, {"rj_rms_ps": rj(phases_result)})
    lines += study_lines(f".noise decks, {NOISE_PHASES} against {2 * NOISE_PHASES} phases",
                         noise_rows)
    choices = [[(case["ratio"], case["code"]) for case in tables[tag]["cases"]]
               for tag in ("", "_half")]
    same_bands = choices[0] == choices[1]
    lines.append(f"    band choice at every ratio {'unchanged' if same_bands else 'CHANGED'}")
    every = rows + kick_rows + noise_rows
    settled = same_bands and all(row[-1] for row in every)
    lines.append(f"  chosen: ring table {TABLE_STEP * 1e12:g} ps, kick decks "
                 f"{KICK_STEP * 1e12:g} ps, .noise at {NOISE_PHASES} phases: "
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
        case = noise_case(cases)
        hot = impulse_and_supply(ctx, bands[case["code"]], case["vctrl"])
        cost.charge(f"kick decks at {KICK_STEP * 1e12:g} ps")
        duty = reset_width(ctx) * FREF
        cost.charge("reset width")
        result = jitter(ctx, case, hot, duty)
        cost.charge(f"noise, {NOISE_PHASES} phases")
        figures["rj_rms_ps"] = result["by_source"]["total"] * 1e12
        print_jitter(result, hot, duty)
        if args.plot:
            plot_noise(args.plot, result["frequency"], result["sources"], NOISE_RATIO * FREF)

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
