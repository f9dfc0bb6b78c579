#!/usr/bin/env python3
# ==========================================================================================
# loop.py : closed-loop lock, power and spur of ringclock
# ==========================================================================================

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import time as time_module

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from behavioural import RingFit, ring_and_dividers  # noqa: E402
from ringclock import loopmeasure, measure, netlist, sim  # noqa: E402

# ------------------------------------------------------------------------------------------
# Operating point and bench settings
# ------------------------------------------------------------------------------------------

FREF           = 250e6
PERIOD         = 1 / FREF
RATIO          = 12
OUT_RATIO      = 2
TARGET         = RATIO * FREF
PRESET_VCTRL   = 0.30
FIT_VCTRL      = (0.22, 0.30, 0.38)
BANDS          = range(16)

REF_EDGE       = 20e-12
REF_OHMS       = 100
SUPPLY_OHMS    = 0.1
SUPPLY_FARADS  = 100e-12
OUTPUT_LOAD    = 20e-15
CONTROL_EDGE   = 20e-12

RING_START     = 0.1e-9
RING_WARMUP    = 2e-9
RING_WINDOW    = 1.5e-9

PHASE_START    = 200e-12
FB_RISE_MIN    = 15e-12
SETTLE_FIRST   = 400e-9
SETTLE_SEGMENT = 40e-9
SETTLE_CAP     = 1200e-9
SETTLE_TMAX    = 10e-12
LOCK_CYCLES    = 20
LOCK_TOLERANCE = 10e-12
DRIFT_LIMIT    = 1e-3

STEP_CYCLE     = 2
RETURN_CYCLE   = 6
STEP_SIZE      = 10e-12
CYCLES         = 10
MEASURED       = 8
KICK_SPAN      = 1e-9
KICK_MINIMUM   = 0.2e-3
LOCK_OFFSET    = 1e-3
ERROR_LIMIT    = 30e-12
WARMUP_EDGES   = 3
CYCLES_TMAX    = 1 / TARGET / 100
CYCLES_CAP     = 80e-9

FULL_RING_START = 4.5e-9
FULL_TMAX       = 3e-12
SEGMENT         = 50e-9

BLOCKS = ("bias", "ldo", "ring", "fbdiv", "outdiv", "pfd", "cp", "lpf")


class BenchError(RuntimeError):
    pass


def log(run, text):
    print(f"[{run}] {text}", file=sys.stderr, flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(ctx, run, name, text, stop, columns, timeout=7200):
    """Run one deck, check that it reached its stop time, and return time and columns."""
    before = cpu_seconds()
    sim.run_deck(ctx.directory, name, text, timeout=timeout)
    spent = cpu_seconds() - before
    time, values = sim.read_wrdata(ctx.directory / f"{name}.txt", columns)
    sim.require_end(time, stop, name)
    log(run, f"{name}: {stop * 1e9:.1f} ns simulated in {spent:.1f} s CPU")
    return time, values, spent


class Session:
    """One ngspice process fed command by command, so a transient can stop, be judged and go on.

    ngspice's output goes to a log file rather than a pipe, because a full pipe would block it.
    Each pause writes the data and then touches a marker file, which the bench waits for.
    """

    def __init__(self, ctx, run, name, text, saves, timeout=3600):
        self.directory = ctx.directory
        self.run = run
        self.name = name
        self.saves = saves
        self.timeout = timeout
        self.pauses = 0
        self.started = False
        self.reached = 0.0
        self.spent = 0.0
        sim.write_spiceinit(self.directory)
        (self.directory / f"{name}.sp").write_text(text)
        for old in self.directory.glob(f"{name}_pause*"):
            old.unlink()
        self.log_path = self.directory / f"{name}.log"
        self.log_file = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.directory, text=True,
                                        stdin=subprocess.PIPE, stdout=self.log_file,
                                        stderr=subprocess.STDOUT)
        self.send(f"source {name}.sp")

    def send(self, *commands):
        self.process.stdin.write("\n".join(commands) + "\n")
        self.process.stdin.flush()

    def cpu(self):
        fields = pathlib.Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1]
        ticks = fields.split()
        return (int(ticks[11]) + int(ticks[12])) / os.sysconf("SC_CLK_TCK")

    def advance(self, end):
        """Run on to the end time and return every saved point from zero."""
        data = f"{self.name}_pause{self.pauses}.txt"
        marker = self.directory / f"{self.name}_pause{self.pauses}.done"
        self.pauses += 1
        self.send("delete all", f"stop when time > {end:.6e}",
                  "resume" if self.started else "run",
                  f"wrdata {data} {' '.join(self.saves)}", f"shell touch {marker.name}")
        self.started = True
        waited = 0.0
        while not marker.exists():
            if self.process.poll() is not None:
                raise sim.SimulationError(f"{self.name}: ngspice exit {self.process.returncode} "
                                          f"before {end * 1e9:.1f} ns, see {self.log_path}")
            if waited > self.timeout:
                self.close()
                raise sim.SimulationError(f"{self.name}: ngspice ran past {self.timeout} s")
            time_module.sleep(0.2)
            waited += 0.2
        self.check_log()
        time, values = sim.read_wrdata(self.directory / data, len(self.saves))
        sim.require_end(time, end, self.name)
        self.reached = end
        log(self.run, f"{self.name}: {end * 1e9:.1f} ns simulated, {self.cpu():.1f} s CPU so far")
        return time, values

    def alter(self, source, points):
        values = " ".join(f"{time:.6e} {level:.6f}" for time, level in points)
        self.send(f"alter @{source}[pwl] = [ {values} ]")

    def check_log(self):
        self.log_file.flush()
        match = sim.ERROR_PATTERN.search(self.log_path.read_text())
        if match:
            self.close()
            raise sim.SimulationError(f"{self.name}: '{match.group(0).strip()}' in "
                                      f"{self.log_path}")

    def close(self):
        """Stop ngspice and return its CPU time."""
        if self.process.poll() is not None:
            return self.spent
        self.spent = self.cpu()
        self.send("quit")
        try:
            self.process.wait(timeout=60)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
        self.log_file.close()
        return self.spent


