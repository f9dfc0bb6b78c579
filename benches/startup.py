#!/usr/bin/env python3
# ==========================================================================================
# startup.py : bias, regulator and power-good from power-up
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
from ringclock.measure import MeasurementError, checked, crossings  # noqa: E402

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

# Power-good comparator, with vreg forced in proportion to vref
SWEEP_LOW      = 0.86
SWEEP_HIGH     = 1.01
SWEEP_STEP     = 0.0005
STEP_HIGH      = 1.00
STEP_START     = 20e-9
STEP_UP        = 60e-9
STEP_EDGE      = 10e-9
STEP_STOP      = 120e-9
# Caps of 1 ns and 0.25 ns on a slow vreg ramp, and 0.1 ns on a stepped vreg, stalled with
# NaN node voltages as vreg_ok switched. At 0.05 ns the step runs, and halving it moved both
# delays by 0.002 ns at tt.
STEP_MAX       = 0.05e-9
PRESET_START   = 0.5e-6
PRESET_HOLD    = 1e-6
PRESET_STOP    = 4e-6
PRESET_MAX     = 5e-9
PRESET_VCTRL   = 0.45
FLAG_FARAD     = 2e-15
HELD_VREG      = 0.55
LOW_SHARE      = 0.1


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


def sweep_threshold(sweep, vreg, flag, level, edge):
    """vreg where the flag crosses level the given way, along a DC sweep in either direction.

    The flag must cross exactly once, so that a sweep that chatters or never switches is
    refused.
    """
    sweep, vreg, flag = (np.asarray(values, dtype=float) for values in (sweep, vreg, flag))
    if sweep.ndim != 1 or not sweep.shape == vreg.shape == flag.shape:
        raise MeasurementError("sweep, vreg and flag must be one-dimensional and equally long")
    if len(sweep) < 4:
        raise MeasurementError("sweep has fewer than 4 points")
    if not all(np.all(np.isfinite(values)) for values in (sweep, vreg, flag)):
        raise MeasurementError("sweep holds a value that is not finite")
    steps = np.diff(sweep)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasurementError("sweep does not move one way")
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be rise or fall, not {edge}")
    above = flag >= level
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if len(changes) != 1:
        raise MeasurementError(f"flag crosses {level:.4g} V {len(changes)} times, expected once")
    first = changes[0]
    if above[first + 1] != (edge == "rise"):
        raise MeasurementError(f"flag crosses {level:.4g} V the other way, not as a {edge}")
    share = (level - flag[first]) / (flag[first + 1] - flag[first])
    return float(vreg[first] + share * (vreg[first + 1] - vreg[first]))


def comparator_delay(time, vreg, flag, threshold, level, edge, start, stop):
    """Time from vreg crossing its threshold to the flag's edge the same way, in a window.

    vreg must cross exactly once in the window, and the flag must switch after it, and only
    after it, before the window closes.
    """
    time, vreg = checked(time, vreg, points=4)
    time, flag = checked(time, flag, points=4)
    if stop <= start:
        raise MeasurementError("the window must close after it opens")
    cause = crossings(time, vreg, threshold, edge)
    cause = cause[(cause >= start) & (cause < stop)]
    if len(cause) != 1:
        raise MeasurementError(f"vreg crosses {threshold:.4g} V {len(cause)} times in the "
                               "window, expected once")
    effect = crossings(time, flag, level, edge)
    if np.any((effect >= start) & (effect < cause[0])):
        raise MeasurementError("the flag switches before vreg crosses its threshold")
    effect = effect[(effect >= cause[0]) & (effect < stop)]
    if len(effect) == 0:
        raise MeasurementError("the flag does not follow vreg within the window")
    return float(effect[0] - cause[0])


def window_extreme(time, value, start, stop, kind):
    """Largest or smallest value over a window, which must hold samples."""
    time, value = checked(time, value)
    if kind not in ("max", "min"):
        raise MeasurementError(f"kind must be max or min, not {kind}")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("window holds too few samples")
    return float(np.max(value[inside]) if kind == "max" else np.min(value[inside]))


