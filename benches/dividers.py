#!/usr/bin/env python3
# ==========================================================================================
# dividers.py : feedback and output divider bench
# ==========================================================================================

import argparse
import concurrent.futures
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ringclock import measure, sim  # noqa: E402

VREG = 0.55
EDGE = 20e-12
SOURCE_OHMS = 200
RATIOS = range(6, 13)
RATIO_FREQUENCIES = (3.0e9, 3.6e9)
FMAX_STEPS = (4.0e9, 5.0e9, 6.0e9, 7.0e9, 8.0e9, 10.0e9)
OUTPUT_RATIOS = {2: (0, 0), 4: (1, 0), 8: (0, 1), 16: (1, 1)}
DUTY_FREQUENCY = 3.0e9
LOAD_FF = 20.0
WORKERS = 2

# set path from ck to ck_out rising, then reset path to ck_out falling
DUTY_STAGES = (
    ("set_gate",    "ck",   "rise", "sb",     "fall"),
    ("set_inv",     "sb",   "fall", "s",      "rise"),
    ("set_shift",   "s",    "rise", "sxb",    "fall"),
    ("set_latch",   "sxb",  "fall", "q",      "rise"),
    ("rise_buffer", "q",    "rise", "ck_out", "rise"),
    ("reset_gate",  "ck",   "rise", "rb",     "fall"),
    ("reset_inv",   "rb",   "fall", "r",      "rise"),
    ("reset_shift", "r",    "rise", "rxb",    "fall"),
    ("reset_latch", "rxb",  "fall", "q",      "fall"),
    ("fall_buffer", "q",    "fall", "ck_out", "fall"),
)
VDD_NODES = {"sxb", "rxb", "q", "ck_out"}


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------------------

def cycles_per_period(time, clock, output, clock_level, output_level, start):
    """Rising clock edges in each whole period of output, from rising edge to rising edge."""
    try:
        clock_edges = measure.crossings(time, clock, clock_level, "rise")
        output_edges = measure.crossings(time, output, output_level, "rise")
    except measure.MeasurementError as error:
        raise MeasurementError(str(error)) from error
    output_edges = output_edges[output_edges >= start]
    if len(output_edges) < 2:
        raise MeasurementError("fewer than two output edges after the start time")
    counts = [np.count_nonzero((clock_edges >= first) & (clock_edges < second))
              for first, second in zip(output_edges[:-1], output_edges[1:])]
    return np.array(counts, dtype=int)


def counts_exactly(counts, ratio, periods):
    """True when at least the given number of periods each hold exactly ratio clock cycles."""
    counts = np.asarray(counts)
    return bool(len(counts) >= periods and np.all(counts == ratio))


def edge_delays(time, source, target, source_level, target_level, source_edge, target_edge,
                start=0.0, limit=None):
    """Delay from the latest source edge to each target edge after start."""
    try:
        sources = measure.crossings(time, source, source_level, source_edge)
        targets = measure.crossings(time, target, target_level, target_edge)
    except measure.MeasurementError as error:
        raise MeasurementError(str(error)) from error
    targets = targets[targets >= start]
    if len(targets) == 0:
        raise MeasurementError("no target edge after the start time")
    index = np.searchsorted(sources, targets) - 1
    if np.any(index < 0):
        raise MeasurementError("a target edge has no source edge before it")
    delays = targets - sources[index]
    if limit is not None and np.any(delays > limit):
        raise MeasurementError("a target edge lies further than the limit from its source")
    return delays


def path_delays(time, waves, levels, stages, start, limit):
    """Mean delay of each stage, from a table of (name, source, edge, target, edge)."""
    table = {}
    for name, source, source_edge, target, target_edge in stages:
        if source not in waves or target not in waves:
            raise MeasurementError(f"stage {name} names a node that was not saved")
        delays = edge_delays(time, waves[source], waves[target], levels[source], levels[target],
                             source_edge, target_edge, start, limit)
        table[name] = float(np.mean(delays))
    return table


def highest_passing(results):
    """Highest frequency below which every tried frequency passed, or None if the lowest failed."""
    if not results:
        raise MeasurementError("no frequency was tried")
    best = None
    for frequency in sorted(results):
        if not results[frequency]:
            break
        best = frequency
    return best


# ------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------