# ------------------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------------------

def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {level:.6f}" for time, level in points) + ")"


def step_points(vdd, rises=(), falls=(), start_high=False):
    """Control levels as PWL corners with real edges."""
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for moment, high in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        target = vdd if high else 0.0
        points += [(moment, level), (moment + CONTROL_EDGE, target)]
        level = target
    return points


def ref_points(vdd, edges):
    """Reference clock as PWL corners, rising at each given time, 50 % duty."""
    points = [(0.0, 0.0)]
    for edge in edges:
        middle = edge + PERIOD / 2
        points += [(edge, 0.0), (edge + REF_EDGE, vdd), (middle, vdd), (middle + REF_EDGE, 0.0)]
    if len(edges) == 0:
        points.append((1e-6, 0.0))
    return points


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


CONTROL_NAMES = ("bias_en", "ldo_en", "ring_en", "cp_en", "preset", "out_en", "l0", "l1", "l2",
                 "l3", "n0", "n1", "n2", "n3", "m0", "m1")


def controls(vdd, band, timed):
    """Every control as a vdd-level source; timed maps a name to its PWL corners."""
    levels = {"bias_en": 1, "ldo_en": 1, "ring_en": 1, "cp_en": 1, "preset": 0, "out_en": 1}
    levels.update({f"l{bit}": value for bit, value in enumerate(code_bits(band, 4))})
    levels.update({f"n{bit}": value for bit, value in enumerate(code_bits(RATIO, 4))})
    levels.update({"m0": 0, "m1": 0})
    # With the source resistance alone, Newton fails at some detector resets (timestep too
    # small on vdd). The capacitance stands for the package and board decoupling.
    lines = [f"Vvdd   vdd_source 0 {vdd}", f"Rvdd   vdd_source vdd {SUPPLY_OHMS}",
             f"Cvdd   vdd 0 {SUPPLY_FARADS}"]
    for name, level in levels.items():
        if name in timed:
            lines.append(f"V{name:7s} {name:8s} 0 {pwl(timed[name])}")
        else:
            lines.append(f"V{name:7s} {name:8s} 0 {level * vdd}")
    return "\n".join(lines)


def reference_source(vdd, edges):
    return "\n".join([f"Vref   ref_source 0 {pwl(ref_points(vdd, edges))}",
                      f"Rref   ref_source ref {REF_OHMS}"])


def transient(stop, tmax, saves, name, control=True, start=None):
    """Transient lines; without control the deck is left for a segmented run.

    start holds node voltages to begin from instead of an operating point.
    """
    lines = [".options method=trap"]
    if start:
        names = sorted(start)
        for first in range(0, len(names), 6):
            lines.append(".ic " + " ".join(f"v({node})={start[node]:.6g}"
                                           for node in names[first:first + 6]))
    lines.append(f".tran {tmax / 2:.3e} {stop:.6e} 0 {tmax:.3e}" + (" uic" if start else ""))
    if control:
        lines += [".control", "run", f"wrdata {name}.txt {' '.join(saves)}", ".endc"]
    else:
        lines.append(".save " + " ".join(saves))
    return "\n".join(lines + [".end"])


def operating_point(ctx, band, vctrl, name, prefix=""):
    """Node voltages of bias, ldo, pump and the stopped ring, for a start with uic.

    The dividers' dynamic nodes float while ck stands still, and Newton finds no operating
    point with them in the deck. They start from zero instead, as at power-up, which they
    leave within a few ck cycles.
    """
    text, _ = ring_deck(ctx, band, vctrl, 1e-9, name, dividers=False)
    # A 10 GOhm shunt on every node lets Newton converge at ss_cold, where some stack nodes
    # are held by junction leakage alone. The transients start from this point without it.
    text = (text.split(".options")[0] + ".options rshunt=1e10\n"
            + ".control\nop\nprint all\n.endc\n.end\n")
    output = sim.run_deck(ctx.directory, f"{name}_op", text)
    nodes = {}
    for line in output.splitlines():
        match = re.match(r"^([a-z0-9_.]+) = ([-+0-9.e]+)$", line.strip().lower())
        if not match:
            continue
        nodes[match.group(1)] = float(match.group(2))
    if "vreg" not in nodes or "vref" not in nodes:
        raise BenchError("operating point printed no vreg or vref")
    skip = {"vdd_source", "ref_source"} | set(CONTROL_NAMES)
    if prefix:
        return {("" if node == "vdd" else prefix) + node: value
                for node, value in nodes.items() if node not in skip | {"vreg_ldo"}}
    return {node: value for node, value in nodes.items() if node not in skip}


