#!/usr/bin/env python3
# ==========================================================================================
# regulator.py : regulator headroom, rejection and loop gain on the ring
# ==========================================================================================

import argparse
import itertools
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
RING_VCTRL     = 0.45
RING_BAND      = 0
CK_FARAD       = 1e-15
ENABLE_SECONDS = 1e-9
QUIET_START    = 30e-9
STIMULUS_START = 50e-9
WINDOW_START   = 70e-9
WINDOW_SECONDS = 80e-9
RING_TMAX      = 5e-12
DIODE_FINS     = 8

# Loop-gain tones, injected in series with the amplifier's feedback input. Each is a whole
# number of cycles in the window, and no sum or difference of two lands on the ripple.
TONE_HZ        = (62.5e6, 87.5e6, 162.5e6, 237.5e6, 337.5e6, 487.5e6, 712.5e6, 1037.5e6,
                  1512.5e6)
TONE_AMPLITUDE = 0.4e-3


# ------------------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------------------

def _checked(time, value):
    return checked(time, value, points=8)


def lockin_phasors(time, value, frequencies, start, window):
    """Complex amplitudes (peak) of the components at the given frequencies, fitted together.

    The fit holds a sine and a cosine of every frequency, an offset and a linear drift, over
    a window that should hold whole cycles of each. The waveform is resampled on a uniform
    grid first, because ngspice steps unevenly and a plain fit would weight the fast edges of
    other ripple more than the rest. The residual is weighted by a Hann window, so that the
    ring's own ripple, which falls between the fitted lines, leaks far less into them. Each
    phase is that of a cosine at start.
    """
    time, value = _checked(time, value)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if np.any(frequencies <= 0) or window <= 0:
        raise MeasurementError("frequencies and window must be positive")
    if np.any(frequencies * window < 1 - 1e-9):
        raise MeasurementError("window holds less than one cycle of a frequency")
    stop = start + window
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasurementError("fit window lies outside the waveform")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    needed = 8 * window * frequencies.max()
    if inside < needed:
        raise MeasurementError("too few samples in the fit window")
    count = int(max(64 * window * frequencies.max(), 4 * inside))
    grid = start + window * np.arange(count) / count
    sample = np.interp(grid, time, value)
    columns = []
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * (grid - start)
        columns += [np.cos(angle), np.sin(angle)]
    columns += [np.ones_like(grid), grid - start]
    weight = np.sin(np.pi * np.arange(count) / count)
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns) * weight[:, None],
                                       sample * weight, rcond=None)
    return coefficients[0:-2:2] - 1j * coefficients[1:-2:2]


def lockin_phasor(time, value, frequency, start, cycles):
    """Complex amplitude (peak) of one component, over whole cycles from start."""
    if frequency <= 0 or cycles < 1:
        raise MeasurementError("frequency and cycle count must be positive")
    return complex(lockin_phasors(time, value, [frequency], start, cycles / frequency)[0])


def lockin_amplitude(time, value, frequency, start, cycles):
    """Peak-to-peak amplitude of the component at frequency."""
    return 2 * abs(lockin_phasor(time, value, frequency, start, cycles))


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
    if not np.all(np.isfinite(gain)) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("loop gain must be finite on rising frequencies")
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


def tone_plan_errors(tones, ripple, window):
    """Reasons why a set of tones can't share one window with the ripple; empty when fit."""
    errors = []
    for tone in tones:
        cycles = tone * window
        if abs(cycles - round(cycles)) > 1e-6:
            errors.append(f"{tone / 1e6:g} MHz is not a whole number of cycles in the window")
        harmonic = tone / ripple
        if abs(harmonic - round(harmonic)) * ripple < 0.5 / window or \
                abs(2 * tone - ripple) < 0.5 / window:
            errors.append(f"{tone / 1e6:g} MHz meets the ripple or one of its harmonics")
    for first, second in itertools.combinations(tones, 2):
        if min(abs(first + second - ripple), abs(abs(first - second) - ripple)) < 0.5 / window:
            errors.append(f"{first / 1e6:g} and {second / 1e6:g} MHz mix onto the ripple")
    if list(tones) != sorted(set(tones)):
        errors.append("tones must rise without repeats")
    return errors


def loop_gain_from_tones(time, vreg, vfb, tones, start, window, amplitude, others=()):
    """Loop gain -vreg/vfb at each tone, fitted with any other known lines in the window.

    The injected tone is vfb - vreg, so its fitted amplitude must come back as injected.
    """
    lines = list(tones) + list(others)
    forward = lockin_phasors(time, vfb, lines, start, window)[:len(tones)]
    returned = lockin_phasors(time, vreg, lines, start, window)[:len(tones)]
    injected = np.abs(forward - returned)
    if amplitude <= 0 or np.any(np.abs(injected / amplitude - 1) > 0.05):
        raise MeasurementError("injected tones do not come back at their amplitude")
    return np.asarray(tones, dtype=float), -returned / forward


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