def clock_source(frequency):
    """Pulse source through its impedance into one vreg inverter, as the ring's buffer drives ck."""
    period = 1.0 / frequency
    high = period / 2 - EDGE
    return "\n".join([
        f"Vckreg ckreg 0 {VREG}",
        f"Vck ckin 0 PULSE({VREG} 0 0 {EDGE:.4g} {EDGE:.4g} {high:.6g} {period:.6g})",
        f"Rck ckin ckgate {{{SOURCE_OHMS}*r_scale}}",
        "Nckp ck ckgate ckreg ckreg pmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 "
        "psej=2.72e-07 pdej=2.72e-07",
        "Nckn ck ckgate 0 0 nmos_lvt l=20n nfin=4 asej=3.672e-15 adej=3.672e-15 "
        "psej=2.72e-07 pdej=2.72e-07",
    ])


def detector_load(node):
    """Two inverter gates of nfin=2 on vdd and 1 fF, as the detector loads fb."""
    lines = []
    for index in (1, 2):
        lines.append(f"Nl{index}p ld{index} {node} vdd vdd pmos_lvt l=20n nfin=2 "
                     "asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07")
        lines.append(f"Nl{index}n ld{index} {node} 0 0 nmos_lvt l=20n nfin=2 "
                     "asej=1.836e-15 adej=1.836e-15 psej=1.36e-07 pdej=1.36e-07")
    lines.append(f"Cl {node} 0 {{1f*c_scale}}")
    return "\n".join(lines)


def fbdiv_deck(ctx, ratio, frequency, stop, initial="", vreg_ramp=None):
    bits = [(ratio >> index) & 1 for index in range(4)]
    controls = "\n".join(f"Vn{index} n{index} 0 {{{'vdd' if bit else 0}}}"
                         for index, bit in enumerate(bits))
    if vreg_ramp is None:
        supply = f"Vreg vreg 0 {VREG}"
    else:
        supply = f"Vreg vreg 0 PWL(0 0 {vreg_ramp:.4g} {VREG})"
    step = 1.0 / frequency / 50
    return "\n".join([
        f"* fbdiv, N = {ratio}, {frequency / 1e9:.2f} GHz",
        ctx.includes("fbdiv"),
        supply,
        "Vdd vdd 0 {vdd}",
        controls,
        clock_source(frequency),
        "Xdut vreg vdd 0 ck n0 n1 n2 n3 fb fbdiv",
        detector_load("fb"),
        initial,
        ".control",
        f"tran {step / 10:.4g} {stop:.6g} 0 {step:.4g} uic",
        "wrdata fbdiv.txt v(ck) v(fb) i(vreg) i(vdd)",
        ".endc",
        ".end",
        "",
    ])


def outdiv_deck(ctx, ratio, frequency, enable, stop, fine):
    m0, m1 = OUTPUT_RATIOS[ratio]
    nodes = ["ck", "ck_out"] + [f"xdut.{stage[3]}" for stage in DUTY_STAGES if stage[3] != "ck_out"]
    nodes = list(dict.fromkeys(nodes))
    saved = " ".join(f"v({node})" for node in nodes)
    step = 1.0 / frequency / (200 if fine else 50)
    points = " ".join(f"{time:.6g} {{{level}}}" for time, level in enable)
    return "\n".join([
        f"* outdiv, M = {ratio}, {frequency / 1e9:.2f} GHz",
        ctx.includes("outdiv"),
        f"Vreg vreg 0 {VREG}",
        "Vdd vdd 0 {vdd}",
        f"Vm0 m0 0 {{{'vdd' if m0 else 0}}}",
        f"Vm1 m1 0 {{{'vdd' if m1 else 0}}}",
        f"Ven out_en 0 PWL({points})",
        clock_source(frequency),
        "Xdut vreg vdd 0 ck m0 m1 out_en ck_out outdiv",
        f"Cload ck_out 0 {{{LOAD_FF}f*c_scale}}",
        ".control",
        f"tran {step / 10:.4g} {stop:.6g} 0 {step:.4g} uic",
        f"wrdata outdiv.txt {saved} i(vreg) i(vdd)",
        ".endc",
        ".end",
        "",
    ]), [node.split(".")[-1] for node in nodes] + ["i_vreg", "i_vdd"]


# ------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------

def whole_ps(seconds):
    return round(seconds * 1e12) * 1e-12


def run(directory, name, text, output, columns, stop):
    # Decks start from zero with uic, because the floating dynamic nodes of the TSPC flops can
    # make ngspice's operating point diverge. A start from zero is also a power-up case.
    folder = pathlib.Path(directory) / name
    folder.mkdir(parents=True, exist_ok=True)
    sim.run_deck(folder, name, text)
    time, values = sim.read_wrdata(folder / output, columns)
    sim.require_end(time, stop, name)
    return time, values


