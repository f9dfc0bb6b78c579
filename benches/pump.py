#!/usr/bin/env python3
# ==========================================================================================
# pump.py : detector, pump and filter bench
# ==========================================================================================

import argparse
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ringclock import sim  # noqa: E402

PERIOD = 4e-9
EDGE = 20e-12
SOURCE_OHMS = 100
VCTRL_POINTS = (0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45)
VCTRL_CENTER = 0.30
PHASE_ERRORS_PS = (-50, -20, -10, -5, -2, 0, 2, 5, 10, 20, 50)
DEADZONE_PS = 20


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------------------

def _finite(*arrays):
    out = []
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.ndim != 1 or len(array) == 0:
            raise MeasurementError("expected a non-empty one-dimensional array")
        if not np.all(np.isfinite(array)):
            raise MeasurementError("input holds a value that is not finite")
        out.append(array)
    if any(len(array) != len(out[0]) for array in out):
        raise MeasurementError("arrays differ in length")
    return out


def value_at(vctrl, current, point):
    """Current at one control voltage, which must lie on the sweep."""
    vctrl, current = _finite(vctrl, current)
    match = np.nonzero(np.isclose(vctrl, point, atol=1e-6))[0]
    if len(match) != 1:
        raise MeasurementError(f"the sweep holds {len(match)} points at {point} V")
    return float(current[match[0]])


def span_pct(vctrl, current, center=VCTRL_CENTER):
    """Worst deviation over the sweep from the value at center, in percent of that value."""
    vctrl, current = _finite(vctrl, current)
    reference = value_at(vctrl, current, center)
    if reference <= 0:
        raise MeasurementError("pump current at the centre is not positive")
    deviation = (current - reference) / reference * 100
    return float(deviation[np.argmax(np.abs(deviation))])


def mismatch_pct(up, down):
    """UP minus DN over their mean, in percent."""
    if not (np.isfinite(up) and np.isfinite(down)) or up <= 0 or down <= 0:
        raise MeasurementError("pump currents must be positive and finite")
    return float((up - down) / (0.5 * (up + down)) * 100)


def overlap(time, first, second, level):
    """Total time during which both signals are above level."""
    time, first, second = _finite(time, first, second)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly over at least two points")
    fine = np.linspace(time[0], time[-1], max(20001, 20 * len(time)))
    both = (np.interp(fine, time, first) > level) & (np.interp(fine, time, second) > level)
    return float(np.count_nonzero(both[:-1]) * (fine[1] - fine[0]))


