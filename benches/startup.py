#!/usr/bin/env python3
# ==========================================================================================
# startup.py : bias and regulator settling from power-up
# ==========================================================================================

import argparse
import importlib.util
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import regulator  # noqa: E402
from ringclock import sim  # noqa: E402
from ringclock.measure import MeasurementError, checked  # noqa: E402

# ------------------------------------------------------------------------------------------
# Test conditions
# ------------------------------------------------------------------------------------------

RAMP_SECONDS   = 100e-9
ENABLE_SECONDS = 200e-9
PRESET_SECONDS = 40e-6
STOP_SECONDS   = 50e-6
TAIL_SECONDS   = 4e-6
SLOW_SCALE     = 1.2
INTEGRATION    = "method=gear maxord=2"
# Halving 20 ns moves preset_c1_us by 3.8 ns at ss_hot against a tenth of its margin,
# 5.6 ns, and 40 ns does not converge there (make step-startup).
MAX_STEP       = 20e-9
STUDY_STEPS    = (40e-9, 20e-9, 10e-9, 5e-9, 2.5e-9)
STUDY_FIGURES  = ("vreg_settle_us", "preset_c1_us")
# The ring and dividers are held stopped until the counted wait ends, so vreg carries only
# the bleed and a stand-in for their supply capacitance.
LOAD_FARAD     = 10e-12
BAND           = 0.01


# ------------------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------------------

def settle_time(time, value, band=BAND, tail=TAIL_SECONDS, final=None):
    """Last time the waveform lies outside a relative band around its final value.

    The final value is the mean over the tail, and the tail must itself sit inside a
    quarter of the band, so that a waveform still moving at the end is refused.
    """
    time, value = checked(time, value, points=4)
    if tail <= 0 or time[-1] - time[0] <= tail:
        raise MeasurementError("tail window does not fit in the waveform")
    tail_values = value[time >= time[-1] - tail]
    if final is None:
        final = float(np.mean(tail_values))
    if final == 0:
        raise MeasurementError("final value is zero, so a relative band has no meaning")
    limit = abs(final) * band
    if np.max(np.abs(tail_values - final)) > limit / 4:
        raise MeasurementError("waveform has not settled by the end of the run")
    outside = np.nonzero(np.abs(value - final) > limit)[0]
    if len(outside) == 0:
        return float(time[0])
    index = outside[-1]
    if index + 1 >= len(time):
        raise MeasurementError("waveform ends outside the band")
    v0, v1 = value[index], value[index + 1]
    edge = final + np.sign(v0 - final) * limit
    return float(time[index] + (edge - v0) * (time[index + 1] - time[index]) / (v1 - v0))


# ------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------

def filter_load(preset, suffix):
    """The loop filter on vpre, with its preset switch driven from the given node."""
    return f"Xlpf{suffix} vctrl{suffix} 0 {preset} vpre lpf", f"xlpf{suffix}.vcap"


def power_up_deck(ctx, max_step=MAX_STEP, output="startup"):
    """Supply ramp from 0 V, enables after it, then a late preset on a second, empty filter.

    The sequencer holds bias_en and ldo_en low until the supply is up. With them tied to the
    ramping supply, the core switched on at 0.2 to 0.5 V, where the devices' gate currents
    are as large as the core's own, and ngspice stalled there at one corner or another
    whatever the method or step.
    """
    early, early_c1 = filter_load("vdd", "a")
    late, late_c1 = filter_load("preset", "b")
    return f"""* bias and regulator power-up
{ctx.includes("bias", "ldo", "lpf")}
.param r_scale={SLOW_SCALE} c_scale={SLOW_SCALE}
Vdd   vdd 0 pwl(0 0 {RAMP_SECONDS} {{vdd}})
Ven   en 0 pwl(0 0 {ENABLE_SECONDS} 0 {ENABLE_SECONDS + 50e-12} {{vdd}})
Xbias vdd 0 en iu ibias vref vpre bias
Xldo  vdd 0 en vref ibias vreg ldo
Npd   iu iu vdd vdd pmos_lvt l=20n nfin={regulator.DIODE_FINS}
Cload vreg 0 {LOAD_FARAD}
{early}
{late}
Vpre  preset 0 pwl(0 0 {PRESET_SECONDS} 0 {PRESET_SECONDS + 50e-12} {{vdd}})
.option {INTEGRATION} rshunt=1e10
.tran 2n {STOP_SECONDS} 0 {max_step:.4g}
.control
run
wrdata {output}.txt v(vref) v(vreg) v(vpre) v({early_c1}) v({late_c1}) v(vdd)
.endc
.end
"""


