#!/usr/bin/env python3
# ==========================================================================================
# duty.py : output duty cycle over mismatch seeds
# ==========================================================================================

import argparse
import concurrent.futures
import importlib.util
import pathlib
import resource
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ringclock import measure, mismatch, sim  # noqa: E402

spec = importlib.util.spec_from_file_location("dividers_bench", ROOT / "benches" / "dividers.py")
dividers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dividers)

# ------------------------------------------------------------------------------------------
# Test conditions
# ------------------------------------------------------------------------------------------

# Every period after the enable is alike, since the copies start from zero and the source is
# ideal, so the duty is timed over the first two whole output periods. The first output edge
# comes about 0.6 ns after the enable at tt.
SEEDS          = tuple(range(1, 31))
DECKS          = 3
RATIO          = 2
INPUT_HZ       = 3.0e9
ENABLE_AT      = 0.5e-9
SKIPPED        = 0.5
MEASURED       = 2
# Halving 4 ps moves duty_min_pct by 0.013 points at ss_hot, a quarter of a tenth of its
# margin, and 8 ps does not converge (make step-duty).
TMAX           = 4e-12
STUDY_STEPS    = (8e-12, 4e-12, 2e-12, 1e-12)
SAVED          = ("ck", "sb", "s", "sxb", "rb", "r", "rxb", "q", "ck_out")
FIGURES        = ("duty_min_pct", "duty_max_pct")


class BenchError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------

def copy_name(seed):
    return "outdiv_nominal" if seed is None else f"outdiv_s{seed}"


def flat_copies(ctx, seeds):
    """One flat output divider a seed, nominal for None, written beside the decks."""
    texts = [ctx.netlist.read_text(), (ROOT / "build" / "blocks" / "outdiv.sp").read_text()]
    lines, offsets = [], {}
    for seed in seeds:
        text, drawn = mismatch.flat_subcircuit(texts, "outdiv", seed)
        name = copy_name(seed)
        text = text.replace(".subckt outdiv ", f".subckt {name} ", 1)
        lines.append(text.replace(".ends outdiv", f".ends {name}"))
        offsets[seed] = drawn
    return "".join(lines), offsets


def clock_driver(index):
    """Each copy gets its own copy of the dividers bench's source impedance and buffer."""
    lines = [line for line in dividers.clock_source(INPUT_HZ).splitlines()
             if line.split()[0] not in ("Vckreg", "Vck")]
    if len(lines) != 3:
        raise BenchError("the dividers bench's clock source is not a resistor and two devices")
    renamed = []
    for line in lines:
        tokens = line.split()
        tokens[0] = f"{tokens[0]}{index}"
        tokens[1:3] = [{"ck": f"ck{index}", "ckgate": f"ckgate{index}"}.get(node, node)
                       for node in tokens[1:3]]
        renamed.append(" ".join(tokens))
    return "\n".join(renamed)


def deck(ctx, seeds, stop, output, step=TMAX):
    copies, offsets = flat_copies(ctx, seeds)
    path = ctx.directory / f"{output}_copies.sp"
    path.write_text(copies)
    m0, m1 = dividers.OUTPUT_RATIOS[RATIO]
    source = "\n".join(line for line in dividers.clock_source(INPUT_HZ).splitlines()
                       if line.split()[0] in ("Vckreg", "Vck"))
    instances = "\n".join(f"{clock_driver(index)}\n"
                          f"Xd{index} vreg vdd 0 ck{index} m0 m1 out_en out{index} "
                          f"{copy_name(seed)}\n"
                          f"Cl{index} out{index} 0 {{{dividers.LOAD_FF}f*c_scale}}"
                          for index, seed in enumerate(seeds))
    top = {"ck": "ck", "ck_out": "out"}
    saves = " ".join(f"v({top[node]}{index})" if node in top else f"v(xd{index}.{node})"
                     for index in range(len(seeds)) for node in SAVED)
    # The TSPC flops' floating nodes need a start from zero, as in the dividers bench.
    text = f"""* output divider at M = {RATIO} over mismatch seeds
{ctx.includes()}
.include "{path}"

Vreg  vreg 0 {dividers.VREG}
Vdd   vdd 0 {{vdd}}
Vm0   m0 0 {{{'vdd' if m0 else 0}}}
Vm1   m1 0 {{{'vdd' if m1 else 0}}}
Ven   out_en 0 pwl(0 0 {ENABLE_AT:.4g} 0 {ENABLE_AT + dividers.EDGE:.4g} {{vdd}})
{source}
{instances}

.options method=trap rshunt=1e10
.tran {step:.4g} {sim.tran_stop(stop):.12g} 0 {step:.4g} uic
.control
run
wrdata {output}.txt {saves}
.endc
.end
"""
    return text, offsets