def printed_values(output, names):
    """Values of ngspice print lines 'name = number', each of which must appear once."""
    found = {}
    for line in output.splitlines():
        tokens = line.split()
        if len(tokens) >= 2 and tokens[1] == "=" and tokens[0].lower() in names:
            if tokens[0].lower() in found or len(tokens) != 3:
                raise MeasurementError(f"print line not read: {line.strip()}")
            try:
                found[tokens[0].lower()] = float(tokens[2])
            except ValueError as error:
                raise MeasurementError(f"print line not read: {line.strip()}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no printed value of {', '.join(missing)}")
    if not all(np.isfinite(value) for value in found.values()):
        raise MeasurementError("a printed value is not finite")
    return found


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


# ------------------------------------------------------------------------------------------
# Power-good comparator
# ------------------------------------------------------------------------------------------

def comparator_circuit(ctx, shape):
    """Bias, regulator and comparator, with vreg forced to shape times vref plus v(held).

    The regulator drives a load of its own. It is there for its bias diode on ibias_ldo and
    for the final vreg that the thresholds are compared with.
    """
    return f"""{ctx.includes("bias", "ldo", "lpf", "pgood")}
Vdd    vdd 0 {{vdd}}
Vben   ben 0 {{vdd}}
Ven    en 0 {{vdd}}
Vshape shape 0 {shape}
Vheld  held 0 0
Bvreg  vreg 0 v = v(vref) * v(shape) + v(held)
Xbias  vdd 0 ben iu ibias vref vpre bias
Npd    iu iu vdd vdd pmos_lvt l=20n nfin={regulator.DIODE_FINS}
Xldo   vdd 0 en vref ibias vfinal ldo
Cload  vfinal 0 {LOAD_FARAD}
Xpg    vdd 0 en ibias vpre vreg ok pgood
Cok    ok 0 {FLAG_FARAD}"""


def sweep_deck(ctx, name):
    """Thresholds from vreg swept up and down, then vreg_ok with ldo_en low and unbiased."""
    return f"""* power-good thresholds and off states
{comparator_circuit(ctx, SWEEP_LOW)}
Vpre   preset 0 0
Xlpf   vctrl 0 preset vpre lpf
.option {INTEGRATION} rshunt=1e10
.control
op
let vreg_final = v(vfinal)
print vreg_final
dc vshape {SWEEP_LOW} {SWEEP_HIGH} {SWEEP_STEP}
wrdata {name}_up.txt v(vreg) v(ok)
dc vshape {SWEEP_HIGH} {SWEEP_LOW} {-SWEEP_STEP}
wrdata {name}_down.txt v(vreg) v(ok)
alter vshape = {STEP_HIGH}
alter ven = 0
op
let ok_off = v(ok)
print ok_off
alter ven = {ctx.vdd}
alter vben = 0
alter vshape = 0
alter vheld = {HELD_VREG}
op
let ok_unbiased = v(ok)
print ok_unbiased
.endc
.end
"""


def delay_deck(ctx, name):
    """vreg stepped across both thresholds and back."""
    corners = [(0, SWEEP_LOW), (STEP_START, SWEEP_LOW), (STEP_START + STEP_EDGE, STEP_HIGH),
               (STEP_START + STEP_UP, STEP_HIGH),
               (STEP_START + STEP_UP + STEP_EDGE, SWEEP_LOW), (STEP_STOP, SWEEP_LOW)]
    points = " ".join(f"{time:.6g} {value:.6g}" for time, value in corners)
    return f"""* power-good delay
{comparator_circuit(ctx, f"pwl({points})")}
Vpre   preset 0 0
Xlpf   vctrl 0 preset vpre lpf
.option {INTEGRATION} rshunt=1e10
.tran {STEP_MAX:.4g} {STEP_STOP:.6g} 0 {STEP_MAX:.4g}
.control
run
wrdata {name}.txt v(vreg) v(ok)
.endc
.end
"""