def ring_deck(ctx, band, vctrl, stop, name, ring_start=RING_START, dividers=True, start=None):
    """bias, ldo, ring and both dividers in transistors, with vctrl held by a source."""
    timed = {"ring_en": step_points(ctx.vdd, rises=[ring_start])}
    saves = ["v(ck)", "v(fb)", "v(ck_out)", "v(vreg)", "i(vsense)", "v(vpre)"]
    text = "\n".join([
        f"* ringclock loop bench: ring at band {band}, vctrl {vctrl:.4f} V",
        ctx.includes("bias", "ldo", "ring", "fbdiv", "outdiv", "cp"),
        controls(ctx.vdd, band, timed),
        f"Vctrl  vctrl 0 {vctrl:.6f}",
        "Vup    up 0 0",
        f"Vupb   upb 0 {ctx.vdd}",
        "Vdn    dn 0 0",
        f"Vdnb   dnb 0 {ctx.vdd}",
        "",
        "xbias   vdd 0 bias_en iunit_cp ibias_ldo vref vpre bias",
        "xldo    vdd 0 ldo_en vref ibias_ldo vreg_ldo ldo",
        "Vsense  vreg_ldo vreg 0",
        "xring   vreg 0 vctrl ring_en l0 l1 l2 l3 ck ring",
        "xcp     vdd 0 up upb dn dnb iunit_cp n0 n1 n2 n3 cp_en vctrl cp",
        "\n".join(["xfbdiv  vreg vdd 0 ck n0 n1 n2 n3 fb fbdiv",
                   "xoutdiv vreg vdd 0 ck m0 m1 out_en ck_out outdiv",
                   f"Cload   ck_out 0 {OUTPUT_LOAD}"]) if dividers else "",
        "",
        transient(stop, 1 / TARGET / 50, saves, name, start=start),
    ])
    return text, len(saves)


def lpf_capacitor_nodes():
    """Nodes of the filter's own capacitors, for the locked initial condition."""
    path = netlist.BUILD / "blocks" / "lpf.sp"
    if not path.exists():
        raise BenchError("block lpf is not built")
    nodes = []
    for line in netlist.logical_lines(path.read_text()):
        tokens = line.split()
        if tokens[0][0].lower() != "c" or tokens[0].lower().startswith("cwire"):
            continue
        for node in tokens[1:3]:
            if node.lower() not in ("vss", "0", "gnd") and node not in nodes:
                nodes.append(node)
    if "vctrl" not in [node.lower() for node in nodes]:
        raise BenchError("no filter capacitor found on vctrl")
    return nodes


def top_deck(ctx, band, ref_edges, timed, stop, tmax, name, vctrl_start=None, saves=None,
             control=True):
    """The whole ringclock top in transistors."""
    saves = saves or ["v(ref)", "v(xdut.fb)", "v(xdut.ck)", "v(ck_out)", "v(xdut.vctrl)",
                      "v(xdut.vreg)", "v(vdd)", "i(vvdd)", "v(xdut.up)", "v(xdut.dn)"]
    lines = [
        f"* ringclock loop bench: whole top, band {band}",
        ctx.includes(*BLOCKS, "ringclock"),
        controls(ctx.vdd, band, timed),
        reference_source(ctx.vdd, ref_edges),
        "",
        "xdut vdd 0 ref bias_en ldo_en ring_en l0 l1 l2 l3 n0 n1 n2 n3 m0 m1 cp_en preset",
        "+ out_en ck_out ringclock",
        f"Cload ck_out 0 {OUTPUT_LOAD}",
    ]
    start = operating_point(ctx, band, PRESET_VCTRL if vctrl_start is None else vctrl_start,
                            name, prefix="xdut.")
    held = start["xdut.vpre"] if vctrl_start is None else vctrl_start
    for node in lpf_capacitor_nodes():
        start["xdut." + ("" if node.lower() == "vctrl" else "xlpf.") + node] = held
    lines += ["", transient(stop, tmax, saves, name, control, start=start)]
    return "\n".join(lines), len(saves)


# ------------------------------------------------------------------------------------------
# Ring characterisation
# ------------------------------------------------------------------------------------------

class RingPoint:
    def __init__(self, frequency, fb_frequency, vreg, load, vpre, fb_rise, fb_edges):
        self.frequency = frequency
        self.fb_frequency = fb_frequency
        self.vreg = vreg
        self.load = load
        self.vpre = vpre
        self.fb_rise = fb_rise
        self.fb_edges = fb_edges


