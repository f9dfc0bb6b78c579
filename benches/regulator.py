#!/usr/bin/env python3
# ==========================================================================================
# regulator.py : bias and regulator operating point and rejection
# ==========================================================================================

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ringclock import sim  # noqa: E402
from ringclock.measure import MeasurementError, checked  # noqa: E402

# ------------------------------------------------------------------------------------------
# Test conditions
# ------------------------------------------------------------------------------------------

RIPPLE_HZ      = 50e6
RIPPLE_PP      = 10e-3
SOURCE_OHM     = 0.2
LOAD_AMPERE    = 5e-3
LOAD_FARAD     = 10e-12
RING_VCTRL     = 0.45
SETTLE_SECONDS = 200e-9
RING_SETTLE    = 100e-9
RING_TMAX      = 5e-12
QUIET_SECONDS  = 20e-9
ENABLE_SECONDS = 1e-9
RIPPLE_CYCLES  = 5
DIODE_FINS     = 8


# ------------------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------------------

def _checked(time, value):
    return checked(time, value, points=8)


def lockin_amplitude(time, value, frequency, start, cycles):
    """Peak-to-peak amplitude of the component at frequency, by least squares over whole cycles.

    The fit holds a sine, a cosine, an offset and a linear drift. The waveform is resampled
    on a uniform grid first, because ngspice steps unevenly and a plain fit would weight the
    fast edges of other ripple more than the rest.
    """
    time, value = _checked(time, value)
    if frequency <= 0 or cycles < 1:
        raise MeasurementError("frequency and cycle count must be positive")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasurementError("fit window lies outside the waveform")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 8 * cycles:
        raise MeasurementError("too few samples in the fit window")
    count = max(64 * cycles, 4 * inside)
    grid = start + (stop - start) * np.arange(count) / count
    sample = np.interp(grid, time, value)
    angle = 2 * np.pi * frequency * (grid - start)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(grid), grid - start])
    coefficients, *_ = np.linalg.lstsq(basis, sample, rcond=None)
    return 2 * float(np.hypot(coefficients[0], coefficients[1]))


def rejection_db(source_pp, output_pp):
    if source_pp <= 0 or output_pp <= 0:
        raise MeasurementError("ripple amplitudes must be positive")
    return 20 * np.log10(source_pp / output_pp)


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain given as complex samples."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 2:
        raise MeasurementError("frequency and gain must be one-dimensional and of equal length")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasurementError("loop gain never falls to unity")
    index = below[0]
    f0, f1 = np.log(frequency[index - 1]), np.log(frequency[index])
    m0, m1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    crossing = f0 + (0 - m0) * (f1 - f0) / (m1 - m0)
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    phase_at = np.interp(crossing, [f0, f1], [phase[index - 1], phase[index]])
    return float(np.exp(crossing)), float(180 + np.degrees(phase_at))


def window_peak_to_peak(time, value, start, stop):
    time, value = _checked(time, value)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("window holds too few samples")
    return float(np.max(value[inside]) - np.min(value[inside]))


def window_mean(time, value, start, stop):
    time, value = _checked(time, value)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("averaging window holds too few samples")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# ------------------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------------------

def core(ldo_load, preset="vdd"):
    """Bias and regulator with the pump's diode on iunit_cp and the filter on vpre."""
    lines = [
        "Xbias vdd 0 vdd iu ibias vref vpre bias",
        "Xldo  vdd 0 vdd vref ibias vreg ldo",
        "Viu   pd iu 0",
        f"Npd   pd pd vdd vdd pmos_lvt l=20n nfin={DIODE_FINS} asej={DIODE_FINS * 0.918e-15:.4g} "
        f"adej={DIODE_FINS * 0.918e-15:.4g} psej={DIODE_FINS * 68e-9:.4g} pdej={DIODE_FINS * 68e-9:.4g}",
    ]
    lines.append(f"Xlpf  vctrl_lpf 0 {preset} vpre lpf")
    lines.append("Vload vreg vload 0")
    if ldo_load == "ring":
        lines += [
            f"Vctrl vctrl 0 {RING_VCTRL}",
            f"Ven   ring_en 0 pwl(0 0 {ENABLE_SECONDS} 0 {ENABLE_SECONDS + 20e-12} {{vdd}})",
            "Xring vload 0 vctrl ring_en 0 0 0 0 ck ring",
            "Cck   ck 0 1f",
        ]
    else:
        lines += [
            f"Rload vload 0 {{0.55/{LOAD_AMPERE}}}",
            f"Cload vload 0 {LOAD_FARAD}",
        ]
    return "\n".join(lines)


def blocks(load):
    names = ["bias", "ldo", "lpf"]
    if load == "ring":
        names.append("ring")
    return names


def supply(ctx, ripple_pp, delay):
    return "\n".join([
        f"Vsrc vsrc 0 dc {{vdd}} sin({{vdd}} {ripple_pp / 2} {RIPPLE_HZ} {delay} 0)",
        f"Rsrc vsrc vdd {SOURCE_OHM}",
    ])


# ------------------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------------------

def subckt_ports(text, name):
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) > 2 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            return [token for token in tokens[2:] if "=" not in token]
    raise sim.SimulationError(f"no subcircuit {name}")


