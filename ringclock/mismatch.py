# ==========================================================================================
# mismatch.py : flattened netlists with an offset on every device
# ==========================================================================================

import hashlib
import math
import re

import numpy as np

from ringclock.netlist import logical_lines

# threshold sigma of a two-fin device; a device of nfin fins gets SIGMA_TWO_FINS*sqrt(2/nfin)
SIGMA_TWO_FINS = 15e-3

GLOBAL_NETS = {"0", "gnd"}
TWO_NODE = set("rclvibdfh")
FOUR_NODE = set("egsn")
OFFSET_PATTERN = re.compile(r"\bdelvtrand=0(?=\s|$)", re.IGNORECASE)
NFIN_PATTERN = re.compile(r"\bnfin=(\d+)(?=\s|$)", re.IGNORECASE)


class MismatchError(ValueError):
    pass


# ------------------------------------------------------------------------------------------
# Reading and flattening
# ------------------------------------------------------------------------------------------

def subcircuits(*texts):
    """Every .subckt of the given netlists, as name -> (ports, body lines)."""
    cells = {}
    for text in texts:
        name = None
        for line in logical_lines(text):
            tokens = line.split()
            word = tokens[0].lower()
            if word == ".subckt":
                if name is not None:
                    raise MismatchError(f"nested .subckt {tokens[1]} inside {name}")
                if len(tokens) < 2:
                    raise MismatchError(".subckt without a name")
                name = tokens[1].lower()
                ports = [token.lower() for token in tokens[2:]]
                if any("=" in port or port == "params:" for port in ports):
                    raise MismatchError(f"subcircuit {name} has parameters")
                body = []
            elif word == ".ends":
                if name is None:
                    raise MismatchError(".ends without .subckt")
                if name in cells:
                    raise MismatchError(f"subcircuit {name} is defined twice")
                cells[name] = (ports, body)
                name = None
            elif name is not None:
                body.append(line)
        if name is not None:
            raise MismatchError(f"subcircuit {name} has no .ends")
    return cells


def split_element(line):
    """Name, nodes and the rest of one element line."""
    tokens = line.split()
    letter = tokens[0][0].lower()
    if letter == "x":
        positional = [token for token in tokens[1:] if "=" not in token]
        if not positional:
            raise MismatchError(f"subcircuit call without a cell: {line}")
        count = len(positional) - 1
    elif letter in FOUR_NODE:
        count = 4
    elif letter in TWO_NODE:
        count = 2
    else:
        raise MismatchError(f"element letter not known: {line}")
    if len(tokens) < count + 1:
        raise MismatchError(f"too few nodes: {line}")
    return tokens[0], tokens[1:count + 1], tokens[count + 1:]


def flatten(cells, top, path="", nets=None, depth=0):
    """Element lines of cell top with every instance expanded, named by its instance path."""
    if top.lower() not in cells:
        raise MismatchError(f"no subcircuit {top}")
    if depth > 20:
        raise MismatchError(f"subcircuit {top} calls itself")
    ports, body = cells[top.lower()]
    nets = nets if nets is not None else {port: port for port in ports}

    def net(node):
        key = node.lower()
        if key in nets:
            return nets[key]
        if key in GLOBAL_NETS:
            return key
        return f"{path}.{key}" if path else key

    lines = []
    for line in body:
        if line.startswith("."):
            raise MismatchError(f"control line inside subcircuit {top}: {line}")
        name, nodes, rest = split_element(line)
        if name[0].lower() == "x":
            cell = rest[0].lower()
            if cell not in cells:
                raise MismatchError(f"{top} calls unknown subcircuit {rest[0]}")
            inner_ports = cells[cell][0]
            if len(inner_ports) != len(nodes):
                raise MismatchError(f"{name} in {top} gives {len(nodes)} nodes to {cell}, "
                                    f"which has {len(inner_ports)}")
            inner = {port: net(node) for port, node in zip(inner_ports, nodes)}
            lines += flatten(cells, cell, f"{path}.{name.lower()}" if path else name.lower(),
                             inner, depth + 1)
        else:
            full = f"{name[0]}.{path}.{name.lower()}" if path else name
            lines.append(" ".join([full, *(net(node) for node in nodes), *rest]))
    return lines


# ------------------------------------------------------------------------------------------
# Offsets
# ------------------------------------------------------------------------------------------

def sigma(nfin):
    if nfin < 1:
        raise MismatchError(f"nfin must be at least 1, not {nfin}")
    return SIGMA_TWO_FINS * math.sqrt(2 / nfin)


def offset(seed, instance, nfin):
    """Offset of one device instance, drawn from the seed and the instance's own name."""
    digest = hashlib.sha256(instance.lower().encode()).digest()
    generator = np.random.default_rng([int(seed), int.from_bytes(digest[:8], "little")])
    return float(generator.normal(0.0, sigma(nfin)))


def with_offsets(lines, seed):
    """The flat lines with delvtrand=0 of every device replaced by its own offset."""
    out, drawn = [], {}
    for line in lines:
        name = line.split()[0]
        if name[0].lower() != "n":
            out.append(line)
            continue
        if len(OFFSET_PATTERN.findall(line)) != 1:
            raise MismatchError(f"device without exactly one delvtrand=0: {line}")
        fins = NFIN_PATTERN.findall(line)
        if len(fins) != 1:
            raise MismatchError(f"device without exactly one nfin: {line}")
        value = offset(seed, name, int(fins[0]))
        drawn[name] = value
        out.append(OFFSET_PATTERN.sub(f"delvtrand={value:.6e}", line))
    if not drawn:
        raise MismatchError("no device to draw an offset for")
    return out, drawn


def flat_subcircuit(texts, top, seed=None):
    """One flat .subckt of top, nominal when seed is None, with offsets otherwise."""
    cells = subcircuits(*texts)
    lines = flatten(cells, top)
    drawn = {}
    if seed is not None:
        lines, drawn = with_offsets(lines, seed)
    ports = " ".join(cells[top.lower()][0])
    text = "\n".join([f".subckt {top.lower()} {ports}", *lines, f".ends {top.lower()}"]) + "\n"
    return text, drawn
