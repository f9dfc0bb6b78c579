#!/usr/bin/env python3
# ==========================================================================================
# model_jitter.py : the ring's impulse sensitivity, device noise and the loop's jitter
# ==========================================================================================

import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pump  # noqa: E402
from ringclock import measure, model, noise, sim  # noqa: E402
from model_decks import (  # noqa: E402
    DIODE_FINS, FREF, KICK_NODE, NOISE_RATIO, OUTPUT_DIVIDE, PRESET,
    RESTART, BenchError, junctions, plateau_frequency, ring_deck, run_ring, study_lines,
    study_rows)

# ------------------------------------------------------------------------------------------
# Kicks and noise phases, each set by its halving study (doc/results/step-model-CORNER.txt)
# ------------------------------------------------------------------------------------------

KICK_STEP       = 1.25e-12
STEPS_JITTER    = 200
KICK_COUNT      = 20
# The fit drops the edges within 1.5 periods of a kick and needs an unmoved edge between two
# kicks, so kicks lie more than 2.5 periods apart. The fraction 0.618 spreads their phases.
KICK_SPACING    = 2.618
KICK_CHARGE     = 200e-18
KICK_WIDTH      = 4e-12
SUPPLY_STEP     = 10e-3
NOISE_PHASES    = 12

NOISE_FREQUENCIES = np.logspace(3, 9.5, 66)


# ------------------------------------------------------------------------------------------
# Impulse sensitivity and supply gain of the ring at the noise ratio's lock point
# ------------------------------------------------------------------------------------------

def kick_run(ctx, band, vctrl, kicked, tmax=KICK_STEP, tag=""):
    """The ring at the lock point, with or without kicks into e1, then a step of its supply."""
    period = 1 / band.frequency(vctrl)
    if period / tmax < STEPS_JITTER:
        raise BenchError(f"a {tmax * 1e12:.3g} ps step gives fewer than {STEPS_JITTER} steps "
                         f"a {period * 1e12:.1f} ps cycle")
    first = RESTART + 1.5e-9
    kicks = first + period * (0.13 + KICK_SPACING * np.arange(KICK_COUNT))
    step_at = kicks[-1] + 4 * period
    # The kicked run stops one period after the supply step, because the supply gain comes
    # from the quiet run alone. The extra period keeps a partner for a late quiet edge.
    stop = step_at + (period if kicked else 2e-9)
    extra = ""
    if kicked:
        points = ["0 0"]
        peak = 2 * KICK_CHARGE / KICK_WIDTH
        for kick in kicks:
            points.append(f"{kick - KICK_WIDTH / 2:.6e} 0 {kick:.6e} {peak:.6e} "
                          f"{kick + KICK_WIDTH / 2:.6e} 0")
        extra = f"Ikick 0 {KICK_NODE} pwl({' '.join(points)})"
    supply = f"0 0 {step_at:.6e} 0 {step_at + 20e-12:.6e} {-SUPPLY_STEP}"
    deck = ring_deck(ctx, band.code, f"0 {vctrl}", stop, tmax, extra, supply_pwl=supply)
    name = f"{'kick' if kicked else 'quiet'}{band.code}{tag}"
    time, values = run_ring(ctx, name, deck, stop)
    return time, values, kicks, period, step_at, stop