def preset_deck(ctx, name):
    """A preset from the top of the control range while vreg sits at its target."""
    release = PRESET_START + PRESET_HOLD
    return f"""* power-good through a preset
{comparator_circuit(ctx, STEP_HIGH)}
Vpre   preset 0 pwl(0 0 {PRESET_START:.6g} 0 {PRESET_START + 50e-12:.6g} {{vdd}}
+ {release:.6g} {{vdd}} {release + 50e-12:.6g} 0)
Xlpf   vctrl 0 preset vpre lpf
.ic v(vctrl)={PRESET_VCTRL} v(xlpf.vcap)={PRESET_VCTRL}
.option {INTEGRATION} rshunt=1e10
.tran {PRESET_MAX:.4g} {PRESET_STOP:.6g} 0 {PRESET_MAX:.4g}
.control
run
wrdata {name}.txt v(ok) v(xpg.ref)
.endc
.end
"""


def measure_comparator(ctx, name="pgood"):
    level = ctx.vdd / 2

    # thresholds and off states
    output = sim.run_deck(ctx.directory, f"{name}_sweep", sweep_deck(ctx, f"{name}_sweep"))
    printed = printed_values(output, ("vreg_final", "ok_off", "ok_unbiased"))
    final = printed["vreg_final"]
    if final <= 0:
        raise MeasurementError("the regulator gives no vreg")
    sweep, values = sim.read_wrdata(ctx.directory / f"{name}_sweep_up.txt", 2)
    rising = sweep_threshold(sweep, values[:, 0], values[:, 1], level, "rise")
    sweep, values = sim.read_wrdata(ctx.directory / f"{name}_sweep_down.txt", 2)
    falling = sweep_threshold(sweep, values[:, 0], values[:, 1], level, "fall")
    figures = {
        "pgood_vreg_final_v": final,
        "pgood_rise_v": rising,
        "pgood_fall_v": falling,
        "pgood_rise_pct": 100 * rising / final,
        "pgood_fall_pct": 100 * falling / final,
        "pgood_hysteresis_pct": 100 * (rising - falling) / final,
    }

    # delay
    sim.run_deck(ctx.directory, f"{name}_delay", delay_deck(ctx, f"{name}_delay"))
    time, values = sim.read_wrdata(ctx.directory / f"{name}_delay.txt", 2)
    sim.require_end(time, STEP_STOP, f"{name}_delay")
    vreg, flag = values.T
    down = STEP_START + STEP_UP
    figures["pgood_rise_delay_ns"] = 1e9 * comparator_delay(
        time, vreg, flag, rising, level, "rise", STEP_START, down)
    figures["pgood_fall_delay_ns"] = 1e9 * comparator_delay(
        time, vreg, flag, falling, level, "fall", down, STEP_STOP)
    figures["pgood_delay_ns"] = max(figures["pgood_rise_delay_ns"],
                                    figures["pgood_fall_delay_ns"])

    # a preset while vreg_ok is high
    sim.run_deck(ctx.directory, f"{name}_preset", preset_deck(ctx, f"{name}_preset"))
    time, values = sim.read_wrdata(ctx.directory / f"{name}_preset.txt", 2)
    sim.require_end(time, PRESET_STOP, f"{name}_preset")
    flag, reference = values.T
    high = ctx.vdd * (1 - LOW_SHARE)
    if window_extreme(time, flag, PRESET_START / 2, PRESET_START, "min") < high:
        raise MeasurementError("vreg_ok is not high before the preset")
    before = float(np.interp(PRESET_START, time, reference))
    figures["pgood_preset_ref_pct"] = 100 * (
        window_extreme(time, reference, PRESET_START, PRESET_STOP, "max") - before) / before
    figures["pgood_preset_min_v"] = window_extreme(time, flag, PRESET_START, PRESET_STOP, "min")

    # off states
    figures["pgood_off_v"] = printed["ok_off"]
    figures["pgood_unbiased_v"] = printed["ok_unbiased"]
    figures["pgood_off_low"] = float(max(printed["ok_off"], printed["ok_unbiased"])
                                     < LOW_SHARE * ctx.vdd)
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
        figures.update(measure_comparator(ctx))
    except (sim.SimulationError, MeasurementError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
