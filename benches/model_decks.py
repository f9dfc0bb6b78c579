#!/usr/bin/env python3
# ==========================================================================================
# model_decks.py : ring decks and bookkeeping of the model and jitter benches
# ==========================================================================================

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
from ringclock import measure, model, progress, sim, tuning  # noqa: E402

# ------------------------------------------------------------------------------------------
# Loop and test conditions
# ------------------------------------------------------------------------------------------

FREF          = 250e6
WINDOW        = 32
NOISE_RATIO   = 12
OUTPUT_DIVIDE = 2
PRESET        = 0.30
VCTRL_POINTS  = (0.15, 0.30, 0.45)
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

# Ring deck timing
RESTART         = 0.3e-9
CODE_SWITCH     = 0.1e-9
TIMED_PERIODS   = 2
VCTRL_EDGE      = 50e-12
SETTLE_SECONDS  = VCTRL_EDGE + ring.SETTLE_SECONDS

# Kicks into e1, which every band's loop passes through; the ring decks bring these out.
KICK_NODE       = "e1"
KICK_ELEMENT    = "xd1"
KICK_INPUT      = "n0"

# Halving study: every figure must move by less than this share of its margin
STUDY_SHARE     = 0.1
LIMITS          = ROOT / "signoff" / "ringclock.limits.toml"

# source impedances and loads as in the ring bench
CONTROL_OHM   = ring.CONTROL_OHM
VCTRL_OHM     = ring.VCTRL_OHM
VCTRL_FARAD   = ring.VCTRL_FARAD
CK_LOAD_FARAD = ring.CK_LOAD_FARAD
DIODE_FINS    = ring.DIODE_FINS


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


def loop_gates(code):
    """Each gate that the band's loop passes through, with the loop node that it drives."""
    length = ring.BAND_ELEMENTS[code]
    group = code // 4
    gates = [("xstart", "n0")]
    for element in range(1, length + 1):
        gates += [(f"xd{element}", f"xd{element}.mid"), (f"xd{element}", f"e{element}")]
    gates += [(f"xt{code}", f"t{code}"), (f"xg{group}", f"or{group}"),
              (f"xs{group}", f"ors{group}"), ("xsum", "tap")]
    return gates