def fbdiv_run(ctx, ratio, frequency, periods=4, settle=2, initial="", vreg_ramp=None, tag=""):
    period = 1.0 / frequency
    stop = whole_ps((settle + periods + 0.5) * ratio * period + (vreg_ramp or 0.0))
    text = fbdiv_deck(ctx, ratio, frequency, stop, initial, vreg_ramp)
    name = f"fbdiv_n{ratio}_{frequency / 1e9:.2f}{tag}"
    time, values = run(ctx.directory, name, text, "fbdiv.txt", 4, stop)
    ck, fb = values[:, 0], values[:, 1]
    start = settle * ratio * period + (vreg_ramp or 0.0)
    counts = cycles_per_period(time, ck, fb, VREG / 2, ctx.vdd / 2, start)
    return {"time": time, "ck": ck, "fb": fb, "i_vreg": values[:, 2], "i_vdd": values[:, 3],
            "counts": counts, "ok": counts_exactly(counts, ratio, periods - 1), "start": start}


def supply_power(time, current, volts, start):
    """Mean power drawn from a source, whose current ngspice gives as negative when sourcing."""
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("too few points to average the supply current")
    mean = np.trapezoid(-current[keep], time[keep]) / (time[keep][-1] - time[keep][0])
    return float(mean * volts)


def fbdiv_figures(ctx, pool):
    figures = {}
    jobs = {(ratio, frequency): pool.submit(fbdiv_run, ctx, ratio, frequency)
            for frequency in RATIO_FREQUENCIES for ratio in RATIOS}
    ok = True
    for (ratio, frequency), job in jobs.items():
        result = job.result()
        log(f"fbdiv N={ratio} {frequency / 1e9:.2f} GHz counts {result['counts'].tolist()}")
        ok &= result["ok"]

    # delay and power at N = 12, 3.0 GHz
    result = jobs[(12, 3.0e9)].result()
    delays = edge_delays(result["time"], result["ck"], result["fb"], VREG / 2, ctx.vdd / 2,
                         "rise", "rise", result["start"], limit=1.0 / 3.0e9)
    figures["fb_delay_ps"] = float(np.mean(delays)) * 1e12
    power = (supply_power(result["time"], result["i_vreg"], VREG, result["start"])
             + supply_power(result["time"], result["i_vdd"], ctx.vdd, result["start"]))
    figures["fbdiv_power_uw"] = power * 1e6

    # start-up from forced states and from a vreg ramp
    starts = [
        (12, f".ic v(xdut.q0)=0 v(xdut.q1)=0 v(xdut.qb2)={VREG} v(xdut.ab)=0 v(xdut.b)=0",
         None, "_s0"),
        (7, f".ic v(xdut.q0)={VREG} v(xdut.q1)={VREG} v(xdut.qb2)=0 v(xdut.ab)={VREG} "
         f"v(xdut.b)={VREG}", None, "_s7"),
        (9, "", 1e-9, "_ramp"),
    ]
    start_jobs = [pool.submit(fbdiv_run, ctx, ratio, 3.0e9, 3, 2, initial, ramp, tag)
                  for ratio, initial, ramp, tag in starts]
    for (ratio, _, _, tag), job in zip(starts, start_jobs):
        result = job.result()
        log(f"fbdiv start{tag} N={ratio} counts {result['counts'].tolist()}")
        ok &= result["ok"]
    figures["fbdiv_ok"] = int(ok)

    # coarse maximum input frequency
    passing = {ratio: {frequency: jobs[(ratio, frequency)].result()["ok"]
                       for frequency in RATIO_FREQUENCIES} for ratio in (6, 12)}
    for frequency in FMAX_STEPS:
        pending = {ratio: pool.submit(fbdiv_run, ctx, ratio, frequency, 3, 2, "", None, "_fmax")
                   for ratio in (6, 12) if all(passing[ratio].values())}
        if not pending:
            break
        for ratio, job in pending.items():
            try:
                passing[ratio][frequency] = job.result()["ok"]
            except (sim.SimulationError, MeasurementError) as error:
                log(f"fbdiv N={ratio} {frequency / 1e9:.2f} GHz counted as failing: {error}")
                passing[ratio][frequency] = False
    highest = [highest_passing(passing[ratio]) for ratio in (6, 12)]
    if None not in highest:
        figures["fbdiv_fmax_ghz"] = min(highest) / 1e9
    return figures