def net_charge(time, current, start, stop):
    """Integral of current over [start, stop]."""
    time, current = _finite(time, current)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError("integration window lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid))


def correction_sign_ok(charge_lead, charge_lag):
    """Ref leading must push charge into vctrl, ref lagging must pull it out."""
    return int(charge_lead > 0 and charge_lag < 0)


def monotonic(errors, charges):
    """Net charge must rise strictly with phase error."""
    errors, charges = _finite(errors, charges)
    if len(errors) < 2:
        raise MeasurementError("need at least two phase errors")
    order = np.argsort(errors)
    if np.any(np.diff(errors[order]) == 0):
        raise MeasurementError("phase errors repeat")
    return int(np.all(np.diff(charges[order]) > 0))


# ------------------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------------------

def bias_lines(tag, standin, pump=True):
    """Unit current, and vpre, from the bias block or from a development stand-in."""
    if standin:
        lines = [f"Vpre_src_{tag} vpre_src_{tag} 0 0.30", f"Rpre_{tag} vpre_src_{tag} vpre_{tag} 100"]
        return lines + ([f"Iunit_{tag} iunit_{tag} 0 20u"] if pump else [])
    lines = [f"Xbias_{tag} vdd 0 vdd iunit_{tag} ibias_{tag} vref_{tag} vpre_{tag} bias",
             f"Nldo_{tag} ibias_{tag} ibias_{tag} 0 0 nmos_lvt l=20n nfin=4 " + junctions(4),
             f"Cref_{tag} vref_{tag} 0 5f"]
    if not pump:
        # the pump's diode stands alone here, so the sink sees its usual load
        lines += [f"Nunit_{tag}a iunit_{tag}a iunit_{tag} vdd vdd pmos_slvt l=20n nfin=20 " + junctions(20),
                  f"Nunit_{tag}b iunit_{tag}b iunit_{tag} iunit_{tag}a vdd pmos_slvt l=20n nfin=20 " + junctions(20),
                  f"Nunit_{tag}c iunit_{tag} iunit_{tag} iunit_{tag}b vdd pmos_slvt l=20n nfin=20 " + junctions(20)]
    return lines


def junctions(nfin):
    area, perimeter = nfin * 0.918e-15, nfin * 68e-9
    return f"asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} pdej={perimeter:.4g}"


def code_lines(tag, ratio, enable=True):
    bits = [(ratio >> k) & 1 for k in range(4)]
    lines = [f"V{tag}_n{k} {tag}_n{k} 0 {'{vdd}' if bit else 0}" for k, bit in enumerate(bits)]
    lines.append(f"V{tag}_en {tag}_en 0 {'{vdd}' if enable else 0}")
    return lines


def pump_instance(tag, up, upb, dn, dnb, vctrl):
    return (f"Xcp_{tag} vdd 0 {up} {upb} {dn} {dnb} iunit_{tag} "
            f"{tag}_n0 {tag}_n1 {tag}_n2 {tag}_n3 {tag}_en {vctrl} cp")


def clock_source(name, node, edges):
    """Clock through a real source impedance, rising at the given times."""
    points = ["0 0"]
    for rise in edges:
        points.append(f"{rise - EDGE / 2:.6e} 0 {rise + EDGE / 2:.6e} {{vdd}}")
        fall = rise + PERIOD / 2
        points.append(f"{fall - EDGE / 2:.6e} {{vdd}} {fall + EDGE / 2:.6e} 0")
    return [f"V{name} {node}_src 0 pwl({' '.join(points)})",
            f"R{name} {node}_src {node} {SOURCE_OHMS}"]


# ------------------------------------------------------------------------------------------
# Pump current over vctrl
# ------------------------------------------------------------------------------------------

DC_CASES = [("u6", 6, "up"), ("d6", 6, "dn"), ("u12", 12, "up"), ("d12", 12, "dn"),
            ("off", 12, "off"), ("idle", 12, "idle")]


def run_dc(ctx, standin):
    lines = ["* pump current over vctrl", ctx.includes(*blocks(standin)),
             "Vdd vdd 0 {vdd}", "Vvc vc 0 0.30", "Vhigh high 0 {vdd}"]
    for tag, ratio, mode in DC_CASES:
        up, dn = {"up": (1, 0), "dn": (0, 1), "off": (1, 0), "idle": (0, 0)}[mode]
        levels = ["high" if up else "0", "0" if up else "high", "high" if dn else "0", "0" if dn else "high"]
        lines += bias_lines(tag, standin)
        lines += code_lines(tag, ratio, enable=(mode != "off"))
        lines.append(f"Vm_{tag} vc vc_{tag} 0")
        lines.append(pump_instance(tag, *levels, f"vc_{tag}").replace(f"iunit_{tag}", f"iunit_{tag}_cp"))
        lines.append(f"Vu_{tag} iunit_{tag}_cp iunit_{tag} 0")
    vectors = " ".join(f"i(vm_{tag})" for tag, _, _ in DC_CASES) + " v(xcp_idle.dump) i(vu_u12)"
    # sweep downwards: the first point of an upward sweep fails to converge at ss_cold
    lines += [".control", f"dc vvc {VCTRL_POINTS[-1]} {VCTRL_POINTS[0]} -0.05",
              f"wrdata {ctx.directory / 'pump_dc.dat'} {vectors}", ".endc", ".end"]
    sim.run_deck(ctx.directory, "pump_dc", "\n".join(lines) + "\n")
    vctrl, columns = sim.read_wrdata(ctx.directory / "pump_dc.dat", len(DC_CASES) + 2)
    if len(vctrl) != len(VCTRL_POINTS):
        raise sim.SimulationError(f"dc sweep gave {len(vctrl)} points, expected {len(VCTRL_POINTS)}")
    order = np.argsort(vctrl)
    vctrl, columns = vctrl[order], columns[order]
    # the ammeters run from the holding source into the pump, so UP current reads negative
    currents = {tag: -columns[:, k] if mode in ("up", "off") else columns[:, k]
                for k, (tag, _, mode) in enumerate(DC_CASES)}
    return vctrl, currents, columns[:, -2], float(np.mean(columns[:, -1]))


# ------------------------------------------------------------------------------------------
# Detector and pump over phase error
# ------------------------------------------------------------------------------------------

def run_phase(ctx, standin):
    # one settling cycle at zero error, then one cycle per phase error
    errors = (0,) + PHASE_ERRORS_PS
    start = 0.5e-9
    ref_edges = [start + k * PERIOD for k in range(len(errors))]
    fb_edges = [edge + error * 1e-12 for edge, error in zip(ref_edges, errors)]
    stop = len(errors) * PERIOD + 0.2e-9
    lines = ["* detector and pump over phase error", ctx.includes(*blocks(standin)),
             "Vdd vdd 0 {vdd}", "Vhold vc 0 0.30"]
    lines += clock_source("ref", "ref", ref_edges)
    lines += clock_source("fb", "fb", fb_edges)
    lines += bias_lines("p", standin)
    lines += code_lines("p", 12)
    lines += ["Xpfd vdd 0 ref fb up upb dn dnb wide pfd", pump_instance("p", "up", "upb", "dn", "dnb", "vc"),
              ".options method=trap",
              ".control", f"tran 1p {stop:.4e} 0 5p",
              f"wrdata {ctx.directory / 'pump_tran.dat'} i(vhold) v(up) v(upb) v(dn) v(dnb)",
              ".endc", ".end"]
    sim.run_deck(ctx.directory, "pump_tran", "\n".join(lines) + "\n")
    time, columns = sim.read_wrdata(ctx.directory / "pump_tran.dat", 5)
    sim.require_end(time, stop, "pump_tran")
    time, keep = np.unique(time, return_index=True)
    columns = columns[keep]
    # the holding source takes the pump's output current into its positive node
    into_vctrl = columns[:, 0]
    charges = [net_charge(time, into_vctrl, k * PERIOD, (k + 1) * PERIOD) for k in range(1, len(errors))]
    zero = errors.index(0, 1)
    window = (time >= (zero) * PERIOD) & (time < (zero + 1) * PERIOD)
    level = ctx.vdd / 2
    reset = overlap(time[window], columns[window, 1], columns[window, 3], level)
    return dict(zip(PHASE_ERRORS_PS, charges)), reset, time, columns


def skew_ps(time, true, complement, level):
    from ringclock import measure
    worst = 0.0
    for edge_true, edge_complement in (("rise", "fall"), ("fall", "rise")):
        a = measure.crossings(time, true, level, edge_true)
        b = measure.crossings(time, complement, level, edge_complement)
        for t in a[a > PERIOD]:
            near = b[np.argmin(np.abs(b - t))]
            if abs(near - t) < 50e-12:
                worst = max(worst, (near - t) * 1e12, key=abs)
    return worst


# ------------------------------------------------------------------------------------------
# Filter preset
# ------------------------------------------------------------------------------------------

def run_preset(ctx, standin, start):
    stop = 2e-6
    name = f"preset_{int(round(start * 100)):02d}"
    lines = ["* loop filter preset", ctx.includes(*blocks(standin)), "Vdd vdd 0 {vdd}",
             "Vpreset preset_src 0 pwl(0 0 10n 0 10.02n {vdd})", f"Rpreset preset_src preset {SOURCE_OHMS}"]
    lines += bias_lines("f", standin, pump=False)
    lines += ["Xlpf vc 0 preset vpre_f lpf", f".ic v(vc)={start} v(xlpf.vcap)={start}",
              ".control", f"tran 0.2n {stop:.4e} 0 1n",
              f"wrdata {ctx.directory / (name + '.dat')} v(vc) v(vpre_f)", ".endc", ".end"]
    sim.run_deck(ctx.directory, name, "\n".join(lines) + "\n")
    time, columns = sim.read_wrdata(ctx.directory / f"{name}.dat", 2)
    sim.require_end(time, stop, name)
    return time, columns[:, 0], columns[:, 1]


def settle_time(time, value, target, tolerance, start):
    """Time after start at which value last leaves target +- tolerance."""
    time, value = _finite(time, value)
    outside = np.nonzero((np.abs(value - target) > tolerance) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(time) - 1:
        raise MeasurementError("the waveform never settles")
    return float(time[outside[-1] + 1] - start)


def run_leak(ctx, standin):
    lines = ["* preset switch leakage", ctx.includes(*blocks(standin)), "Vdd vdd 0 {vdd}",
             "Vvc vc 0 0.15"]
    lines += bias_lines("f", standin, pump=False)
    lines += ["Xlpf vc 0 0 vpre_f lpf", ".control", "dc vvc 0.15 0.45 0.3",
              f"wrdata {ctx.directory / 'preset_leak.dat'} i(vvc)", ".endc", ".end"]
    sim.run_deck(ctx.directory, "preset_leak", "\n".join(lines) + "\n")
    _, columns = sim.read_wrdata(ctx.directory / "preset_leak.dat", 1)
    return float(np.max(np.abs(columns[:, 0])))


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def blocks(standin):
    return ("pfd", "cp", "lpf") if standin else ("bias", "pfd", "cp", "lpf")


def main(argv=None):
    parser = argparse.ArgumentParser(description="detector, pump and filter bench")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--standin-bias", action="store_true",
                        help="development only: feed iunit_cp and vpre from ideal sources")
    args = parser.parse_args(argv)
    ctx = sim.Context.from_environment("pump", args.corner)
    standin = args.standin_bias
    print(f"pump bench at {ctx.corner}, bias {'stand-in' if standin else 'block'}", file=sys.stderr)

    try:
        vctrl, currents, dump, unit = run_dc(ctx, standin)
        charges, reset, time, columns = run_phase(ctx, standin)
        presets = [run_preset(ctx, standin, start) for start in (VCTRL_POINTS[0], VCTRL_POINTS[-1])]
        leak = run_leak(ctx, standin)
    except (sim.SimulationError, MeasurementError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1

    figures = {}
    try:
        figures["iunit_ua"] = unit * 1e6
        figures["icp_up_ua"] = value_at(vctrl, currents["u12"], VCTRL_CENTER) * 1e6
        figures["icp_dn_ua"] = value_at(vctrl, currents["d12"], VCTRL_CENTER) * 1e6
        figures["icp6_up_ua"] = value_at(vctrl, currents["u6"], VCTRL_CENTER) * 1e6
        figures["icp6_dn_ua"] = value_at(vctrl, currents["d6"], VCTRL_CENTER) * 1e6
        spans = [span_pct(vctrl, currents[tag]) for tag in ("u6", "d6", "u12", "d12")]
        figures["icp_span_pct"] = max(spans, key=abs)
        figures["updn_mismatch_pct"] = max(
            (mismatch_pct(figures["icp_up_ua"], figures["icp_dn_ua"]),
             mismatch_pct(figures["icp6_up_ua"], figures["icp6_dn_ua"])), key=abs)
        figures["icp_off_na"] = float(np.max(np.abs(currents["off"]))) * 1e9
        figures["dump_error_mv"] = float(np.max(np.abs(dump - vctrl))) * 1e3
        figures["pfd_reset_ps"] = reset * 1e12
        level = ctx.vdd / 2
        figures["pfd_skew_ps"] = max((skew_ps(time, columns[:, 1], columns[:, 2], level),
                                      skew_ps(time, columns[:, 3], columns[:, 4], level)), key=abs)
        figures["sign_ok"] = correction_sign_ok(charges[50], charges[-50])
        near = [error for error in PHASE_ERRORS_PS if abs(error) <= DEADZONE_PS]
        figures["deadzone_ok"] = monotonic(near, [charges[error] for error in near])
        figures["charge_lead50_fc"] = charges[50] * 1e15
        figures["charge_lag50_fc"] = charges[-50] * 1e15
        figures["preset_leak_na"] = leak * 1e9
    except MeasurementError as error:
        print(f"pump bench measurement failed: {error}", file=sys.stderr)
        return 1

    # a preset that never settles still leaves the other figures worth printing
    failed = False
    for label, (time_p, vctrl_p, vpre_p) in zip(("up", "down"), presets):
        try:
            settle = settle_time(time_p, vctrl_p, vpre_p[-1], 3e-3, 10e-9)
            figures[f"preset_settle_{label}_us"] = settle * 1e6
        except MeasurementError as error:
            print(f"preset from the {label} side: {error}", file=sys.stderr)
            failed = True

    for error in PHASE_ERRORS_PS:
        print(f"  charge at {error:+4d} ps: {charges[error] * 1e15:9.3f} fC", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