def ring_point(ctx, run, band, vctrl, stop=None, name=None, ring_start=RING_START):
    stop = stop or ring_start + RING_WARMUP + RING_WINDOW
    name = name or f"ring_l{band}_v{round(vctrl * 1000)}"
    start = operating_point(ctx, band, vctrl, name)
    text, columns = ring_deck(ctx, band, vctrl, stop, name, ring_start, start=start)
    time, values, spent = simulate(ctx, run, name, text, stop, columns)
    ck, fb, _, vreg, sense, vpre = values.T
    start = stop - RING_WINDOW
    inside = time >= start
    vreg_mean = float(np.mean(vreg[inside]))
    frequency = measure.frequency(time, ck, vreg_mean / 2, start=start)
    fb_edges = measure.crossings(time, fb, ctx.vdd / 2)
    try:
        fb_frequency = measure.frequency(time, fb, ctx.vdd / 2, start=ring_start)
    except measure.MeasurementError:
        fb_frequency = float("nan")
    low = measure.crossings(time, fb, 0.2 * ctx.vdd)
    high = measure.crossings(time, fb, 0.8 * ctx.vdd)
    rise = [h - l for l in low for h in high[(high > l) & (high < l + 200e-12)][:1]]
    point = RingPoint(frequency, fb_frequency, vreg_mean, float(np.mean(sense[inside])),
                      float(vpre[-1]), float(np.median(rise)) if rise else 20e-12, fb_edges)
    log(run, f"band {band} vctrl {vctrl:.3f} V: ck {frequency / 1e9:.4f} GHz, "
             f"vreg {vreg_mean:.4f} V, vreg load {point.load * 1e3:.3f} mA")
    return point, spent


def choose_band(ctx):
    """Bisect on L for the preset frequency nearest the target.

    A longer ring is slower, so the ends are not run: the bisection keeps the faster band in
    low and the slower in high, and the two it ends on are compared.
    """
    run = "band choice"
    seen = {}
    spent = 0.0

    def probe(band):
        nonlocal spent
        if band not in seen:
            point, cost = ring_point(ctx, run, band, PRESET_VCTRL)
            seen[band] = point
            spent += cost
        return seen[band].frequency

    low, high = min(BANDS), max(BANDS)
    while high - low > 1:
        middle = (low + high) // 2
        if probe(middle) > TARGET:
            low = middle
        else:
            high = middle
    probe(low)
    probe(high)
    ordered = sorted(seen)
    frequencies = [seen[band].frequency for band in ordered]
    if np.any(np.diff(frequencies) >= 0):
        raise BenchError("preset frequency does not fall with the band: "
                         + ", ".join(f"{band}: {value / 1e9:.4f} GHz"
                                     for band, value in zip(ordered, frequencies)))
    band = min(seen, key=lambda key: abs(seen[key].frequency - TARGET))
    log(run, f"band {band} chosen: {seen[band].frequency / 1e9:.4f} GHz at "
             f"{PRESET_VCTRL:.2f} V, {len(seen)} bands run, {spent:.1f} s CPU")
    return band, seen[band], spent


def fit_band(ctx, band, preset_point):
    run = "band fit"
    points = {PRESET_VCTRL: preset_point}
    spent = 0.0
    for vctrl in FIT_VCTRL:
        if vctrl not in points:
            points[vctrl], cost = ring_point(ctx, run, band, vctrl)
            spent += cost
    vctrl = sorted(points)
    fit = RingFit(vctrl, [points[v].frequency for v in vctrl])
    lock = fit.vctrl_for(TARGET)
    log(run, f"f(vctrl) fitted, largest residual {fit.residual / 1e6:.2f} MHz, "
             f"Kvco {fit.gain(lock) / 1e9:.3f} GHz/V at the lock point {lock:.4f} V, "
             f"{spent:.1f} s CPU")
    return fit, points, spent


# ------------------------------------------------------------------------------------------
# Settling run on the behavioural ring and dividers
# ------------------------------------------------------------------------------------------

def settling_run(ctx, band, fit, points, cap=SETTLE_CAP):
    run = "settling run"

    # One reference edge before the ring starts clears the detector, which can hold dn at
    # the operating point. The ring starts with fb low, so its first rise comes a known
    # time later, just after the second reference edge.
    first_ref = 0.5e-9
    first_fb = first_ref + PERIOD + PHASE_START
    phase_start = -0.45
    ring_start = first_fb + phase_start * RATIO / fit.frequency(PRESET_VCTRL)
    if ring_start <= first_ref:
        raise BenchError("the ring would start before the detector is cleared")
    edges = first_ref + PERIOD * np.arange(int((cap - first_ref) / PERIOD) + 2)

    # pump and filter released after the first fb edge has cleared the detector
    release = first_fb + 1e-9
    # The ring decks leave fb unloaded, and its 4 ps edge made Newton fail at fb edges,
    # so the model's edge is held at the detector-loaded figure or slower.
    loads = [point.load for point in points.values()]
    rise = max(float(np.median([point.fb_rise for point in points.values()])), FB_RISE_MIN)
    model = ring_and_dividers(fit, RATIO, phase_start, ring_start, rise, float(np.mean(loads)))
    timed = {"preset": step_points(ctx.vdd, falls=[release], start_high=True),
             "cp_en": step_points(ctx.vdd, rises=[release])}
    saves = ["v(ref)", "v(fb)", "v(vctrl)", "v(up)", "v(dn)"]
    name = "settle"
    circuit = "\n".join([
        f"* ringclock loop bench: settling run, band {band}, behavioural ring and dividers",
        ctx.includes("bias", "ldo", "pfd", "cp", "lpf"),
        model,
        controls(ctx.vdd, band, timed),
        reference_source(ctx.vdd, edges),
        "",
        "xbias  vdd 0 bias_en iunit_cp ibias_ldo vref vpre bias",
        "xldo   vdd 0 ldo_en vref ibias_ldo vreg ldo",
        "xmodel vdd 0 vreg vctrl fb ring_divider_model",
        "xpfd   vdd 0 ref fb up upb dn dnb pfd",
        "xcp    vdd 0 up upb dn dnb iunit_cp n0 n1 n2 n3 cp_en vctrl cp",
        "xlpf   vctrl 0 preset vpre lpf",
        "",
    ])

    # At the cold corners the step can collapse on vdd at a detector reset; the run is
    # then repeated from the start at half the maximum step.
    spent = 0.0
    for tmax in (SETTLE_TMAX, SETTLE_TMAX / 2):
        text = circuit + "\n" + transient(cap + PERIOD, tmax, saves, name, control=False)
        session = Session(ctx, run, name, text, saves)
        try:
            time, ref, fb, vctrl = settle_until_locked(ctx, run, session, cap, first_fb)
            break
        except sim.SimulationError as error:
            if tmax < SETTLE_TMAX:
                raise
            log(run, f"stalled at a {tmax * 1e12:.0f} ps step ({error}); again at half the step")
        finally:
            spent += session.close()
    return judge_settling(ctx, run, time, ref, fb, vctrl, spent, first_fb - PERIOD / 2)


