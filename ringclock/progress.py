# ==========================================================================================
# progress.py : stage lines and figures beside their limits
# ==========================================================================================

import math
import pathlib
import resource
import sys
import time
import tomllib

ROOT   = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ringclock.limits.toml"
START  = time.monotonic()


class ProgressError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------
# CPU and wall time so far
# ------------------------------------------------------------------------------------------

def cpu_seconds(usage=resource.getrusage):
    """User and system time of this process and of every child it has waited for."""
    own = usage(resource.RUSAGE_SELF)
    children = usage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def stage_line(part, cpu, wall):
    return f"  {part} done: {cpu:.0f} s of CPU and {wall:.0f} s of wall time so far"


def stage(part, stream=None):
    print(stage_line(part, cpu_seconds(), time.monotonic() - START),
          file=stream or sys.stderr, flush=True)


# ------------------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------------------

def bound(row, key):
    value = row.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ProgressError(f"row {row.get('name', '?')}: {key} {value!r} is not a number")
    return float(value)


def bench_limits(bench, path=LIMITS):
    """{figure: row} for every row of the locked limits that one bench's figure holds."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ProgressError(f"cannot read the limits: {error}") from error
    rows = {}
    for row in table.get("spec", []):
        figure = str(row.get("figure", ""))
        if not figure.startswith(f"{bench}."):
            continue
        if bound(row, "min") is None and bound(row, "max") is None:
            raise ProgressError(f"row {row.get('name', '?')} has neither min nor max")
        rows[figure.split(".", 1)[1]] = row
    if not rows:
        raise ProgressError(f"the limits hold no row of the {bench} bench")
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if bound(row, "min") is not None:
        parts.append(f"at least {bound(row, 'min'):g}{unit}")
    if bound(row, "max") is not None:
        parts.append(f"at most {bound(row, 'max'):g}{unit}")
    text = " and ".join(parts)
    if row.get("corners"):
        text += f", {' and '.join(row['corners'])} only"
    return text


# ------------------------------------------------------------------------------------------
# Figures beside their limits
# ------------------------------------------------------------------------------------------

def figure_lines(figures, rows):
    """A table of every printed figure with its row and limit."""
    body = []
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ProgressError(f"{name} = {value!r} is not a number")
        row = rows.get(name)
        body.append((name, f"{value:.6g}", row["name"] if row else "-",
                     limit_text(row) if row else "no row"))
    header = ("figure", "value", "row", "limit")
    widths = [max(len(line[column]) for line in [header, *body]) for column in range(4)]
    return ["  " + "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
            for line in [header, *body]]


def show(bench, figures, path=LIMITS, stream=None):
    """Print the figure table; a limits file that cannot be read is reported, not raised,
    because the figures above are already printed for signoff."""
    stream = stream or sys.stderr
    try:
        lines = figure_lines(figures, bench_limits(bench, path))
    except ProgressError as error:
        print(f"  limits not shown: {error}", file=stream, flush=True)
        return False
    print("\n".join(lines), file=stream, flush=True)
    return True
