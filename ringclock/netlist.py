# ==========================================================================================
# netlist.py : build every netlist and add the wire load
# ==========================================================================================

import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

from ringclock import progress

ROOT = pathlib.Path(__file__).resolve().parent.parent
SYMBOL_DIR = ROOT / "xschem"
CELL_DIR = ROOT / "xschem" / "cells"
BLOCK_DIR = ROOT / "spice" / "blocks"
BUILD = ROOT / "build"

# nodes taken by each element letter; X and N are read by their own rules
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2,
              "e": 4, "g": 4, "f": 2, "h": 2, "s": 4, "m": 4}
GLOBAL_NETS = {"0", "gnd"}


def logical_lines(text):
    """Join continuation lines and drop comments, keeping the line order."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing before it")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped.split(";")[0].split("$ ")[0])
    return lines


def element_nodes(line):
    tokens = line.split()
    letter = tokens[0][0].lower()
    if letter == "x":
        positional = [t for t in tokens[1:] if "=" not in t]
        if len(positional) < 1:
            raise ValueError(f"subcircuit call without a name: {line}")
        return positional[:-1]
    if letter == "n":
        return tokens[1:5]
    if letter in NODE_COUNT:
        count = NODE_COUNT[letter]
        if len(tokens) < count + 1:
            raise ValueError(f"too few nodes: {line}")
        return tokens[1:count + 1]
    raise ValueError(f"element letter not known to the wire-load script: {line}")


def add_wire_load(text):
    """Put one {cw} capacitor on every local net of every subcircuit."""
    out = []
    lines = logical_lines(text)
    ports = None
    local = []
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            tokens = line.split()
            names = []
            for token in tokens[2:]:
                if token.lower() == "params:" or "=" in token:
                    break
                names.append(token.lower())
            ports = set(names)
            local = []
            out.append(line)
            continue
        if word == ".ends":
            if ports is None:
                raise ValueError(".ends without .subckt")
            for net in local:
                out.append(f"Cwire_{net} {net} 0 {{cw}}")
            ports = None
            out.append(line)
            continue
        if ports is not None and not word.startswith("."):
            for node in element_nodes(line):
                key = node.lower()
                if key in ports or key in GLOBAL_NETS or key in (n.lower() for n in local):
                    continue
                local.append(node)
        if word == ".end":
            continue
        out.append(line)
    if ports is not None:
        raise ValueError("subcircuit without .ends")
    return "\n".join(out) + "\n"


def netlist_schematic(schematic, destination):
    """Netlist one xschem leaf cell as a subcircuit."""
    home = pathlib.Path(os.environ.get("HOME") or tempfile.gettempdir())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        name = schematic.stem + ".spice"
        command = ["xschem", "-n", "-s", "-q", "-x",
                   "--tcl", "set top_is_subckt 1; set undo_type memory; "
                   f"append XSCHEM_LIBRARY_PATH :{SYMBOL_DIR}",
                   "-o", work, "-N", name, str(schematic)]
        result = subprocess.run(command, capture_output=True, text=True, cwd=schematic.parent)
        produced = pathlib.Path(work) / name
        if result.returncode != 0 or not produced.exists():
            raise RuntimeError(f"xschem failed on {schematic}: {result.stderr.strip()}")
        text = produced.read_text()
    if f".subckt {schematic.stem} " not in text.lower() + " ":
        raise RuntimeError(f"{schematic} gave no subcircuit {schematic.stem}")
    destination.write_text(add_wire_load(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the netlists with wire load")
    parser.add_argument("--out", default=str(BUILD))
    parser.add_argument("names", nargs="*", help="build only these cells and blocks")
    args = parser.parse_args(argv)
    wanted = set(args.names)
    out = pathlib.Path(args.out)
    (out / "cells").mkdir(parents=True, exist_ok=True)
    (out / "blocks").mkdir(parents=True, exist_ok=True)

    cells = [path for path in sorted(CELL_DIR.glob("*.sch")) if not wanted or path.stem in wanted]
    for schematic in cells:
        netlist_schematic(schematic, out / "cells" / (schematic.stem + ".sp"))

    blocks = [path for path in sorted(BLOCK_DIR.glob("*.sp")) if not wanted or path.stem in wanted]
    for block in blocks:
        (out / "blocks" / block.name).write_text(add_wire_load(block.read_text()))

    shown = out.resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    print(f"netlists: {len(cells)} cells, {len(blocks)} blocks in {shown}")
    progress.stage("netlists")
    return 0


if __name__ == "__main__":
    sys.exit(main())
