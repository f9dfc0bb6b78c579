# ==========================================================================================
# cirecord.py : one committed record of a CI run
# ==========================================================================================

import argparse
import csv
import datetime
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import textwrap
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "ringclock.toml"
OUTPUT = ROOT / "doc" / "results" / "ci-run.txt"
TIMING = ROOT / "build" / "ci-time.txt"
TARGET = "make ci-record"

# The CPU line of each bench that prints one, last match in its log. Every figure is the
# user and system time of the bench's simulator children.
CPU_PATTERNS = (
    re.compile(r"^ring: ngspice cpu ([0-9.]+) s", re.MULTILINE),
    re.compile(r"^\[bench\] CPU: .*\btotal ([0-9.]+) s", re.MULTILINE),
    re.compile(r"^child cpu time ([0-9.]+) s", re.MULTILINE),
    re.compile(r"^\w+: ([0-9.]+) s of ngspice CPU", re.MULTILINE),
    re.compile(r"^cpu time of the simulations: ([0-9.]+) s", re.MULTILINE),
)

TIMING_KEYS = ("user_s", "system_s", "wall_s", "exit")

# A figure line as the benches print it; a line of this shape whose value is no number is
# garbled and stops the record.
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.MULTILINE)


class RecordError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------------------

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{where}: {value!r} is not a number")
    return float(value)


def load_report(folder):
    """report.json of one signoff run, refused unless it holds a verdict and figures."""
    path = pathlib.Path(folder) / "report.json"
    if not path.is_file():
        raise RecordError(f"no report at {path}: run signoff first")
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise RecordError(f"{path} is not JSON: {error}") from error
    if not isinstance(report, dict):
        raise RecordError(f"{path} does not hold an object")
    for key in ("verdict", "checks", "figures"):
        if key not in report:
            raise RecordError(f"{path} has no {key}")
    if not isinstance(report["checks"], dict) or not isinstance(report["figures"], dict):
        raise RecordError(f"{path}: checks and figures must be objects")
    if not report["figures"]:
        raise RecordError(f"{path} holds no figures")
    for name, value in report["figures"].items():
        number(value, f"{path.name} figure {name}")
    for check, body in report["checks"].items():
        if not isinstance(body, dict) or not isinstance(body.get("items", []), list):
            raise RecordError(f"{path.name}: check {check} is not an object with items")
        for name, figure in body.get("figures", {}).items():
            if not isinstance(figure, dict) or "value" not in figure:
                raise RecordError(f"{path.name}: figure {name} of {check} has no value")
            number(figure["value"], f"{path.name} figure {name} of {check}")
    if "spec" not in report["checks"]:
        raise RecordError(f"{path} has no spec check")
    return report


def load_values(folder):
    """spec/values.csv beside the report: each row's value at each corner."""
    path = pathlib.Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"no per-corner values at {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:4] != ["row", "where", "value", "unit"]:
            raise RecordError(f"{path}: header {header} is not row, where, value, unit")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(header):
                raise RecordError(f"{path} line {line}: {len(fields)} fields, "
                                  f"expected {len(header)}")
            row, where, value, unit = fields[:4]
            try:
                parsed = number(float(value), f"{path.name} line {line}")
            except ValueError as error:
                raise RecordError(f"{path} line {line}: value {value!r} is not a number") \
                    from error
            values.setdefault(row, []).append((where, parsed, unit))
    return values


def expand(text, variables):
    for name, value in variables.items():
        text = text.replace(f"${name}", str(value))
    return text


def load_limits(config):
    """Bounds of every row, from the configuration and the files it includes."""
    config = pathlib.Path(config)
    limits, pending, variables, name = {}, [config], {}, None
    while pending:
        path = pending.pop(0)
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"cannot read {path}: {error}") from error
        if name is None:
            name = table.get("name", config.stem)
            variables = table.get("vars", {})
        includes = table.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            pending.append(ROOT / expand(include, variables))
        for row in table.get("spec", []):
            limits[row["name"]] = row
    return limits, expand(name, variables)


def limit_text(row):
    if row is None:
        return "?"
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) or "none"


def bench_cpu(text):
    """CPU seconds that a bench log prints, or None when it prints none."""
    for pattern in CPU_PATTERNS:
        found = pattern.findall(text)
        if found:
            return float(found[-1])
    return None


