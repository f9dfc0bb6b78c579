#!/usr/bin/env python3
# ==========================================================================================
# model_jitter.py : the ring's impulse sensitivity, device noise and the loop's jitter
# ==========================================================================================

import math
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_decks  # noqa: E402
import pump  # noqa: E402
from ringclock import noise, sensitivity, sim  # noqa: E402
from model_decks import (  # noqa: E402
    DIODE_FINS, FREF, KICK_INPUT, KICK_NODE, NOISE_RATIO, OUTPUT_DIVIDE, PRESET, RESTART,
    STUDY_SHARE, BenchError, junctions, kick_probe, loop_gates, margin_to, plateau_frequency,
    ring_deck, run_ring, study_lines, study_rows)

# ------------------------------------------------------------------------------------------
# Kicks and noise phases, each set by its halving study (doc/results/step-model-CORNER.txt)
# ------------------------------------------------------------------------------------------

KICK_STEP       = 1.25e-12
STEPS_JITTER    = 200
KICK_COUNT      = 50
# One kick a cycle, their phases rising over one cycle: 72 % of a node's kicks lie in the
# windows around its own edges, the rest spread over the quiet remainder. An edge counts
# only from 0.75 periods after a kick, once every loop node has switched since it.
KICK_SETTLE     = 0.75
KICK_BEFORE     = 0.10
KICK_AFTER      = 0.04
KICK_DENSE      = 0.72
KICK_CHARGE     = 200e-18
KICK_WIDTH      = 4e-12
WARM_SECONDS    = 1.2e-9
QUIET_BEFORE    = 6
QUIET_AFTER     = 4
SUPPLY_STEP     = 10e-3
STEP_SETTLE     = 0.3e-9
NOISE_PHASES    = 48
WAVE_POINTS     = 600
SELECT_KICKS    = 25

NOISE_FREQUENCIES = np.logspace(3, 9.5, 66)
# one point a decade
GATE_FREQUENCIES  = (1e5, 1e6, 1e7)
FLICKER_REFERENCE = 1e6
FLICKER_SCALES    = (0.1, 10.0)

# Terms carried at their allocations in the plan's jitter budget, not simulated (doc/jitter.rst)
UNSIMULATED_PS = {"detector and divider": 0.5, "output path": 0.3}


# ------------------------------------------------------------------------------------------
# Loop nodes and their nets in the ring decks
# ------------------------------------------------------------------------------------------

STANDARD_VECTORS = ["v(ck)", "v(vreg)", "v(vpre)", "i(vring)", f"v({KICK_INPUT})",
                    f"v({KICK_NODE})", "v(xring.xd1.mid)", "v(vring)", "v(vctrl)"]