def impulse_and_supply(ctx, band, vctrl, step=KICK_STEP, tag=""):
    with ThreadPoolExecutor(2) as pool:
        quiet, loud = pool.map(lambda kicked: kick_run(ctx, band, vctrl, kicked, step, tag),
                               (False, True))
    time, values, kicks, period, step_at, stop = quiet
    level = 0.5 * float(np.mean(values[time > RESTART + 1e-9, 1]))
    window = lambda edges: edges[(edges > kicks[0] - 3 * period) & (edges < step_at)]
    quiet_edges = window(measure.crossings(time, values[:, 5], level, "rise"))
    loud_edges = model.pair_edges(quiet_edges,
                                  measure.crossings(loud[0], loud[1][:, 5], level, "rise"), period)
    phase, sensitivity = model.impulse_sensitivity(kicks, loud_edges, quiet_edges, KICK_CHARGE)

    # element delay from its input to e1 sets how many equal nodes the loop holds
    inputs = measure.crossings(time, values[:, 4], level, "rise")
    delays = [edge - inputs[inputs < edge][-1] for edge in quiet_edges[-3:]]
    element_delay = float(np.median(delays))

    # supply gain from the step of the ring's own supply after the kicks
    before = plateau_frequency(time, values[:, 0], level, step_at - 1.5e-9, step_at)
    after = plateau_frequency(time, values[:, 0], level, stop - 1.5e-9, stop)
    supply_before = float(np.mean(values[(time > step_at - 1.5e-9) & (time < step_at), 7]))
    supply_after = float(np.mean(values[time > stop - 1.5e-9, 7]))
    kvdd = (after - before) / (supply_after - supply_before)

    hot = dict(phase=phase, sensitivity=sensitivity, element_delay=element_delay, kvdd=kvdd,
               period=period, ring_current=band.current, cycle=(time, values, quiet_edges[-2]))
    return bias_points(hot, NOISE_PHASES)


def bias_points(hot, count):
    """The quiet run's last whole cycle before the supply step, sampled at count phases."""
    time, values, start = hot["cycle"]
    period = hot["period"]
    grid = start + period * (np.arange(count) + 0.5) / count
    waves = {name: np.interp(grid, time, values[:, column])
             for name, column in (("in", 4), ("out", 5), ("mid", 6), ("vreg", 7))}
    return dict(hot, bias_phases=(grid - start) / period, bias=waves)


# ------------------------------------------------------------------------------------------
# Device noise
# ------------------------------------------------------------------------------------------

def cell_text(netlist, cell):
    text = pathlib.Path(netlist).read_text()
    match = re.search(rf"^\.subckt {cell} .*?^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"the netlist has no cell {cell}")
    return match.group(0)


def element_probe(ctx):
    """The ring's delay element with its inner node brought out."""
    text = cell_text(ctx.netlist, "ring_delay")
    first = text.splitlines()[0].split()
    if first[2:] != ["in", "vctrl", "out", "vreg", "vss"]:
        raise BenchError(f"ring_delay ports are {first[2:]}, not in vctrl out vreg vss")
    if not re.search(r"\smid\s", text):
        raise BenchError("ring_delay has no inner node mid")
    return text.replace(text.splitlines()[0],
                        ".subckt ring_delay_probe in vctrl out vreg vss mid", 1)


def noise_deck(ctx, hot, vctrl, ratio, load_ohm, tag=""):
    """Current noise into e1 at bias points over the cycle, pump and filter noise, vreg noise."""
    bias = hot["bias"]
    spectra = " ".join(f"{value:g}" for value in (NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]))
    decades = 10
    lines = [f"* device noise for the loop model", ctx.includes("bias", "ldo", "cp", "lpf"),
             element_probe(ctx),
             "Vsup vdd 0 {vdd} ac 1", "Vhigh high 0 {vdd}",
             "* delay element held at one point of its cycle",
             f"Vein ein 0 {bias['in'][0]:.6f}", f"Vemid emid 0 {bias['mid'][0]:.6f}",
             f"Veout eout_s 0 {bias['out'][0]:.6f}", "Vesense eout_s eout 0",
             f"Vevreg evreg 0 {bias['vreg'][0]:.6f}", f"Vevc evc 0 {vctrl:.6f}",
             "Xel ein evc eout evreg 0 emid ring_delay_probe",
             "Hel esense 0 Vesense 1",
             "* pump with both legs on, into a held vctrl",
             *pump.bias_lines("p", False),
             f"Vpvc pvc_s 0 {vctrl:.6f}", "Vpsense pvc_s pvc 0"]
    lines += pump.code_lines("p", ratio)
    lines += [pump.pump_instance("p", "high", "0", "high", "0", "pvc"), "Hpump psense 0 Vpsense 1",
              "* filter alone, preset off",
              f"Vfvp fvp 0 {PRESET}", f"Rfbias fvc fvp 1e12",
              "Xlpf fvc 0 0 fvp lpf",
              "* regulator loaded by the ring's mean current",
              "Xrb vdd 0 vdd iunit_r ibias_r vref_r vpre_r bias",
              f"Nrd iunit_r iunit_r vdd vdd pmos_lvt l=20n nfin={DIODE_FINS} "
              f"{junctions(DIODE_FINS)}",
              "Xldo vdd 0 vdd vref_r ibias_r vreg_r ldo", f"Rload vreg_r 0 {load_ohm:.6g}",
              ".control"]
    for index in range(len(bias["in"])):
        lines += [f"alter @vein[dc] = {bias['in'][index]:.6f}",
                  f"alter @vemid[dc] = {bias['mid'][index]:.6f}",
                  f"alter @veout[dc] = {bias['out'][index]:.6f}",
                  f"alter @vevreg[dc] = {bias['vreg'][index]:.6f}",
                  f"noise v(esense) vsup dec {decades} {spectra}", f"setplot noise{2 * index + 1}",
                  f"wrdata element{index}{tag}.txt onoise_spectrum"]
    outputs = (("psense", "pump"), ("fvc", "filter"), ("vreg_r", "regulator"))
    for index, (output, name) in enumerate(outputs):
        lines += [f"noise v({output}) vsup dec {decades} {spectra}",
                  f"setplot noise{2 * (len(bias['in']) + index) + 1}",
                  f"wrdata {name}_noise{tag}.txt onoise_spectrum"]
    lines += [
              ".endc", ".end"]
    return "\n".join(line for line in lines if line) + "\n"