def run_deck(ctx, index, seeds, step=TMAX, prefix=""):
    period = RATIO / INPUT_HZ
    stop = ENABLE_AT + (SKIPPED + MEASURED + 1) * period
    name = f"{prefix}duty{index}"
    text, offsets = deck(ctx, seeds, stop, name, step)
    sim.run_deck(ctx.directory, name, text)
    columns = len(seeds) * len(SAVED)
    time, values = sim.read_wrdata(ctx.directory / f"{name}.txt", columns)
    sim.require_end(time, stop, name)
    time, keep = np.unique(time, return_index=True)
    values = values[keep]
    result = {}
    for position, seed in enumerate(seeds):
        first = position * len(SAVED)
        result[seed] = {node: values[:, first + column] for column, node in enumerate(SAVED)}
    return time, result, offsets


# ------------------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------------------

def copy_figures(ctx, time, waves):
    """Duty cycle and stage delays of one copy over the measured output periods."""
    period = RATIO / INPUT_HZ
    start = ENABLE_AT + SKIPPED * period
    counts = dividers.cycles_per_period(time, waves["ck"], waves["ck_out"], dividers.VREG / 2,
                                        ctx.vdd / 2, start)
    if len(counts) < MEASURED or np.any(counts != RATIO):
        raise BenchError(f"the output does not divide by {RATIO}: counts {counts.tolist()}")
    duty = measure.duty_cycle(time, waves["ck_out"], ctx.vdd / 2, start)
    levels = {node: (ctx.vdd if node in dividers.VDD_NODES else dividers.VREG) / 2
              for node in waves}
    delays = dividers.path_delays(time, waves, levels, dividers.DUTY_STAGES, start,
                                  limit=1.0 / INPUT_HZ)
    return duty, delays


def spread(duties):
    """Lowest and highest duty with the seeds that give them."""
    if not duties:
        raise BenchError("no seed was measured")
    low = min(duties, key=duties.get)
    high = max(duties, key=duties.get)
    return (low, duties[low]), (high, duties[high])


# ------------------------------------------------------------------------------------------
# Step by halving
# ------------------------------------------------------------------------------------------

CONFIGURATIONS = (sim.LIMITS, ROOT / "signoff" / "ringclock.toml")


def row_limits(bench, figures, paths=CONFIGURATIONS):
    """Row name and bounds of each figure, from the limits and the project's own rows."""
    limits = {}
    for path in paths:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
        for row in rows:
            owner, _, figure = row.get("figure", "").partition(".")
            if owner != bench or figure not in figures:
                continue
            bounds = [(sense, float(row[sense])) for sense in ("min", "max") if sense in row]
            if not bounds:
                raise BenchError(f"row {row.get('name')} has no bound")
            limits[figure] = (row["name"], bounds)
    missing = [figure for figure in figures if figure not in limits]
    if missing:
        raise BenchError(f"no row bounds {', '.join(missing)}")
    return limits


def margin(value, bounds):
    """Distance to the nearest bound, negative when a bound is missed."""
    return min(value - bound if sense == "min" else bound - value for sense, bound in bounds)


def halving(studied, limits):
    """Move of each figure on halving each step, and the largest step that converges.

    A step converges when halving it moves every figure by less than a tenth of that
    figure's margin, read at the finer step. The chosen step is the largest from which every
    halving in the study converges, so that two coarse steps that agree by chance are not
    taken. It is None when the finest halving does not converge.
    """
    steps = sorted(studied, reverse=True)
    if len(steps) < 2:
        raise BenchError("a step study needs two steps or more")
    rows, converging = [], []
    for coarse, fine in zip(steps[:-1], steps[1:]):
        if abs(fine * 2 - coarse) > 1e-6 * coarse:
            raise BenchError(f"{fine:.4g} s is not half of {coarse:.4g} s")
        holds = True
        for figure, (row, bounds) in limits.items():
            if figure not in studied[coarse] or figure not in studied[fine]:
                raise BenchError(f"{figure} was not measured at every step")
            before, after = float(studied[coarse][figure]), float(studied[fine][figure])
            if not np.isfinite(before) or not np.isfinite(after):
                raise BenchError(f"{figure} is not finite")
            moved = abs(before - after)
            room = margin(after, bounds)
            converged = room > 0 and moved < room / 10
            holds = holds and converged
            rows.append({"row": row, "figure": figure, "bounds": bounds, "step": coarse,
                         "value": before, "halved": after, "moved": moved, "margin": room,
                         "converged": converged})
        converging.append((coarse, holds))
    chosen = None
    for coarse, holds in reversed(converging):
        if not holds:
            break
        chosen = coarse
    return rows, chosen