def open_loop_ldo(block_text=None, amplifier_text=None):
    """The built regulator with its amplifier's feedback input moved to its own port."""
    if block_text is None:
        block_text = (ROOT / "build" / "blocks" / "ldo.sp").read_text()
    if amplifier_text is None:
        amplifier_text = (ROOT / "build" / "cells" / "ldo_amp.sp").read_text()
    ports = subckt_ports(amplifier_text, "ldo_amp")
    if "fb" not in ports:
        raise sim.SimulationError("regulator amplifier has no fb port")
    feedback = ports.index("fb")
    text = block_text.replace(".subckt ldo vdd vss ldo_en vref ibias_ldo vreg\n",
                              ".subckt ldo_open vdd vss ldo_en vref ibias_ldo vreg vfb\n")
    count = 0
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x") and tokens[-1] == "ldo_amp":
            if tokens[1 + feedback] != "vreg":
                raise sim.SimulationError("regulator amplifier does not read vreg")
            tokens[1 + feedback] = "vfb"
            line = " ".join(tokens)
            count += 1
        lines.append(line)
    if count != 1 or ".subckt ldo_open" not in text:
        raise sim.SimulationError("regulator netlist has no single amplifier to open")
    return "\n".join(lines) + "\n"


def loop_gain(ctx, load_ohm):
    ldo_open = ctx.directory / "ldo_open.sp"
    ldo_open.write_text(open_loop_ldo())
    deck = f"""* regulator loop gain
{ctx.includes("bias")}
.include "{ldo_open}"
Vdd   vdd 0 {{vdd}}
Xbias vdd 0 vdd iu ibias vref vpre bias
Xldo  vdd 0 vdd vref ibias vreg vfb ldo_open
Npd   iu iu vdd vdd pmos_lvt l=20n nfin={DIODE_FINS}
Rload vreg 0 {load_ohm}
Cload vreg 0 {LOAD_FARAD}
Lbrk  vreg vfb 1e6
Cinj  vfb inj 1
Vinj  inj 0 dc 0 ac 1
.control
ac dec 40 1e4 1e10
let gain = -v(vreg)/v(vfb)
wrdata loop_gain.txt real(gain) imag(gain)
.endc
.end
"""
    sim.run_deck(ctx.directory, "loop_gain", deck)
    data = np.loadtxt(ctx.directory / "loop_gain.txt", ndmin=2)
    if data.shape[1] != 4:
        raise sim.SimulationError("loop_gain.txt: unexpected columns")
    return phase_margin(data[:, 0], data[:, 1] + 1j * data[:, 3])


# ------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------

def measure(ctx, load="resistor"):
    """Figures of the bias and regulator under a resistor load or the ring itself.

    The ring as the load costs about ten CPU minutes a corner, so the resistor is the default."""
    if load not in ("ring", "resistor"):
        raise MeasurementError(f"load must be ring or resistor, not {load}")
    print(f"regulator: load is the {load}", file=sys.stderr)
    period = 1 / RIPPLE_HZ
    settle = RING_SETTLE if load == "ring" else SETTLE_SECONDS
    stop = settle + RIPPLE_CYCLES * period
    # A 20 ps step stalls the ring a few edges after enable, so the ring load runs at 5 ps.
    tmax = RING_TMAX if load == "ring" else period / 100
    # Some of the ring's stack nodes are held by junction leakage alone, which gives NaN in the
    # operating point at ss_cold, so every node gets a 10 Gohm shunt.
    options = "method=trap rshunt=1e10" if load == "ring" else "method=trap"
    deck = f"""* regulator rejection at {RIPPLE_HZ / 1e6:g} MHz
{ctx.includes(*blocks(load))}
{supply(ctx, RIPPLE_PP, settle)}
{core(load)}
.option {options}
.tran {tmax} {stop} 0 {tmax}
.control
run
let iunit = i(viu)
let iload = i(vload)
wrdata rejection.txt v(vdd) v(vreg) v(vref) v(vpre) iunit iload
.endc
.end
"""
    sim.run_deck(ctx.directory, "rejection", deck)
    time, values = sim.read_wrdata(ctx.directory / "rejection.txt", 6)
    sim.require_end(time, stop, "rejection")
    vdd, vreg, vref, vpre, iunit, iload = values.T

    start = settle
    vreg_pp = lockin_amplitude(time, vreg, RIPPLE_HZ, start, RIPPLE_CYCLES)
    vdd_pp = lockin_amplitude(time, vdd, RIPPLE_HZ, start, RIPPLE_CYCLES)
    figures = {
        "vref_v": window_mean(time, vref, start, stop),
        "vreg_v": window_mean(time, vreg, start, stop),
        "vpre_v": window_mean(time, vpre, start, stop),
        "iunit_ua": window_mean(time, iunit, start, stop) * 1e6,
        "load_ma": window_mean(time, iload, start, stop) * 1e3,
    }
    figures["headroom_mv"] = (window_mean(time, vdd, start, stop) - figures["vreg_v"]) * 1e3
    figures["vreg_error_mv"] = (figures["vreg_v"] - figures["vref_v"]) * 1e3
    figures["vreg_quiet_pp_mv"] = window_peak_to_peak(time, vreg, start - QUIET_SECONDS,
                                                      start) * 1e3
    figures["vdd_ripple_mv"] = vdd_pp * 1e3
    figures["vreg_ripple_mv"] = vreg_pp * 1e3
    figures["psrr_50mhz_db"] = rejection_db(RIPPLE_PP, vreg_pp)

    load_ohm = figures["vreg_v"] / max(figures["load_ma"] * 1e-3, 1e-4)
    figures["ldo_ugf_mhz"], figures["ldo_pm_deg"] = loop_gain(ctx, load_ohm)
    figures["ldo_ugf_mhz"] /= 1e6
    figures["ring_load"] = 1.0 if load == "ring" else 0.0
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="bias and regulator bench")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--load", choices=["ring", "resistor"], default="resistor")
    args = parser.parse_args(argv)
    ctx = sim.Context.from_environment("regulator", args.corner)
    try:
        figures = measure(ctx, args.load)
    except (sim.SimulationError, MeasurementError) as error:
        print(f"regulator: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