def read_spectrum(path):
    frequency, values = sim.read_wrdata(path, 1)
    density = values[:, 0] ** 2
    if len(frequency) < 20 or not np.all(np.isfinite(density)):
        raise BenchError(f"{path}: spectrum is short or not finite")
    return frequency, density


def device_noise(ctx, hot, vctrl, ratio, tag=""):
    load_ohm = float(np.mean(hot["bias"]["vreg"])) / hot["ring_current"]
    sim.run_deck(ctx.directory, f"noise{tag}", noise_deck(ctx, hot, vctrl, ratio, load_ohm, tag))
    element = [read_spectrum(ctx.directory / f"element{index}{tag}.txt")
               for index in range(len(hot["bias"]["in"]))]
    frequency = element[0][0]
    spectra = {"element": np.array([density for _, density in element])}
    for name in ("pump", "filter", "regulator"):
        grid, density = read_spectrum(ctx.directory / f"{name}_noise{tag}.txt")
        if len(grid) != len(frequency) or not np.allclose(grid, frequency):
            raise BenchError(f"{name} noise is on another frequency grid")
        spectra[name] = density
    return frequency, spectra


def ring_free_running(frequency, element, hot, carrier):
    """L(f) of the free ring from e1's sensitivity and its current noise over the cycle."""
    phase, sensitivity = hot["phase"], hot["sensitivity"]
    order = np.argsort(phase)
    wrapped_phase = np.concatenate((phase[order][-1:] - 1, phase[order], phase[order][:1] + 1))
    wrapped = np.concatenate((sensitivity[order][-1:], sensitivity[order], sensitivity[order][:1]))
    h = np.interp(hot["bias_phases"], wrapped_phase, wrapped)
    white = element[:, -1]
    flicker = np.maximum(element - white[:, None], 0)
    white_term = float(np.mean(h ** 2 * white))
    flicker_term = np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2
    # every element of the loop carries two nodes like e1
    nodes = 2 * hot["period"] / (2 * hot["element_delay"])
    fractional = nodes * (white_term + flicker_term)
    return (carrier / frequency) ** 2 * fractional / 2, nodes