def measure(ctx, max_step=MAX_STEP, name="startup"):
    sim.run_deck(ctx.directory, name, power_up_deck(ctx, max_step, name))
    time, values = sim.read_wrdata(ctx.directory / f"{name}.txt", 6)
    sim.require_end(time, STOP_SECONDS, name)
    vref, vreg, vpre, early_cap, late_cap, vdd = values.T
    if abs(vdd[-1] - ctx.vdd) > 0.02:
        raise sim.SimulationError("supply did not reach the corner voltage")

    # power-up, the first filter switched on from the start
    before = time < PRESET_SECONDS
    figures = {
        "vref_settle_us": settle_time(time[before], vref[before]) * 1e6,
        "vreg_settle_us": settle_time(time[before], vreg[before]) * 1e6,
        "vpre_charge_us": settle_time(time[before], vpre[before]) * 1e6,
    }
    final = float(np.mean(vpre[before & (time >= PRESET_SECONDS - TAIL_SECONDS)]))
    figures["c1_charge_us"] = settle_time(time[before], early_cap[before], final=final) * 1e6

    # preset asserted later on an empty second filter
    after = time >= PRESET_SECONDS
    shifted = time[after] - PRESET_SECONDS
    figures["preset_vpre_us"] = settle_time(shifted, vpre[after]) * 1e6
    figures["preset_c1_us"] = settle_time(shifted, late_cap[after], final=final) * 1e6
    figures["vref_final_v"] = float(vref[-1])
    figures["vreg_final_v"] = float(vreg[-1])
    figures["vpre_final_v"] = float(vpre[-1])
    return figures


def step_study(corner):
    """The rows' figures at each step of STUDY_STEPS, judged by the duty bench's halving rule."""
    spec = importlib.util.spec_from_file_location("duty_bench", ROOT / "benches" / "duty.py")
    duty = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(duty)

    ctx = sim.Context.from_environment("startup", corner)
    limits = duty.row_limits("startup", STUDY_FIGURES)
    print(f"startup step study at {ctx.corner}: {INTEGRATION}, maximum step halved from "
          f"{STUDY_STEPS[0] * 1e9:g} ns", flush=True)
    print(f"{'step':>10s} " + " ".join(f"{figure:>15s}" for figure in STUDY_FIGURES)
          + f" {'cpu':>9s}", flush=True)
    studied = {}
    for step in STUDY_STEPS:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures = measure(ctx, step, f"step{step * 1e9:g}ns")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        studied[step] = {figure: figures[figure] for figure in STUDY_FIGURES}
        print(f"{step * 1e9:7.3g} ns " + " ".join(f"{studied[step][figure]:15.4f}"
                                                for figure in STUDY_FIGURES)
              + f" {cpu:7.1f} s", flush=True)
    rows, chosen = duty.halving(studied, limits)
    print("\n".join(duty.halving_lines(rows, chosen, MAX_STEP, "ns", 1e9)))
    return 0 if chosen is not None else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias and regulator power-up bench")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--step-study", action="store_true",
                        help="the rows' figures at five maximum steps")
    args = parser.parse_args(argv)
    if args.step_study:
        try:
            return step_study(args.corner or "tt")
        # The halving rule raises the duty bench's own error class, so errors are caught by
        # their base classes here.
        except (RuntimeError, ValueError, OSError) as error:
            print(f"startup: {error}", file=sys.stderr)
            return 1
    ctx = sim.Context.from_environment("startup", args.corner)
    try:
        figures = measure(ctx)
    except (sim.SimulationError, MeasurementError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