def outdiv_run(ctx, ratio, frequency, periods, fine=False):
    period = 1.0 / frequency
    enable_on = 1e-9
    on_time = (periods + 1) * ratio * period
    off_time = 1.5e-9 + ratio * period
    stop = whole_ps(enable_on + on_time + off_time)
    enable = [(0, 0), (enable_on, 0), (enable_on + EDGE, "vdd"),
              (enable_on + on_time, "vdd"), (enable_on + on_time + EDGE, 0)]
    text, names = outdiv_deck(ctx, ratio, frequency, enable, stop, fine)
    tag = "_duty" if fine else ""
    time, values = run(ctx.directory, f"outdiv_m{ratio}{tag}", text, "outdiv.txt", len(names), stop)
    waves = {name: values[:, index] for index, name in enumerate(names)}
    start = enable_on + ratio * period
    window = time < enable_on + on_time
    counts = cycles_per_period(time[window], waves["ck"][window], waves["ck_out"][window],
                               VREG / 2, ctx.vdd / 2, start)
    before = (time > 0.2e-9) & (time < enable_on)
    after = time > enable_on + on_time + 1.0e-9
    held = (np.max(waves["ck_out"][before]) < 0.1 * ctx.vdd
            and np.max(waves["ck_out"][after]) < 0.1 * ctx.vdd)
    return {"time": time, "waves": waves, "counts": counts, "held": bool(held),
            "ok": counts_exactly(counts, ratio, periods - 1) and held,
            "start": start, "stop": enable_on + on_time}


def outdiv_figures(ctx, pool):
    figures = {}
    jobs = {ratio: pool.submit(outdiv_run, ctx, ratio, DUTY_FREQUENCY, 3)
            for ratio in OUTPUT_RATIOS}
    duty_job = pool.submit(outdiv_run, ctx, 2, DUTY_FREQUENCY, 12, True)
    ok = True
    for ratio, job in jobs.items():
        result = job.result()
        log(f"outdiv M={ratio} counts {result['counts'].tolist()} held {result['held']}")
        ok &= result["ok"]
    figures["outdiv_ok"] = int(ok)

    # duty and stage delays at M = 2
    result = duty_job.result()
    time, waves = result["time"], result["waves"]
    window = time < result["stop"]
    time = time[window]
    waves = {name: wave[window] for name, wave in waves.items()}
    start = result["start"] + 2.0 / DUTY_FREQUENCY
    figures["duty_pct"] = measure.duty_cycle(time, waves["ck_out"], ctx.vdd / 2, start) * 100
    levels = {name: (ctx.vdd if name in VDD_NODES else VREG) / 2 for name in waves}
    delays = path_delays(time, waves, levels, DUTY_STAGES, start, limit=1.0 / DUTY_FREQUENCY)
    for name, delay in delays.items():
        figures[f"{name}_ps"] = delay * 1e12
    rise = sum(delays[name] for name in ("set_gate", "set_inv", "set_shift", "set_latch",
                                           "rise_buffer"))
    fall = sum(delays[name] for name in ("reset_gate", "reset_inv", "reset_shift", "reset_latch",
                                           "fall_buffer"))
    figures["path_skew_ps"] = (rise - fall) * 1e12
    power = (supply_power(time, waves["i_vreg"], VREG, start)
             + supply_power(time, waves["i_vdd"], ctx.vdd, start))
    figures["outdiv_power_uw"] = power * 1e6
    return figures


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def set_vreg(volts):
    global VREG
    VREG = volts


def log(text):
    print(text, file=sys.stderr, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="feedback and output divider bench")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--only", choices=("fbdiv", "outdiv"), default=None)
    parser.add_argument("--vreg", type=float, default=VREG, help="regulated supply, volts")
    args = parser.parse_args(argv)
    bench = "dividers" if args.vreg == VREG else f"dividers-vreg{round(args.vreg * 1000)}"
    set_vreg(args.vreg)
    ctx = sim.Context.from_environment(bench, args.corner)

    figures = {}
    try:
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            if args.only in (None, "fbdiv"):
                figures.update(fbdiv_figures(ctx, pool))
            if args.only in (None, "outdiv"):
                figures.update(outdiv_figures(ctx, pool))
    except (sim.SimulationError, MeasurementError, measure.MeasurementError) as error:
        log(f"dividers: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"dividers: {cpu.ru_utime + cpu.ru_stime:.1f} s of ngspice CPU at {ctx.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
