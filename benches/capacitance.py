#!/usr/bin/env python3
# ==========================================================================================
# capacitance.py : on-chip capacitance of the built netlists
# ==========================================================================================

import argparse
import ast
import operator
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ringclock import netlist  # noqa: E402

TOP = "ringclock"
DENSITY = 10e-15
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"(?<![a-z_\d.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?"
                    r"(?:farad|ohms?|f)?(?![a-z_\d.])", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


class CapacitanceError(ValueError):
    pass


# ------------------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------------------

def spice_value(text, params=None):
    """A SPICE value or braced expression as a number, with params for the names in it."""
    params = {key.lower(): value for key, value in (params or {}).items()}
    body = text.strip()
    if body.startswith("{") and body.endswith("}"):
        body = body[1:-1]
    elif body.startswith("'") and body.endswith("'"):
        body = body[1:-1]
    body = body.lower()
    if not body:
        raise CapacitanceError(f"empty value {text!r}")

    def number(match):
        value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
        return repr(value)

    expression = NUMBER.sub(number, body)
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError as error:
        raise CapacitanceError(f"value {text!r} is not a number or expression") from error

    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in params:
                raise CapacitanceError(f"value {text!r} names an unknown parameter {node.id}")
            return float(params[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.operand))
        raise CapacitanceError(f"value {text!r} is not a number or expression")

    try:
        return evaluate(tree)
    except ZeroDivisionError as error:
        raise CapacitanceError(f"value {text!r} divides by zero") from error


# ------------------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------------------

def capacitor_value(tokens, path, line):
    """The value of a capacitor line, braces and all, and the tokens after it."""
    if len(tokens) < 4:
        raise CapacitanceError(f"{path}: capacitor without a value: {line}")
    if not tokens[3].startswith("{"):
        return tokens[3], tokens[4:]
    for index in range(3, len(tokens)):
        if tokens[index].endswith("}"):
            return " ".join(tokens[3:index + 1]), tokens[index + 1:]
    raise CapacitanceError(f"{path}: unclosed brace in {line}")


def read_subcircuits(paths):
    """Every subcircuit in the files: its capacitors, wire-load caps and instances."""
    cells = {}
    for path in paths:
        path = pathlib.Path(path)
        if not path.exists():
            raise CapacitanceError(f"netlist {path} does not exist")
        current = None
        for line in netlist.logical_lines(path.read_text()):
            tokens = line.split()
            word = tokens[0].lower()
            if word == ".subckt":
                if len(tokens) < 2:
                    raise CapacitanceError(f"{path}: .subckt without a name")
                current = {"caps": [], "wires": 0, "instances": [], "file": path.name}
                cells[tokens[1].lower()] = current
            elif word == ".ends":
                current = None
            elif current is None or word.startswith("."):
                continue
            elif word[0] == "c":
                value, rest = capacitor_value(tokens, path, line)
                if rest:
                    raise CapacitanceError(f"{path}: capacitor with parameters after its "
                                           f"value, not read: {line}")
                if value.replace(" ", "").lower() == "{cw}":
                    current["wires"] += 1
                else:
                    current["caps"].append((tokens[0], value))
            elif word[0] == "x":
                positional = [token for token in tokens[1:] if "=" not in token]
                if not positional:
                    raise CapacitanceError(f"{path}: instance without a subcircuit: {line}")
                current["instances"].append((tokens[0].lower(), positional[-1].lower()))
    return cells


def total_capacitance(cells, top=TOP):
    """Nominal capacitance under the top, counted once for every instance.

    Returns the total in farads, the wire-load caps counted apart, and each capacitor's
    share as (path, value).
    """
    shares = []
    wires = 0

    def walk(name, path, depth):
        nonlocal wires
        if depth > 20:
            raise CapacitanceError(f"subcircuits nest deeper than 20 levels at {path}")
        if name not in cells:
            raise CapacitanceError(f"subcircuit {name} is used in {path} but not defined")
        cell = cells[name]
        wires += cell["wires"]
        for element, value in cell["caps"]:
            farads = spice_value(value, {"c_scale": 1.0, "r_scale": 1.0})
            if not farads >= 0:
                raise CapacitanceError(f"capacitor {path}.{element} has a negative value")
            shares.append((f"{path}.{element}", farads))
        for instance, subcircuit in cell["instances"]:
            walk(subcircuit, f"{path}.{instance}", depth + 1)

    walk(top.lower(), top.lower(), 0)
    return sum(value for _, value in shares), wires, shares


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="on-chip capacitance of ringclock")
    parser.add_argument("--netlist", help="cell netlist, by default $SIGNOFF_NETLIST")
    parser.add_argument("--blocks", default=str(ROOT / "build" / "blocks"),
                        help="folder of the built block netlists")
    parser.add_argument("--directory", help="run folder for the log, by default $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    cell_netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not cell_netlist:
        raise CapacitanceError("no cell netlist: give --netlist or set SIGNOFF_NETLIST")
    blocks = sorted(pathlib.Path(args.blocks).glob("*.sp"))
    if not blocks:
        raise CapacitanceError(f"no block netlists in {args.blocks}: run make netlist")
    directory = pathlib.Path(args.directory or os.environ.get("SIGNOFF_DIR")
                             or ROOT / "runs" / "capacitance")
    directory.mkdir(parents=True, exist_ok=True)

    cells = read_subcircuits([cell_netlist] + blocks)
    total, wires, shares = total_capacitance(cells)
    lines = [f"{path:40s} {value * 1e12:10.3f} pF" for path, value in shares]
    area = total / DENSITY
    lines += ["",
              f"capacitors under {TOP}: {len(shares)}, total {total * 1e12:.3f} pF",
              f"wire-load caps left out: {wires}",
              f"area at 10 fF/um^2: {area:.0f} um^2 ({area * 1e-6:.4f} mm^2)"]
    (directory / "capacitance.log").write_text("\n".join(lines) + "\n")
    print(f"total_pf = {total * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CapacitanceError as error:
        print(f"capacitance bench failed: {error}", file=sys.stderr)
        sys.exit(1)