def bench_logs(folder):
    """(run, bench, corner, CPU or None) for every bench run of the report's folder."""
    folder = pathlib.Path(folder)
    runs = [("spec", folder / "spec")]
    runs += [(f"fault {fault.name}", fault / "run" / "spec")
             for fault in sorted((folder / "faults").glob("*")) if fault.is_dir()]
    found = []
    for run, spec in runs:
        for bench in sorted(path for path in spec.glob("*") if path.is_dir()):
            for corner in sorted(path for path in bench.glob("*") if path.is_dir()):
                log = corner / "command.log"
                cpu = bench_cpu(log.read_text(errors="replace")) if log.is_file() else "no log"
                found.append((run, bench.name, corner.name, cpu))
    return found


def bench_figures(text, where):
    """{name: printed value} of one bench log, the last line of each name winning."""
    figures = {}
    for name, value in FIGURE_LINE.findall(text):
        try:
            number(float(value), f"{where} {name}")
        except (ValueError, RecordError) as error:
            raise RecordError(f"{where}: {name} = {value} is not a number") from error
        figures[name] = value
    return figures


def figure_table(logs):
    """{(bench, name): {corner: value}} and the corners met, from (bench, corner, text)."""
    table, corners = {}, []
    for bench, corner, text in logs:
        if corner not in corners:
            corners.append(corner)
        for name, value in bench_figures(text, f"{bench} {corner}").items():
            seen = table.setdefault((bench, name), {})
            if corner in seen:
                raise RecordError(f"{bench} {corner} is given twice")
            seen[corner] = value
    return table, corners


def printed_figures(folder):
    """The figure table of the spec run's bench logs, refused when a run has no log."""
    spec = pathlib.Path(folder) / "spec"
    logs = []
    for bench in sorted(path for path in spec.glob("*") if path.is_dir()):
        for corner in sorted(path for path in bench.glob("*") if path.is_dir()):
            log = corner / "command.log"
            if not log.is_file():
                raise RecordError(f"{bench.name} at {corner.name} left no command.log")
            logs.append((bench.name, corner.name, log.read_text(errors="replace")))
    return figure_table(logs)


def load_timing(path, report_path):
    """The whole run's time from /usr/bin/time, or a reason why the run was not timed."""
    path = pathlib.Path(path)
    if not path.is_file():
        return None, f"the run was not timed ({path.name} is absent)"
    if path.stat().st_mtime < pathlib.Path(report_path).stat().st_mtime:
        return None, f"the run was not timed ({path.name} is older than the report)"
    timing = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("Command exited with non-zero status"):
            continue
        key, _, value = line.partition(" ")
        if key not in TIMING_KEYS or key in timing:
            raise RecordError(f"{path}: unexpected line {line!r}")
        try:
            timing[key] = float(value)
        except ValueError as error:
            raise RecordError(f"{path}: {line!r} holds no number") from error
    missing = [key for key in TIMING_KEYS if key not in timing]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    return timing, None


