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
# Halving 2 ps moves the duty by at most 0.006 % and halving 1 ps by 0.001 % (make duty-step).
TMAX           = 2e-12
STUDY_STEPS    = (2e-12, 1e-12, 0.5e-12)
STUDY_SEEDS    = (None, 1, 2, 3, 4, 5)
SAVED          = ("ck", "sb", "s", "sxb", "rb", "r", "rxb", "q", "ck_out")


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


def deck(ctx, seeds, stop, output):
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
.tran {TMAX:.4g} {sim.tran_stop(stop):.12g} 0 {TMAX:.4g} uic
.control
run
wrdata {output}.txt {saves}
.endc
.end
"""
    return text, offsets


def run_deck(ctx, index, seeds):
    period = RATIO / INPUT_HZ
    stop = ENABLE_AT + (SKIPPED + MEASURED + 1) * period
    name = f"duty{index}"
    text, offsets = deck(ctx, seeds, stop, name)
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
# Main
# ------------------------------------------------------------------------------------------

def step_study(corner):
    """Duty of the nominal copy and five seeds at each step of STUDY_STEPS."""
    global TMAX
    rows = {}
    for step in STUDY_STEPS:
        TMAX = step
        ctx = sim.Context.from_environment(f"duty-step-{step * 1e12:g}ps", corner)
        time, result, _ = run_deck(ctx, 0, list(STUDY_SEEDS))
        rows[step] = [copy_figures(ctx, time, waves)[0] * 100 for waves in result.values()]
        print(f"{step * 1e12:5.2f} ps " + " ".join(f"{value:8.4f}" for value in rows[step]),
              flush=True)
    for coarse, fine in zip(STUDY_STEPS[:-1], STUDY_STEPS[1:]):
        moved = max(abs(a - b) for a, b in zip(rows[coarse], rows[fine]))
        print(f"halving {coarse * 1e12:g} ps moves the duty by at most {moved:.4f} %")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="output duty cycle over mismatch seeds")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--step-study", action="store_true",
                        help="duty of the nominal copy and five seeds at three steps")
    args = parser.parse_args(argv)
    if args.step_study:
        try:
            return step_study(args.corner or "tt")
        except (sim.SimulationError, measure.MeasurementError, mismatch.MismatchError,
                dividers.MeasurementError, BenchError) as error:
            log(f"duty: {error}")
            return 1
    ctx = sim.Context.from_environment("duty", args.corner)
    groups = [list(SEEDS[index::DECKS]) for index in range(DECKS)]
    groups[0].insert(0, None)
    log(f"duty: {len(SEEDS)} seeds and the nominal copy at {ctx.corner}, vreg held at "
        f"{dividers.VREG} V, sigma {mismatch.SIGMA_TWO_FINS * 1e3:.0f} mV at two fins")

    try:
        with concurrent.futures.ThreadPoolExecutor(DECKS) as pool:
            runs = list(pool.map(lambda item: run_deck(ctx, *item), enumerate(groups)))
        duties, delays = {}, {}
        for time, result, _ in runs:
            for seed, waves in result.items():
                duties[seed], delays[seed] = copy_figures(ctx, time, waves)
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
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"duty: {cpu.ru_utime + cpu.ru_stime:.1f} s of ngspice CPU at {ctx.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
