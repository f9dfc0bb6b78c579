#!/usr/bin/env python3
# ==========================================================================================
# loop.py : closed-loop lock, power and spur of ringclock
# ==========================================================================================

import argparse
import concurrent.futures
import hashlib
import json
import os
import pathlib
import re
import resource
import subprocess
import sys
import threading
import time as time_module

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from behavioural import HOLD_OHMS, RingFit, ring_and_dividers  # noqa: E402
from capacitance import CapacitanceError, spice_value  # noqa: E402
from pump import junctions, overlap  # noqa: E402
from ring import BAND_ELEMENTS  # noqa: E402
from ringclock import (agreement, bandsearch, cirecord, loopmeasure, measure, netlist,  # noqa: E402
                       progress, sim, tuning)
from ringclock.bandsearch import rtl_search, window_count  # noqa: E402

# ------------------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------------------

FREF           = 250e6
PERIOD         = 1 / FREF
RATIO          = 12
OUT_RATIO      = 2
TARGET         = RATIO * FREF
PRESET_VCTRL   = 0.30
FIT_SPAN       = 0.06
VCTRL_MIN      = 0.15
VCTRL_MAX      = 0.45
WINDOW         = bandsearch.WINDOW

# ------------------------------------------------------------------------------------------
# Sources and loads
# ------------------------------------------------------------------------------------------

REF_EDGE       = 20e-12
REF_OHMS       = 100
SUPPLY_OHMS    = 0.1
SUPPLY_FARADS  = 100e-12
OUTPUT_LOAD    = 20e-15
CONTROL_EDGE   = 20e-12

# ------------------------------------------------------------------------------------------
# Simulator settings
# ------------------------------------------------------------------------------------------

# The band fit and the whole top share one step, because gap_ppm compares the two and the
# ring's frequency follows the step. A trial at 2 ps and 5 ps failed its halving check at
# ss_hot and ff_cold (doc/results/step-loop-CORNER-2ps.txt), so those decks run at half of it.
# The probes feed only the window counts, which hold at 2 ps (doc/results/step-loop-tt.txt).
# The settling run stalls on the detector's resets above 5 ps, and at ss_hot 2.5 ps moves
# its settled error by 0.03 ps from 1.25 ps (doc/failures/loop-settle-step.rst).
PROBE_TMAX      = 2e-12
RING_TMAX       = 1e-12
SETTLE_TMAX     = 2.5e-12
FULL_SEGMENT_PS = 50_000
PROGRESS_STEP   = 20e-9

# ------------------------------------------------------------------------------------------
# Ring points
# ------------------------------------------------------------------------------------------

RING_START     = 0.1e-9
RING_SETTLE    = 1e-9
RING_WINDOW    = 2e-9
PROBE_SETTLE   = 0.3e-9
# A probe's window holds two whole periods of the slowest band at the preset (about 0.95 GHz
# at ss_cold); a 1 ns window held a single rising edge of band 7 at tt and stopped the bench.
PROBE_WINDOW   = 2.5e-9
FIT_SETTLE     = 5e-9
FIT_STEP       = 0.2e-9
# Each plateau runs until its window holds one whole divider cycle of ck, RATIO periods from
# the first rising edge after the plateau has settled. The deck pauses CYCLE_MARGIN periods
# past that cycle at a frequency estimate, and runs on by the periods still missing when the
# estimate was high. The coarse plateau's estimate takes GAIN_GUESS per volt from the
# preset, the lower end of the ring bench's Kvco/f of 0.61 to 1.13 per volt (secants over
# 0.15 V), so that its first pause tends to come early rather than late.
CYCLE_MARGIN   = 0.5
GAIN_GUESS     = 0.6
PLATEAU_TRIES  = 4
FIT_CAP        = 120e-9
PAUSE_GAP      = 10e-12

# The behavioural ring's curve passes through the three plateaus of the local gain exactly
# and fits the others by least squares.
CURVE_DEGREE   = 4

# The regulator's operating point is found with the ring stopped, and its error amplifier
# then takes several nanoseconds to settle to the ring's load, which at ss_hot moved the
# ring by 0.25 % after the fit's window. Every ring deck therefore starts its regulator
# under a current source that stands for the ring and hands over to it as the ring starts.
# Even then vreg creeps by 0.3 to 0.4 mV over the first 5 ns at ss_hot and ff_hot, about
# 0.05 to 0.07 % of f, so the fit's plateaus and the top's own period are timed after it.
PRELOAD_RAMP   = 0.3e-9
PRELOAD_PER_HZ = 0.45e-12

# ------------------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------------------

PHASE_START    = 200e-12
FB_RISE_MIN    = 15e-12
SETTLE_FIRST   = 200e-9
SETTLE_SEGMENT = 40e-9
SETTLE_CAP     = 1600e-9
LOCK_CYCLES    = 20
LOCK_TOLERANCE = 10e-12
DRIFT_LIMIT    = 1e-3
PHASE_STEP     = 100e-12
COMPARE_CYCLES = 40
FIRST_SAMPLES  = 16
TAIL_FROM      = 20
PHASE_CHECK    = 1e-12

# ------------------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------------------

MEASURED       = 4
FIRST_MEASURED = 1
STEP_EDGE      = FIRST_MEASURED + MEASURED
AFTER_STEP     = 5
LAST_EDGE      = STEP_EDGE + AFTER_STEP
TREND_CYCLES   = 4
# The reference steps later, so that the moved edge and its pump pulse fall after the
# window of power and spur, which ends on the unmoved edge.
TOP_STEP       = 100e-12
TOP_TAIL       = 0.4e-9
KICK_SPAN      = 1e-9
KICK_MINIMUM   = 0.2e-3
GAP_LIMIT      = 1e-3
ERROR_LIMIT    = 30e-12
CYCLES_CAP     = 80e-9
SETTLE_RSHUNT  = 1e9

# ------------------------------------------------------------------------------------------
# Wide flag of the detector
# ------------------------------------------------------------------------------------------

# The threshold search runs the detector alone at a 1 ns clock, because the flag's timing
# ends within half of it and the idle rest of a 4 ns cycle would only cost steps. Each
# direction tries its two ends and then halves the bracket, one cycle a try, with the next
# fb edge placed at each pause. wide is read WIDE_SAMPLE of a cycle after ref, before the
# earliest next fb edge (WIDE_HIGH early), and after the flag's edge at ss_hot (about 0.4 ns).
# fb is high for 0.3 ns only, because a jump from zero to WIDE_HIGH early left it low for
# 0.1 ns at 50 % duty, which the slow chain behind fb swallowed.
WIDE_PERIOD    = 1e-9
WIDE_FB_HIGH   = 0.3e-9
WIDE_LOW       = 80e-12
WIDE_HIGH      = 400e-12
WIDE_FINE      = 5e-12
WIDE_SAMPLE    = 0.55
WIDE_STOPPED   = 3
WIDE_CYCLES    = 40
WIDE_TMAX      = 2e-12
WIDE_LOAD      = 0.5e-15
SWITCH_FINS    = 30

BLOCKS = ("bias", "ldo", "pgood", "ring", "fbdiv", "outdiv", "pfd", "cp", "lpf")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------
# Log and CPU
# ------------------------------------------------------------------------------------------

class Log:
    """Lines to the run folder's log, and to stderr unless quiet; progress lines always."""

    def __init__(self):
        self.handle = None
        self.quiet = False
        self.lock = threading.Lock()

    def open(self, path, quiet):
        self.handle = open(path, "w")
        self.quiet = quiet

    def __call__(self, run, text, progress=False):
        line = f"[{run}] {text}"
        with self.lock:
            if self.handle:
                self.handle.write(line + "\n")
                self.handle.flush()
            if progress or not self.quiet:
                print(line, file=sys.stderr, flush=True)

    def progress(self, run, text):
        self(run, f"{text}, {bench_cpu():.0f} s CPU in the bench so far", progress=True)


log = Log()
LIVE_SESSIONS = set()


def shown(path):
    """A run folder as printed: relative to the repository when it lies inside it."""
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench_cpu():
    """CPU of every finished child and of the ngspice sessions still running."""
    total = cpu_seconds()
    for session in list(LIVE_SESSIONS):
        try:
            total += session.cpu()
        except (OSError, IndexError, ValueError):
            pass
    return total


class Session:
    """One ngspice process fed command by command, so a transient can stop, be judged and go on.

    ngspice's output goes to a log file rather than a pipe, because a full pipe would block it.
    Each pause writes the data and then touches a marker file, which the bench waits for.
    """

    def __init__(self, ctx, run, name, text, saves, timeout=None):
        self.directory = ctx.directory
        self.run = run
        self.name = name
        self.saves = saves
        self.timeout = timeout
        self.pauses = 0
        self.reached = 0.0
        self.started = False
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
        LIVE_SESSIONS.add(self)
        self.send(f"source {name}.sp")

    def send(self, *commands):
        self.process.stdin.write("\n".join(commands) + "\n")
        self.process.stdin.flush()

    def cpu(self):
        fields = pathlib.Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1]
        ticks = fields.split()
        return (int(ticks[11]) + int(ticks[12])) / os.sysconf("SC_CLK_TCK")

    def advance(self, end, progress=None):
        """Run on to the end time and return every saved point from zero.

        With progress, the run also pauses every progress seconds of simulated time on the
        way, without writing data, to report its CPU.
        """
        if progress:
            first = int(np.floor(self.reached / progress)) + 1
            for count in range(first, int(np.ceil(end / progress))):
                self.pause(count * progress, data=False)
        return self.pause(end)

    def pause(self, end, data=True):
        written = f"{self.name}_pause{self.pauses}.txt"
        marker = self.directory / f"{self.name}_pause{self.pauses}.done"
        self.pauses += 1
        self.send("delete all", f"stop when time > {end:.6e}",
                  "resume" if self.started else "run",
                  *([f"wrdata {written} {' '.join(self.saves)}"] if data else []),
                  f"shell touch {marker.name}")
        self.started = True
        self.reached = end
        waited = 0.0
        while not marker.exists():
            if self.process.poll() is not None:
                raise sim.SimulationError(f"{self.name}: ngspice exit {self.process.returncode} "
                                          f"before {end * 1e9:.1f} ns, see {shown(self.log_path)}")
            if self.timeout is not None and waited > self.timeout:
                self.close()
                raise sim.SimulationError(f"{self.name}: ngspice ran past {self.timeout} s")
            time_module.sleep(0.2)
            waited += 0.2
        self.check_log()
        log.progress(self.run, f"{self.name}: {end * 1e9:.1f} ns simulated, {self.cpu():.0f} s "
                               "CPU in this run")
        if not data:
            return None
        time, values = sim.read_wrdata(self.directory / written, len(self.saves))
        sim.require_end(time, end, self.name)
        return time, values

    def alter(self, source, points):
        values = " ".join(f"{time:.6e} {level:.6f}" for time, level in points)
        self.send(f"alter @{source}[pwl] = [ {values} ]")

    def alter_pulse(self, source, values):
        self.send(f"alter @{source}[pulse] = [ {' '.join(f'{value:.6e}' for value in values)} ]")

    def check_log(self):
        self.log_file.flush()
        match = sim.ERROR_PATTERN.search(self.log_path.read_text())
        if match:
            self.close()
            raise sim.SimulationError(f"{self.name}: '{match.group(0).strip()}' in "
                                      f"{shown(self.log_path)}")

    def close(self):
        """Stop ngspice and keep its CPU time."""
        if self.process.poll() is not None:
            return
        self.spent = self.cpu()
        self.send("quit")
        try:
            self.process.wait(timeout=60)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
        LIVE_SESSIONS.discard(self)
        self.log_file.close()


# ------------------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------------------

def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {level:.7g}" for time, level in points) + ")"


def step_points(vdd, rises=(), falls=(), start_high=False):
    """Control levels as PWL corners with real edges."""
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for moment, high in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        target = vdd if high else 0.0
        points += [(moment, level), (moment + CONTROL_EDGE, target)]
        level = target
    return points