def subckt_ports(text, name):
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) > 2 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            return [token for token in tokens[2:] if "=" not in token]
    raise sim.SimulationError(f"no subcircuit {name}")


def ring_instance(ring_text, supply, enable, band=RING_BAND):
    """The ring on the given supply node, on one band, by the names of its ports."""
    ports = subckt_ports(ring_text, "ring")
    code_ports = sorted((port for port in ports if port[0] == "l" and port[1:].isdigit()),
                        key=lambda port: int(port[1:]))
    if not code_ports or band < 0 or band >= 2 ** len(code_ports):
        raise sim.SimulationError(f"ring has no band {band}")
    nodes = {"vreg": supply, "vss": "0", "vctrl": "vctrl", "ring_en": enable, "ck": "ck"}
    for port in code_ports:
        nodes[port] = "vdd" if band >> int(port[1:]) & 1 else "0"
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise sim.SimulationError(f"ring port not known to the bench: {' '.join(unknown)}")
    return "Xring " + " ".join(nodes[port] for port in ports) + " ring"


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


def core(ctx, enable):
    """Bias and opened regulator, with the pump's diode on iunit_cp, the filter on vpre and
    the ring on vreg through a current sense."""
    ldo_open = ctx.directory / "ldo_open.sp"
    ldo_open.write_text(open_loop_ldo())
    ring_text = (ROOT / "build" / "blocks" / "ring.sp").read_text()
    return "\n".join([
        f'.include "{ldo_open}"',
        "Xbias vdd 0 vdd iu ibias vref vpre bias",
        "Xldo  vdd 0 vdd vref ibias vreg vfb ldo_open",
        "Viu   pd iu 0",
        f"Npd   pd pd vdd vdd pmos_lvt l=20n nfin={DIODE_FINS} asej={DIODE_FINS * 0.918e-15:.4g} "
        f"adej={DIODE_FINS * 0.918e-15:.4g} psej={DIODE_FINS * 68e-9:.4g} "
        f"pdej={DIODE_FINS * 68e-9:.4g}",
        "Xlpf  vctrl_lpf 0 vdd vpre lpf",
        "Vload vreg vring 0",
        f"Vctrl vctrl 0 {RING_VCTRL}",
        enable,
        ring_instance(ring_text, "vring", "ring_en"),
        f"Cck   ck 0 {CK_FARAD}",
    ])


def extra_load(extra_ma):
    """A resistor beside the ring, for runs whose ring draws less than the final one."""
    if extra_ma < 0:
        raise MeasurementError("extra load must not be negative")
    if extra_ma == 0:
        return ""
    return f"Rextra vring 0 {0.55 / (extra_ma * 1e-3):.6g}"


def tone_sources(tones, amplitude, delay):
    lines = []
    nodes = ["vreg"] + [f"tone{index}" for index in range(1, len(tones))] + ["vfb"]
    for index, tone in enumerate(tones):
        lines.append(f"Vtone{index} {nodes[index]} {nodes[index + 1]} "
                     f"sin(0 {amplitude} {tone:.6g} {delay} 0)")
    return "\n".join(lines)


# ------------------------------------------------------------------------------------------
# Heavy load: the ring running
# ------------------------------------------------------------------------------------------