def kick_probe(directory, netlist, kicked, name="ring_kick"):
    """The built ring with n0, e1 and a kick port on each named loop node brought out.

    A node inside a delay element (xd1.mid) gets its port through a copy of the element's
    cell with a zero-volt source onto mid, so that the node keeps its own name.
    """
    text = (ROOT / "build" / "blocks" / "ring.sp").read_text()
    line = re.search(r"^\.subckt ring (.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not line:
        raise BenchError("the built ring has no .subckt ring line")
    cells = pathlib.Path(netlist).read_text()
    ports, extra = [], []
    for index, node in enumerate(kicked):
        port = f"kick{index}"
        ports.append(port)
        if "." not in node:
            if not re.search(rf"\s{node}\s", text):
                raise BenchError(f"the ring has no node {node}")
            extra.append(f"Vkick{index} {port} {node} 0")
            continue
        instance, inner = node.split(".")
        match = re.search(rf"^{instance}\s+(.*?)\s+(\w+)\s*$", text, re.MULTILINE)
        if not match:
            raise BenchError(f"the ring has no instance {instance}")
        cell = match.group(2)
        body = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", cells,
                         re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not body or not re.search(rf"\s{inner}\s", body.group(2)):
            raise BenchError(f"cell {cell} has no inner node {inner}")
        copy = f"{cell}_kick{index}"
        extra.append(f".subckt {copy} {body.group(1)} kin\n{body.group(2).strip()}\n"
                     f"Vkin kin {inner} 0\n.ends")
        text = text.replace(match.group(0), f"{instance} {match.group(1)} {port} {copy}")
    subckts = [block for block in extra if block.startswith(".subckt")]
    sources = [block for block in extra if not block.startswith(".subckt")]
    outer = " ".join([KICK_INPUT, KICK_NODE] + ports)
    text = text.replace(line.group(0), f".subckt ring_kick {line.group(1)} {outer}")
    text = text.replace(".ends ring", "\n".join(sources + [".ends ring_kick"]))
    path = pathlib.Path(directory) / f"{name}.sp"
    path.write_text("\n".join(subckts + [text]) + "\n")
    return path, "ring_kick", [KICK_INPUT, KICK_NODE] + ports


def ring_deck(ctx, code, vctrl_pwl, stop, tmax, extra="", supply_pwl="0 0", probe=None,
              supply=None, saves=()):
    """The ring at one band on its regulator, or on an ideal supply of the given voltage.

    probe is the file, cell and extra ports of a probed ring (probe_ring by default), and saves
    are further vectors written after the nine standard ones.
    """
    probe_path, probe_cell, probe_ports = probe or (
        pathlib.Path(ctx.directory) / "ring_probe.sp", "ring_probe", (KICK_INPUT, KICK_NODE))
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
    vectors = [f"v(ck) v(vreg) v(vpre) i(vring) v({KICK_INPUT}) v({KICK_NODE})",
               f"v(xring.{KICK_ELEMENT}.mid) v(vring) v(vctrl)", *saves]
    regulator = ("Xldo  vdd 0 vdd vref ibias vreg ldo" if supply is None
                 else f"Vreg  vreg 0 {supply:.6f}")
    return f"""* ring band {code} for the loop model
{ctx.includes("bias", "ldo")}
.include "{probe_path}"

* supply and references
Vsup  vdd 0 {{vdd}}
Xbias vdd 0 vdd iu ibias vref vpre bias
{regulator}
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
Xring vring 0 vctrl ring_en l0 l1 l2 l3 ck {' '.join(probe_ports)} {probe_cell}
Cck   ck 0 {{{CK_LOAD_FARAD:g}*c_scale}}
{loads}
{extra}

.options method=trap rshunt=1e10
.tran {tmax:.4g} {sim.tran_stop(stop):.12g} 0 {tmax:.4g}
.control
run
wrdata {{name}}.txt {' '.join(vectors)}
.endc
.end
"""


def run_ring(ctx, name, text, stop, columns=9):
    sim.run_deck(ctx.directory, name, text.replace("{name}", name))
    time, values = sim.read_wrdata(ctx.directory / f"{name}.txt", columns)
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


# ------------------------------------------------------------------------------------------
# Ring table bands
# ------------------------------------------------------------------------------------------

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


def first_guesses(corner):
    """Period guesses at 0.15 V from the ring bench's tt table, slowed by the process."""
    pace = ring.pace(corner)
    return {code: pace * ring.SLOW_MARGIN / (ghz * 1e9) for code, ghz in enumerate(ring.GUESS_GHZ)}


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


# cases seen before the move is taken between neighbours instead of from one line
SHAPE_POINTS    = 4


def shape_offset(seen):
    """Move from the table's lock point to the measured one, or None before two cases spread
    over SPAN. With fewer than SHAPE_POINTS cases it is a line in the table's point fitted to
    them; from then on it runs straight between the cases seen, since the parabola's miss on
    an S-shaped band rises and falls again over the control range."""
    if len(seen) < 2:
        return None
    table, measured = np.array(seen).T
    if np.ptp(table) < tuning.SPAN:
        return None
    limit = 2 * tuning.SPAN
    if len(seen) < SHAPE_POINTS:
        slope, intercept = np.polyfit(table, measured - table, 1)
        return lambda point: float(np.clip(intercept + slope * point, -limit, limit))
    points, inverse = np.unique(table, return_inverse=True)
    moves = np.bincount(inverse, measured - table) / np.bincount(inverse)
    return lambda point: float(np.clip(np.interp(point, points, moves), -limit, limit))


def outside_in(codes, first):
    """Codes ordered from both ends of their first lock points inwards."""
    order = sorted(codes, key=lambda code: first[code])
    return [order[index // 2 if index % 2 == 0 else -(index // 2) - 1]
            for index in range(len(order))]


def lock_points(ctx, bands, pairs, step=LOCK_STEP, tag="", optional=(), workers=WORKERS):
    """Lock point and local gain of every (ratio, code): plateaus around a first estimate,
    and once more around the straight-line estimate of those plateaus when the lock lands
    more than half of SPAN from the middle one.

    A pair in optional whose measured lock point falls outside VCTRL_POINTS is left out of
    the result; any other pair there fails.
    """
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
    with ThreadPoolExecutor(workers) as pool:
        for wave in range(0, len(order), workers):
            offset = shape_offset(seen)
            wanted = {code: {pair: point + (offset(point) if offset else 0.0)
                             for pair, point in table.items() if pair[1] == code}
                      for code in order[wave:wave + workers]}
            for code in wanted:
                centres.update(wanted[code])
            for found in pool.map(lambda code: run_lock_deck(
                    ctx, bands[code], wanted[code], step, f"lock{code}{tag}"), wanted):
                settle(found, 1)
            progress.stage(("lock points of bands " if len(wanted) > 1 else "lock points of band ")
                           + " and ".join(map(str, wanted)))
        again = sorted(set(table) - locks.keys())
        codes = sorted({code for _, code in again})
        for found in pool.map(lambda code: run_lock_deck(
                ctx, bands[code], {pair: centres[pair] for pair in again if pair[1] == code},
                step, f"lock{code}{tag}_again"), codes):
            settle(found, 2)
    for (ratio, code), lock in sorted(locks.items()):
        if VCTRL_POINTS[0] <= lock.vctrl <= VCTRL_POINTS[-1]:
            continue
        if (ratio, code) in optional:
            del locks[(ratio, code)]
            continue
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
# Pump current and the loop at one lock point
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


def loop_case(ratio, lock, vctrl, currents, passives, picked):
    icp, mismatch = pump_current(vctrl, currents, ratio, lock.vctrl)
    params = dict(fref_hz=FREF, ratio=ratio, icp_a=icp, kvco_hz_per_v=lock.slope, **passives)
    return dict(ratio=ratio, code=lock.code, vctrl=lock.vctrl, table=lock.table, picked=picked,
                kvco_per_v=lock.slope / lock.target, mismatch_pct=100 * mismatch,
                runs=lock.runs, params=params, bandwidth=model.bandwidth_hz(params),
                margin=model.phase_margin_deg(params))


# ------------------------------------------------------------------------------------------
# CPU and limits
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
        progress.stage(part)

    def lines(self):
        return [f"  cpu {part:28s} {seconds:7.1f} s" for part, seconds in self.parts.items()]


MODEL_FIGURES  = ("lock_time_us", "bw_min_mhz", "bw_max_mhz", "pm_min_deg")
JITTER_FIGURES = ("rj_rms_ps",)


def model_limits(path=LIMITS, bench="model", wanted=MODEL_FIGURES):
    """Lower and upper limit of each figure of one bench, from the locked limits."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the limits: {error}") from error
    limits = {}
    for spec in table.get("spec", []):
        figure = str(spec.get("figure", ""))
        if not figure.startswith(f"{bench}."):
            continue
        low, high = spec.get("min"), spec.get("max")
        if low is None and high is None:
            raise BenchError(f"{figure} has neither min nor max")
        limits[figure.split(".", 1)[1]] = (low, high)
    missing = set(wanted) - limits.keys()
    if missing:
        raise BenchError(f"the limits give {bench} no {', '.join(sorted(missing))}")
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