def ref_points(vdd, edges, high=PERIOD / 2):
    """Reference clock as PWL corners, rising at each given time and high for high."""
    points = [(0.0, 0.0)]
    for edge in edges:
        middle = edge + high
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


def pulse_values(vdd, first_edge):
    """PULSE parameters of a reference that rises at first_edge and every period after it."""
    return [0.0, vdd, first_edge, REF_EDGE, REF_EDGE, PERIOD / 2 - REF_EDGE, PERIOD]


def periodic_reference(vdd, first_edge):
    values = " ".join(f"{value:.6e}" for value in pulse_values(vdd, first_edge))
    return "\n".join([f"Vref   ref_source 0 PULSE({values})", f"Rref   ref_source ref {REF_OHMS}"])


def transient(stop, tmax, saves, name, control=True, start=None, ring=False):
    """Transient lines; without control the deck is left for a segmented run.

    start holds node voltages to begin from instead of an operating point. The print step
    equals the maximum step for the ring's decks and is half of it elsewhere.
    """
    lines = [".options method=trap"]
    if start:
        names = sorted(start)
        for first in range(0, len(names), 6):
            lines.append(".ic " + " ".join(f"v({node})={start[node]:.6g}"
                                           for node in names[first:first + 6]))
    tstep = tmax if ring else tmax / 2
    lines.append(f".tran {tstep:.3e} {sim.tran_stop(stop):.6e} 0 {tmax:.3e}"
                 + (" uic" if start else ""))
    if control:
        lines += [".control", "run", f"wrdata {name}.txt {' '.join(saves)}", ".endc"]
    else:
        lines.append(".save " + " ".join(saves))
    return "\n".join(lines + [".end"])


def operating_point(ctx, band, vctrl, name, prefix="", preload=0.0):
    """Node voltages of bias, ldo, pump and the stopped ring, for a start with uic.

    The dividers' dynamic nodes float while ck stands still, and Newton finds no operating
    point with them in the deck. They start from zero instead, as at power-up, which they
    leave within a few ck cycles.
    """
    text = ring_deck(ctx, band, vctrl, 1e-9, name, dividers=False, preload=preload,
                     held_preload=True)
    # A 10 GOhm shunt on every node lets Newton converge at ss_cold, where some stack nodes
    # are held by junction leakage alone. The transients start from this point without it.
    text = (text.split(".options")[0] + ".options rshunt=1e10\n"
            + ".control\nop\nprint all\n.endc\n.end\n")
    output = sim.run_deck(ctx.directory, f"{name}_op", text)
    nodes = {}
    for line in output.splitlines():
        match = re.match(r"^([a-z0-9_.]+) = ([-+0-9.e]+)$", line.strip().lower())
        if match:
            nodes[match.group(1)] = float(match.group(2))
    if "vreg" not in nodes or "vref" not in nodes:
        raise BenchError("operating point printed no vreg or vref")
    skip = {"vdd_source", "ref_source"} | set(CONTROL_NAMES)
    if prefix:
        return {("" if node == "vdd" else prefix) + node: value
                for node, value in nodes.items() if node not in skip | {"vreg_ldo"}}
    return {node: value for node, value in nodes.items() if node not in skip}


RING_SAVES = ["v(ck)", "v(fb)", "v(ck_out)", "v(vreg)", "i(vsense)", "v(vpre)"]


def preload_source(node, preload, ring_start):
    """Current drawn from vreg until the ring starts, then ramped off."""
    if preload <= 0:
        return ""
    corners = [(0.0, preload), (ring_start, preload), (ring_start + PRELOAD_RAMP, 0.0)]
    return f"Ipre    {node} 0 {pwl(corners)}"


def ring_deck(ctx, band, vctrl, stop, name, ring_start=RING_START, dividers=True, start=None,
              preload=0.0, vctrl_points=None, held_preload=False, tmax=None, control=True):
    """bias, ldo, ring and both dividers in transistors, with vctrl held by a source.

    held_preload draws the preload as a constant current, for an operating-point deck.
    """
    if held_preload and start:
        raise BenchError("a constant preload is for the operating point, not a transient")
    timed = {"ring_en": step_points(ctx.vdd, rises=[ring_start])}
    held = f"{vctrl:.6f}" if vctrl_points is None else pwl(vctrl_points)
    supply = ["Vsense  vreg_ldo vreg 0",
              preload_source("vreg", preload, ring_start) if start else ""]
    if held_preload:
        supply.append(f"Ipre    vreg 0 {preload:.6e}")
    return "\n".join([
        f"* ringclock loop bench: ring at band {band}, vctrl {vctrl:.4f} V",
        ctx.includes("bias", "ldo", "ring", "fbdiv", "outdiv", "cp"),
        controls(ctx.vdd, band, timed),
        f"Vctrl  vctrl 0 {held}",
        "Vup    up 0 0",
        f"Vupb   upb 0 {ctx.vdd}",
        "Vdn    dn 0 0",
        f"Vdnb   dnb 0 {ctx.vdd}",
        "",
        "xbias   vdd 0 bias_en iunit_cp ibias_ldo vref vpre bias",
        "xldo    vdd 0 ldo_en vref ibias_ldo vreg_ldo ldo",
        *supply,
        "xring   vreg 0 vctrl ring_en l0 l1 l2 l3 ck ring",
        "xcp     vdd 0 up upb dn dnb iunit_cp n0 n1 n2 n3 cp_en vctrl cp",
        "\n".join(["xfbdiv  vreg vdd 0 ck n0 n1 n2 n3 fb fbdiv",
                   "xoutdiv vreg vdd 0 ck m0 m1 out_en ck_out outdiv",
                   f"Cload   ck_out 0 {OUTPUT_LOAD}"]) if dividers else "",
        "",
        transient(stop, tmax or RING_TMAX, RING_SAVES, name, control=control, start=start,
                  ring=True),
    ])


def lpf_elements():
    """R, C1 and C2 of the built filter, as (name, first node, second node, value text)."""
    path = netlist.BUILD / "blocks" / "lpf.sp"
    if not path.exists():
        raise BenchError("block lpf is not built")
    elements = []
    for line in netlist.logical_lines(path.read_text()):
        tokens = line.split()
        letter = tokens[0][0].lower()
        if letter in "rc" and not tokens[0].lower().startswith("cwire") and len(tokens) >= 4:
            elements.append((tokens[0], tokens[1].lower(), tokens[2].lower(), tokens[3]))
    return elements


def lpf_capacitor_nodes():
    """Nodes of the filter's own capacitors, for the locked initial condition."""
    nodes = []
    for name, first, second, _ in lpf_elements():
        if name[0].lower() != "c":
            continue
        for node in (first, second):
            if node not in ("vss", "0", "gnd") and node not in nodes:
                nodes.append(node)
    if "vctrl" not in nodes:
        raise BenchError("no filter capacitor found on vctrl")
    return nodes


def corner_scales(ctx):
    """r_scale and c_scale of the corner, from signoff's variables or the limits file."""
    if "SIGNOFF_R_SCALE" in os.environ and "SIGNOFF_C_SCALE" in os.environ:
        return float(os.environ["SIGNOFF_R_SCALE"]), float(os.environ["SIGNOFF_C_SCALE"])
    params = sim.corners()[ctx.corner].get("params", {})
    return float(params.get("r_scale", 1.0)), float(params.get("c_scale", 1.0))


def filter_values(ctx):
    """R, C1 and C2 of the built filter at the corner's passive scale.

    R runs from vctrl to C1's node, and C2 sits on vctrl itself.
    """
    r_scale, c_scale = corner_scales(ctx)
    scales = {"r_scale": r_scale, "c_scale": c_scale}
    resistors = [e for e in lpf_elements() if e[0][0].lower() == "r"]
    capacitors = [e for e in lpf_elements() if e[0][0].lower() == "c"]
    if len(resistors) != 1 or len(capacitors) != 2:
        raise BenchError(f"filter has {len(resistors)} resistors and {len(capacitors)} "
                         "capacitors, expected one and two")
    _, first, second, value = resistors[0]
    if "vctrl" not in (first, second):
        raise BenchError("filter resistor does not touch vctrl")
    inner = second if first == "vctrl" else first
    values = {}
    try:
        values["r_ohm"] = spice_value(value, scales)
        for _, node_a, node_b, text in capacitors:
            nodes = {node_a, node_b}
            if "vctrl" in nodes:
                values["c2_f"] = spice_value(text, scales)
            elif inner in nodes:
                values["c1_f"] = spice_value(text, scales)
    except CapacitanceError as error:
        raise BenchError(f"filter value not read: {error}") from error
    if set(values) != {"r_ohm", "c1_f", "c2_f"}:
        raise BenchError(f"filter values not all found: {sorted(values)}")
    return values


def top_deck(ctx, band, ref_edges, timed, stop, tmax, name, vctrl_start, saves, control=True,
             preload=0.0):
    """The whole ringclock top in transistors."""
    lines = [
        f"* ringclock loop bench: whole top, band {band}",
        ctx.includes(*BLOCKS),
        f'.include "{sensed_top(ctx).name}"',
        controls(ctx.vdd, band, timed),
        reference_source(ctx.vdd, ref_edges),
        "",
        "xdut vdd 0 ref bias_en ldo_en ring_en l0 l1 l2 l3 n0 n1 n2 n3 m0 m1 cp_en preset",
        "+ out_en ck_out vreg_ok wide ringclock",
        f"Cload ck_out 0 {OUTPUT_LOAD}",
        preload_source("xdut.vreg", preload, RING_START),
    ]
    start = operating_point(ctx, band, PRESET_VCTRL if vctrl_start is None else vctrl_start,
                            name, prefix="xdut.", preload=preload)
    held = start["xdut.vpre"] if vctrl_start is None else vctrl_start
    if "xdut.iunit_cp" in start:
        start["xdut.iunit_bias"] = start["xdut.iunit_cp"]
    for node in lpf_capacitor_nodes():
        start["xdut." + ("" if node == "vctrl" else "xlpf.") + node] = held
    # The power-good reference filter is 2 us long, so it starts charged to vpre.
    start["xdut.xpgood.ref"] = start["xdut.vpre"]
    lines += ["", transient(stop, tmax, saves, name, control, start=start, ring=True)]
    return "\n".join(lines)


def sensed_top(ctx):
    """The built top with a zero-volt source between the bias and the pump's unit current."""
    path = ROOT / "build" / "blocks" / "ringclock.sp"
    if not path.exists():
        raise BenchError("block ringclock is not built: run make netlist")
    lines = path.read_text().splitlines()
    found = [index for index, line in enumerate(lines)
             if line.split() and line.split()[0].lower() == "xbias"]
    if len(found) != 1 or lines[found[0]].split().count("iunit_cp") != 1:
        raise BenchError("the top's bias instance with one iunit_cp port was not found")
    tokens = lines[found[0]].split()
    tokens[tokens.index("iunit_cp")] = "iunit_bias"
    lines[found[0]] = " ".join(tokens)
    lines.insert(found[0] + 1, "Viunit iunit_cp iunit_bias 0")
    sensed = ctx.directory / "ringclock_sensed.sp"
    sensed.write_text("\n".join(lines) + "\n")
    return sensed


# ------------------------------------------------------------------------------------------
# Ring characterisation
# ------------------------------------------------------------------------------------------

class RingPoint:
    def __init__(self, frequency, vreg, load, vpre, fb_rise, fb_edges):
        self.frequency = frequency
        self.vreg = vreg
        self.load = load
        self.vpre = vpre
        self.fb_rise = fb_rise
        self.fb_edges = fb_edges