def settle_until_locked(ctx, run, session, cap, first_fb):
    """Pause every few cycles once the loop could have settled, and stop when it has locked."""
    end = min(SETTLE_FIRST, cap)
    while True:
        time, values = session.advance(end)
        ref, fb, vctrl = values[:, 0], values[:, 1], values[:, 2]
        verdict = judge_settling(ctx, run, time, ref, fb, vctrl, 0.0, first_fb - PERIOD / 2,
                                 quiet=True)
        log(run, f"at {end * 1e9:.0f} ns: last {LOCK_CYCLES} errors within "
                 f"{np.max(np.abs(verdict['errors'][-LOCK_CYCLES - 1:-1])) * 1e12:.1f} ps, "
                 f"vctrl drift {verdict['vctrl_drift'] * 1e3:.3f} mV")
        if verdict["locked"] or end >= cap:
            return time, ref, fb, vctrl
        end = min(end + SETTLE_SEGMENT, cap)


def judge_settling(ctx, run, time, ref, fb, vctrl, spent, start, quiet=False):
    """Phase error at each reference edge from start on, and the lock verdict."""
    ref_edges = measure.crossings(time, ref, ctx.vdd / 2)
    ref_edges = ref_edges[ref_edges >= start]
    fb_edges = measure.crossings(time, fb, ctx.vdd / 2)
    ref_edges, errors = loopmeasure.phase_errors(ref_edges, fb_edges)
    means = loopmeasure.cycle_means(time, vctrl, ref_edges)
    verdict = loopmeasure.lock_verdict(ref_edges[:-1], errors[:-1], means, LOCK_CYCLES,
                                       LOCK_TOLERANCE, DRIFT_LIMIT)
    verdict["errors"] = errors
    verdict["ref_edges"] = ref_edges
    verdict["cpu"] = spent
    verdict["first_error"] = float(errors[0])
    verdict["settle_time"] = (None if verdict["lock_edge"] is None
                              else verdict["lock_edge"] - ref_edges[0])
    verdict["stop"] = float(time[-1])
    if quiet:
        return verdict
    log(run, f"first phase error {errors[0] * 1e12:.1f} ps, settled error "
             f"{verdict['settled_error'] * 1e12:.2f} ps ({verdict['error_pp'] * 1e12:.2f} ps pp "
             f"over the last {LOCK_CYCLES} cycles), vctrl {verdict['vctrl']:.4f} V, drift "
             f"{verdict['vctrl_drift'] * 1e3:.3f} mV, locked {int(verdict['locked'])}")
    if verdict["settle_time"] is None:
        log(run, "the phase error never stays within tolerance")
    else:
        log(run, f"lock time {verdict['settle_time'] * 1e9:.1f} ns after the first reference "
                 f"edge")
    return verdict


# ------------------------------------------------------------------------------------------
# Ten reference cycles on transistors, started in lock
# ------------------------------------------------------------------------------------------

def warm_top(ctx, run, band, vlock, attempt):
    """Whole top from its operating point with the pump off, the filter at vlock and ref low.

    It runs until the fb period has settled after the ring's start and returns the session,
    paused, with the fb edges so far and the last fb period.
    """
    timed = {"ring_en": step_points(ctx.vdd, rises=[RING_START]),
             "cp_en": [(0.0, 0.0), (CYCLES_CAP, 0.0)]}
    saves = ["v(ref)", "v(xdut.fb)", "v(xdut.ck)", "v(ck_out)", "v(xdut.vctrl)",
             "v(xdut.vreg)", "v(vdd)", "i(vvdd)", "v(xdut.up)", "v(xdut.dn)"]
    name = f"cycles{attempt}"
    text, _ = top_deck(ctx, band, [], timed, CYCLES_CAP, CYCLES_TMAX, name, vctrl_start=vlock,
                       saves=saves, control=False)
    session = Session(ctx, run, name, text, saves)
    end = RING_START + WARMUP_EDGES * PERIOD
    try:
        while True:
            time, values = session.advance(end)
            edges = measure.crossings(time, values[:, 1], ctx.vdd / 2)
            edges = edges[edges > RING_START]
            if len(edges) >= WARMUP_EDGES:
                break
            if end > CYCLES_CAP / 2:
                raise BenchError(f"only {len(edges)} fb edges in {end * 1e9:.0f} ns of the "
                                 f"whole top")
            end += PERIOD / 2
        _, period = loopmeasure.next_edge(edges)
    except BaseException:
        session.close()
        raise
    log(run, "fb periods after the ring's start, ps: "
             + " ".join(f"{value * 1e12:.1f}" for value in np.diff(edges)))
    return session, edges, period


