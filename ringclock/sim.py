# ==========================================================================================
# sim.py : ngspice runs for the benches
# ==========================================================================================

import math
import numbers
import os
import pathlib
import re
import subprocess
import threading
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ringclock.limits.toml"
OUTSIDE = ROOT / "ringclock" / "outside.toml"
CROSSINGS = ROOT / "ringclock" / "crossings.toml"


class SimulationError(RuntimeError):
    pass


def kit_root():
    """The kit's folder, from PDK_ROOT, which the machine's set-up gives."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the ASAP7 models can't be found")
    return pathlib.Path(root) / "asap7"


def osdi_path():
    return kit_root() / "models" / "osdi" / "bsimcmg.osdi"


def models_path():
    return kit_root() / "models" / "ngspice"


# ------------------------------------------------------------------------------------------
# Corner set-up
# ------------------------------------------------------------------------------------------

CORNER_FIELDS = ("name", "process", "vdd", "temp")


def corners():
    """The corners of the limits, and the extremes and crossings run outside CI."""
    found = {}
    for path in (LIMITS, OUTSIDE, CROSSINGS):
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        for corner in table.get("corner", []):
            missing = [field for field in CORNER_FIELDS if field not in corner]
            if missing:
                raise SimulationError(f"{path.name}: a corner lacks {', '.join(missing)}")
            if corner["name"] in found:
                raise SimulationError(f"{path.name}: corner {corner['name']} is given twice")
            found[corner["name"]] = corner
    return found


def standalone_header(corner_name, directory, wires=1):
    """Write the header that signoff gives a bench, for runs outside signoff."""
    corner = corners()[corner_name]
    params = corner.get("params", {})
    lines = [
        f"* {corner_name}",
        f".include {models_path() / ('7nm_' + corner['process'].upper() + '.pm')}",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param r_scale={params.get('r_scale', 1.0)}",
        f".param c_scale={params.get('c_scale', 1.0)}",
        f'.include "{ROOT / "spice" / f"wire{wires}.sp"}"',
    ]
    path = pathlib.Path(directory) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def standalone_netlist(directory):
    """Every built leaf cell in one file, as signoff hands it to a bench."""
    cells = sorted((ROOT / "build" / "cells").glob("*.sp"))
    if not cells:
        raise SimulationError("no built cells: run make netlist first")
    path = pathlib.Path(directory) / "cells.spice"
    path.write_text("".join(cell.read_text() for cell in cells))
    return path


class Context:
    """Corner, header, netlist and run folder of one bench run."""

    def __init__(self, corner, header, netlist, directory, vdd, temp):
        self.corner = corner
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.directory = pathlib.Path(directory)
        self.vdd = vdd
        self.temp = temp

    @classmethod
    def from_environment(cls, bench, corner=None, wires=1):
        """Inside signoff read its variables; outside, build them for the given corner."""
        if corner is None and "SIGNOFF_HEADER" in os.environ:
            return cls(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_HEADER"],
                       os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
        corner = corner or "tt"
        directory = ROOT / "runs" / bench / corner
        directory.mkdir(parents=True, exist_ok=True)
        table = corners()[corner]
        return cls(corner, standalone_header(corner, directory, wires),
                   standalone_netlist(directory), directory, table["vdd"], table["temp"])

    def includes(self, *blocks):
        """Deck lines that bring in the header, the cells and the named blocks."""
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        for block in blocks:
            path = ROOT / "build" / "blocks" / f"{block}.sp"
            if not path.exists():
                raise SimulationError(f"block {block} is not built: run make netlist")
            lines.append(f'.include "{path}"')
        return "\n".join(lines)


# ------------------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------------------

ERROR_PATTERN = re.compile(r"^\s*(error|fatal)|timestep too small|"
                           r"simulation\(s\) aborted|no such (vector|node)|unknown subckt",
                           re.IGNORECASE | re.MULTILINE)


# A ring deck whose stop lay off the picosecond grid (15.21046 ns) ended with "timestep too
# small" at its very last point, and the same deck stopped at 15.211 ns ran through. Every
# .tran line of a ring deck therefore stops on the grid.
STOP_GRID = 1e-12


def tran_stop(stop, grid=STOP_GRID):
    """Stop time rounded up to a whole number of grid steps.

    Float noise within a millionth of a step, as in 15.211000000000001 ns, is read as on the
    grid, so such a stop is not moved a whole step on.
    """
    for value in (stop, grid):
        if (not isinstance(value, numbers.Real) or isinstance(value, bool)
                or not math.isfinite(value) or value <= 0):
            raise ValueError(f"transient stop {stop!r} on grid {grid!r} is not a positive time")
    steps = max(1, math.ceil(round(stop / grid, 6)))
    return steps / (1 / grid)


def write_spiceinit(directory):
    """Write the run folder's .spiceinit, which loads the OSDI model, without a torn file.

    Benches start decks from several threads in one folder. A plain write truncates the file
    first, and an ngspice that starts in that moment reads it empty and runs without the
    device model, so the file is replaced whole, and only when its text changes.
    """
    text = f"set num_threads=1\nosdi {osdi_path()}\n"
    path = pathlib.Path(directory) / ".spiceinit"
    if path.exists() and path.read_text() == text:
        return
    spare = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    spare.write_text(text)
    os.replace(spare, path)


def run_deck(directory, name, text, timeout=None):
    """Run one deck in batch mode and return its log; any error raises."""
    directory = pathlib.Path(directory)
    write_spiceinit(directory)
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    log = directory / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log}")
    match = ERROR_PATTERN.search(output)
    if match:
        raise SimulationError(f"{name}: '{match.group(0).strip()}' in {log}")
    return output


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of the given vectors as time and value arrays."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"missing simulation output {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], data[:, 1::2]


def require_end(time, stop, name):
    """ngspice can stop a transient early and still exit 0."""
    if len(time) == 0 or time[-1] < stop * (1 - 1e-6):
        reached = time[-1] if len(time) else 0.0
        raise SimulationError(f"{name}: transient ended at {reached:.4g} s of {stop:.4g} s")