def ring_point(ctx, band, vctrl, preload, stop=None, name=None, ring_start=RING_START,
               window=RING_WINDOW, settle=RING_SETTLE, tmax=None):
    """Ring frequency over the whole periods of the last window, with the plateau settled."""
    stop = stop or ring_start + settle + window
    name = name or f"ring_l{band}_v{round(vctrl * 1000)}"
    start = operating_point(ctx, band, vctrl, name, preload=preload)
    text = ring_deck(ctx, band, vctrl, stop, name, ring_start, start=start, preload=preload,
                     tmax=tmax)
    sim.run_deck(ctx.directory, name, text)
    time, values = sim.read_wrdata(ctx.directory / f"{name}.txt", len(RING_SAVES))
    sim.require_end(time, stop, name)
    ck, fb, _, vreg, sense, vpre = values.T
    inside = time >= stop - window
    vreg_mean = float(np.mean(vreg[inside]))
    frequency = measure.frequency(time, ck, vreg_mean / 2, start=stop - window)
    fb_edges = measure.crossings(time, fb, ctx.vdd / 2)
    return RingPoint(frequency, vreg_mean, float(np.mean(sense[inside])), float(vpre[-1]),
                     fb_rise_time(time, fb, ctx.vdd), fb_edges)


def fb_rise_time(time, fb, vdd):
    """Median 20 to 80 % rise of fb, or FB_RISE_MIN when no rise is found."""
    low = measure.crossings(time, fb, 0.2 * vdd)
    high = measure.crossings(time, fb, 0.8 * vdd)
    rise = [h - l for l in low for h in high[(high > l) & (high < l + 200e-12)][:1]]
    return float(np.median(rise)) if rise else FB_RISE_MIN


def cycle_window(frequency):
    """Span from a plateau's start that holds one whole divider cycle at a frequency estimate.

    The first rising edge comes up to one period after the start, and the cycle then takes
    RATIO periods.
    """
    return (RATIO + 1 + CYCLE_MARGIN) / frequency


class PlateauDeck:
    """One ring deck that holds vctrl at each point in turn, paused at the end of each plateau.

    Each plateau's window is one whole divider cycle of ck, because the divider loads the ring
    differently in each of its RATIO states and only whole cycles leave that pattern out. The
    control source gains each step while the run is paused, so vreg settles under the ring's
    load once.
    """

    def __init__(self, ctx, run, band, preload, first):
        self.ctx, self.run, self.band = ctx, run, band
        self.name = f"ring_l{band}_fit"
        self.corners = [(0.0, first)]
        self.free = RING_START + FIT_SETTLE
        self.held = first
        self.preload = preload
        self.session = None
        self.pauses = 0

    def measure(self, vctrls, estimates):
        """Plateaus at vctrls, in this order; returns a RingPoint a vctrl."""
        points = {}
        for vctrl, estimate in zip(vctrls, estimates):
            points[vctrl] = self.plateau(vctrl, estimate)
            point = points[vctrl]
            log(self.run, f"band {self.band} vctrl {vctrl:.4f} V: ck {point.frequency / 1e9:.4f} "
                          f"GHz, vreg {point.vreg:.4f} V, vreg load {point.load * 1e3:.3f} mA, "
                          f"in one deck started under {self.preload * 1e3:.3f} mA")
        return points

    def plateau(self, vctrl, estimate):
        """One plateau, run on until its window holds a whole divider cycle."""
        moment = self.free
        if vctrl != self.held:
            self.corners += [(moment, self.held), (moment + CONTROL_EDGE, vctrl)]
            moment += FIT_STEP
            self.held = vctrl
        begin = moment
        end = begin + cycle_window(estimate)
        if self.session is None:
            first = self.corners[0][1]
            start = operating_point(self.ctx, self.band, first, self.name, preload=self.preload)
            text = ring_deck(self.ctx, self.band, first, FIT_CAP, self.name, start=start,
                             preload=self.preload, vctrl_points=self.corners, control=False)
            self.session = Session(self.ctx, self.run, self.name, text, RING_SAVES)
        else:
            self.session.alter("vctrl", self.corners)
        for _ in range(PLATEAU_TRIES):
            if end > FIT_CAP:
                raise BenchError(f"the fit deck would run past {FIT_CAP * 1e9:.0f} ns")
            time, values = self.session.advance(end)
            self.pauses += 1
            ck = values[:, 0]
            vreg = values[:, 3]
            level = float(np.mean(vreg[time >= begin])) / 2
            edges = measure.crossings(time, ck, level, "rise")
            edges = edges[edges >= begin]
            missing = RATIO + 1 - len(edges)
            if missing <= 0:
                break
            period = (float(np.mean(np.diff(edges))) if len(edges) >= 2 else 1 / estimate)
            end = time[-1] + (missing + CYCLE_MARGIN) * period
        else:
            raise BenchError(f"{self.name} at {vctrl:.4f} V: no whole divider cycle after "
                             f"{PLATEAU_TRIES} pauses")
        self.free = time[-1] + PAUSE_GAP
        return plateau_point(self.ctx, self.name, time, values, begin, edges[:RATIO + 1])

    def close(self):
        if self.session is None:
            return 0.0
        self.session.close()
        return self.session.spent


def plateau_point(ctx, name, time, values, begin, edges):
    """The ring over one plateau from begin to its last rising ck edge, its frequency from the
    whole divider cycles that the edges span."""
    _, fb, _, vreg, sense, vpre = values.T
    try:
        frequency = loopmeasure.divider_cycle_frequency(edges, RATIO)
    except loopmeasure.MeasurementError as error:
        raise BenchError(f"{name} from {begin * 1e9:.3f} ns: {error}") from None
    inside = (time >= begin) & (time <= edges[-1])
    vreg_mean = float(np.mean(vreg[inside]))
    return RingPoint(frequency, vreg_mean, float(np.mean(sense[inside])),
                     float(np.mean(vpre[inside])), fb_rise_time(time, fb, ctx.vdd),
                     measure.crossings(time, fb, ctx.vdd / 2))


def ring_points(ctx, run, band, preloads, jobs, **timing):
    """Several vctrl points of one band, run side by side; preloads maps vctrl to current."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {vctrl: pool.submit(ring_point, ctx, band, vctrl, preload, **timing)
                   for vctrl, preload in preloads.items()}
        points = {vctrl: future.result() for vctrl, future in futures.items()}
    for vctrl, point in sorted(points.items()):
        log(run, f"band {band} vctrl {vctrl:.3f} V: ck {point.frequency / 1e9:.4f} GHz, "
                 f"vreg {point.vreg:.4f} V, vreg load {point.load * 1e3:.3f} mA, started "
                 f"under {preloads[vctrl] * 1e3:.3f} mA")
    return points


def choose_band(ctx):
    """The band that the RTL's search keeps at RATIO, on this bench's own ring probes.

    Each band that the search counts is probed once with vctrl held at the bias's vpre, as
    the preset switch holds it while the RTL counts. Its window count is the floor of W
    reference cycles of feedback at the probe's frequency. The probes are short, because the
    fit runs its points again with the band's own load.
    """
    run = "band choice"
    if len(BAND_ELEMENTS) != bandsearch.BANDS:
        raise BenchError(f"the ring has {len(BAND_ELEMENTS)} bands and the RTL searches "
                         f"{bandsearch.BANDS}")
    preload = PRELOAD_PER_HZ * TARGET
    vpre = operating_point(ctx, bandsearch.BANDS // 2, PRESET_VCTRL, "preset",
                           preload=preload).get("vpre")
    if vpre is None or not VCTRL_MIN < vpre < VCTRL_MAX:
        raise BenchError(f"vpre of the bias is {vpre}, outside the control range")
    vpre = round(vpre, 4)
    seen = {}

    def count(band):
        if band not in seen:
            seen[band] = ring_points(ctx, run, band, {vpre: preload}, 1, settle=PROBE_SETTLE,
                                     window=PROBE_WINDOW, tmax=PROBE_TMAX)[vpre]
            log.progress(run, f"band {band} probed: {seen[band].frequency / 1e9:.4f} GHz at "
                              f"vpre {vpre:.4f} V")
        return window_count(seen[band].frequency, RATIO, WINDOW, FREF)

    band, trials = rtl_search(count, WINDOW)
    for trial, reading in trials:
        frequency = seen[trial].frequency
        log(run, f"search N {RATIO}: band {trial:2d} {frequency / 1e9:.4f} GHz, count "
                 f"{WINDOW * frequency / (RATIO * FREF):6.2f}, reads {reading}")
    log.progress(run, f"band {band} kept by the RTL's search: {seen[band].frequency / 1e9:.4f} "
                      f"GHz at vpre {vpre:.4f} V, {len(trials)} counts on {len(seen)} bands")
    return band, seen[band], vpre, {trial: seen[trial] for trial, _ in trials}, trials


class LocalCurve(RingFit):
    """f(vctrl) through the local plateaus exactly, fitted to every other point.

    Past its outer plateaus the curve goes on as a straight line at the slope of the end,
    because the quartic turns over soon after the last point. At tt it fell at 10 GHz/V at
    0.438 V, where the first pump pulse of the settling run takes vctrl.
    """

    def __init__(self, others, local, degree=CURVE_DEGREE):
        every = {**others, **local}
        volts = sorted(every)
        super().__init__(volts, [every[volt] for volt in volts], degree=degree)
        self.degree = degree
        self.span = (float(volts[0]), float(volts[-1]))
        try:
            self.coefficients = loopmeasure.pinned_polynomial(others, local, degree)
        except loopmeasure.MeasurementError as error:
            raise BenchError(f"no curve through the plateaus: {error}") from None
        self.residual = float(np.max(np.abs(self.frequency(np.array(volts))
                                            - np.array([every[volt] for volt in volts]))))
        travel = np.linspace(volts[0], volts[-1], 201)
        if np.any(self.gain(travel) <= 0):
            raise BenchError(f"the curve through the plateaus falls between {volts[0]:.3f} and "
                             f"{volts[-1]:.3f} V")

    def frequency(self, vctrl):
        low, high = self.span
        vctrl = np.asarray(vctrl, dtype=float)
        inside = np.polyval(self.coefficients, np.clip(vctrl, low, high))
        slope = np.polyder(self.coefficients)
        return (inside + np.polyval(slope, high) * np.maximum(vctrl - high, 0)
                + np.polyval(slope, low) * np.minimum(vctrl - low, 0))

    def gain(self, vctrl):
        low, high = self.span
        return np.polyval(np.polyder(self.coefficients), np.clip(vctrl, low, high))

    def expression(self, node):
        """The curve as a B-source expression, straight past the outer plateaus."""
        low, high = self.span
        held = f"min(max(v({node}), {low:.6f}), {high:.6f})"
        inside = super().expression(node).replace(f"v({node})", held)
        slope = np.polyder(self.coefficients)
        return (f"{inside} + ({np.polyval(slope, high):.9e})*max(v({node}) - {high:.6f}, 0)"
                f" + ({np.polyval(slope, low):.9e})*min(v({node}) - {low:.6f}, 0)")


class BandFit:
    """The chosen band's curve for the behavioural ring, and its lock point and local gain."""

    def __init__(self, curve, coarse, local, lock, kvco):
        self.curve = curve
        self.coarse = coarse
        self.local = local
        self.lock = lock
        self.kvco = kvco

    @property
    def curve_lock(self):
        """Control voltage at which the curve meets the target."""
        return self.curve.vctrl_for(TARGET, guess=self.lock)

    def top_gain(self, vctrl, offset):
        """Lock point and local gain of a top that runs offset off the target at vctrl.

        The top's frequency is taken to keep its ratio to the curve near the lock point.
        """
        frequency = float(self.curve.frequency(vctrl)) / (1 + offset)
        try:
            lock, slope = tuning.local_gain(self.local, frequency)
        except tuning.TuningError as error:
            raise BenchError(f"the whole top's lock point: {error}") from None
        return lock, slope * TARGET / frequency


def local_plateaus(centre):
    centre = float(np.clip(centre, VCTRL_MIN + tuning.SPAN, VCTRL_MAX - tuning.SPAN))
    return tuning.span_points(centre)