# ------------------------------------------------------------------------------------------
# Detector reset width
# ------------------------------------------------------------------------------------------

RESET_START  = 0.5e-9
RESET_CYCLES = 2


def reset_deck(ctx):
    """Detector and pump at zero phase error, ref and fb rising together every cycle."""
    edges = [RESET_START + cycle * pump.PERIOD for cycle in range(RESET_CYCLES)]
    stop = RESET_CYCLES * pump.PERIOD + 0.2e-9
    lines = ["* detector reset width for the loop model", ctx.includes(*pump.blocks(False)),
             "Vdd vdd 0 {vdd}", "Vhold vc 0 0.30"]
    lines += pump.clock_source("ref", "ref", edges)
    lines += pump.clock_source("fb", "fb", edges)
    lines += pump.bias_lines("p", False)
    lines += pump.code_lines("p", NOISE_RATIO)
    lines += ["Xpfd vdd 0 ref fb up upb dn dnb pfd",
              pump.pump_instance("p", "up", "upb", "dn", "dnb", "vc"),
              ".options method=trap", ".control", f"tran 1p {stop:.4e} 0 5p",
              "wrdata reset.txt v(up) v(dn)", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def reset_width(ctx):
    """Time both legs are on in the last cycle, the first one settling the detector."""
    text, stop = reset_deck(ctx)
    sim.run_deck(ctx.directory, "reset", text)
    time, values = sim.read_wrdata(ctx.directory / "reset.txt", 2)
    sim.require_end(time, stop, "reset")
    time, keep = np.unique(time, return_index=True)
    values = values[keep]
    window = time >= (RESET_CYCLES - 1) * pump.PERIOD
    try:
        return pump.overlap(time[window], values[window, 0], values[window, 1], ctx.vdd / 2)
    except pump.MeasurementError as error:
        raise BenchError(f"reset width: {error}") from error


# ------------------------------------------------------------------------------------------
# Pump current over vctrl
# ------------------------------------------------------------------------------------------

def plot_noise(path, frequency, sources, carrier):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=100)
    output = 20 * np.log10(OUTPUT_DIVIDE)
    for name, density in sources.items():
        axes.semilogx(frequency, 10 * np.log10(np.maximum(density, 1e-30)) - output, label=name)
    axes.semilogx(frequency, 10 * np.log10(sum(sources.values())) - output, "k", label="total")
    axes.set_xlim(1e4, 1.25e8)
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel(f"L(f) at {carrier / OUTPUT_DIVIDE / 1e9:.2f} GHz (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


# ------------------------------------------------------------------------------------------
# Figures of one corner
# ------------------------------------------------------------------------------------------


def jitter(ctx, case, hot, duty, tag=""):
    """Output jitter by source at the noise ratio, from the kicks and the .noise deck."""
    frequency, spectra = device_noise(ctx, hot, case["vctrl"], NOISE_RATIO, tag)
    return jitter_from(case, hot, duty, frequency, spectra)


def jitter_from(case, hot, duty, frequency, spectra):
    carrier = NOISE_RATIO * FREF
    ring_ssb, nodes = ring_free_running(frequency, spectra["element"], hot, carrier)
    sources = noise.ring_output(case["params"], frequency, ring_ssb, duty * spectra["pump"],
                                spectra["filter"], spectra["regulator"], hot["kvdd"])
    return dict(by_source=noise.jitter_by_source(frequency, sources, carrier), nodes=nodes,
                frequency=frequency, spectra=spectra, sources=sources)


def print_jitter(result, hot, duty):
    h_mean, h_rms = model.sensitivity_moments(hot["phase"], hot["sensitivity"])
    print(f"  e1 sensitivity mean {h_mean:.4g} rms {h_rms:.4g} s/C, {result['nodes']:.1f} equal "
          f"nodes, supply gain {hot['kvdd'] / 1e9:.3f} GHz/V, pump on {duty * 100:.2f} % of a "
          f"cycle", file=sys.stderr)
    # devices are silent in a transient, so this is an estimate from .noise and the kicks
    print("  random jitter 10 kHz to 125 MHz at 1.5 GHz, estimated from device noise "
          "(flicker from the BSIM-CMG defaults NOIA, NOIB, NOIC):", file=sys.stderr)
    for name, value in result["by_source"].items():
        print(f"  jitter {name:14s} {value * 1e12:.3f} ps rms", file=sys.stderr)


# ------------------------------------------------------------------------------------------
# Halving study of the deck settings
# ------------------------------------------------------------------------------------------



# ------------------------------------------------------------------------------------------
# The model bench's jitter figures, and their halving study
# ------------------------------------------------------------------------------------------

def bench_jitter(ctx, case, bands, cost, plot=None):
    """Jitter figures at the noise case: a dict of case (ratio, code, vctrl, params) and the
    measured bands by code, each with code, current and frequency(vctrl)."""
    hot = impulse_and_supply(ctx, bands[case["code"]], case["vctrl"])
    cost.charge(f"kick decks at {KICK_STEP * 1e12:g} ps")
    duty = reset_width(ctx) * FREF
    cost.charge("reset width")
    result = jitter(ctx, case, hot, duty)
    cost.charge(f"noise, {NOISE_PHASES} phases")
    print_jitter(result, hot, duty)
    if plot:
        plot_noise(plot, result["frequency"], result["sources"], NOISE_RATIO * FREF)
    return {"rj_rms_ps": result["by_source"]["total"] * 1e12}


def chosen_settings():
    return f"kick decks {KICK_STEP * 1e12:g} ps, .noise at {NOISE_PHASES} phases"


def step_rows(ctx, case, bands, halved_case, limits, cost):
    """Kick decks at the chosen step and half of it, .noise at the chosen number of phases and
    twice it, at the chosen table's noise case; and the jitter of the halved table's noise
    case on the chosen kicks and noise. Returns the study lines, the study rows, and rj_rms_ps
    of the chosen and of the halved table."""
    duty = reset_width(ctx) * FREF
    cost.charge("reset width")
    band = bands[case["code"]]
    kicked = {}
    for tag, step in (("", KICK_STEP), ("_half", KICK_STEP / 2)):
        hot = impulse_and_supply(ctx, band, case["vctrl"], step, tag)
        cost.charge(f"kick decks at {step * 1e12:g} ps")
        kicked[tag] = dict(hot=hot, result=jitter(ctx, case, hot, duty, tag))
        cost.charge(f"noise, {NOISE_PHASES} phases")
    doubled = bias_points(kicked[""]["hot"], 2 * NOISE_PHASES)
    phases_result = jitter(ctx, case, doubled, duty, "_double")
    cost.charge(f"noise, {2 * NOISE_PHASES} phases")

    chosen = kicked[""]["result"]
    table_jitter = jitter_from(halved_case, kicked[""]["hot"], duty, chosen["frequency"],
                               chosen["spectra"])
    rj = lambda result: result["by_source"]["total"] * 1e12

    lines = []
    period = kicked[""]["hot"]["period"]
    kick_rows = study_rows(limits, {"rj_rms_ps": rj(chosen)},
                           {"rj_rms_ps": rj(kicked["_half"]["result"])})
    lines += study_lines(f"kick decks, {KICK_STEP * 1e12:g} ps against {KICK_STEP * 0.5e12:g} ps "
                         f"({period / KICK_STEP:.0f} and {2 * period / KICK_STEP:.0f} steps a "
                         f"cycle)", kick_rows)
    noise_rows = study_rows(limits, {"rj_rms_ps": rj(chosen)}, {"rj_rms_ps": rj(phases_result)})
    lines += study_lines(f".noise decks, {NOISE_PHASES} against {2 * NOISE_PHASES} phases",
                         noise_rows)
    return lines, kick_rows + noise_rows, rj(chosen), rj(table_jitter)
