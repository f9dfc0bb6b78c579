#!/usr/bin/env python3
# ==========================================================================================
# model_decks.py : ring decks, loop conditions and bookkeeping shared by the model bench
# ==========================================================================================

import pathlib
import re
import resource
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402
from ringclock import measure, sim  # noqa: E402

# ------------------------------------------------------------------------------------------
# Loop and test conditions
# ------------------------------------------------------------------------------------------

FREF          = 250e6
NOISE_RATIO   = 12
OUTPUT_DIVIDE = 2
PRESET        = 0.30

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