def far_plateau(side, guess):
    """The plateau that bounds the settling run's travel on the lock side.

    It lies FIT_SPAN past the lock estimate and at least twice FIT_SPAN from the preset,
    within the control range.
    """
    reach = max(2 * FIT_SPAN, side * (guess - PRESET_VCTRL) + FIT_SPAN)
    return round(float(np.clip(PRESET_VCTRL + side * reach, VCTRL_MIN, VCTRL_MAX)), 4)


def fit_band(ctx, band, preset_point, probe_vctrl):
    """Lock point and local gain of the chosen band, and a curve over the loop's travel.

    The preset's plateau and one coarse plateau FIT_SPAN from it on the side of the lock
    point, which the probe shows, predict the lock point. It then gets three plateaus of its
    own, 20 mV apart, whose parabola gives the lock point and the slope there. One more
    plateau past the lock point widens the curve that the settling run's ring follows, since
    that run overshoots the lock point on its way in. The ring's current follows its
    frequency, so the deck starts under the probe's current scaled by 1 per volt to the
    preset.
    """
    run = "band fit"
    side = -1.0 if preset_point.frequency > TARGET else 1.0
    first = (PRESET_VCTRL, round(PRESET_VCTRL + side * FIT_SPAN, 4))
    estimates = [preset_point.frequency * (1 + GAIN_GUESS * (vctrl - probe_vctrl))
                 for vctrl in first]
    deck = PlateauDeck(ctx, run, band, preset_point.load * (1 + PRESET_VCTRL - probe_vctrl),
                       PRESET_VCTRL)
    try:
        measured = deck.measure(first, estimates)
        coarse = {vctrl: point.frequency for vctrl, point in measured.items()}
        try:
            guess = tuning.recentre(coarse, TARGET)
        except tuning.TuningError as error:
            raise BenchError(f"band {band}: {error}") from None
        line = RingFit(sorted(coarse), [coarse[vctrl] for vctrl in sorted(coarse)], degree=1)

        # local plateaus first, the far point last, each walked from the preset's side
        local = local_plateaus(guess)
        far = far_plateau(side, guess)
        second = sorted(local, reverse=side < 0)
        if min(abs(far - vctrl) for vctrl in local) > FIT_SPAN / 3:
            second.append(far)
        second = [vctrl for vctrl in second if vctrl not in measured]
        measured.update(deck.measure(second, [line.frequency(vctrl) for vctrl in second]))
        try:
            lock, kvco = tuning.local_gain({v: measured[v].frequency for v in local}, TARGET)
        except tuning.TuningError as error:
            # one more set of three around the better estimate that every point gives
            better = tuning.estimate({v: p.frequency for v, p in measured.items()}, TARGET)
            log(run, f"local gain not read ({error}); three more plateaus around "
                     f"{better if better is None else round(better, 4)} V")
            if better is None:
                raise BenchError(f"band {band} does not reach the target") from None
            local = local_plateaus(better)
            retry = [vctrl for vctrl in local if vctrl not in measured]
            measured.update(deck.measure(retry, [line.frequency(v) for v in retry]))
            try:
                lock, kvco = tuning.local_gain({v: measured[v].frequency for v in local},
                                               TARGET)
            except tuning.TuningError as again:
                raise BenchError(f"band {band}: {again}") from None
    finally:
        spent = deck.close()
    log.progress(run, f"band {band}: plateaus at {len(measured)} points in {deck.pauses} "
                      f"pauses, {spent:.0f} s CPU in the fit deck")
    if not VCTRL_MIN <= lock <= VCTRL_MAX:
        raise BenchError(f"band {band} reaches the target only at {lock:.3f} V")

    local_frequencies = {vctrl: measured[vctrl].frequency for vctrl in local}
    others = {vctrl: point.frequency for vctrl, point in measured.items() if vctrl not in local}
    fit = BandFit(LocalCurve(others, local_frequencies, min(CURVE_DEGREE, len(measured) - 1)),
                  coarse, local_frequencies, lock, kvco)
    curve, curve_lock = fit.curve, fit.curve_lock
    log(run, f"local gain from the plateaus at {', '.join(f'{v:.4f}' for v in local)} V: lock "
             f"point {lock:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V ({kvco / TARGET:.3f} f per volt)")
    log(run, f"degree-{curve.degree} curve through those three and fitted to the other "
             f"{len(others)} points, largest residual {curve.residual / 1e6:.2f} MHz; it meets "
             f"the target at {curve_lock:.4f} V with a slope of "
             f"{curve.gain(curve_lock) / 1e9:.3f} GHz/V")
    return fit, measured


def load_at(points, vctrl):
    """vreg load at vctrl, by a straight line through the measured points."""
    volts = sorted(points)
    if len(volts) < 2:
        raise BenchError("the load needs two measured points")
    loads = [points[volt].load for volt in volts]
    return float(np.polyval(np.polyfit(volts, loads, 1), vctrl))


# ------------------------------------------------------------------------------------------
# Wide flag of the detector
# ------------------------------------------------------------------------------------------

def switch_loads():
    """One inverter of the pump's switch size on each detector output."""
    lines = []
    for node in ("up", "upb", "dn", "dnb"):
        for kind, rail in (("p", "vdd"), ("n", "0")):
            lines.append(f"N{node}{kind} {node}_load {node} {rail} {rail} {kind}mos_lvt l=20n "
                         f"nfin={SWITCH_FINS} {junctions(SWITCH_FINS)}")
    return "\n".join(lines)


def wide_threshold(ctx):
    """Least phase offset that sets wide in each direction, and the reset pulse beside it.

    Two cycles at zero offset come first (the first clears the detector's start state, the
    second gives the reset pulse), then the search with fb late (up wide), a cycle at zero,
    the search with fb early (dn wide), and WIDE_STOPPED cycles with fb stopped low.
    """
    run = "wide flag"
    name = "wide"
    ref_edges = 0.5e-9 + WIDE_PERIOD * np.arange(WIDE_CYCLES)
    saves = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(wide)"]
    text = "\n".join([
        "* ringclock loop bench: wide flag of the detector",
        ctx.includes("pfd"),
        controls(ctx.vdd, 0, {}),
        f"Vref   ref_source 0 {pwl(ref_points(ctx.vdd, ref_edges, WIDE_PERIOD / 2))}",
        f"Rref   ref_source ref {REF_OHMS}",
        f"Vfb    fb_source 0 {pwl(ref_points(ctx.vdd, ref_edges[:2], WIDE_FB_HIGH))}",
        f"Rfb    fb_source fb {REF_OHMS}",
        "",
        "xpfd    vdd 0 ref fb up upb dn dnb wide pfd",
        switch_loads(),
        f"Cwide   wide 0 {WIDE_LOAD}",
        "",
        transient(ref_edges[-1], WIDE_TMAX, saves, name, control=False),
    ])
    fb_edges = list(ref_edges[:2])
    tries = {"lead": ([], []), "lag": ([], [])}
    zero, stopped = [], []
    run_data = []
    session = Session(ctx, run, name, text, saves)

    def read_next():
        """Run to the read point of the next cycle and return wide there."""
        index = len(run_data)
        if index >= WIDE_CYCLES - 1:
            raise BenchError("the wide search ran past the deck's reference edges")
        time, values = session.advance(ref_edges[index] + REF_EDGE / 2
                                       + WIDE_SAMPLE * WIDE_PERIOD)
        run_data.append((time, values))
        return bool(loopmeasure.levels_at(time, values[:, 4], [time[-1]], 0.2 * ctx.vdd,
                                          0.8 * ctx.vdd)[0])

    def place(offset):
        fb_edges.append(ref_edges[len(fb_edges)] + offset)
        session.alter("vfb", ref_points(ctx.vdd, fb_edges, WIDE_FB_HIGH))

    try:
        read_next()
        zero.append(read_next())
        for side, sign in (("lead", 1), ("lag", -1)):
            offsets, flags = tries[side]
            offset = WIDE_HIGH
            while offset is not None:
                place(sign * offset)
                offsets.append(offset)
                flags.append(read_next())
                offset = (WIDE_LOW if len(offsets) == 1
                          else loopmeasure.next_offset(offsets, flags, WIDE_FINE))
            if side == "lead":
                place(0.0)
                zero.append(read_next())
        for _ in range(WIDE_STOPPED):
            stopped.append(read_next())
    finally:
        session.close()
    time, values = run_data[-1]

    # reset pulse in the second cycle at zero offset
    seen = measure.crossings(time, values[:, 0], ctx.vdd / 2)
    if len(seen) != len(run_data) or np.max(np.abs(seen - ref_edges[:len(seen)]
                                                 - REF_EDGE / 2)) > 1e-12:
        raise BenchError("wide flag: the reference edges are not where they were placed")
    fb_seen = measure.crossings(time, values[:, 1], ctx.vdd / 2)
    if len(fb_seen) != len(fb_edges) or np.max(np.abs(fb_seen - np.array(fb_edges)
                                                      - REF_EDGE / 2)) > 1e-12:
        raise BenchError("wide flag: the fb edges are not where they were placed")
    inside = (time >= seen[1] - WIDE_PERIOD / 4) & (time <= seen[1] + WIDE_SAMPLE * WIDE_PERIOD)
    result = {"reset": overlap(time[inside], values[inside, 2], values[inside, 3], ctx.vdd / 2),
              "zero": np.array(zero), "stopped": np.array(stopped), "cpu": session.spent}
    for side in ("lead", "lag"):
        offsets, flags = tries[side]
        result[side] = loopmeasure.flag_threshold(offsets, np.array(flags, dtype=bool))[0]
    log(run, f"wide set from fb {result['lead'] * 1e12:.0f} ps late (up wide) and "
             f"{result['lag'] * 1e12:.0f} ps early (dn wide), to {WIDE_FINE * 1e12:.0f} ps, "
             f"over {len(run_data)} cycles of {WIDE_PERIOD * 1e9:.0f} ns; reset pulse "
             f"{result['reset'] * 1e12:.1f} ps with switch-sized loads in place of the pump; "
             "at zero offset wide reads " + " ".join(str(int(level)) for level in zero)
             + ", with fb stopped " + " ".join(str(int(level)) for level in stopped)
             + f"; {session.spent:.1f} s CPU")
    for side in ("lead", "lag"):
        log(run, f"{side} tries, ps (flag): " + " ".join(
            f"{offset * 1e12:.1f} ({int(flag)})" for offset, flag in zip(*tries[side])))
    if np.any(result["zero"]):
        raise BenchError("wide is set at zero phase offset")
    return result


# ------------------------------------------------------------------------------------------
# Settling run on the behavioural ring and dividers
# ------------------------------------------------------------------------------------------