def transistor_run(ctx, band, fit, vlock):
    run = "transistor run"
    spent = 0.0
    for attempt in range(2):
        session, fb_edges, period = warm_top(ctx, run, band, vlock, attempt)
        offset = PERIOD / period - 1
        log(run, f"whole top at {vlock:.4f} V with the pump off: fb period "
                 f"{period * 1e12:.1f} ps, {offset * 1e6:+.0f} ppm from the target")
        if abs(offset) < LOCK_OFFSET or attempt == 1:
            break
        spent += session.close()
        vlock -= offset * TARGET / fit.gain(vlock)

    # Reference edge 0 lands on the next fb edge, predicted from the last warm-up period.
    # A late fb edge would find dn already set and change nothing, and ref then clears both
    # flops. The later edges keep the reference period, then step later and earlier. The
    # source starts each edge half its rise early, so that ref crosses vdd/2 on time.
    ref_edges = fb_edges[-1] + period - REF_EDGE / 2 + PERIOD * np.arange(CYCLES + 1)
    ref_edges[STEP_CYCLE:] += STEP_SIZE
    ref_edges[RETURN_CYCLE:] -= 2 * STEP_SIZE
    stop = ref_edges[0] + CYCLES * PERIOD + 0.2e-9
    try:
        session.alter("vref", ref_points(ctx.vdd, ref_edges))
        session.alter("vcp_en", step_points(ctx.vdd, rises=[ref_edges[0] + 0.5e-9]))
        time, values = session.advance(stop)
    finally:
        spent += session.close()
    log(run, f"cycles: {stop * 1e9:.1f} ns of the whole top, {spent:.1f} s CPU")
    ref, fb, ck, ck_out, vctrl, vreg, vdd, supply, _, _ = values.T
    result = {"cpu": spent, "vlock": vlock}

    # count and phase
    start = ref_edges[0]
    measured_from = ref_edges[CYCLES - MEASURED]
    vreg_level = float(np.mean(vreg[time >= start]))
    fb_edges = measure.crossings(time, fb, ctx.vdd / 2)
    fb_edges = fb_edges[fb_edges >= start - PERIOD / 2]
    ck_edges = measure.crossings(time, ck, vreg_level / 2)
    counts = loopmeasure.counts_per_period(ck_edges, fb_edges)
    result["counts"] = counts
    result["count_ok"] = bool(len(counts) >= CYCLES - 1 and np.all(counts == RATIO))
    seen_ref = measure.crossings(time, ref, ctx.vdd / 2)
    seen_ref, errors = loopmeasure.phase_errors(seen_ref, fb_edges)
    result["errors"] = errors
    result["error_max"] = float(np.max(np.abs(errors)))
    log(run, "ck cycles per fb period: " + " ".join(str(count) for count in counts))
    log(run, "phase error (fb - ref) per cycle, ps: "
             + " ".join(f"{error * 1e12:.1f}" for error in errors))

    # correction of the deliberate steps
    # Each step is judged on the kick at its own edge against the kick one edge before,
    # because the loop pulls the error back within a few cycles and an average over
    # them hides the step.
    kick = loopmeasure.kicks(time, vctrl, seen_ref[:CYCLES], KICK_SPAN, KICK_SPAN)
    expected = -1 if fit.gain(vlock) > 0 else 1
    later, later_change = loopmeasure.correction_sign(kick[STEP_CYCLE - 1:STEP_CYCLE],
                                                      kick[STEP_CYCLE:STEP_CYCLE + 1],
                                                      KICK_MINIMUM)
    earlier, earlier_change = loopmeasure.correction_sign(kick[RETURN_CYCLE - 1:RETURN_CYCLE],
                                                          kick[RETURN_CYCLE:RETURN_CYCLE + 1],
                                                          KICK_MINIMUM)
    result["correction_ok"] = bool(later == expected and earlier == -expected)
    result["kick_later"] = later_change
    result["kick_earlier"] = earlier_change
    log(run, "vctrl kick at each reference edge, mV: "
             + " ".join(f"{value * 1e3:.3f}" for value in kick))
    log(run, f"ref {STEP_SIZE * 1e12:.0f} ps later: kick moved {later_change * 1e3:+.3f} mV; "
             f"ref {2 * STEP_SIZE * 1e12:.0f} ps earlier: {earlier_change * 1e3:+.3f} mV; "
             f"expected sign {expected:+d} then {-expected:+d}")

    # power and spur over the last cycles
    window_stop = measured_from + MEASURED * PERIOD
    result["power"] = loopmeasure.average_power(time, -supply, vdd, measured_from, window_stop)
    worst, lower, upper = loopmeasure.spur_dbc(time, ck_out, TARGET / OUT_RATIO, FREF,
                                               measured_from, window_stop)
    result["spur"], result["spur_lower"], result["spur_upper"] = worst, lower, upper
    result["out_frequency"] = measure.frequency(time, ck_out, ctx.vdd / 2, start=measured_from)
    result["vctrl_end"] = float(vctrl[-1])
    log(run, f"power {result['power'] * 1e3:.3f} mW, spur {lower:.1f} / {upper:.1f} dBc "
             f"below / above the carrier, ck_out {result['out_frequency'] / 1e9:.4f} GHz, "
             f"over {MEASURED} cycles from {measured_from * 1e9:.2f} ns, {spent:.1f} s CPU")
    return result


