#!/usr/bin/env python3
# ==========================================================================================
# ring_restart.py : band switch while running, with and without a stop
# ==========================================================================================

import argparse
import pathlib
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ringclock import measure, sim  # noqa: E402
import ring  # noqa: E402

# ------------------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------------------

# Each step lengthens a running ring. Code 8 -> 15 (10 to 19 elements) switches on
# elements that a gated element had held static, and 12 -> 15 (14 to 19) takes in
# elements that ran on past the old tap.
STEPS          = ((8, 15), (12, 15))
PHASES         = 8
VCTRL          = 0.30
STOP_SECONDS   = 4e-9
EDGE_SECONDS   = 20e-12
START          = 0.3e-9
LEAD_PERIODS   = 3
COUNT_DELAY    = 1e-9
COUNT_SECONDS  = 4e-9
TMAX           = ring.TMAX
WORKERS        = 2


def levels_pwl(old, new, switch):
    """PWL text of each control bit, stepping from the old code to the new one."""
    sources = []
    for bit, (before, after) in enumerate(zip(ring.code_levels(old), ring.code_levels(new))):
        start = "{vdd}" if before else "0"
        end = "{vdd}" if after else "0"
        sources.append(f"Vl{bit} ls{bit} 0 pwl(0 {start} {switch:.6g} {start} "
                       f"{switch + EDGE_SECONDS:.6g} {end})\n"
                       f"Rl{bit} ls{bit} l{bit} {ring.CONTROL_OHM}")
    return "\n".join(sources)


def deck(ctx, old, new, switch, stop, pulse):
    enable = [f"0 0 {START:.4g} 0 {START + EDGE_SECONDS:.4g} {{vdd}}"]
    if pulse:
        low = switch - 0.1e-9
        high = switch - 0.1e-9 + STOP_SECONDS
        enable.append(f"{low:.6g} {{vdd}} {low + EDGE_SECONDS:.6g} 0 "
                      f"{high:.6g} 0 {high + EDGE_SECONDS:.6g} {{vdd}}")
    loads = "\n".join(
        f"Nlp{index} y{index} ck vreg vreg pmos_lvt l=20n nfin=2 {ring.junctions(2)}\n"
        f"Nln{index} y{index} ck 0 0 nmos_lvt l=20n nfin=2 {ring.junctions(2)}"
        for index in (1, 2))
    return f"""* ring restart, code {old} to {new}
{ctx.includes("bias", "ldo", "ring")}

* supply and references
Vsup  vdd 0 {{vdd}}
Xbias vdd 0 vdd iu ibias vref vpre bias
Xldo  vdd 0 vdd vref ibias vreg ldo
Npd   iu iu vdd vdd pmos_lvt l=20n nfin={ring.DIODE_FINS} {ring.junctions(ring.DIODE_FINS)}

* control voltage held at the preset
Vctl  vcs 0 {VCTRL}
Rctl  vcs vctrl {ring.VCTRL_OHM}
Cctl  vctrl 0 {{{ring.VCTRL_FARAD:g}*c_scale}}

* band code, enable and ring
{levels_pwl(old, new, switch)}
Ven   ens 0 pwl({" ".join(enable)})
Ren   ens ring_en {ring.CONTROL_OHM}
Xring vreg 0 vctrl ring_en l0 l1 l2 l3 ck ring
Cck   ck 0 {{{ring.CK_LOAD_FARAD:g}*c_scale}}
{loads}

.options method=trap rshunt=1e10
.tran {TMAX:.4g} {sim.tran_stop(stop):.12g} 0 {TMAX:.4g}
.control
run
wrdata restart.txt v(ck) v(vreg)
.endc
.end
"""


def simulate(ctx, name, text, stop):
    directory = ctx.directory / name
    directory.mkdir(parents=True, exist_ok=True)
    sim.run_deck(directory, name, text)
    time, values = sim.read_wrdata(directory / "restart.txt", 2)
    sim.require_end(time, stop, name)
    return time, values[:, 0], 0.5 * float(np.median(values[:, 1]))


# ------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------

def reference(ctx, code):
    """Period and a rising edge of the running ring, before any switch."""
    stop = START + 8e-9
    text = deck(ctx, code, code, stop, stop, pulse=False)
    time, ck, level = simulate(ctx, f"steady{code}", text, stop)
    rising = measure.crossings(time, ck, level, "rise")
    rising = rising[rising > START]
    if len(rising) < LEAD_PERIODS + 2:
        raise measure.MeasurementError(f"code {code} ran fewer than {LEAD_PERIODS + 2} periods")
    period = float(np.mean(np.diff(rising[-3:])))
    return period, float(rising[LEAD_PERIODS])


def case(ctx, old, new, phase, pulse, period, edge):
    switch = edge + phase / PHASES * period
    start = switch + (STOP_SECONDS if pulse else 0.0) + COUNT_DELAY
    stop = start + COUNT_SECONDS
    name = f"case{old}_{new}_{phase}_{'pulse' if pulse else 'direct'}"
    time, ck, level = simulate(ctx, name, deck(ctx, old, new, switch, stop, pulse), stop)
    edges = measure.count_edges(time, ck, level, start, stop)
    return old, new, phase, pulse, edges


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring restart after a band switch")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=WORKERS,
                        help=f"decks run at once, at most {WORKERS}")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= WORKERS:
        parser.error(f"--jobs must lie between 1 and {WORKERS}")
    ctx = sim.Context.from_environment("ring_restart", args.corner)

    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            codes = sorted({code for step in STEPS for code in step})
            found = dict(zip(codes, pool.map(lambda code: reference(ctx, code), codes)))
            jobs = [(old, new, phase, pulse) for old, new in STEPS for pulse in (False, True)
                    for phase in range(PHASES)]
            results = list(pool.map(
                lambda job: case(ctx, *job, *found[job[0]]), jobs))
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"ring_restart: {error}", file=sys.stderr)
        return 1

    print(f"ring_restart: rising edges of ck in {COUNT_SECONDS * 1e9:g} ns, counted "
          f"{COUNT_DELAY * 1e9:g} ns after the ring runs again", file=sys.stderr)
    print("elements: " + ", ".join(
        f"code {code} {ring.BAND_ELEMENTS[code]}" for code in sorted(found)), file=sys.stderr)
    print(f"{'step':>8} {'stop':>6} " + " ".join(f"{phase:>4}" for phase in range(PHASES))
          + "   single  multi", file=sys.stderr)
    worst = {}
    for old, new in STEPS:
        single = COUNT_SECONDS / found[new][0]
        for pulse in (False, True):
            counts = [edges for o, n, phase, p, edges in results if (o, n, p) == (old, new, pulse)]
            multi = sum(count > 1.5 * single + 1 for count in counts)
            worst[(old, new, pulse)] = multi
            print(f"{old:>3}->{new:<4} {'4 ns' if pulse else 'none':>6} "
                  + " ".join(f"{count:>4}" for count in counts)
                  + f"   {single:6.1f}  {multi:5d}", file=sys.stderr)
    print(f"ring_restart: ngspice cpu "
          f"{resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f} s", file=sys.stderr)
    for (old, new, pulse), multi in worst.items():
        print(f"multi_edge_cases_{old}_{new}_{'stop' if pulse else 'direct'} = {multi}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