def settling_run(ctx, band, fit, points, cap, first_check=SETTLE_FIRST):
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
    stop = cap + (COMPARE_CYCLES + 2) * PERIOD

    # pump and filter released after the first fb edge has cleared the detector
    release = first_fb + 1e-9
    # The ring decks leave fb unloaded, and its 4 ps edge made Newton fail at fb edges,
    # so the model's edge is held at the detector-loaded figure or slower.
    loads = [point.load for point in points.values()]
    rise = max(float(np.median([point.fb_rise for point in points.values()])), FB_RISE_MIN)
    # The shunt on every node and the phase node's hold form a divider, so the hold's source
    # is raised to leave the phase at phase_start. At half of it the first fb rise came 0.75 ns
    # before the second reference edge.
    held = phase_start * (1 + HOLD_OHMS / SETTLE_RSHUNT)
    model = ring_and_dividers(fit, RATIO, held, ring_start, rise, float(np.mean(loads)))
    timed = {"preset": step_points(ctx.vdd, falls=[release], start_high=True),
             "cp_en": step_points(ctx.vdd, rises=[release])}
    saves = ["v(ref)", "v(fb)", "v(vctrl)", "i(viunit)", "v(wide)", "v(xmodel.phase)"]
    name = "settle"
    text = "\n".join([
        f"* ringclock loop bench: settling run, band {band}, behavioural ring and dividers",
        ctx.includes("bias", "ldo", "pfd", "cp", "lpf"),
        model,
        controls(ctx.vdd, band, timed),
        periodic_reference(ctx.vdd, first_ref),
        "",
        "xbias   vdd 0 bias_en iunit_bias ibias_ldo vref vpre bias",
        "Viunit  iunit_cp iunit_bias 0",
        "xldo    vdd 0 ldo_en vref ibias_ldo vreg ldo",
        "xmodel  vdd 0 vreg vctrl fb ring_divider_model",
        "xpfd    vdd 0 ref fb up upb dn dnb wide pfd",
        "xcp     vdd 0 up upb dn dnb iunit_cp n0 n1 n2 n3 cp_en vctrl cp",
        "xlpf    vctrl 0 preset vpre lpf",
        "",
        # With the detector's wide flag in the deck, Newton finds no operating point at
        # ff_cold, every node reading NaN after gmin and source stepping. A 1 GOhm shunt on
        # every node lets gmin stepping converge there, and its 0.3 nA at vctrl moves the
        # loop's static phase by about 6 fs against the pump's 200 uA.
        f".options rshunt={SETTLE_RSHUNT:g}",
        transient(stop, SETTLE_TMAX, saves, name, control=False),
    ])

    session = Session(ctx, run, name, text, saves)
    try:
        time, values = settle_until_locked(ctx, run, session, cap, first_fb, first_check)
        lock = judge_settling(ctx, run, time, values, first_fb - PERIOD / 2)
        tail = time >= lock["ref_edges"][-LOCK_CYCLES - 1]
        lock["unit_current"] = float(np.mean(values[tail, 3]))
        step = None
        if lock["locked"]:
            step = phase_step(ctx, run, session, first_ref, time[-1], first_fb)
    finally:
        session.close()
    lock["cpu"] = session.spent
    lock["step"] = step
    log.progress(run, f"{session.spent:.0f} s CPU in ngspice")
    return lock


def settle_until_locked(ctx, run, session, cap, first_fb, first_check):
    """Pause every few cycles once the loop could have settled, and stop when it has locked."""
    end = min(first_check, cap)
    while True:
        time, values = session.advance(end, progress=PROGRESS_STEP)
        verdict = judge_settling(ctx, run, time, values, first_fb - PERIOD / 2, quiet=True)
        log(run, f"at {end * 1e9:.0f} ns: last {LOCK_CYCLES} errors within "
                 f"{np.max(np.abs(verdict['errors'][-LOCK_CYCLES - 1:-1])) * 1e12:.1f} ps, "
                 f"vctrl drift {verdict['vctrl_drift'] * 1e3:.3f} mV, "
                 + ("wide not read before lock" if verdict["wide_cycles"] is None
                    else f"wide in {verdict['wide_cycles']} cycles"))
        if verdict["locked"] or end >= cap:
            return time, values
        end = min(end + SETTLE_SEGMENT, cap)


def judge_settling(ctx, run, time, values, start, quiet=False):
    """Phase error at each reference edge from start on, and the lock verdict."""
    ref, fb, vctrl = values[:, 0], values[:, 1], values[:, 2]
    ref_edges = measure.crossings(time, ref, ctx.vdd / 2)
    ref_edges = ref_edges[ref_edges >= start]
    fb_edges = measure.crossings(time, fb, ctx.vdd / 2)
    ref_edges, errors = loopmeasure.phase_errors(ref_edges, fb_edges)
    means = loopmeasure.cycle_means(time, vctrl, ref_edges)
    verdict = loopmeasure.lock_verdict(ref_edges[:-1], errors[:-1], means, LOCK_CYCLES,
                                       LOCK_TOLERANCE, DRIFT_LIMIT)

    # wide over the last locked cycles. Before lock fb can fall anywhere in the cycle, and so
    # can the flag's edge, so it is read in lock alone.
    verdict["wide_cycles"] = None
    if verdict["locked"]:
        window = ref_edges[-LOCK_CYCLES - 1:-1]
        wide = loopmeasure.levels_at(time, values[:, 4], window + WIDE_SAMPLE * PERIOD,
                                     0.2 * ctx.vdd, 0.8 * ctx.vdd)
        verdict["wide_cycles"] = int(np.count_nonzero(wide))
        verdict["locked"] = verdict["wide_cycles"] == 0
    verdict["errors"] = errors
    verdict["ref_edges"] = ref_edges
    verdict["settle_time"] = (None if verdict["lock_edge"] is None
                              else verdict["lock_edge"] - ref_edges[0])
    verdict["time"], verdict["vctrl_wave"] = time, vctrl
    if quiet:
        return verdict
    log(run, f"first phase error {errors[0] * 1e12:.1f} ps, settled error "
             f"{verdict['settled_error'] * 1e12:.2f} ps ({verdict['error_pp'] * 1e12:.2f} ps pp "
             f"over the last {LOCK_CYCLES} cycles), vctrl {verdict['vctrl']:.4f} V, drift "
             f"{verdict['vctrl_drift'] * 1e3:.3f} mV, "
             + ("wide not read before lock" if verdict["wide_cycles"] is None
                else f"wide in {verdict['wide_cycles']} of the last {LOCK_CYCLES} cycles")
             + f", locked {int(verdict['locked'])}")
    if verdict["settle_time"] is None:
        log(run, "the phase error never stays within tolerance")
    else:
        log(run, f"lock {verdict['settle_time'] * 1e9:.1f} ns after the first reference edge")
    return verdict


def phase_step(ctx, run, session, first_ref, now, first_fb):
    """Move every later reference edge earlier by PHASE_STEP and record the detector error.

    The PULSE source's delay is altered while ref is low, well before its next edge, so the
    level at the pause does not jump.
    """
    cycle = int(np.floor((now - first_ref) / PERIOD))
    quiet = first_ref + (cycle + 0.75) * PERIOD
    if quiet < now:
        quiet += PERIOD
    session.advance(quiet, progress=PROGRESS_STEP)
    session.alter_pulse("vref", pulse_values(ctx.vdd, first_ref - PHASE_STEP))
    following = int(np.ceil((quiet - first_ref) / PERIOD))
    step_time = first_ref + following * PERIOD - PHASE_STEP + REF_EDGE / 2
    stop = step_time + COMPARE_CYCLES * PERIOD + PERIOD / 4
    time, values = session.advance(stop, progress=PROGRESS_STEP)
    ref_edges = measure.crossings(time, values[:, 0], ctx.vdd / 2)
    ref_edges = ref_edges[ref_edges >= first_fb - PERIOD / 2]
    fb_edges = measure.crossings(time, values[:, 1], ctx.vdd / 2)
    ref_edges, errors = loopmeasure.phase_errors(ref_edges, fb_edges)
    before = (ref_edges < step_time - PERIOD / 4)
    after = (ref_edges > step_time - PERIOD / 4)
    if np.count_nonzero(before) < LOCK_CYCLES or np.count_nonzero(after) < COMPARE_CYCLES:
        raise BenchError("the phase step run holds too few cycles before or after the step")
    moved = ref_edges[after][0] - ref_edges[before][-1]
    if abs(moved - (PERIOD - PHASE_STEP)) > 1e-12:
        raise BenchError(f"the reference step did not take effect: {moved * 1e12:.1f} ps "
                         f"between the edges around it")
    earlier = errors[before][-LOCK_CYCLES:]
    baseline = agreement.step_baseline(earlier, COMPARE_CYCLES)
    static = float(baseline[0])
    log(run, f"reference {PHASE_STEP * 1e12:.0f} ps earlier from {step_time * 1e9:.2f} ns; the "
             f"last {LOCK_CYCLES} errors before it, carried on as a constant and one decaying "
             f"exponential, are taken off the response: {static * 1e12:.2f} ps at the step, "
             f"{baseline[-1] * 1e12:.2f} ps at edge {COMPARE_CYCLES - 1}")
    log(run, "errors before the step, ps: " + " ".join(f"{value * 1e12:.2f}"
                                                        for value in earlier))
    response = errors[after][:COMPARE_CYCLES] - baseline

    # first cycle from the phase node, against the same node one cycle earlier
    origin = ref_edges[after][0]
    first_times = PERIOD * np.arange(1, FIRST_SAMPLES + 1) / FIRST_SAMPLES
    phase = values[:, 5]
    gained = (np.interp(origin + first_times, time, phase)
              - np.interp(origin + first_times - PERIOD, time, phase) - 1)
    first_errors = PHASE_STEP - PERIOD * gained
    mismatch = first_errors[-1] - response[1]
    log(run, "first cycle from the ring model's phase node, ps: " + " ".join(
        f"{value * 1e12:.2f}" for value in first_errors)
        + f"; at edge 1 it reads {mismatch * 1e12:+.3f} ps from the detector's error")
    if not abs(mismatch) <= PHASE_CHECK:
        raise BenchError(f"the phase node and the detector disagree by {mismatch * 1e12:.2f} ps "
                         "at the first edge after the step")

    # The model is sampled on the reference's own grid, because a crossing read a fraction
    # of a picosecond early would fall before the step, where the model returns zero.
    return {"times": PERIOD * np.arange(COMPARE_CYCLES), "errors": response,
            "first_times": first_times, "first_errors": first_errors,
            "step_time": step_time, "static": static}


def loop_params(ctx, icp, kvco):
    params = {"fref_hz": FREF, "ratio": RATIO, "icp_a": icp, "kvco_hz_per_v": float(kvco)}
    params.update(filter_values(ctx))
    return params


def settle_agreement(ctx, run, fit, settle):
    """settle_step_error_pct, and each wrong model's figure on the same response."""
    step = settle["step"]
    if not settle["unit_current"] > 0:
        raise BenchError("the pump's unit current was not read or flows the wrong way")
    params = loop_params(ctx, RATIO * settle["unit_current"], fit.kvco)
    tail_times = step["times"][TAIL_FROM:]
    tail = step["errors"][TAIL_FROM:]

    def score(loop, delay):
        first = agreement.step_response(loop, step["first_times"], PHASE_STEP, delay)
        later = agreement.step_response(loop, tail_times, PHASE_STEP, delay)
        return agreement.settle_agreement_pct((step["first_errors"], first), (tail, later),
                                              PHASE_STEP)

    result, parts = score(params, 0.0)
    predicted = agreement.step_response(params, step["times"], PHASE_STEP)
    log(run, "model parameters: " + ", ".join(f"{key} {value:.4g}"
                                                for key, value in params.items()))
    log(run, "step response at the edges (settling run / model), ps: " + " ".join(
        f"{a * 1e12:.1f}/{b * 1e12:.1f}" for a, b in zip(step["errors"], predicted)))
    first_model = agreement.step_response(params, step["first_times"], PHASE_STEP)
    log(run, "first cycle from the step (settling run / model), ps: " + " ".join(
        f"{a * 1e12:.2f}/{b * 1e12:.2f}" for a, b in zip(step["first_errors"], first_model)))
    log(run, f"settle_step_error_pct {result:.2f}: first cycle {parts['first_cycle']:.2f} "
             f"(largest gap over {FIRST_SAMPLES} points in % of the run's correction at edge "
             f"1), tail {parts['tail']:.2f} (largest gap about its mean over edges {TAIL_FROM} "
             f"to {COMPARE_CYCLES - 1} in % of the model's deepest point)")
    for name, (loop, delay) in agreement.wrong_models(params).items():
        figure, parts = score(loop, delay)
        report(f"settle_wrong_{name}_pct", round(figure, 2))
        log(run, f"model {name}: {figure:.2f} (first cycle {parts['first_cycle']:.2f}, tail "
                 f"{parts['tail']:.2f})")
    return result