# ------------------------------------------------------------------------------------------
# Whole-transistor settling run
# ------------------------------------------------------------------------------------------

def run_segments(ctx, run, name, text, stop, saves):
    """Run a long transient in segments, each resumed from the last one's snapshot.

    A segment whose data and snapshot exist is not run again, so a killed run restarts from
    the last finished segment.
    """
    directory = ctx.directory
    sim.write_spiceinit(directory)
    deck = directory / f"{name}.sp"
    if not deck.exists() or deck.read_text() != text:
        for old in directory.glob(f"{name}_seg*"):
            old.unlink()
        deck.write_text(text)
    ends = list(np.arange(SEGMENT, stop, SEGMENT)) + [stop]
    times, values = [], []
    for index, end in enumerate(ends):
        data = directory / f"{name}_seg{index}.txt"
        snapshot = directory / f"{name}_seg{index}.snap"
        done = directory / f"{name}_seg{index}.done"
        if not done.exists():
            commands = [f"source {deck.name}" if index == 0
                        else f"snload {deck.name} {name}_seg{index - 1}.snap"]
            if end < stop:
                commands.append(f"stop when time > {end:.6e}")
            commands += ["run" if index == 0 else "resume",
                         f"wrdata {data.name} {' '.join(saves)}",
                         f"snsave {snapshot.name}", "quit"]
            before = cpu_seconds()
            result = sim_pipe(directory, commands, f"{name}_seg{index}")
            spent = cpu_seconds() - before
            time, _ = sim.read_wrdata(data, len(saves))
            sim.require_end(time, end, f"{name} segment {index}")
            done.write_text(f"{spent:.1f}\n")
            log(run, f"segment {index} to {end * 1e9:.0f} ns: {spent:.0f} s CPU")
        time, columns = sim.read_wrdata(data, len(saves))
        if times:
            keep = time > times[-1][-1]
            time, columns = time[keep], columns[keep]
        times.append(time)
        values.append(columns)
    spent = sum(float((directory / f"{name}_seg{index}.done").read_text())
                for index in range(len(ends)))
    return np.concatenate(times), np.concatenate(values), spent