def halving_lines(rows, chosen, current, unit="s", scale=1.0):
    """The study's verdict as printed lines, steps in the given unit."""
    def bound_text(bounds):
        return " ".join(f"{'>=' if sense == 'min' else '<='} {bound:g}" for sense, bound in bounds)

    lines = [f"{'row':18s} {'figure':16s} {'limit':10s} {'step':>8s} {'value':>10s} "
             f"{'halved':>10s} {'moved':>9s} {'margin':>9s} {'tenth':>9s}  converged"]
    for row in rows:
        lines.append(f"{row['row']:18s} {row['figure']:16s} {bound_text(row['bounds']):10s} "
                     f"{row['step'] * scale:6.3g} {unit:1s} {row['value']:10.4f} "
                     f"{row['halved']:10.4f} {row['moved']:9.4f} {row['margin']:9.4f} "
                     f"{row['margin'] / 10:9.4f}  {'yes' if row['converged'] else 'no'}")
    if chosen is None:
        lines.append("chosen step: none of the studied steps converges")
    else:
        lines.append(f"chosen step: {chosen * scale:g} {unit}, the bench runs at "
                     f"{current * scale:g} {unit}")
        if chosen == max(row["step"] for row in rows):
            lines.append("the coarsest step studied converges, so a larger one may too")
    return lines


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def seed_duties(ctx, jobs, step=TMAX, prefix=""):
    """Duty and stage delays of the nominal copy (None) and of every seed."""
    groups = [list(SEEDS[index::DECKS]) for index in range(DECKS)]
    groups[0].insert(0, None)
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        runs = list(pool.map(lambda item: run_deck(ctx, *item, step=step, prefix=prefix),
                             enumerate(groups)))
    duties, delays = {}, {}
    for time, result, _ in runs:
        for seed, waves in result.items():
            duties[seed], delays[seed] = copy_figures(ctx, time, waves)
    return duties, delays


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def step_study(corner, jobs):
    """Lowest and highest duty over every seed at each step of STUDY_STEPS."""
    ctx = sim.Context.from_environment("duty", corner)
    limits = row_limits("duty", FIGURES)
    print(f"duty step study at {ctx.corner}: nominal copy and seeds {SEEDS[0]} to {SEEDS[-1]}, "
          f"trap, maximum step halved from {STUDY_STEPS[0] * 1e12:g} ps", flush=True)
    print(f"{'step':>8s} {'duty_min_pct':>18s} {'duty_max_pct':>18s} {'nominal':>9s} "
          f"{'cpu':>9s}", flush=True)
    studied = {}
    for step in STUDY_STEPS:
        before = child_cpu()
        duties, _ = seed_duties(ctx, jobs, step, prefix=f"step{step * 1e12:g}ps_")
        nominal = duties.pop(None)
        (low_seed, low), (high_seed, high) = spread(duties)
        studied[step] = {"duty_min_pct": low * 100, "duty_max_pct": high * 100}
        print(f"{step * 1e12:5.3g} ps {low * 100:10.4f} (s{low_seed:2d}) "
              f"{high * 100:10.4f} (s{high_seed:2d}) {nominal * 100:9.4f} "
              f"{child_cpu() - before:7.1f} s", flush=True)
    rows, chosen = halving(studied, limits)
    print("\n".join(halving_lines(rows, chosen, TMAX, "ps", 1e12)))
    return 0 if chosen is not None else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="output duty cycle over mismatch seeds")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--step-study", action="store_true",
                        help="lowest and highest duty over every seed at four steps")
    parser.add_argument("--jobs", type=int, default=DECKS,
                        help="decks run side by side")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    if args.step_study:
        try:
            return step_study(args.corner or "tt", args.jobs)
        except (sim.SimulationError, measure.MeasurementError, mismatch.MismatchError,
                dividers.MeasurementError, BenchError, OSError, tomllib.TOMLDecodeError) as error:
            log(f"duty: {error}")
            return 1
    ctx = sim.Context.from_environment("duty", args.corner)
    log(f"duty: {len(SEEDS)} seeds and the nominal copy at {ctx.corner}, vreg held at "
        f"{dividers.VREG} V, sigma {mismatch.SIGMA_TWO_FINS * 1e3:.0f} mV at two fins")

    try:
        duties, delays = seed_duties(ctx, args.jobs)
    except (sim.SimulationError, measure.MeasurementError, mismatch.MismatchError,
            dividers.MeasurementError, BenchError) as error:
        log(f"duty: {error}")
        return 1

    nominal = duties.pop(None)
    (low_seed, low), (high_seed, high) = spread(duties)
    values = np.array(list(duties.values()))
    log("stage delays in ps (nominal, lowest and highest seed):")
    for stage in delays[None]:
        log(f"  {stage:12s} {delays[None][stage] * 1e12:7.2f} {delays[low_seed][stage] * 1e12:7.2f}"
            f" {delays[high_seed][stage] * 1e12:7.2f}")
    log("duty by seed, %: " + " ".join(f"{seed}:{duties[seed] * 100:.2f}" for seed in SEEDS))
    figures = {"duty_min_pct": low * 100, "duty_max_pct": high * 100,
               "duty_nominal_pct": nominal * 100, "duty_sigma_pct": float(np.std(values)) * 100,
               "duty_min_seed": low_seed, "duty_max_seed": high_seed}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    log(f"duty: {child_cpu():.1f} s of ngspice CPU at {ctx.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