def top_agreement(ctx, run, fit, cycles):
    """top_step_error_pct: the model's correction of the top's phase step against the run's."""
    if not cycles["icp"] > 0:
        raise BenchError("the whole top's pump current was not read or flows the wrong way")
    lock, kvco = fit.top_gain(cycles["vctrl"], cycles["offset"])
    params = loop_params(ctx, cycles["icp"], kvco)
    measured = cycles["corrections"]
    predicted = agreement.model_corrections(params, len(measured), -TOP_STEP)
    result = loopmeasure.correction_error_pct(measured, predicted)
    log(run, f"model parameters: Icp of the run, Kvco local at the top's lock point "
             f"{lock:.4f} V: " + ", ".join(f"{key} {value:.4g}" for key, value in params.items()))
    trend = cycles["trend"]
    errors = cycles["errors"][STEP_EDGE:LAST_EDGE + 1]
    model_errors = trend + np.concatenate(([-TOP_STEP], -TOP_STEP - predicted))
    log(run, f"edge, error of the run, line through edges {STEP_EDGE - TREND_CYCLES} to "
             f"{STEP_EDGE - 1}, error of the model on that line, ps: " + "; ".join(
                 f"{STEP_EDGE + k} {a * 1e12:.2f} {b * 1e12:.2f} {c * 1e12:.2f}"
                 for k, (a, b, c) in enumerate(zip(errors, trend, model_errors))))
    log(run, "correction after k cycles (run / model, difference in % of the run's), ps: "
             + " ".join(f"k={k + 1} {a * 1e12:.2f}/{b * 1e12:.2f} {100 * (b - a) / a:+.1f}%"
                        for k, (a, b) in enumerate(zip(measured, predicted))))
    log(run, f"top_step_error_pct: largest difference of the model's correction from the "
             f"run's over the {len(measured)} cycles after the {TOP_STEP * 1e12:.0f} ps step, "
             f"in % of the run's: {result:.2f}")
    for name, (loop, delay) in agreement.wrong_models(params).items():
        wrong = agreement.model_corrections(loop, len(measured), -TOP_STEP, delay)
        figure = loopmeasure.correction_error_pct(measured, wrong)
        report(f"top_wrong_{name}_pct", round(figure, 2))
        log(run, f"model {name}: {figure:.2f}, corrections, ps: "
                 + " ".join(f"{value * 1e12:.2f}" for value in wrong))
    return result, params


# ------------------------------------------------------------------------------------------
# Ten reference cycles on transistors, started in lock
# ------------------------------------------------------------------------------------------

TOP_SAVES = ["v(ref)", "v(xdut.fb)", "v(xdut.ck)", "v(ck_out)", "v(xdut.vctrl)",
             "v(xdut.vreg)", "v(vdd)", "i(vvdd)", "i(v.xdut.viunit)", "v(wide)"]


def warm_top(ctx, run, band, vlock, preload):
    """Whole top with the pump off, the filter at vlock and ref low, up to its second fb edge.

    Returns the session, paused, with the last fb edge seen and the fb period, timed between
    the two fb edges: one whole divider cycle, which leaves the pattern of its states out.
    """
    timed = {"ring_en": step_points(ctx.vdd, rises=[RING_START]),
             "cp_en": [(0.0, 0.0), (CYCLES_CAP, 0.0)]}
    name = "cycles"
    text = top_deck(ctx, band, [], timed, CYCLES_CAP, RING_TMAX, name, vlock, TOP_SAVES,
                    control=False, preload=preload)
    session = Session(ctx, run, name, text, TOP_SAVES)
    end = RING_START + FIT_SETTLE + cycle_window(TARGET)
    try:
        while True:
            time, values = session.advance(end)
            edges = measure.crossings(time, values[:, 1], ctx.vdd / 2)
            edges = edges[edges > RING_START + FIT_SETTLE]
            if len(edges) >= 2:
                break
            if end > CYCLES_CAP / 2:
                raise BenchError(f"fewer than two fb edges in {end * 1e9:.0f} ns of the "
                                 "whole top")
            following = edges[0] + (RATIO + CYCLE_MARGIN) / TARGET if len(edges) else 0.0
            end = following if following > end else end + PERIOD / 4
        period = float(edges[1] - edges[0])
        # The filter starts at vlock, but the operating point and the idle pump move it by a
        # fraction of a millivolt before the timed cycle, so the period is paired with the
        # control voltage that the top held over that cycle.
        vctrl = float(loopmeasure.cycle_means(time, values[:, 4], edges[:2])[0])
    except BaseException:
        session.close()
        raise
    return session, edges[1], period, vctrl


def transistor_run(ctx, band, vlock, gain_sign, preload):
    run = "transistor run"
    session, first_fb, period, vtop = warm_top(ctx, run, band, vlock, preload)
    try:
        offset = PERIOD / period - 1
        log(run, f"whole top started at the fitted lock point {vlock:.4f} V with the pump off, "
                 f"under {preload * 1e3:.3f} mA on vreg: vctrl {vtop:.5f} V over the timed "
                 f"cycle, fb period {period * 1e12:.1f} ps, {offset * 1e6:+.0f} ppm from the "
                 f"reference")

        # Reference edge 0 lands on the fb edge after the first one. The source starts each
        # edge half its rise early, so that ref crosses vdd/2 on time. The edges before
        # STEP_EDGE are left alone for the spur and power window, and every edge from
        # STEP_EDGE on comes TOP_STEP late.
        nominal = first_fb + period + PERIOD * np.arange(LAST_EDGE + 1)
        edges = nominal - REF_EDGE / 2
        edges[STEP_EDGE:] += TOP_STEP
        stop = nominal[LAST_EDGE] + TOP_STEP + TOP_TAIL
        session.alter("vref", ref_points(ctx.vdd, edges))
        session.alter("vcp_en", step_points(ctx.vdd, rises=[edges[0] + 0.5e-9]))
        time, values = session.advance(stop, progress=PROGRESS_STEP)
    finally:
        session.close()
    log.progress(run, f"{session.spent:.0f} s CPU in ngspice")
    ref, fb, ck, ck_out, vctrl, vreg, vdd, supply, unit, wide = values.T
    result = {"cpu": session.spent, "offset": offset, "vctrl": vtop}

    # count and phase
    start = nominal[0]
    vreg_level = float(np.mean(vreg[time >= start]))
    fb_edges = measure.crossings(time, fb, ctx.vdd / 2)
    fb_edges = fb_edges[fb_edges >= start - PERIOD / 2]
    ck_edges = measure.crossings(time, ck, vreg_level / 2)
    counts = loopmeasure.counts_per_period(ck_edges, fb_edges)
    result["count_ok"] = bool(len(counts) >= LAST_EDGE and np.all(counts == RATIO))
    seen_ref = measure.crossings(time, ref, ctx.vdd / 2)
    if len(seen_ref) != LAST_EDGE + 1 or np.max(np.abs(seen_ref - edges - REF_EDGE / 2)) > 1e-12:
        raise BenchError("the reference edges of the transistor run are not where they were "
                         "placed")
    seen_ref, errors = loopmeasure.phase_errors(seen_ref, fb_edges)
    result["errors"] = errors
    result["error_max"] = float(np.max(np.abs(errors[:STEP_EDGE])))
    log(run, "ck cycles per fb period: " + " ".join(str(count) for count in counts))

    # wide after the lock point, in every cycle read before the run ends
    moments = seen_ref[1:] + WIDE_SAMPLE * PERIOD
    moments = moments[moments < time[-1]]
    flags = loopmeasure.levels_at(time, wide, moments, 0.2 * ctx.vdd, 0.8 * ctx.vdd)
    result["wide_cycles"] = int(np.count_nonzero(flags))
    log(run, f"wide in {result['wide_cycles']} of {len(flags)} reference cycles after edge 0")
    log(run, "phase error (fb - ref) per cycle, ps: "
             + " ".join(f"{error * 1e12:.1f}" for error in errors))

    # correction of the step
    kick = loopmeasure.kicks(time, vctrl, seen_ref[STEP_EDGE - 1:STEP_EDGE + 1], KICK_SPAN,
                             KICK_SPAN)
    corrections, trend = loopmeasure.step_corrections(errors, STEP_EDGE, AFTER_STEP,
                                                      TREND_CYCLES, -TOP_STEP)
    result["corrections"], result["trend"] = corrections, trend
    check = loopmeasure.correction_check(kick, 1, corrections, -TOP_STEP, gain_sign,
                                         KICK_MINIMUM)
    result["correction_ok"] = check["ok"]
    log(run, f"ref {TOP_STEP * 1e12:.0f} ps later from edge {STEP_EDGE}: vctrl kick "
             f"{kick[1] * 1e3:+.3f} mV against {kick[0] * 1e3:+.3f} mV at the edge before, a "
             f"move of {check['kick'] * 1e3:+.3f} mV; corrections after 1 to {AFTER_STEP} cycles "
             + " ".join(f"{value * 1e12:.2f}" for value in corrections)
             + f" ps; right sign {int(result['correction_ok'])}")

    # power, spur and pump current with no forced step inside
    window_start, window_stop = loopmeasure.clean_window(nominal, edges + REF_EDGE / 2,
                                                         FIRST_MEASURED, MEASURED)
    result["power"] = loopmeasure.average_power(time, -supply, vdd, window_start, window_stop)
    worst, lower, upper = loopmeasure.spur_dbc(time, ck_out, TARGET / OUT_RATIO, FREF,
                                               window_start, window_stop)
    result["spur"] = worst
    unit_current = float(loopmeasure.cycle_means(time, unit, [window_start, window_stop])[0])
    result["icp"] = RATIO * unit_current
    log(run, f"power {result['power'] * 1e3:.3f} mW, spur {lower:.1f} / {upper:.1f} dBc "
             f"below / above the carrier, pump unit current {unit_current * 1e6:.2f} uA, over "
             f"reference cycles {FIRST_MEASURED} to {FIRST_MEASURED + MEASURED - 1} "
             f"({window_start * 1e9:.2f} to {window_stop * 1e9:.2f} ns), which hold no forced "
             "step")
    return result


# ------------------------------------------------------------------------------------------
# Whole-transistor settling run
# ------------------------------------------------------------------------------------------

def deck_hash(path):
    """Hash of a deck and of every file it includes, followed down the includes."""
    digest = hashlib.sha256()
    seen = set()

    def add(file):
        file = pathlib.Path(file).resolve()
        if file in seen:
            return
        seen.add(file)
        if not file.exists():
            raise BenchError(f"included file {file} does not exist")
        text = file.read_bytes()
        digest.update(str(file).encode() + b"\0" + text + b"\0")
        for match in re.finditer(rb'^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?', text,
                                 re.IGNORECASE | re.MULTILINE):
            name = pathlib.Path(match.group(1).decode())
            add(name if name.is_absolute() else file.parent / name)

    add(path)
    return digest.hexdigest()