def sim_pipe(directory, commands, name):
    """ngspice fed with commands on its input, for snapshots and resumed runs."""
    log_path = directory / f"{name}.log"
    result = subprocess.run(["ngspice", "-p"], cwd=directory, input="\n".join(commands) + "\n",
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    log_path.write_text(output)
    if result.returncode != 0:
        raise sim.SimulationError(f"{name}: ngspice exit {result.returncode}, see {log_path}")
    match = sim.ERROR_PATTERN.search(output)
    if match:
        raise sim.SimulationError(f"{name}: '{match.group(0).strip()}' in {log_path}")
    return output


def full_run(ctx, stop):
    run = "whole-transistor settling run"
    band, preset_point, band_cpu = choose_band(ctx)

    # first fb edge of the ring alone, held at the preset
    ring_start = FULL_RING_START
    point, prelock_cpu = ring_point(ctx, run, band, preset_point.vpre, name="full_prelock",
                                    stop=ring_start + 2 * PERIOD, ring_start=ring_start)
    edges = point.fb_edges[point.fb_edges > ring_start]
    if len(edges) == 0:
        raise BenchError("no feedback edge before the whole-transistor run")
    first_fb = edges[0]

    # reference edges as in the settling run, one before the ring to clear the detector
    pair = first_fb - PHASE_START
    first_ref = pair - PERIOD * np.floor((pair - 0.3e-9) / PERIOD)
    if pair - first_ref < PERIOD / 2:
        raise BenchError("no reference edge clears the detector before the ring starts")
    ref_edges = first_ref + PERIOD * np.arange(int((stop - first_ref) / PERIOD) + 1)
    release = first_fb + 1e-9
    timed = {"ring_en": step_points(ctx.vdd, rises=[ring_start]),
             "preset": step_points(ctx.vdd, falls=[release], start_high=True),
             "cp_en": step_points(ctx.vdd, rises=[release])}
    saves = ["v(ref)", "v(xdut.fb)", "v(xdut.vctrl)", "v(xdut.vreg)"]
    text, _ = top_deck(ctx, band, ref_edges, timed, stop, FULL_TMAX, "full", saves=saves,
                       control=False)
    time, values, spent = run_segments(ctx, run, "full", text, stop, saves)
    ref, fb, vctrl, _ = values.T
    verdict = judge_settling(ctx, run, time, ref, fb, vctrl, spent, first_fb - PERIOD / 2)

    report("full_band", band, run)
    report("full_locked", int(verdict["locked"]), run)
    report("full_settle_error_ps", round(verdict["settled_error"] * 1e12, 2), run)
    report("full_step_settle_ns", round(verdict["settle_time"] * 1e9, 1)
           if verdict["settle_time"] is not None else -1, run)
    report("full_vctrl_v", round(verdict["vctrl"], 4), run)
    report("full_cpu_s", round(spent, 0), run)
    log("bench", f"CPU: band choice {band_cpu:.0f} s, prelock {prelock_cpu:.0f} s, "
                 f"whole-transistor settling {spent:.0f} s")
    plot_settling(time, vctrl, verdict, ROOT / "doc" / "lock_transient.png",
                  f"whole-transistor loop at {ctx.corner}, band {band}, N = {RATIO}")
    return 0


def plot_settling(time, vctrl, verdict, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.plot(time * 1e9, vctrl, linewidth=0.6)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(title)
    lower.plot(verdict["ref_edges"] * 1e9, verdict["errors"] * 1e12, ".-", markersize=3)
    lower.axhline(LOCK_TOLERANCE * 1e12, color="grey", linewidth=0.5)
    lower.axhline(-LOCK_TOLERANCE * 1e12, color="grey", linewidth=0.5)
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time (ns)")
    for axes in (upper, lower):
        axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def report(name, value, run):
    print(f"{name} = {value}")
    log(run, f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop bench of ringclock")
    parser.add_argument("--corner", help="run standalone at this corner")
    parser.add_argument("--full", action="store_true",
                        help="whole-transistor settling run instead of the two short runs")
    parser.add_argument("--time", action="store_true",
                        help="only time 20 ns of the whole-transistor deck")
    parser.add_argument("--settle-ns", type=float, default=SETTLE_CAP * 1e9,
                        help="longest settling run, or the length of the whole-transistor one")
    args = parser.parse_args(argv)
    ctx = sim.Context.from_environment("loop", args.corner)
    log("bench", f"corner {ctx.corner}, vdd {ctx.vdd} V, {ctx.temp} C, in {ctx.directory}")

    if args.time:
        return time_whole_deck(ctx)
    if args.full:
        return full_run(ctx, args.settle_ns * 1e-9)

    band, preset_point, band_cpu = choose_band(ctx)
    fit, points, fit_cpu = fit_band(ctx, band, preset_point)
    report("band", band, "band choice")
    report("preset_ghz", round(preset_point.frequency / 1e9, 4), "band choice")
    report("kvco_ghz_per_v", round(fit.gain(fit.vctrl_for(TARGET)) / 1e9, 3), "band fit")

    settle = settling_run(ctx, band, fit, points, args.settle_ns * 1e-9)
    vlock = settle["vctrl"]
    run = "settling run"
    report("settle_locked", int(settle["locked"]), run)
    report("settle_error_ps", round(settle["settled_error"] * 1e12, 2), run)
    report("settle_error_pp_ps", round(settle["error_pp"] * 1e12, 2), run)
    report("step_settle_ns", round(settle["settle_time"] * 1e9, 1)
           if settle["settle_time"] is not None else -1, run)
    report("settle_vctrl_v", round(vlock, 4), run)
    report("settle_drift_mv", round(settle["vctrl_drift"] * 1e3, 3), run)
    report("settle_stop_ns", round(settle["stop"] * 1e9, 1), run)

    cycles = transistor_run(ctx, band, fit, vlock)
    run = "transistor run"
    holds = cycles["count_ok"] and cycles["correction_ok"] and cycles["error_max"] <= ERROR_LIMIT
    report("transistor_cycles", CYCLES, run)
    report("count_ok", int(cycles["count_ok"]), run)
    report("correction_ok", int(cycles["correction_ok"]), run)
    report("transistor_error_max_ps", round(cycles["error_max"] * 1e12, 2), run)
    report("transistor_vctrl_v", round(cycles["vlock"], 4), run)
    report("power_mw", round(cycles["power"] * 1e3, 4), run)
    report("spur_dbc", round(cycles["spur"], 2), run)
    report("locked", int(settle["locked"] and holds), "settling and transistor runs")
    log("bench", f"CPU: band choice {band_cpu:.0f} s, band fit {fit_cpu:.0f} s, settling run "
                 f"{settle['cpu']:.0f} s, transistor run {cycles['cpu']:.0f} s")
    return 0


def time_whole_deck(ctx, stop=20e-9):
    run = "timing"
    band = 0
    ref_edges = 2e-9 + PERIOD * np.arange(5)
    text, columns = top_deck(ctx, band, ref_edges,
                             {"ring_en": step_points(ctx.vdd, rises=[RING_START])},
                             stop, 1 / TARGET / 100, "timing")
    _, _, spent = simulate(ctx, run, "timing", text, stop, columns)
    report("timing_cpu_s", round(spent, 1), run)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, measure.MeasurementError, BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