def git_state(exclude):
    """HEAD and the paths that differ from it, the record itself apart."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git could not name the commit: {error}") from error
    changed = [line[3:] for line in status.splitlines() if line[3:] != exclude]
    return commit, changed


# ------------------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------------------

def neutral(text):
    """The record is committed, so it holds no path of this machine."""
    text = text.replace(str(ROOT) + "/", "").replace(str(ROOT), ".")
    kit = os.environ.get("PDK_ROOT")
    return text.replace(kit, "$PDK_ROOT") if kit else text


def row_status(item):
    if item.get("pending") and item.get("status") in ("fail", "error"):
        return "pending"
    return item.get("status", "?")


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
             for line in [header, *rows]]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return lines


def title(text):
    return ["", text, "=" * len(text), ""]


def render(report, values, limits, logs, timing, commit, changed, folder, stamps, printed=None):
    """Lines of the record."""
    lines = [f"Record of one CI run, written by {TARGET} (python3 -m ringclock.cirecord) from",
             f"{folder}/report.json and the bench logs beside it. It is rewritten by every",
             f"{TARGET} and is not edited by hand."]

    lines += title("1. Run")
    tree = "clean" if not changed else f"{len(changed)} paths differ from the commit"
    timing, timing_text = timing
    if timing is not None:
        cpu = timing["user_s"] + timing["system_s"]
        timing_text = (f"{cpu:.0f} s of CPU ({cpu / 60:.1f} CPU minutes, {timing['user_s']:.0f} s "
                       f"user and {timing['system_s']:.0f} s system), {timing['wall_s']:.0f} s "
                       f"wall, make test exit {timing['exit']:.0f}")
    run = [("commit", commit), ("tree", tree),
           ("report written", stamps["report"]), ("record written", stamps["record"]),
           ("signoff", f"{report.get('version', '?')}, {report.get('name', '?')}"),
           ("verdict", report["verdict"]),
           ("not run", ", ".join(report.get("not_run", [])) or "none"),
           ("whole run", timing_text)]
    lines += table(("item", "value"), run)
    if changed:
        lines += [""] + textwrap.wrap("Paths that differ: " + ", ".join(changed) + ".", 92)

    lines += title("2. Figures")
    lines.append("Every row's value at every corner, with the row's status as the report gives it.")
    lines.append("")
    rows, unmeasured = [], []
    for item in report["checks"]["spec"].get("items", []):
        name = item.get("name")
        if name is None:
            raise RecordError("a spec item has no name")
        row = limits.get(name)
        if name not in values:
            unmeasured.append((name, row_status(item), neutral(item.get("text", ""))))
            continue
        for corner, value, unit in values[name]:
            rows.append((name, row["figure"] if row else "?", corner, f"{value:.6g}", unit or "-",
                         limit_text(row), row_status(item)))
    if not rows:
        raise RecordError("the report's spec check gives no value at any corner")
    named = {item.get("name") for item in report["checks"]["spec"].get("items", [])}
    strays = sorted(set(values) - named)
    if strays:
        raise RecordError(f"values.csv holds rows that the report does not: {', '.join(strays)}")
    lines += table(("row", "figure", "corner", "value", "unit", "limit", "status"), rows)

    lines += title("3. Rows without a value")
    if unmeasured:
        lines += table(("row", "status", "report"), unmeasured)
    else:
        lines.append("Every row has a value.")

    lines += title("4. Checks")
    checks = [(name, body.get("status", "?"),
               "not given" if body.get("seconds") is None
               else f"{number(body['seconds'], f'seconds of {name}'):.1f}")
              for name, body in report["checks"].items()]
    lines += table(("check", "status", "wall seconds"), checks)

    lines += title("5. Bench CPU")
    lines.append("CPU seconds of each bench run's simulator children, as the bench prints it in "
                 "its log.")
    lines.append("")
    cpu_rows = [(run, bench, corner,
                 f"{cpu:.1f}" if isinstance(cpu, float) else cpu or "not printed")
                for run, bench, corner, cpu in logs]
    if not cpu_rows:
        raise RecordError(f"no bench log under {folder}")
    lines += table(("run", "bench", "corner", "cpu s"), cpu_rows)

    lines += title("6. Printed figures")
    lines.append("Every 'name = value' line that each bench of the spec run printed, as printed, "
                 "by corner.")
    lines.append("")
    figures, corners = printed or ({}, [])
    if not figures:
        raise RecordError(f"no bench of {folder} printed a figure")
    order = sorted(corners, key=lambda corner: (corner != "tt", corner))
    lines += table(("bench", "figure", *order),
                   [(bench, name, *(seen.get(corner, "-") for corner in order))
                    for (bench, name), seen in sorted(figures.items())])
    return [neutral(line) for line in lines]


def utc(seconds):
    stamp = datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def write_record(folder, config=CONFIG, output=OUTPUT, timing_path=TIMING, git=git_state):
    folder = pathlib.Path(folder)
    report = load_report(folder)
    values = load_values(folder)
    limits, _ = load_limits(config)
    logs = bench_logs(folder)
    timing = load_timing(timing_path, folder / "report.json")
    relative = pathlib.Path(output).resolve()
    relative = str(relative.relative_to(ROOT)) if relative.is_relative_to(ROOT) else str(output)
    commit, changed = git(relative)
    stamps = {"report": utc((folder / "report.json").stat().st_mtime),
              "record": utc(datetime.datetime.now(datetime.timezone.utc).timestamp())}
    shown = folder.resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else folder
    printed = printed_figures(folder)
    lines = render(report, values, limits, logs, timing, commit, changed, shown, stamps, printed)
    pathlib.Path(output).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(output).write_text("\n".join(lines) + "\n")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the record of one CI run")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--report", default=None,
                        help="signoff's folder of the run (default from the configuration)")
    parser.add_argument("--timing", default=str(TIMING))
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        folder = args.report
        if folder is None:
            _, name = load_limits(args.config)
            folder = ROOT / "build" / "signoff" / name
        write_record(folder, args.config, args.output, args.timing)
    except RecordError as error:
        print(f"ci-record: {error}", file=sys.stderr)
        return 1
    print(f"ci-record: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