def segment_ends(stop):
    """Ends of the saved segments, counted in whole picoseconds."""
    total = int(round(stop * 1e12))
    count = -(-total // FULL_SEGMENT_PS)
    return [min((index + 1) * FULL_SEGMENT_PS, total) * 1e-12 for index in range(count)]


def run_segments(ctx, run, name, text, stop, saves):
    """Run a long transient in segments, each resumed from the last one's snapshot.

    A saved segment is used again only when the hash of the deck and of every file that it
    includes matches the one it was made with, so a killed run restarts from the last
    finished segment and a changed netlist starts afresh.
    """
    directory = ctx.directory
    sim.write_spiceinit(directory)
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    digest = deck_hash(deck)
    stamp = directory / f"{name}.hash"
    if not stamp.exists() or stamp.read_text().strip() != digest:
        for old in directory.glob(f"{name}_seg*"):
            old.unlink()
        stamp.write_text(digest + "\n")
    ends = segment_ends(stop)
    times, values = [], []
    for index, end in enumerate(ends):
        data = directory / f"{name}_seg{index}.txt"
        snapshot = directory / f"{name}_seg{index}.snap"
        done = directory / f"{name}_seg{index}.done"
        if not done.exists():
            commands = [f"source {deck.name}" if index == 0
                        else f"snload {deck.name} {name}_seg{index - 1}.snap"]
            if index < len(ends) - 1:
                commands.append(f"stop when time > {end:.6e}")
            commands += ["run" if index == 0 else "resume",
                         f"wrdata {data.name} {' '.join(saves)}",
                         f"snsave {snapshot.name}", "quit"]
            before = cpu_seconds()
            sim_pipe(directory, commands, f"{name}_seg{index}")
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
        raise sim.SimulationError(f"{name}: ngspice exit {result.returncode}, see {shown(log_path)}")
    match = sim.ERROR_PATTERN.search(output)
    if match:
        raise sim.SimulationError(f"{name}: '{match.group(0).strip()}' in {shown(log_path)}")
    return output


def full_run(ctx, stop, plot):
    run = "whole-transistor settling run"
    before = cpu_seconds()
    band, preset_point, _, _, _ = choose_band(ctx)
    band_cpu = cpu_seconds() - before

    # first fb edge of the ring alone, held at the preset
    ring_start = 4.5e-9
    point = ring_point(ctx, band, preset_point.vpre, preset_point.load, name="full_prelock",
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
    text = top_deck(ctx, band, ref_edges, timed, stop, RING_TMAX, "full", None, saves,
                    control=False)
    time, values, spent = run_segments(ctx, run, "full", text, stop, saves)
    verdict = judge_settling(ctx, run, time, values, first_fb - PERIOD / 2)

    report("full_band", band)
    report("full_locked", int(verdict["locked"]))
    report("full_settle_error_ps", round(verdict["settled_error"] * 1e12, 2))
    if verdict["settle_time"] is not None:
        report("full_lock_ns", round(verdict["settle_time"] * 1e9, 1))
    report("full_vctrl_v", round(verdict["vctrl"], 4))
    log("bench", f"CPU: band choice {band_cpu:.0f} s, whole-transistor settling {spent:.0f} s")
    if plot:
        path = ctx.directory / "lock_full.png"
        plot_settling(verdict, path, f"whole-transistor loop at {ctx.corner}, band {band}, "
                                     f"N = {RATIO}")
        log("bench", f"plot {shown(path)}")
    return 0


def plot_settling(verdict, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.plot(verdict["time"] * 1e9, verdict["vctrl_wave"], linewidth=0.6)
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

FIGURES = {}
RECORD = {}


def report(name, value):
    FIGURES[name] = value
    if log.handle:
        log.handle.write(f"{name} = {value}\n")


def report_wide(flag):
    """Figures of the wide-flag run, with wide_threshold_ps the smaller of the two directions."""
    report("wide_threshold_ps", round(min(flag["lead"], flag["lag"]) * 1e12, 1))
    report("wide_threshold_up_ps", round(flag["lead"] * 1e12, 1))
    report("wide_threshold_dn_ps", round(flag["lag"] * 1e12, 1))
    report("pfd_reset_ps", round(flag["reset"] * 1e12, 1))
    report("wide_fb_stopped", int(np.all(flag["stopped"])))


def loop_bench(ctx, args):
    spent = {}

    start = cpu_seconds()
    if not args.no_settling:
        flag = wide_threshold(ctx)
        report_wide(flag)
        spent["wide flag"] = flag["cpu"]
    before = cpu_seconds()
    band, preset_point, vpre, probes, trials = choose_band(ctx)
    spent["band choice"] = cpu_seconds() - before
    report("band", band)
    before = cpu_seconds()
    fit, points = fit_band(ctx, band, preset_point, vpre)
    spent["band fit"] = cpu_seconds() - before
    report("preset_ghz", round(fit.coarse[PRESET_VCTRL] / 1e9, 4))
    report("fit_residual_mhz", round(fit.curve.residual / 1e6, 3))
    report("kvco_ghz_per_v", round(fit.kvco / 1e9, 3))
    RECORD["vpre_v"] = vpre
    RECORD["probe_ghz"] = {str(key): point.frequency / 1e9 for key, point in probes.items()}
    RECORD["counts"] = {str(key): reading for key, reading in trials}
    RECORD["fit_ghz"] = {f"{vctrl:.4f}": point.frequency / 1e9 for vctrl, point in points.items()}
    RECORD["fit_lock_v"] = fit.lock
    RECORD["fit_kvco_ghz_per_v"] = fit.kvco / 1e9

    # The behavioural loop locks where the curve meets the target, within a fraction of a
    # millivolt of the local lock point, so the transistor run starts there at the same time
    # as the settling run. The gap below checks that point.
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        settling = (None if args.no_settling else
                    pool.submit(settling_run, ctx, band, fit.curve, points, args.settle_ns * 1e-9,
                                args.first_check_ns * 1e-9))
        transistor = (None if args.settle_only else
                      pool.submit(transistor_run, ctx, band, fit.lock, np.sign(fit.kvco),
                                  load_at(points, fit.lock)))
        settle = settling.result() if settling else None
        cycles = transistor.result() if transistor else None

    settle_figure = None
    if settle is None:
        vlock = fit.curve_lock
        log("settling run", f"not run; the gap is taken at {vlock:.5f} V, where the curve "
                            "meets the target")
    else:
        spent["settling run"] = settle["cpu"]
        run = "settling run"
        vlock = settle["vctrl"]
        report("settle_locked", int(settle["locked"]))
        report("settle_error_ps", round(settle["settled_error"] * 1e12, 2))
        report("settle_error_pp_ps", round(settle["error_pp"] * 1e12, 2))
        if settle["settle_time"] is not None:
            report("settle_lock_ns", round(settle["settle_time"] * 1e9, 1))
        report("settle_vctrl_v", round(vlock, 4))
        report("settle_drift_mv", round(settle["vctrl_drift"] * 1e3, 3))
        # the preset holds vctrl at vpre, a fraction of a millivolt off the preset's plateau
        low, high = float(np.min(settle["vctrl_wave"])), float(np.max(settle["vctrl_wave"]))
        bottom, top = min(min(points), vpre), max(max(points), vpre)
        beyond = max(0.0, bottom - low, high - top)
        log(run, f"vctrl ran from {low:.4f} to {high:.4f} V before the step, and the fit's "
                 f"plateaus span {min(points):.4f} to {max(points):.4f} V")
        report("settle_beyond_fit_mv", round(beyond * 1e3, 1))
        if settle["wide_cycles"] is not None:
            report("settle_wide_cycles", settle["wide_cycles"])
        if settle["step"] is not None:
            settle_figure = settle_agreement(ctx, run, fit, settle)
            report("settle_step_error_pct", round(settle_figure, 2))
        else:
            log(run, "no lock, so no phase step and no settle_step_error_pct")
        if args.plot:
            path = ctx.directory / "lock.png"
            plot_settling(settle, path, f"settling run at {ctx.corner}, band {band}, N = "
                                        f"{RATIO}, behavioural ring and dividers")
            log("bench", f"plot {shown(path)}")

    if cycles is None:
        spent["total"] = cpu_seconds() - start
        log.progress("bench", "CPU: " + ", ".join(f"{part} {value:.0f} s"
                                                  for part, value in spent.items()))
        return settle, spent
    spent["transistor run"] = cycles["cpu"]

    # gap between the settled lock point and the whole top's, as the top's frequency offset
    # moved by the curve from the control voltage that the top held to the settled point
    run = "transistor run"
    curve = fit.curve
    gap = loopmeasure.settled_gap(cycles["offset"], curve.frequency(cycles["vctrl"]),
                                  curve.frequency(vlock), TARGET)
    log(run, f"settled lock point {vlock:.5f} V, local {fit.lock:.5f} V, whole top timed at "
             f"{cycles['vctrl']:.5f} V; the whole top runs {gap * 1e6:+.0f} ppm off the "
             f"reference at the settled point, against {GAP_LIMIT * 1e6:.0f} ppm allowed")
    top_figure, params = top_agreement(ctx, run, fit, cycles)
    holds = (cycles["count_ok"] and cycles["correction_ok"] and cycles["wide_cycles"] == 0
             and cycles["error_max"] <= ERROR_LIMIT and abs(gap) <= GAP_LIMIT)
    report("top_step_error_pct", round(top_figure, 2))
    if settle_figure is not None:
        report("step_error_pct", round(max(top_figure, settle_figure), 2))
    report("icp_ua", round(params["icp_a"] * 1e6, 2))
    report("top_kvco_ghz_per_v", round(params["kvco_hz_per_v"] / 1e9, 3))
    report("gap_ppm", round(gap * 1e6, 0))
    report("count_ok", int(cycles["count_ok"]))
    report("transistor_wide_cycles", cycles["wide_cycles"])
    report("correction_ok", int(cycles["correction_ok"]))
    report("transistor_error_max_ps", round(cycles["error_max"] * 1e12, 2))
    report("power_mw", round(cycles["power"] * 1e3, 4))
    report("spur_dbc", round(cycles["spur"], 2))
    if settle is not None:
        report("locked", int(settle["locked"] and holds))
    spent["total"] = cpu_seconds() - start
    log.progress("bench", "CPU: " + ", ".join(f"{part} {value:.0f} s"
                                              for part, value in spent.items())
                 + " (the total adds the operating points)")
    return settle, spent


# ------------------------------------------------------------------------------------------
# Step study
# ------------------------------------------------------------------------------------------

def scale_steps(scale):
    global PROBE_TMAX, RING_TMAX, SETTLE_TMAX
    if not 0 < scale <= 1:
        raise BenchError(f"step scale {scale} must lie in (0, 1]")
    PROBE_TMAX, RING_TMAX, SETTLE_TMAX = (scale * PROBE_TMAX, scale * RING_TMAX,
                                          scale * SETTLE_TMAX)


FREQUENCY_MARGIN = 0.025


def figure_margins(figures):
    """Room of each figure to its limit, keyed by the deck that feeds it.

    A band frequency is given a margin of 2.5 % of itself, so that it may move by 0.25 %.
    Kvco enters both agreement figures, the transistor run's at a gain of about one, so its
    relative move is held to the smaller of their margins. The settling run is in the study
    only when the record holds its figures.
    """
    def value(name):
        if name not in figures:
            raise BenchError(f"figure {name} missing from a study run")
        return float(figures[name])

    probes = {f"f of band {band} at vpre (GHz)": FREQUENCY_MARGIN * float(ghz)
              for band, ghz in sorted(figures.get("probe_ghz", {}).items(),
                                      key=lambda item: int(item[0]))}
    if not probes:
        raise BenchError("figure probe_ghz missing from a study run")
    fit = {f"f at {vctrl} V (GHz)": FREQUENCY_MARGIN * float(ghz)
           for vctrl, ghz in sorted(figures["fit_ghz"].items())}
    lock_v = value("fit_lock_v")
    fit["fitted lock point (V)"] = min(lock_v - VCTRL_MIN, VCTRL_MAX - lock_v)
    settling = "settle_vctrl_v" in figures
    worst = max([value("top_step_error_pct")] + ([value("settle_step_error_pct")] if settling
                                                 else []))
    fit["Kvco at it (GHz/V)"] = value("fit_kvco_ghz_per_v") * (20 - worst) / 100
    margins = {"band choice": probes, "band fit": fit}
    if settling:
        vctrl = value("settle_vctrl_v")
        margins["settling run"] = {
            "settled error (ps)": LOCK_TOLERANCE * 1e12 - abs(value("settle_error_ps")),
            "error pp (ps)": 2 * LOCK_TOLERANCE * 1e12 - value("settle_error_pp_ps"),
            "lock time (ns)": SETTLE_CAP * 1e9 - value("settle_lock_ns"),
            "vctrl (V)": min(vctrl - VCTRL_MIN, VCTRL_MAX - vctrl),
            "vctrl drift (mV)": DRIFT_LIMIT * 1e3 - value("settle_drift_mv"),
            "settle_step_error_pct": 20 - value("settle_step_error_pct"),
        }
    margins["transistor run"] = {
        "largest phase error (ps)": ERROR_LIMIT * 1e12 - value("transistor_error_max_ps"),
        "top_step_error_pct": 20 - value("top_step_error_pct"),
        "gap_ppm": GAP_LIMIT * 1e6 - abs(value("gap_ppm")),
        "power_mw": 20 - value("power_mw"),
        "spur_dbc": -35 - value("spur_dbc"),
    }
    return margins


STUDY_NAMES = {
    "fitted lock point (V)": "fit_lock_v",
    "Kvco at it (GHz/V)": "fit_kvco_ghz_per_v",
    "settled error (ps)": "settle_error_ps",
    "error pp (ps)": "settle_error_pp_ps",
    "lock time (ns)": "settle_lock_ns",
    "vctrl (V)": "settle_vctrl_v",
    "vctrl drift (mV)": "settle_drift_mv",
    "settle_step_error_pct": "settle_step_error_pct",
    "top_step_error_pct": "top_step_error_pct",
    "largest phase error (ps)": "transistor_error_max_ps",
    "gap_ppm": "gap_ppm",
    "power_mw": "power_mw",
    "spur_dbc": "spur_dbc",
}


def study_value(figures, label):
    if label.startswith("f at "):
        table, name = figures.get("fit_ghz", {}), label.split()[2]
    elif label.startswith("f of band "):
        table, name = figures.get("probe_ghz", {}), label.split()[3]
    else:
        table, name = figures, STUDY_NAMES[label]
    if name not in table:
        raise BenchError(f"figure {label} missing from a study run")
    return float(table[name])


def shared_points(chosen, half, key):
    """Both records cut to the points of key that each of them holds."""
    shared = set(chosen[key]) & set(half[key])
    return (dict(chosen, **{key: {point: chosen[key][point] for point in shared}}),
            dict(half, **{key: {point: half[key][point] for point in shared}}))


def compare_steps(chosen, half):
    """Lines of the study and whether every deck holds at its chosen step."""
    steps = chosen["steps_ps"]
    deck_steps = {"band choice": steps["probe"], "band fit": steps["ring"],
                  "settling run": steps["settle"], "transistor run": steps["ring"]}
    lines = [f"{'deck':15s} {'figure':28s} {'chosen':>10s} {'half':>10s} {'move':>9s} "
             f"{'margin':>9s} holds"]
    holds = {}
    for label, key in (("band", "band"), ("count", "count_ok"), ("correction", "correction_ok"),
                       ("lock", "locked")):
        if chosen.get(key) != half.get(key):
            raise BenchError(f"{label} differs between the steps: {chosen.get(key)} against "
                             f"{half.get(key)}, so the figures do not compare")
    counts = {label: record.get("counts") for label, record in (("chosen", chosen),
                                                                  ("half", half))}
    if not counts["chosen"] or not counts["half"]:
        raise BenchError("the window counts of the band choice are missing from a study run")
    same_counts = counts["chosen"] == counts["half"]
    lines.append("window counts, band: reading, chosen step " + ", ".join(
        f"{band}: {reading}" for band, reading in counts["chosen"].items()) + "; half step "
        + ", ".join(f"{band}: {reading}" for band, reading in counts["half"].items()))
    if set(chosen["probe_ghz"]) != set(half["probe_ghz"]):
        chosen, half = shared_points(chosen, half, "probe_ghz")
    if set(chosen["fit_ghz"]) != set(half["fit_ghz"]):
        lines.append("the fit deck's points differ between the steps; they are compared "
                     "through the fitted lock point and Kvco")
        chosen, half = shared_points(chosen, half, "fit_ghz")
    for deck, margins in figure_margins(chosen).items():
        holds[deck] = same_counts if deck == "band choice" else True
        for label, margin in margins.items():
            first, second = study_value(chosen, label), study_value(half, label)
            move, kept = loopmeasure.step_move(first, second, margin)
            holds[deck] &= kept
            lines.append(f"{deck:15s} {label:28s} {first:10.5g} {second:10.5g} {move:9.3g} "
                         f"{margin:9.3g} {'yes' if kept else 'no'}")
    lines.append("")
    for deck, kept in holds.items():
        step = deck_steps[deck]
        verdict = ("every figure moves by less than a tenth of its margin, so the step holds"
                   if kept else "a figure moves by a tenth of its margin or more, or a count "
                   "changes, so the step must be halved")
        lines.append(f"{deck}: {step:g} ps against {step / 2:g} ps, {verdict}")
    return lines, all(holds.values())


def step_study(corner):
    """Band choice, fit and transistor run at the chosen steps and at half of them, side by
    side, each run one ngspice process at a time."""
    directory = ROOT / "runs" / "loop" / corner
    directory.mkdir(parents=True, exist_ok=True)
    commit, changed = cirecord.git_state(f"doc/results/step-loop-{corner}.txt")
    origin = (f"generated by make loop-step (benches/loop.py --corner {corner} --step-study) "
              f"on commit {commit}"
              + (f", with changes to {', '.join(changed)}" if changed else ""))
    print(origin, flush=True)
    processes = {}
    for label, scale in (("chosen", 1.0), ("half", 0.5)):
        record = directory / f"step-{label}.json"
        record.unlink(missing_ok=True)
        command = [sys.executable, str(pathlib.Path(__file__).resolve()), "--corner", corner,
                   "--jobs", "1", "--no-settling", "--step-scale", str(scale), "--record",
                   str(record)]
        output = open(directory / f"step-{label}.out", "w")
        processes[label] = (subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT),
                            record, output)
    records = {}
    for label, (process, record, output) in processes.items():
        process.wait()
        output.close()
        if process.returncode != 0 or not record.exists():
            raise BenchError(f"the {label} run failed (exit {process.returncode}), see "
                             f"{shown(output.name)}")
        records[label] = json.loads(record.read_text())
    text, holds = study_text(corner, records)
    print(text)
    return 0 if holds else 1


def study_text(corner, records):
    """The printout of a step study from the records of its two runs."""
    lines, holds = compare_steps(records["chosen"], records["half"])
    steps = dict(records["chosen"]["steps_ps"])
    if "settle_vctrl_v" not in records["chosen"]:
        steps.pop("settle", None)
    header = [f"loop step study at {corner}: trap, each deck at its chosen maximum step and "
              "at half of it",
              "a step holds when every figure of its deck moves by less than a tenth of its "
              "margin; band frequencies", "have a margin of 2.5 % of themselves and Kvco that "
              "of step_error_pct in percent", "steps: " + ", ".join(
                  f"{deck} {value:g} ps" for deck, value in steps.items())]
    if "settle_vctrl_v" not in records["chosen"]:
        header.append("the settling run and the wide-flag deck are not in this study; gap_ppm "
                      "is taken at the curve's lock point")
    for label, record in records.items():
        header.append(f"{label} run CPU: " + ", ".join(
            f"{part} {value:.0f} s" for part, value in record["cpu_s"].items()))
    return "\n".join(header + [""] + lines), holds


def summary(ctx, spent):
    figures = FIGURES
    lines = [f"loop bench at {ctx.corner}: locked {figures.get('locked', 0)}, band "
             f"{figures.get('band')}, settled vctrl {figures.get('settle_vctrl_v')} V"]
    if "settle_lock_ns" in figures:
        lines.append(f"  settling run: lock {figures['settle_lock_ns']} ns after the first "
                     f"reference edge, static error {figures['settle_error_ps']} ps, step "
                     f"error {figures.get('settle_step_error_pct', 'not computed')} %")
    if "power_mw" in figures:
        lines.append(f"  transistor run: power {figures['power_mw']} mW, spur "
                     f"{figures['spur_dbc']} dBc, largest phase error before the step "
                     f"{figures['transistor_error_max_ps']} ps, gap {figures['gap_ppm']} ppm, "
                     f"step error {figures['top_step_error_pct']} %")
    lines.append(f"  {spent['total']:.0f} s CPU, log and plot in {shown(ctx.directory)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop bench of ringclock")
    parser.add_argument("--corner", help="run standalone at this corner")
    parser.add_argument("--full", action="store_true",
                        help="whole-transistor settling run instead of the two short runs")
    parser.add_argument("--settle-ns", type=float, default=SETTLE_CAP * 1e9,
                        help="longest settling run, or the length of the whole-transistor one")
    parser.add_argument("--first-check-ns", type=float, default=SETTLE_FIRST * 1e9,
                        help="time of the settling run's first lock check")
    parser.add_argument("--jobs", type=int, default=3, help="ring points run side by side")
    parser.add_argument("--wide-only", action="store_true",
                        help="only the deck of the detector's wide flag")
    parser.add_argument("--settle-only", action="store_true",
                        help="band choice, fit and settling run, without the transistor run")
    parser.add_argument("--no-settling", action="store_true",
                        help="band choice, fit and transistor run, without the wide-flag deck "
                             "and the settling run")
    parser.add_argument("--plot", action="store_true", help="plot the settling run")
    parser.add_argument("--summary", action="store_true",
                        help="print a short summary instead of the figures and the log")
    parser.add_argument("--step-study", action="store_true",
                        help="run at the chosen steps and at half of them, and compare")
    parser.add_argument("--step-scale", type=float, default=1.0,
                        help="run every deck at this fraction of its step")
    parser.add_argument("--record", help="write the figures and fit points to this JSON file")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 3:
        parser.error("--jobs must be 1 to 3")
    if args.settle_only and args.no_settling:
        parser.error("--settle-only and --no-settling leave nothing to run")
    if args.step_study:
        if not args.corner:
            parser.error("--step-study needs --corner")
        return step_study(args.corner)
    scale_steps(args.step_scale)
    if args.step_scale == 1:
        ctx = sim.Context.from_environment("loop", args.corner)
    elif not args.corner:
        parser.error("--step-scale needs --corner")
    else:
        # own header and cells, because the run at the chosen steps rewrites the parent's
        directory = ROOT / "runs" / "loop" / args.corner / f"step-{args.step_scale:g}"
        directory.mkdir(parents=True, exist_ok=True)
        table = sim.corners()[args.corner]
        ctx = sim.Context(args.corner, sim.standalone_header(args.corner, directory),
                          sim.standalone_netlist(directory), directory, table["vdd"],
                          table["temp"])
    log.open(ctx.directory / ("lock_full.log" if args.full else "loop.log"), args.summary)
    log("bench", f"corner {ctx.corner}, vdd {ctx.vdd} V, {ctx.temp} C, in {shown(ctx.directory)}")
    if args.summary:
        print(f"loop bench at {ctx.corner} running, log in {shown(log.handle.name)}",
              file=sys.stderr, flush=True)

    try:
        if args.full:
            full_run(ctx, args.settle_ns * 1e-9, args.plot)
            spent = {}
        elif args.wide_only:
            report_wide(wide_threshold(ctx))
            spent = {}
        else:
            _, spent = loop_bench(ctx, args)
            if args.record:
                RECORD.update(FIGURES)
                RECORD["cpu_s"] = spent
                RECORD["steps_ps"] = {"probe": round(PROBE_TMAX * 1e12, 6),
                                      "ring": round(RING_TMAX * 1e12, 6),
                                      "settle": round(SETTLE_TMAX * 1e12, 6)}
                pathlib.Path(args.record).write_text(json.dumps(RECORD, indent=1) + "\n")
    finally:
        if not args.summary:
            for name, value in FIGURES.items():
                print(f"{name} = {value}")
    if args.summary:
        print(summary(ctx, spent) if spent else "\n".join(
            f"{name} = {value}" for name, value in FIGURES.items()))
        progress.show("loop", {name: value for name, value in FIGURES.items()
                               if isinstance(value, (int, float))})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimulationError, measure.MeasurementError, BenchError, ValueError) as error:
        log("bench", f"failed: {error}")
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