def ring_instances():
    """Nets and cell of every instance line of the built ring."""
    text = (ROOT / "build" / "blocks" / "ring.sp").read_text()
    header = re.search(r"^\.subckt ring (.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not header:
        raise BenchError("the built ring has no .subckt ring line")
    instances = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x"):
            instances[tokens[0]] = (tokens[1:-1], tokens[-1])
    return header.group(1).split(), instances


def net_vector(net, ports):
    """The saved vector of a ring net in a deck whose probe brings out n0 and e1."""
    outer = {"vreg": "v(vring)", "vss": None, "vctrl": "v(vctrl)", "ring_en": "v(ring_en)",
             "ck": "v(ck)", "l0": "v(l0)", "l1": "v(l1)", "l2": "v(l2)", "l3": "v(l3)"}
    if "." in net:
        return f"v(xring.{net})"
    if net in (KICK_INPUT, KICK_NODE):
        return f"v({net})"
    if net in ports:
        return outer[net]
    return f"v(xring.{net})"


def loop_nets(code):
    """Every net on a port of a loop gate, and each loop node with its driving gate."""
    ports, instances = ring_instances()
    gates = loop_gates(code)
    nets, nodes = [], []
    for instance, node in gates:
        if instance not in instances:
            raise BenchError(f"the ring has no instance {instance}")
        for net in instances[instance][0]:
            if net != "vss" and net not in nets:
                nets.append(net)
        nodes.append(node)
    for node in nodes:
        if "." in node and node not in nets:
            nets.append(node)
    return ports, instances, gates, nets


# ------------------------------------------------------------------------------------------
# Regulator at the ring's load, and the supply the kick runs take from it
# ------------------------------------------------------------------------------------------

def regulator_deck(ctx, load, tag=""):
    """Bias and regulator into the ring's measured load: mean current, conductance and
    capacitance. Without a conductance only the operating point is written."""
    current, conductance, capacitance = load
    lines = ["* regulator into the ring's load for the loop model", ctx.includes("bias", "ldo"),
             "Vsup vdd 0 {vdd} ac 1",
             "Xrb vdd 0 vdd iunit_r ibias_r vref_r vpre_r bias",
             f"Nrd iunit_r iunit_r vdd vdd pmos_lvt l=20n nfin={DIODE_FINS} "
             f"{junctions(DIODE_FINS)}",
             "Xldo vdd 0 vdd vref_r ibias_r vreg_r ldo"]
    if conductance is None:
        lines += [f"Iring vreg_r 0 dc {current:.6e}", ".control", "op",
                  "echo vreg_op = $&v(vreg_r)", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    lines += [f"Iring vreg_r 0 dc {current:.6e}", f"Rring vreg_r 0 {1 / conductance:.6g}",
              f"Cring vreg_r 0 {capacitance:.6e}", ".control", "set filetype=ascii",
              f"noise v(vreg_r) vsup dec 10 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g} 1",
              "setplot noise1", f"write regulator_noise{tag}.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def regulator_voltage(ctx, current):
    output = sim.run_deck(ctx.directory, "regulator_op", regulator_deck(ctx, (current, None, None)))
    match = re.search(r"vreg_op = ([-+0-9.eE]+)", output)
    if not match:
        raise BenchError("the regulator's operating point printed no vreg")
    return float(match.group(1))


# ------------------------------------------------------------------------------------------
# Kick runs
# ------------------------------------------------------------------------------------------

def kick_plan(period, phases, reference):
    """Kick times at the given phases of the cycle, which rise over one cycle, one kick a cycle.

    reference is a rising edge of e1 in a run of the same ring, which sets phase 0. Two
    kicks are then between one and about one and a tenth periods apart.
    """
    phases = np.asarray(phases, dtype=float)
    if len(phases) < 2 or np.any(np.diff(phases) <= 0) or phases[0] < 0 or phases[-1] >= 1:
        raise BenchError("kick phases must rise within one cycle")
    start = RESTART + WARM_SECONDS + QUIET_BEFORE * period
    base = reference + np.ceil((start - reference) / period) * period
    kicks = base + period * (np.arange(len(phases)) + phases)
    quiet_end = kicks[-1] + period * (KICK_SETTLE + QUIET_AFTER)
    return kicks, quiet_end


def stratified_phases(edges, dense, sparse, before=KICK_BEFORE, after=KICK_AFTER):
    """Phases in the cycle, dense of them in the windows around the given edges, the rest
    spread evenly over the remainder. Each window runs from before ahead of an edge to after
    behind it, because a node's sensitivity lies around its own edges and its driver's."""
    grid = (np.arange(4000) + 0.5) / 4000
    inside = np.zeros(len(grid), dtype=bool)
    for edge in edges:
        inside |= ((grid - edge + before) % 1) < before + after
    phases = []
    for mask, count in ((inside, dense), (~inside, sparse)):
        if count == 0:
            continue
        if not np.any(mask):
            raise BenchError("a kick window covers the whole cycle or none of it")
        # even steps in the measure of the chosen region
        measure = np.cumsum(mask) / np.count_nonzero(mask)
        targets = (np.arange(count) + 0.5) / count
        phases.append(grid[np.searchsorted(measure, targets)])
    return np.sort(np.concatenate(phases))


def kick_sources(targets):
    """One current source a kicked port, each a train of triangles of KICK_CHARGE."""
    lines = []
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    for port, times in targets.items():
        points = ["0 0"]
        for kick in times:
            points.append(f"{kick - KICK_WIDTH / 2:.6e} 0 {kick:.6e} {peak:.6e} "
                          f"{kick + KICK_WIDTH / 2:.6e} 0")
        lines.append(f"Ik{port} 0 {port} pwl({' '.join(points)})")
    return "\n".join(lines)


def ring_period(ctx, band, vctrl, supply, nets, name, step=KICK_STEP):
    """The ring's own period and every loop node's edges at the lock point, on the kick
    runs' supply and step.

    The kicks are placed by phase from this run: a period from the table's curve was 2 %
    off the ring here, which bunched 50 kicks into a tenth of a cycle.
    """
    guess = 1 / band.frequency(vctrl)
    if guess / step < STEPS_JITTER:
        raise BenchError(f"a {step * 1e12:.3g} ps step gives fewer than {STEPS_JITTER} steps "
                         f"a {guess * 1e12:.1f} ps cycle")
    probe = kick_probe(ctx.directory, ctx.netlist, [], f"{name}_probe")
    stop = RESTART + WARM_SECONDS + 5 * guess
    ring_ports, _ = ring_instances()
    saves = [vector for vector in (net_vector(net, ring_ports) for net in nets)
             if vector not in STANDARD_VECTORS]
    deck = ring_deck(ctx, band.code, f"0 {vctrl}", stop, step, probe=probe, supply=supply,
                     saves=saves)
    time, values = run_ring(ctx, name, deck, stop, 9 + len(saves))
    columns = dict(zip(STANDARD_VECTORS + saves, values.T))
    rises = sensitivity.crossings(time, columns[f"v({KICK_NODE})"], supply / 2, "rise")
    rises = rises[rises > RESTART + WARM_SECONDS]
    if len(rises) < 4:
        raise BenchError(f"{name}: {len(rises)} edges of e1 after the ring's start")
    period = float(np.mean(np.diff(rises[-4:])))
    grid = rises[-2] + period * (np.arange(WAVE_POINTS) + 0.5) / WAVE_POINTS
    edges = {}
    for net in nets:
        wave = np.interp(grid, time, columns[net_vector(net, ring_ports)])
        try:
            edges[net] = sensitivity.cycle_edges(wave, supply / 2)
        except sensitivity.SensitivityError:
            continue
    return period, float(rises[-1]), edges


def kick_run(ctx, band, vctrl, supply, plan, nets, name, period, reference, step=KICK_STEP,
             supply_step=False):
    """The ring on an ideal supply at the lock point, kicked at each (loop node, phase) of
    plan, and with a step of its supply after the quiet end if asked."""
    if period / step < STEPS_JITTER:
        raise BenchError(f"a {step * 1e12:.3g} ps step gives fewer than {STEPS_JITTER} steps "
                         f"a {period * 1e12:.1f} ps cycle")
    assignment = [node for node, _ in plan]
    kicks, quiet_end = kick_plan(period, [phase for _, phase in plan], reference)
    kicked = sorted(set(assignment))
    probe = kick_probe(ctx.directory, ctx.netlist, kicked, f"{name}_probe")
    ports = probe[2][2:]
    targets = {ports[kicked.index(node)]: kicks[[index for index, target in
                                                 enumerate(assignment) if target == node]]
               for node in kicked}
    stop = quiet_end + (STEP_SETTLE + 3.5 * period if supply_step else 0.0)
    supply_pwl = (f"0 0 {quiet_end:.6e} 0 {quiet_end + 20e-12:.6e} {-SUPPLY_STEP}"
                  if supply_step else "0 0")
    ring_ports, _ = ring_instances()
    saves = [net_vector(net, ring_ports) for net in nets]
    saves = [vector for vector in saves if vector not in STANDARD_VECTORS]
    deck = ring_deck(ctx, band.code, f"0 {vctrl}", stop, step, kick_sources(targets),
                     supply_pwl=supply_pwl, probe=probe, supply=supply, saves=saves)
    time, values = run_ring(ctx, name, deck, stop, 9 + len(saves))
    columns = dict(zip(STANDARD_VECTORS + saves, values.T))
    return dict(time=time, columns=columns, kicks=kicks, quiet_end=quiet_end, stop=stop,
                period=period, assignment=assignment, name=name)


def loop_edges(run, nodes, ring_ports, level):
    """Rising and falling edges of every loop node over the run's quiet-ended window."""
    time = run["time"]
    window = (time > RESTART + WARM_SECONDS) & (time < run["quiet_end"] - KICK_WIDTH)
    edges = {}
    for node in nodes:
        wave = run["columns"][net_vector(node, ring_ports)]
        for direction in ("rise", "fall"):
            edges[f"{node} {direction}"] = sensitivity.crossings(time[window], wave[window],
                                                                 level, direction)
    return edges


def measured_sensitivity(run, nodes, ring_ports, level):
    """Each kick's shift per coulomb and its phase from e1's rising edge."""
    edges = loop_edges(run, nodes, ring_ports, level)
    try:
        fit = sensitivity.kick_shifts(run["kicks"], edges, KICK_SETTLE * run["period"],
                                      KICK_WIDTH)
        phase = sensitivity.kick_phases(run["kicks"], edges[f"{KICK_NODE} rise"], fit["period"])
    except sensitivity.SensitivityError as error:
        raise BenchError(f"impulse sensitivity: {error}") from error
    return dict(phase=phase, h=fit["shift"] / KICK_CHARGE, period=fit["period"],
                residual=fit["residual"], edges=edges)


def quiet_cycle(run, edges, nets, ring_ports, points):
    """Every saved net over the last whole cycle before the first kick, at points phases."""
    rises = edges[f"{KICK_NODE} rise"]
    rises = rises[rises < run["kicks"][0] - KICK_WIDTH]
    if len(rises) < 2:
        raise BenchError("no whole quiet cycle before the first kick")
    start, period = rises[-2], rises[-1] - rises[-2]
    grid = (np.arange(points) + 0.5) / points
    times = start + period * grid
    return {net: np.interp(times, run["time"], run["columns"][net_vector(net, ring_ports)])
            for net in nets}


def supply_response(run, level):
    """Supply gain, mean current and the ring's incremental conductance and capacitance from
    the step after the quiet end, each over whole periods."""
    time, columns = run["time"], run["columns"]
    step_at = run["quiet_end"]
    ck = columns["v(ck)"]
    before = plateau_frequency(time, ck, level, step_at - 1.5e-9, step_at)
    after = plateau_frequency(time, ck, level, step_at + STEP_SETTLE, run["stop"])
    supply = columns["v(vring)"]
    current = columns["i(vring)"]
    rises = sensitivity.crossings(time, columns[f"v({KICK_NODE})"], level, "rise")
    ahead = rises[rises < step_at][-4:]
    behind = rises[rises > step_at + STEP_SETTLE][:3]
    if len(ahead) < 4 or len(behind) < 3:
        raise BenchError("too few edges around the supply step")

    def mean_over(start, stop, wave):
        inside = (time >= start) & (time <= stop)
        return float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    current_before = mean_over(ahead[0], ahead[-1], current)
    current_after = mean_over(behind[0], behind[-1], current)
    supply_before = mean_over(ahead[0], ahead[-1], supply)
    supply_after = mean_over(behind[0], behind[-1], supply)
    change = supply_after - supply_before
    conductance = (current_after - current_before) / change
    # charge beyond the two mean currents, from the last whole period before the step to the
    # second after it
    start, stop = ahead[-2], behind[1]
    inside = (time >= start) & (time <= stop)
    charge = (np.trapezoid(current[inside], time[inside]) - current_before * (step_at - start)
              - current_after * (stop - step_at))
    return dict(kvdd=(after - before) / change, current=current_before,
                conductance=conductance, capacitance=float(charge / change))


# ------------------------------------------------------------------------------------------
# Node capacitance from the netlist
# ------------------------------------------------------------------------------------------

def fin_deck(ctx, vreg):
    """Gate and diffusion capacitance of one fin of each kind at mid swing, and the wire load."""
    half = vreg / 2
    lines = ["* capacitance per fin for the loop model", ctx.includes(),
             f"Vrail rail 0 {vreg:.4f}", f"Vhalf half 0 {half:.4f}",
             f"Vgn gn 0 {half:.4f} ac 1", f"Vgp gp 0 {half:.4f} ac 1",
             f"Vdn dn 0 {half:.4f} ac 1", f"Vdp dp 0 {half:.4f} ac 1", "Vw w 0 0 ac 1",
             f"Ngn half gn 0 0 nmos_lvt l=20n nfin=10 {junctions(10)}",
             f"Ngp half gp rail rail pmos_lvt l=20n nfin=10 {junctions(10)}",
             f"Ndn dn half 0 0 nmos_lvt l=20n nfin=10 {junctions(10)}",
             f"Ndp dp half rail rail pmos_lvt l=20n nfin=10 {junctions(10)}",
             "Cw w 0 {cw}", ".control", "ac lin 1 1e9 1e9"]
    names = ("vgn", "vgp", "vdn", "vdp", "vw")
    lines += [f"let c{name} = imag(i({name}))" for name in names]
    lines += ["echo fins = " + " ".join(f"$&c{name}" for name in names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fin_capacitance(ctx, vreg):
    output = sim.run_deck(ctx.directory, "fins", fin_deck(ctx, vreg))
    match = re.search(r"fins = (.*)", output)
    if not match:
        raise BenchError("the capacitance deck printed nothing")
    values = [abs(float(value)) / (2 * np.pi * 1e9) for value in match.group(1).split()]
    if len(values) != 5 or not all(value > 0 for value in values):
        raise BenchError(f"the capacitance deck gave {match.group(1)!r}")
    return dict(gate_nmos=values[0] / 10, gate_pmos=values[1] / 10, drain_nmos=values[2] / 10,
                drain_pmos=values[3] / 10, wire=values[4])


def device_lines(text):
    """Kit devices of a cell: name, drain, gate, source, kind and fins."""
    devices = []
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or not tokens[0].upper().startswith("N") or len(tokens) < 6:
            continue
        fins = re.search(r"nfin=(\d+)", line)
        kind = "pmos" if tokens[5].lower().startswith("pmos") else "nmos"
        if not fins or not tokens[5].lower().startswith(("nmos", "pmos")):
            raise BenchError(f"cannot read the device line {line!r}")
        devices.append((tokens[0], tokens[1], tokens[2], tokens[3], kind, int(fins.group(1))))
    return devices


def node_capacitance(node, instances, netlist, per_fin):
    """Gate and diffusion fins on a loop node, times the capacitance of one fin, and wires."""
    total = 0.0
    wires = 0
    if "." in node:
        instance, inner = node.split(".")
        places = [(instances[instance][1], inner)]
    else:
        places = []
        for nets, cell in instances.values():
            places += [(cell, cell_ports_cached(netlist, cell)[0][position])
                       for position, net in enumerate(nets) if net == node]
        wires += len(re.findall(rf"^Cwire_\S+ {re.escape(node)} 0",
                                (ROOT / "build" / "blocks" / "ring.sp").read_text(),
                                re.MULTILINE))
    if not places:
        raise BenchError(f"no gate of the ring touches {node}")
    for cell, port in places:
        _, text = cell_ports_cached(netlist, cell)
        for _, drain, gate, source, kind, fins in device_lines(text):
            if gate == port:
                total += fins * per_fin[f"gate_{kind}"]
            total += fins * per_fin[f"drain_{kind}"] * ((drain == port) + (source == port))
        wires += len(re.findall(rf"^Cwire_\S+ {re.escape(port)} 0", text, re.MULTILINE))
    return total + wires * per_fin["wire"]


_CELLS = {}


def cell_ports_cached(netlist, cell):
    """Ports and text of a cell, read once a netlist."""
    key = (str(netlist), cell)
    if key not in _CELLS:
        text = cell_text(netlist, cell)
        _CELLS[key] = (text.splitlines()[0].split()[2:], text)
    return _CELLS[key]


# ------------------------------------------------------------------------------------------
# Device noise of the loop gates over the cycle
# ------------------------------------------------------------------------------------------

def cell_text(netlist, cell):
    text = pathlib.Path(netlist).read_text()
    match = re.search(rf"^\.subckt {cell} .*?^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"the netlist has no cell {cell}")
    return match.group(0)


def gate_copies(ctx, code):
    """One copy of each loop gate with its ports held, the loop node it drives sensed.

    A delay element appears twice, once for mid and once for its output, with mid brought out
    as a port. Returns the cells' text, the copies and each device's entry for the noise sum.
    """
    ring_ports, instances, gates, _ = loop_nets(code)
    subckts, copies, devices = {}, [], []
    for number, (instance, node) in enumerate(gates):
        nets, cell = instances[instance]
        ports, text = cell_ports_cached(ctx.netlist, cell)
        name = cell
        if instance.startswith("xd"):
            # the element's output inverter must see the cycle's own mid, not its DC answer
            if not re.search(r"\smid\s", text):
                raise BenchError(f"cell {cell} has no inner node mid")
            name = f"{cell}_noise"
            subckts[name] = text.replace(text.splitlines()[0],
                                         f".subckt {name} {' '.join(ports)} mid", 1)
            nets = nets + [f"{instance}.mid"]
        if node not in nets:
            raise BenchError(f"{instance} does not drive {node}")
        sensed = nets.index(node)
        copy = f"xc{number}"
        copies.append(dict(copy=copy, cell=name, nets=nets, sensed=sensed, node=node))
        for device, *_, kind, _ in device_lines(text):
            devices.append((node, f"{instance}.{device}", -1 if kind == "nmos" else 1, kind,
                            f"onoise_n.{copy}.{device.lower()}"))
    return subckts, copies, devices


def gate_noise_deck(ctx, code, bias, phases, tag=""):
    subckts, copies, _ = gate_copies(ctx, code)
    lines = ["* current noise of every loop gate over the cycle", ctx.includes(),
             *[text for name, text in subckts.items() if name.endswith("_noise")],
             "Vsum sum 0 0", "Hsum hsum 0 Vsum 1", "Vac acin 0 0 ac 1", "Racin acin 0 1k"]
    holders = []
    for copy in copies:
        pins = []
        for position, net in enumerate(copy["nets"]):
            if net == "vss":
                pins.append("0")
                continue
            pin = f"{copy['copy']}_{position}"
            source = f"vh{copy['copy']}_{position}"
            ground = "sum" if position == copy["sensed"] else "0"
            lines.append(f"{source} {pin} {ground} {bias[net][0]:.6f}")
            holders.append((source, net))
            pins.append(pin)
        lines.append(f"{copy['copy']} {' '.join(pins)} {copy['cell']}")
    lines += [".control", "set filetype=ascii"]
    low, high = GATE_FREQUENCIES[0], GATE_FREQUENCIES[-1]
    for index in range(len(phases)):
        lines += [f"alter @{source}[dc] = {bias[net][index]:.6f}" for source, net in holders]
        lines += [f"noise v(hsum) vac dec 1 {low:g} {high:g} 1",
                  f"setplot noise{2 * index + 1}", f"write gates{tag}_{index}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Names and values of an ascii raw file, one row a point."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"missing simulation output {path.name}")
    text = path.read_text()
    head, _, body = text.partition("Values:")
    match = re.search(r"No\. Variables:\s*(\d+)\s*No\. Points:\s*(\d+)", head)
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", head.split("Variables:")[-1], re.MULTILINE)
    if not match or not body:
        raise BenchError(f"{path.name} is not an ascii raw file")
    count, points = int(match.group(1)), int(match.group(2))
    try:
        values = np.array(body.split(), dtype=float)
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from error
    if len(names) != count or len(values) != points * (count + 1):
        raise BenchError(f"{path.name}: {len(values)} numbers for {count} vectors at {points} points")
    return names, values.reshape(points, count + 1)[:, 1:]


def gate_noise(ctx, code, bias, phases, tag=""):
    """White and flicker current noise of every loop device at each phase."""
    sim.run_deck(ctx.directory, f"gates{tag}", gate_noise_deck(ctx, code, bias, phases, tag))
    _, _, devices = gate_copies(ctx, code)
    white = np.empty((len(phases), len(devices)))
    flicker = np.empty((len(phases), len(devices)))
    flicker_low = flicker_high = 0.0
    reference = GATE_FREQUENCIES.index(FLICKER_REFERENCE)
    for index in range(len(phases)):
        names, values = read_raw(ctx.directory / f"gates{tag}_{index}.raw")
        column = {name: position for position, name in enumerate(names)}
        for number, (*_, vector) in enumerate(devices):
            if vector not in column or f"{vector}_1overf" not in column:
                raise BenchError(f"gate noise has no vector {vector}")
            total = values[:, column[vector]] ** 2
            slow = values[:, column[f"{vector}_1overf"]] ** 2
            white[index, number] = max(total[-1] - slow[-1], 0.0)
            flicker[index, number] = slow[reference]
            flicker_low += slow[0]
            flicker_high += slow[-1]
    if flicker_low <= 0 or flicker_high <= 0:
        raise BenchError("the loop gates show no flicker noise")
    exponent = np.log(flicker_low / flicker_high) / np.log(GATE_FREQUENCIES[-1] / GATE_FREQUENCIES[0])
    return white, flicker, [device[:4] for device in devices], float(exponent)


# ------------------------------------------------------------------------------------------
# Pump, filter and regulator noise
# ------------------------------------------------------------------------------------------

def loop_noise_deck(ctx, vctrl, ratio, tag=""):
    """Pump current noise into a held vctrl and the filter's own vctrl noise."""
    lines = ["* pump and filter noise for the loop model", ctx.includes("bias", "cp", "lpf"),
             "Vsup vdd 0 {vdd} ac 1", "Vhigh high 0 {vdd}",
             *pump.bias_lines("p", False),
             f"Vpvc pvc_s 0 {vctrl:.6f}", "Vpsense pvc_s pvc 0"]
    lines += pump.code_lines("p", ratio)
    lines += [pump.pump_instance("p", "high", "0", "high", "0", "pvc"), "Hpump psense 0 Vpsense 1",
              f"Vfvp fvp 0 {PRESET}", "Rfbias fvc fvp 1e12", "Xlpf fvc 0 0 fvp lpf",
              ".control", "set filetype=ascii"]
    for index, (output, name) in enumerate((("psense", "pump"), ("fvc", "filter"))):
        lines += [f"noise v({output}) vsup dec 10 {NOISE_FREQUENCIES[0]:g} "
                  f"{NOISE_FREQUENCIES[-1]:g} 1", f"setplot noise{2 * index + 1}",
                  f"write {name}_noise{tag}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(line for line in lines if line) + "\n"


def split_spectrum(path):
    """Total and flicker density of a noise run, flicker being the sum of the devices' 1/f."""
    names, values = read_raw(path)
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise BenchError(f"{pathlib.Path(path).name} holds no output noise spectrum")
    frequency = values[:, names.index("frequency")]
    total = values[:, names.index("onoise_spectrum")] ** 2
    slow = sum((values[:, position] ** 2 for position, name in enumerate(names)
                if name.endswith("_1overf")), np.zeros(len(frequency)))
    if len(frequency) < 20 or not np.all(np.isfinite(total)):
        raise BenchError(f"{pathlib.Path(path).name}: spectrum is short or not finite")
    if not np.allclose(frequency, NOISE_FREQUENCIES, rtol=1e-6):
        raise BenchError(f"{pathlib.Path(path).name} is on another frequency grid")
    return dict(white=np.maximum(total - slow, 0.0), flicker=np.minimum(slow, total))


def loop_noise(ctx, vctrl, ratio, load, tag=""):
    with ThreadPoolExecutor(model_decks.WORKERS) as pool:
        jobs = [pool.submit(sim.run_deck, ctx.directory, f"loop_noise{tag}",
                            loop_noise_deck(ctx, vctrl, ratio, tag)),
                pool.submit(sim.run_deck, ctx.directory, f"regulator_noise{tag}",
                            regulator_deck(ctx, load, tag))]
        for job in jobs:
            job.result()
    return {name: split_spectrum(ctx.directory / f"{name}_noise{tag}.raw")
            for name in ("pump", "filter", "regulator")}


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
    lines += ["Xpfd vdd 0 ref fb up upb dn dnb wide pfd",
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
# Sensitivity of every loop node
# ------------------------------------------------------------------------------------------

def kick_assignment(code, edges, count=KICK_COUNT):
    """(loop node, phase) of each kick of the two runs, in rising phase.

    The first run kicks e1, the second mid of the first element with half the kicks and the
    select path with the other half, each path node at its own edges and once between them.
    """
    path = [node for instance, node in loop_gates(code) if not instance.startswith("xd")]
    dense = round(KICK_DENSE * count)
    first = [(KICK_NODE, phase) for phase in
             stratified_phases(edges[KICK_NODE], dense, count - dense)]
    half = count // 2
    second = [("xd1.mid", phase) for phase in
              stratified_phases(edges["xd1.mid"], round(KICK_DENSE * half),
                                half - round(KICK_DENSE * half))]
    share = (count - half) // len(path)
    for node in path:
        rise, fall = edges[node]
        middle = (rise + ((fall - rise) % 1) / 2) % 1
        offsets = [-0.015, 0.005]
        phases = [(edge + offset) % 1 for edge in (rise, fall) for offset in offsets] + [middle]
        second += [(node, phase) for phase in phases[:share]]
    second.sort(key=lambda item: item[1])
    phases = np.array([phase for _, phase in second])
    if np.any(np.diff(phases) <= 0):
        raise BenchError("two kicks of the second run fall at one phase")
    return first, second


def path_nodes(code):
    """Tap gate, group nand4 and group nand2f of the band's select path."""
    return [node for instance, node in loop_gates(code) if re.fullmatch(r"x[tgs]\d+", instance)]


def select_assignment(edges, nodes, count=SELECT_KICKS):
    """(node, phase) of each kick of the select-path run, count a node at its own edges.

    Two nodes one gate apart share most of their windows, so a kick that lands on a phase
    already taken is moved on by one point of the grid.
    """
    dense = round(KICK_DENSE * count)
    plan = sorted((phase, node) for node in nodes
                  for phase in stratified_phases(edges[node], dense, count - dense))
    nudged, last = [], -1.0
    for phase, node in plan:
        phase = max(phase, last + 1 / 4000)
        if phase >= 1:
            raise BenchError("the select-path kicks do not fit in one cycle")
        nudged.append((node, phase))
        last = phase
    return nudged


def sensitivities(kicked, waves, caps, period, level, halve=False, replace=None,
                  path_scale=False):
    """h of every loop node on the wave grid, and the check of the waveform model.

    e1 and mid of the first element are kicked 50 and 25 times. The other elements' nodes
    take the kicked node of their own kind, moved onto their own edges and scaled by the
    ratio of capacitances, because a kick into either node of an element also moves the
    shared foot and the waveform model cannot see that. The select path takes the waveform
    model scaled to the kicked nodes. halve keeps every other kick of each node. path_scale
    sets each select-path node's own scale from its kicks, and replace maps a node to a
    curve on the wave grid that is used as it stands.
    """
    model_h = sensitivity.waveform_sensitivity(waves, caps, period)
    grid = (np.arange(WAVE_POINTS) + 0.5) / WAVE_POINTS
    samples = {}
    for run in kicked:
        for index, node in enumerate(run["assignment"]):
            samples.setdefault(node, []).append((run["phase"][index], run["h"][index]))
    if halve:
        samples = {node: values[::2] for node, values in samples.items()}
    at = lambda node, phase: np.interp(phase, grid, model_h[node], period=1)
    calibration = [node for node in (KICK_NODE, "xd1.mid") if node in samples]
    measured = np.concatenate([[h for _, h in samples[node]] for node in calibration])
    modelled = np.concatenate([[at(node, phase) for phase, _ in samples[node]]
                               for node in calibration])
    scale, misfit = sensitivity.calibrate(measured, modelled)
    checks = {}
    for node, values in samples.items():
        phase = np.array([phase for phase, _ in values])
        h = np.array([h for _, h in values])
        modelled = scale * np.array([at(node, value) for value in phase])
        checks[node] = dict(count=len(h), measured_rms=float(np.sqrt(np.mean(h ** 2))),
                            model_rms=float(np.sqrt(np.mean(modelled ** 2))),
                            misfit=float(np.sqrt(np.mean((h - modelled) ** 2) /
                                                 max(np.mean(h ** 2), 1e-300))))
    used = {node: scale * values for node, values in model_h.items()}
    origin = {node: "model" for node in used}
    for node in calibration:
        origin[node] = "kicked"
        phase = np.array([phase for phase, _ in samples[node]])
        h = np.array([h for _, h in samples[node]])
        used[node] = sensitivity.periodic_interp(phase, h, grid)
    edges = {node: sensitivity.cycle_edges(wave, level) for node, wave in waves.items()}
    for node in waves:
        source = "xd1.mid" if node.endswith(".mid") else KICK_NODE
        if node in calibration or not node.startswith(("xd", "e")) or source not in used:
            continue
        used[node] = sensitivity.moved_sensitivity(used[source], edges[source], edges[node],
                                                   caps[source] / caps[node])
        origin[node] = "moved"
    node_scales = {}
    if path_scale:
        for node in used:
            if origin[node] == "model" and node in samples:
                phase = np.array([phase for phase, _ in samples[node]])
                h = np.array([h for _, h in samples[node]])
                node_scales[node] = own_scale(h, np.interp(phase, grid, used[node], period=1))
                used[node] = node_scales[node] * used[node]
                origin[node] = "own scale"
    for node, curve in (replace or {}).items():
        if node not in used or len(curve) != len(grid):
            raise BenchError(f"no loop node {node} on the wave grid to replace")
        used[node] = np.asarray(curve, dtype=float)
        origin[node] = "kicked"
    return dict(h=used, scale=scale, misfit=misfit, checks=checks, kicked=calibration,
                origin=origin, samples=samples, node_scales=node_scales)


def own_scale(measured, modelled):
    """Least-squares scale of a node's model onto its own kicks, from two kicks up."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    power = float(np.dot(modelled, modelled))
    if measured.shape != modelled.shape or len(measured) < 2 or power <= 0:
        raise BenchError("a node's own scale needs two kicks where the model is not zero")
    return float(np.dot(measured, modelled)) / power


# ------------------------------------------------------------------------------------------
# Figures of one corner
# ------------------------------------------------------------------------------------------

def measure_ring(ctx, case, bands, step=KICK_STEP, tag="", select=False):
    """Kick runs, node capacitance and the quiet cycle at the noise case's lock point, and
    with select a third run that kicks the tap gate and the group gates SELECT_KICKS times
    each."""
    band = bands[case["code"]]
    vctrl = case["vctrl"]
    supply = regulator_voltage(ctx, band.current)
    ring_ports, instances, gates, nets = loop_nets(band.code)
    nodes = [node for _, node in gates]
    period, reference, edges = ring_period(ctx, band, vctrl, supply, nets, f"period{tag}", step)
    first, second = kick_assignment(band.code, edges)
    jobs = [(first, f"kick_e1{tag}", True), (second, f"kick_path{tag}", False)]
    if select:
        jobs.append((select_assignment(edges, path_nodes(band.code)), f"kick_select{tag}",
                     False))
    with ThreadPoolExecutor(model_decks.WORKERS) as pool:
        runs = list(pool.map(
            lambda job: kick_run(ctx, band, vctrl, supply, job[0], nets, job[1], period,
                                 reference, step, job[2]), jobs))
    level = supply / 2
    selected = None
    if select:
        selected = dict(runs[2], **measured_sensitivity(runs[2], nodes, ring_ports, level))
        runs = runs[:2]
    kicked = []
    for run in runs:
        found = measured_sensitivity(run, nodes, ring_ports, level)
        kicked.append(dict(run, **found))
    response = supply_response(runs[0], level)
    period = kicked[0]["period"]
    waves_all = quiet_cycle(runs[0], kicked[0]["edges"], nets, ring_ports, WAVE_POINTS)
    per_fin = fin_capacitance(ctx, supply)
    caps = {node: node_capacitance(node, instances, ctx.netlist, per_fin) for node in nodes}
    bias = quiet_cycle(runs[0], kicked[0]["edges"], nets, ring_ports, NOISE_PHASES)
    return dict(band=band, vctrl=vctrl, supply=supply, period=period, kicked=kicked,
                waves={node: waves_all[node] for node in nodes}, caps=caps, per_fin=per_fin,
                bias=bias, response=response, nodes=nodes, ring_ports=ring_ports,
                selected=selected)


def ring_terms(ring, gate, halve_kicks=False, keep_phases=None, replace=None,
               path_scale=False):
    """White and flicker levels of the free ring from the chosen kicks and noise phases, in
    all and by node."""
    found = sensitivities(ring["kicked"], ring["waves"], ring["caps"], ring["period"],
                          ring["supply"] / 2, halve_kicks, replace, path_scale)
    phases = (np.arange(NOISE_PHASES) + 0.5) / NOISE_PHASES
    white, flicker = gate["white"], gate["flicker"]
    if keep_phases is not None:
        phases, white, flicker = phases[keep_phases], white[keep_phases], flicker[keep_phases]
    levels = sensitivity.ring_fractional_noise(found["h"], phases, gate["devices"], white,
                                               flicker)
    by_node = sensitivity.ring_noise_by_node(found["h"], phases, gate["devices"], white,
                                             flicker)
    return dict(found, **levels, by_node=by_node)


def jitter_figures(case, ring, terms, gate, loop, duty, flicker_scale=1.0):
    """Output jitter by source with every flicker density scaled by flicker_scale."""
    carrier = NOISE_RATIO * FREF
    white = sum(terms["white"].values())
    flicker = sum(terms["flicker"].values())
    ring_ssb = sensitivity.ring_ssb(NOISE_FREQUENCIES, carrier, white, flicker,
                                    FLICKER_REFERENCE, gate["exponent"], flicker_scale)
    mixed = {name: parts["white"] + flicker_scale * parts["flicker"]
             for name, parts in loop.items()}
    sources = noise.ring_output(case["params"], NOISE_FREQUENCIES, ring_ssb,
                                duty * mixed["pump"], mixed["filter"], mixed["regulator"],
                                ring["response"]["kvdd"])
    by_source = noise.jitter_by_source(NOISE_FREQUENCIES, sources, carrier)
    simulated = by_source["total"]
    extra = sum((value * 1e-12) ** 2 for value in UNSIMULATED_PS.values())
    by_source["total"] = float(np.sqrt(simulated ** 2 + extra))
    return dict(by_source=by_source, simulated=simulated, sources=sources)


def ring_share(case, ring, terms, gate, loop, duty):
    return jitter_figures(case, ring, terms, gate, loop, duty)["by_source"]["ring"]


def estimate(ctx, case, ring, duty, cost=None, tag=""):
    """Gate noise, loop noise and every jitter figure from one set of kick runs."""
    phases = (np.arange(NOISE_PHASES) + 0.5) / NOISE_PHASES
    white, flicker, devices, exponent = gate_noise(ctx, ring["band"].code, ring["bias"],
                                                   phases, tag)
    gate = dict(white=white, flicker=flicker, devices=devices, exponent=exponent)
    response = ring["response"]
    if response["conductance"] <= 0 or response["capacitance"] <= 0:
        raise BenchError(f"the ring's supply load reads {response['conductance']:.4g} S and "
                         f"{response['capacitance']:.4g} F")
    load = (response["current"] - response["conductance"] * ring["supply"],
            response["conductance"], response["capacitance"])
    loop = loop_noise(ctx, case["vctrl"], NOISE_RATIO, load, tag)
    if cost:
        cost.charge(f"noise, {NOISE_PHASES} phases")
    terms = ring_terms(ring, gate)
    halved_kicks = ring_terms(ring, gate, halve_kicks=True)
    halved_phases = ring_terms(ring, gate, keep_phases=np.arange(0, NOISE_PHASES, 2))
    figures = {scale: jitter_figures(case, ring, terms, gate, loop, duty, scale)
               for scale in (1.0,) + FLICKER_SCALES}
    return dict(gate=gate, loop=loop, terms=terms, figures=figures, duty=duty,
                halved_kicks=halved_kicks, halved_phases=halved_phases,
                shares={"kicks 50": ring_share(case, ring, terms, gate, loop, duty),
                        "kicks 25": ring_share(case, ring, halved_kicks, gate, loop, duty),
                        "phases 48": ring_share(case, ring, terms, gate, loop, duty),
                        "phases 24": ring_share(case, ring, halved_phases, gate, loop, duty)})


def ring_parts(case, ring, result):
    """The ring's jitter from its white noise alone and from each kind's flicker alone."""
    terms = result["terms"]
    white = dict(terms, flicker={kind: 0.0 for kind in terms["flicker"]})
    nmos = dict(terms, white={kind: 0.0 for kind in terms["white"]},
                flicker={kind: (value if kind == "nmos" else 0.0)
                         for kind, value in terms["flicker"].items()})
    pmos = dict(terms, white={kind: 0.0 for kind in terms["white"]},
                flicker={kind: (value if kind == "pmos" else 0.0)
                         for kind, value in terms["flicker"].items()})
    return {name: ring_share(case, ring, part, result["gate"], result["loop"], result["duty"])
            for name, part in (("white", white), ("nmos flicker", nmos), ("pmos flicker", pmos))}


# Kind of each loop node, in loop order from the start gate
NODE_KINDS = (("start nand2f",   r"n0"),
              ("element mid",    r"xd\d+\.mid"),
              ("element output", r"e\d+"),
              ("tap gate",       r"t\d+"),
              ("group nand4",    r"or\d+"),
              ("group nand2f",   r"ors\d+"),
              ("sum nand4",      r"tap"))


def node_kind(node):
    for kind, pattern in NODE_KINDS:
        if re.fullmatch(pattern, str(node)):
            return kind
    raise BenchError(f"{node!r} is not a loop node")


def node_shares(terms, parts):
    """Each loop node's part of the ring's white and flicker levels, and of its jitter.

    parts holds the ring's jitter (s) from its white noise alone and from each kind's
    flicker alone. Jitter power is linear in the levels and the flicker of both kinds has
    one spectrum, so a node's power is its share of each level times that level's power.
    The jitter is the root of that power, negative where the node's part is.
    """
    white_total = sum(terms["white"].values())
    flicker_total = sum(terms["flicker"].values())
    if not (math.isfinite(white_total) and math.isfinite(flicker_total)
            and white_total > 0 and flicker_total > 0):
        raise BenchError("the ring shows no white or no flicker noise")
    if not terms["by_node"]:
        raise BenchError("the ring's noise is split over no node")
    power = {name: value ** 2 for name, value in parts.items()}
    if "white" not in power or not any(name.endswith("flicker") for name in power):
        raise BenchError("the ring's jitter is not split into white and flicker")
    white_power = power["white"]
    flicker_power = sum(value for name, value in power.items() if name.endswith("flicker"))
    rows = []
    for node, levels in terms["by_node"].items():
        white = sum(levels["white"].values()) / white_total
        flicker = sum(levels["flicker"].values()) / flicker_total
        if not (math.isfinite(white) and math.isfinite(flicker)):
            raise BenchError(f"{node}: its noise is not finite")
        node_power = white * white_power + flicker * flicker_power
        rows.append(dict(node=node, kind=node_kind(node), origin=terms["origin"][node],
                         white=white, flicker=flicker,
                         jitter=math.copysign(math.sqrt(abs(node_power)), node_power)))

    # the parts must add up to the levels they split
    for name in ("white", "flicker"):
        total = sum(row[name] for row in rows)
        if abs(total - 1) > 1e-6:
            raise BenchError(f"the nodes' {name} parts add to {100 * total:.4f} % of the ring's")
    return rows


def kind_shares(rows):
    """The node rows summed by node kind, in the order of NODE_KINDS."""
    kinds = {}
    for row in rows:
        entry = kinds.setdefault(row["kind"], dict(kind=row["kind"], nodes=[], white=0.0,
                                                   flicker=0.0, power=0.0))
        entry["nodes"].append(row["node"])
        entry["white"] += row["white"]
        entry["flicker"] += row["flicker"]
        entry["power"] += math.copysign(row["jitter"] ** 2, row["jitter"])
    order = [kind for kind, _ in NODE_KINDS]
    result = []
    for entry in sorted(kinds.values(), key=lambda entry: order.index(entry["kind"])):
        power = entry.pop("power")
        result.append(dict(entry, jitter=math.copysign(math.sqrt(abs(power)), power)))
    return result


def node_figures(rows):
    """Each node's share of the ring's white noise in %, as ring_white_xd1_mid_pct."""
    figures = {}
    for row in rows:
        name = "ring_white_" + re.sub(r"\W", "_", row["node"]) + "_pct"
        if name in figures:
            raise BenchError(f"two loop nodes print as {name}")
        figures[name] = 100 * row["white"]
    return figures


def print_nodes(rows, ring_seconds):
    log = lambda text: print(f"  {text}", file=sys.stderr)
    log("ring noise by node (h kicked, moved from the kicked node of its kind, or the "
        "waveform model; jitter parts add in power)")
    log(f"  {'node':10s} {'kind':15s} {'h':8s} {'white':>8s} {'flicker':>8s} {'ps rms':>8s}")
    for row in rows:
        log(f"  {row['node']:10s} {row['kind']:15s} {row['origin']:8s} "
            f"{100 * row['white']:6.1f} % {100 * row['flicker']:6.1f} % "
            f"{row['jitter'] * 1e12:8.3f}")
    log("ring noise by node kind")
    log(f"  {'kind':15s} {'nodes':>5s} {'white':>8s} {'flicker':>8s} {'ps rms':>8s}")
    for entry in kind_shares(rows):
        log(f"  {entry['kind']:15s} {len(entry['nodes']):5d} {100 * entry['white']:6.1f} % "
            f"{100 * entry['flicker']:6.1f} % {entry['jitter'] * 1e12:8.3f}")
    modelled = [row for row in rows if row["origin"] == "model"]
    power = sum(math.copysign(row["jitter"] ** 2, row["jitter"]) for row in modelled)
    log(f"select path on the waveform model: {100 * sum(row['white'] for row in modelled):.1f} % "
        f"of the white, {100 * sum(row['flicker'] for row in modelled):.1f} % of the flicker, "
        f"{math.sqrt(max(power, 0.0)) * 1e12:.3f} of {ring_seconds * 1e12:.3f} ps rms")


def print_jitter(case, ring, result):
    log = lambda text: print(f"  {text}", file=sys.stderr)
    terms = result["terms"]
    response = ring["response"]
    log(f"ring band {ring['band'].code} at {ring['vctrl']:.3f} V on an ideal {ring['supply']:.4f} V "
        f"supply (the regulator's operating point): period {ring['period'] * 1e12:.2f} ps")
    for run in ring["kicked"]:
        spacing = np.diff(run["kicks"]) / run["period"]
        log(f"kick run {run['name']}: {len(run['h'])} kicks of {KICK_CHARGE * 1e18:.0f} aC, "
            f"{spacing.min():.3f} to {spacing.max():.3f} periods apart, fit residual "
            f"{run['residual'] * 1e15:.2f} fs")
    for node, check in terms["checks"].items():
        log(f"sensitivity {node:8s} {check['count']:2d} kicks rms {check['measured_rms']:8.2f} "
            f"s/C, model {check['model_rms']:8.2f} s/C, misfit {100 * check['misfit']:5.1f} %")
    for node in terms["kicked"]:
        curve = terms["h"][node]
        log(f"sensitivity {node} over the cycle: mean {np.mean(curve):.2f} s/C, rms "
            f"{np.sqrt(np.mean(curve ** 2)):.2f} s/C")
    log(f"waveform model scaled by {terms['scale']:.3f} to the kicks of "
        f"{' and '.join(terms['kicked'])}, misfit {100 * terms['misfit']:.1f} %; kicked "
        f"sensitivity used for every element node (moved onto its own edges), the model for "
        f"the select path")
    caps = ", ".join(f"{node} {value * 1e15:.2f}" for node, value in ring["caps"].items())
    log(f"node capacitance (fF): {caps}")
    log(f"supply gain {response['kvdd'] / 1e9:.3f} GHz/V; ring load on the regulator "
        f"{response['current'] * 1e3:.3f} mA, {response['conductance'] * 1e3:.3f} mS, "
        f"{response['capacitance'] * 1e12:.3f} pF; pump on {result['duty'] * 100:.2f} % of a cycle")
    white = sum(terms["white"].values())
    log(f"ring fractional noise: white {white:.4g} /Hz, flicker at "
        f"{FLICKER_REFERENCE / 1e6:g} MHz nmos {terms['flicker'].get('nmos', 0):.4g} /Hz, "
        f"pmos {terms['flicker'].get('pmos', 0):.4g} /Hz, slope f^-{result['gate']['exponent']:.3f}")
    log("random jitter 10 kHz to 125 MHz at 1.5 GHz, an estimate from device noise; flicker from "
        "the BSIM-CMG defaults NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7, since the kit's cards "
        "hold no noise parameters")
    for name, value in result["figures"][1.0]["by_source"].items():
        if name != "total":
            log(f"jitter {name:22s} {value * 1e12:.3f} ps rms")
    for name, value in UNSIMULATED_PS.items():
        log(f"jitter {name:22s} {value:.3f} ps rms, the plan's allocation, not simulated")
    log("jitter reference clock        not included: an ideal source outside the IP")
    parts = ring_parts(case, ring, result)
    for name, value in parts.items():
        log(f"jitter ring, {name:16s} {value * 1e12:.3f} ps rms")
    for name, value in result["shares"].items():
        log(f"ring share at {name:10s} {value * 1e12:.3f} ps rms")
    for scale in (FLICKER_SCALES[0], 1.0, FLICKER_SCALES[1]):
        figures = result["figures"][scale]
        log(f"jitter total, flicker x{scale:<4g}  {figures['by_source']['total'] * 1e12:.3f} ps "
            f"rms ({figures['simulated'] * 1e12:.3f} ps simulated)")
    rows = node_shares(terms, parts)
    print_nodes(rows, result["figures"][1.0]["by_source"]["ring"])
    return rows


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
# Select path kicked against its waveform model
# ------------------------------------------------------------------------------------------

def node_samples(run):
    """Phases and sensitivities of a run's kicks by node, in phase order."""
    samples = {}
    for index, node in enumerate(run["assignment"]):
        samples.setdefault(node, []).append((run["phase"][index], run["h"][index]))
    result = {}
    for node, values in samples.items():
        values.sort()
        result[node] = (np.array([phase for phase, _ in values]),
                        np.array([h for _, h in values]))
    return result


def select_nodes(samples, model_h):
    """Each kicked node's sensitivity against the model at the bench's scale, at the same
    phases, with its own scale from all its kicks, from alternate halves of them, and the
    curves that the kicks give."""
    grid = (np.arange(WAVE_POINTS) + 0.5) / WAVE_POINTS
    rows, curves, alternate, scaled = {}, {}, {}, {}
    for node, (phase, h) in samples.items():
        if len(h) < 8:
            raise BenchError(f"{node}: {len(h)} kicks, too few to check the model")
        modelled = np.interp(phase, grid, model_h[node], period=1)
        scale = own_scale(h, modelled)
        rms = lambda values: float(np.sqrt(np.mean(values ** 2)))
        rows[node] = dict(count=len(h), kicked_rms=rms(h), model_rms=rms(modelled),
                          scale=scale, scale_even=own_scale(h[::2], modelled[::2]),
                          scale_odd=own_scale(h[1::2], modelled[1::2]),
                          misfit=rms(h - modelled) / rms(h),
                          misfit_scaled=rms(h - scale * modelled) / rms(h))
        curves[node] = sensitivity.periodic_interp(phase, h, grid)
        alternate[node] = sensitivity.periodic_interp(phase[::2], h[::2], grid)
        scaled[node] = scale * model_h[node]
    return rows, curves, alternate, scaled


def select_check(case, ring, result):
    """The select-path run's kicks against the waveform model, and the ring share and
    rj_rms_ps with the model, with the kicks and with each node's own scale."""
    gate, loop, duty = result["gate"], result["loop"], result["duty"]
    samples = node_samples(ring["selected"])
    nodes = path_nodes(ring["band"].code)
    if any(node not in samples for node in nodes):
        raise BenchError(f"the select-path run kicks {sorted(samples)}, not each of {nodes}")
    samples = {node: samples[node] for node in nodes}
    model_terms = ring_terms(ring, gate)
    rows, curves, alternate, scaled = select_nodes(samples, model_terms["h"])
    bench_scaled = ring_terms(ring, gate, path_scale=True)
    for node, row in rows.items():
        row["bench_scale"] = bench_scaled["node_scales"].get(node)

    variants = [("waveform model at the bench's scale", model_terms)]
    variants += [(f"{node} kicked", ring_terms(ring, gate, replace={node: curve}))
                 for node, curve in curves.items()]
    bench_curves = {node: bench_scaled["h"][node] for node in rows
                    if node in bench_scaled["node_scales"]}
    variants += [("all three kicked", ring_terms(ring, gate, replace=curves)),
                 ("all three kicked, alternate kicks",
                  ring_terms(ring, gate, replace=alternate)),
                 ("model at each node's own scale from these kicks",
                  ring_terms(ring, gate, replace=scaled)),
                 ("model at each node's own scale from the bench's kicks",
                  ring_terms(ring, gate, replace=bench_curves)),
                 ("the same with n0 and tap at their own scale too", bench_scaled)]
    shares = []
    for name, terms in variants:
        figures = jitter_figures(case, ring, terms, gate, loop, duty)["by_source"]
        white = sum(terms["white"].values())
        white_share = {node: sum(terms["by_node"][node]["white"].values()) / white
                       for node in rows}
        shares.append(dict(name=name, ring=figures["ring"], total=figures["total"],
                           white=white_share))
    return rows, shares


def select_lines(rows, shares, limits):
    """The record of the select-path check."""
    lines = ["  sensitivity at the kicks' phases (model at the bench's scale; own scale is the "
             "least-squares scale of the model onto a node's kicks)",
             f"    {'node':6s} {'kicks':>5s} {'kicked':>9s} {'model':>9s} {'model/kicked':>12s} "
             f"{'own scale':>9s} {'even':>6s} {'odd':>6s} {'bench':>6s} {'misfit':>7s} "
             f"{'scaled':>7s}",
             f"    {'':6s} {'':5s} {'s/C rms':>9s} {'s/C rms':>9s} {'':12s} {'':9s} {'':6s} "
             f"{'':6s} {'5 kicks':>6s} {'':7s} {'misfit':>7s}"]
    for node, row in rows.items():
        bench = f"{row['bench_scale']:6.3f}" if row["bench_scale"] is not None else f"{'none':>6s}"
        lines.append(f"    {node:6s} {row['count']:5d} {row['kicked_rms']:9.1f} "
                     f"{row['model_rms']:9.1f} {row['model_rms'] / row['kicked_rms']:12.3f} "
                     f"{row['scale']:9.3f} {row['scale_even']:6.3f} {row['scale_odd']:6.3f} "
                     f"{bench} {100 * row['misfit']:6.1f}% {100 * row['misfit_scaled']:6.1f}%")
    nodes = list(rows)
    lines += ["  ring share and rj_rms_ps by the sensitivity of the three nodes, with each node's "
              "part of the ring's white noise",
              f"    {'sensitivity':60s} {'ring ps':>8s} {'rj ps':>7s} "
              + " ".join(f"{node:>6s}" for node in nodes)]
    for share in shares:
        lines.append(f"    {share['name']:60s} {share['ring'] * 1e12:8.3f} "
                     f"{share['total'] * 1e12:7.3f} "
                     + " ".join(f"{100 * share['white'][node]:5.1f}%" for node in nodes))
    by_name = {share["name"]: share for share in shares}
    kicked = by_name["all three kicked"]
    margin = margin_to(limits["rj_rms_ps"], kicked["total"] * 1e12)
    lines += ["  rj_rms_ps against the three nodes kicked, each move as a share of a tenth of "
              f"the margin ({margin:.4f} ps at the kicked figure)",
              f"    {'sensitivity':60s} {'rj ps':>7s} {'move ps':>8s} {'of tenth':>8s} "
              f"{'ring move':>9s}"]
    for share in shares:
        if share is kicked:
            continue
        move = (share["total"] - kicked["total"]) * 1e12
        lines.append(f"    {share['name']:60s} {share['total'] * 1e12:7.3f} {move:+8.4f} "
                     f"{abs(move) / (STUDY_SHARE * margin):8.2f} "
                     f"{100 * (share['ring'] / kicked['ring'] - 1):+8.1f}%")
    return lines


# ------------------------------------------------------------------------------------------
# The jitter bench's figures, and their halving study
# ------------------------------------------------------------------------------------------

def bench_jitter(ctx, case, bands, cost, plot=None):
    """Jitter figures at the noise case: a dict of case (ratio, code, vctrl, params) and the
    measured bands by code, each with code, current and frequency(vctrl)."""
    ring = measure_ring(ctx, case, bands)
    cost.charge(f"kick decks at {KICK_STEP * 1e12:g} ps")
    duty = reset_width(ctx) * FREF
    cost.charge("reset width")
    result = estimate(ctx, case, ring, duty, cost)
    rows = print_jitter(case, ring, result)
    if plot:
        plot_noise(plot, NOISE_FREQUENCIES, result["figures"][1.0]["sources"], NOISE_RATIO * FREF)
    return dict(bench_figures(result["figures"]), **node_figures(rows))


def figure_name(source):
    """Printed name of one source's share, as rj_pump_and_bias_ps for "pump and bias"."""
    words = re.findall(r"[a-z0-9]+", str(source).lower())
    if not words:
        raise BenchError(f"no figure name for the source {source!r}")
    return "rj_" + "_".join(words) + "_ps"


def bench_figures(figures):
    """rj_rms_ps, the totals at flicker x0.1 and x10, and the share of every simulated
    source, in ps, from the figures of estimate() by flicker scale."""
    wanted = (1.0,) + FLICKER_SCALES
    missing = [scale for scale in wanted if "total" not in figures.get(scale, {}).get(
        "by_source", {})]
    if missing:
        raise BenchError(f"no jitter total at flicker x{', x'.join(map(str, missing))}")
    result = {"rj_rms_ps": figures[1.0]["by_source"]["total"] * 1e12,
              "rj_flicker_low_ps": figures[FLICKER_SCALES[0]]["by_source"]["total"] * 1e12,
              "rj_flicker_high_ps": figures[FLICKER_SCALES[1]]["by_source"]["total"] * 1e12}
    for source, seconds in figures[1.0]["by_source"].items():
        if source == "total":
            continue
        name = figure_name(source)
        if name in result:
            raise BenchError(f"two sources print as {name}")
        result[name] = seconds * 1e12
    for name, value in result.items():
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"{name} reads {value!r}")
    return result


def chosen_settings():
    return (f"kick decks {KICK_STEP * 1e12:g} ps with {KICK_COUNT} kicks, .noise at "
            f"{NOISE_PHASES} phases")


def step_rows(ctx, case, bands, halved_case, limits, cost):
    """Kick decks at the chosen step and half of it, .noise at the chosen number of phases and
    half of them, at the chosen table's noise case; and the jitter of the halved table's
    noise case on the chosen kicks and noise. Returns the study lines, the study rows, and
    rj_rms_ps of the chosen and of the halved table."""
    duty = reset_width(ctx) * FREF
    cost.charge("reset width")
    results = {}
    for tag, step in (("", KICK_STEP), ("_half", KICK_STEP / 2)):
        ring = measure_ring(ctx, case, bands, step, tag)
        cost.charge(f"kick decks at {step * 1e12:g} ps")
        results[tag] = (ring, estimate(ctx, case, ring, duty, cost, tag))
    ring, chosen = results[""]
    print_jitter(case, ring, chosen)
    rj = lambda result: result["figures"][1.0]["by_source"]["total"] * 1e12
    table = jitter_figures(halved_case, ring, chosen["terms"], chosen["gate"], chosen["loop"],
                           duty)["by_source"]["total"] * 1e12

    # 24 alternate phases of the chosen 48, through the whole loop
    halved = jitter_figures(case, ring, chosen["halved_phases"], chosen["gate"], chosen["loop"],
                            duty)["by_source"]["total"] * 1e12
    few_kicks = jitter_figures(case, ring, chosen["halved_kicks"], chosen["gate"],
                               chosen["loop"], duty)["by_source"]["total"] * 1e12
    lines = []
    kick_rows = study_rows(limits, {"rj_rms_ps": rj(chosen)},
                           {"rj_rms_ps": rj(results["_half"][1])})
    lines += study_lines(f"kick decks, {KICK_STEP * 1e12:g} ps against {KICK_STEP * 0.5e12:g} ps "
                         f"({ring['period'] / KICK_STEP:.0f} and "
                         f"{2 * ring['period'] / KICK_STEP:.0f} steps a cycle)", kick_rows)
    count_rows = study_rows(limits, {"rj_rms_ps": rj(chosen)}, {"rj_rms_ps": few_kicks})
    lines += study_lines(f"kicks, {KICK_COUNT} against the alternate {KICK_COUNT // 2}",
                         count_rows)
    noise_rows = study_rows(limits, {"rj_rms_ps": rj(chosen)}, {"rj_rms_ps": halved})
    lines += study_lines(f".noise decks, {NOISE_PHASES} against the alternate "
                         f"{NOISE_PHASES // 2} phases", noise_rows)
    return lines, kick_rows + count_rows + noise_rows, rj(chosen), table