def running(ctx, extra_ma):
    errors = tone_plan_errors(TONE_HZ, RIPPLE_HZ, WINDOW_SECONDS)
    if errors:
        raise MeasurementError("; ".join(errors))
    stop = WINDOW_START + WINDOW_SECONDS
    # Some of the ring's stack nodes are held by junction leakage alone, which gives NaN in the
    # operating point at ss_cold, so every node gets a 10 Gohm shunt.
    deck = f"""* regulator on the running ring: rejection at {RIPPLE_HZ / 1e6:g} MHz and loop gain
{ctx.includes("bias", "ldo", "lpf", "ring")}
Vsrc vsrc 0 dc {{vdd}} sin({{vdd}} {RIPPLE_PP / 2} {RIPPLE_HZ} {STIMULUS_START} 0)
Rsrc vsrc vdd {SOURCE_OHM}
{core(ctx, f"Ven ring_en 0 pwl(0 0 {ENABLE_SECONDS} 0 {ENABLE_SECONDS + 20e-12} {{vdd}})")}
{extra_load(extra_ma)}
{tone_sources(TONE_HZ, TONE_AMPLITUDE, STIMULUS_START)}
.option method=trap rshunt=1e10
.tran {RING_TMAX} {sim.tran_stop(stop):.12g} 0 {RING_TMAX}
.control
run
let iunit = i(viu)
let iload = i(vload)
let isupply = -i(vsrc)
wrdata running.txt v(vdd) v(vreg) v(vfb) v(vref) v(vpre) v(xldo.gp) iunit iload isupply
.endc
.end
"""
    sim.run_deck(ctx.directory, "running", deck)
    time, values = sim.read_wrdata(ctx.directory / "running.txt", 9)
    sim.require_end(time, stop, "running")
    vdd, vreg, vfb, vref, vpre, gate, iunit, iload, isupply = values.T

    start = WINDOW_START
    lines = [RIPPLE_HZ, *TONE_HZ]
    vreg_pp = 2 * abs(lockin_phasors(time, vreg, lines, start, WINDOW_SECONDS)[0])
    vdd_pp = 2 * abs(lockin_phasors(time, vdd, lines, start, WINDOW_SECONDS)[0])
    figures = {
        "vref_v": window_mean(time, vref, start, stop),
        "vreg_v": window_mean(time, vreg, start, stop),
        "vpre_v": window_mean(time, vpre, start, stop),
        "iunit_ua": window_mean(time, iunit, start, stop) * 1e6,
        "ring_ma": window_mean(time, iload, start, stop) * 1e3,
        "regulator_ma": window_mean(time, isupply, start, stop) * 1e3,
        "gate_v": window_mean(time, gate, start, stop),
    }
    figures["headroom_mv"] = (window_mean(time, vdd, start, stop) - figures["vreg_v"]) * 1e3
    figures["vreg_error_mv"] = (figures["vreg_v"] - figures["vref_v"]) * 1e3
    figures["vreg_ring_pp_mv"] = window_peak_to_peak(time, vreg, QUIET_START,
                                                     STIMULUS_START) * 1e3
    figures["vdd_ripple_mv"] = vdd_pp * 1e3
    figures["vreg_ripple_mv"] = vreg_pp * 1e3
    figures["psrr_50mhz_db"] = rejection_db(vdd_pp, vreg_pp)
    frequency, gain = loop_gain_from_tones(time, vreg, vfb, TONE_HZ, start, WINDOW_SECONDS,
                                           TONE_AMPLITUDE, others=[RIPPLE_HZ])
    ugf, margin = phase_margin(frequency, gain)
    figures["ldo_ugf_mhz"] = ugf / 1e6
    figures["ldo_pm_deg"] = margin
    for tone, value in zip(frequency, gain):
        print(f"regulator: loop gain at {tone / 1e6:7.1f} MHz {abs(value):8.3f} "
              f"{np.degrees(np.angle(value)):8.1f} deg", file=sys.stderr)
    return figures


# ------------------------------------------------------------------------------------------
# Light load: the ring stopped
# ------------------------------------------------------------------------------------------

def stopped(ctx):
    deck = f"""* regulator loop gain with the ring stopped
{ctx.includes("bias", "ldo", "lpf", "ring")}
Vdd   vdd 0 {{vdd}}
{core(ctx, "Ven ring_en 0 0")}
Lbrk  vreg vfb 1e6
Cinj  vfb inj 1
Vinj  inj 0 dc 0 ac 1
.option rshunt=1e10
.control
op
let iring = i(vload)
let isupply = -i(vdd)
print v(vreg)
print v(vref)
print v(xldo.gp)
print iring
print isupply
ac dec 40 1e4 1e10
let gain = -v(vreg)/v(vfb)
wrdata stopped.txt real(gain) imag(gain)
.endc
.end
"""
    output = sim.run_deck(ctx.directory, "stopped", deck)
    point = {}
    for line in output.splitlines():
        tokens = line.split()
        if len(tokens) == 3 and tokens[1] == "=":
            point[tokens[0].lower()] = float(tokens[2])
    names = ("v(vreg)", "v(vref)", "v(xldo.gp)", "iring", "isupply")
    missing = [name for name in names if name not in point]
    if missing:
        raise sim.SimulationError(f"stopped: operating point lacks {' '.join(missing)}")
    data = np.loadtxt(ctx.directory / "stopped.txt", ndmin=2)
    if data.ndim != 2 or data.shape[1] != 4:
        raise sim.SimulationError("stopped.txt: unexpected columns")
    ugf, margin = phase_margin(data[:, 0], data[:, 1] + 1j * data[:, 3])
    return {
        "stopped_vreg_error_mv": (point["v(vreg)"] - point["v(vref)"]) * 1e3,
        "stopped_gate_v": point["v(xldo.gp)"],
        "stopped_ring_ma": point["iring"] * 1e3,
        "stopped_regulator_ma": point["isupply"] * 1e3,
        "stopped_ugf_mhz": ugf / 1e6,
        "stopped_pm_deg": margin,
    }


# ------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="regulator bench with the ring as its load")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--extra-ma", type=float, default=0.0,
                        help="resistor load beside the ring, in mA at 0.55 V")
    args = parser.parse_args(argv)
    ctx = sim.Context.from_environment("regulator", args.corner)
    print(f"regulator: ring band {RING_BAND} at vctrl {RING_VCTRL} V, "
          f"extra resistor load {args.extra_ma:g} mA", file=sys.stderr)
    try:
        figures = stopped(ctx)
        figures.update(running(ctx, args.extra_ma))
    except (sim.SimulationError, MeasurementError) as error:
        print(f"regulator: {error}", file=sys.stderr)
        return 1
    figures["extra_load_ma"] = args.extra_ma
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
