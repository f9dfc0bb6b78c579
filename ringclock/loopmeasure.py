# ==========================================================================================
# loopmeasure.py : lock, correction, spur and power of the closed loop
# ==========================================================================================

import numpy as np

from ringclock.measure import MeasurementError, checked


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name} edges must be a finite one-dimensional list")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} edges do not rise strictly")
    return edges


def _window(time, start, stop):
    if not stop > start:
        raise MeasurementError("window stop must lie after its start")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("window reaches outside the waveform")


def _mean_over(time, value, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


# ------------------------------------------------------------------------------------------
# Phase error and lock
# ------------------------------------------------------------------------------------------

def phase_errors(ref_edges, fb_edges):
    """Feedback edge minus the nearest reference edge, one value per reference edge.

    A positive error means that fb lags ref.
    """
    ref_edges = _edges(ref_edges, "reference")
    fb_edges = _edges(fb_edges, "feedback")
    if len(ref_edges) < 2 or len(fb_edges) < 1:
        raise MeasurementError("too few reference or feedback edges")
    if len(fb_edges) == 1:
        nearest = np.full(len(ref_edges), fb_edges[0])
    else:
        index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, len(fb_edges) - 1)
        before = fb_edges[index - 1]
        after = fb_edges[index]
        nearest = np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before)
    return ref_edges, nearest - ref_edges


def settle_index(errors, tolerance):
    """First index from which every error stays within +-tolerance, or None."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) == 0 or not np.all(np.isfinite(errors)):
        raise MeasurementError("errors must be a finite, non-empty list")
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(errors) - 1:
        return None
    return int(outside[-1] + 1)


def cycle_means(time, value, edges):
    """Mean of a waveform over each interval between consecutive edges."""
    time, value = checked(time, value)
    edges = _edges(edges, "cycle")
    if len(edges) < 2:
        raise MeasurementError("fewer than two edges")
    _window(time, edges[0], edges[-1])
    return np.array([_mean_over(time, value, first, second)
                     for first, second in zip(edges[:-1], edges[1:])])


def settled_gap(offset, f_timed, f_settled, target):
    """Offset of the whole top from the target at the settled control voltage.

    offset is the top's measured frequency offset (f_top / target - 1) where the fit gives
    f_timed; the fit's own move from f_timed to f_settled carries it to the settled point.
    """
    values = np.array([offset, f_timed, f_settled, target], dtype=float)
    if not np.all(np.isfinite(values)) or target <= 0 or f_timed <= 0 or f_settled <= 0:
        raise MeasurementError("the gap needs finite, positive frequencies")
    return float(offset + (f_settled - f_timed) / target)


def lock_verdict(ref_edges, errors, vctrl_means, cycles=20, tolerance=10e-12,
                 drift_limit=1e-3):
    """Lock holds when the last cycles stay within tolerance and vctrl has stopped moving.

    vctrl_means holds one mean per reference cycle, ending with the last whole cycle.
    """
    ref_edges = _edges(ref_edges, "reference")
    errors = np.asarray(errors, dtype=float)
    vctrl_means = np.asarray(vctrl_means, dtype=float)
    if len(errors) != len(ref_edges):
        raise MeasurementError("one error is needed per reference edge")
    if len(errors) < cycles or len(vctrl_means) < cycles:
        raise MeasurementError(f"fewer than {cycles} reference cycles to judge lock")
    if not np.all(np.isfinite(vctrl_means)):
        raise MeasurementError("vctrl means are not finite")

    tail = errors[-cycles:]
    drift = float(np.ptp(vctrl_means[-cycles:]))
    first = settle_index(errors, tolerance)
    return {
        "locked": bool(np.all(np.abs(tail) <= tolerance) and drift <= drift_limit),
        "settled_error": float(np.mean(tail)),
        "error_pp": float(np.ptp(tail)),
        "vctrl_drift": drift,
        "vctrl": float(np.mean(vctrl_means[-cycles:])),
        "lock_edge": None if first is None else float(ref_edges[first]),
    }


# ------------------------------------------------------------------------------------------
# Wide flag
# ------------------------------------------------------------------------------------------

def levels_at(time, value, moments, low, high):
    """Logic level of a waveform at each moment, True above high and False below low.

    A level between the two is undecided and refused.
    """
    time, value = checked(time, value)
    moments = np.asarray(moments, dtype=float)
    if moments.ndim != 1 or len(moments) == 0 or not np.all(np.isfinite(moments)):
        raise MeasurementError("sample moments must be a finite, non-empty list")
    if not low < high:
        raise MeasurementError("the low threshold must lie below the high one")
    if np.min(moments) < time[0] or np.max(moments) > time[-1]:
        raise MeasurementError("a sample moment lies outside the waveform")
    sampled = np.interp(moments, time, value)
    undecided = np.nonzero((sampled > low) & (sampled < high))[0]
    if len(undecided):
        first = undecided[0]
        raise MeasurementError(f"level {sampled[first]:.3f} at {moments[first]:.4g} s is "
                               "neither low nor high")
    return sampled >= high


def flag_threshold(offsets, flags):
    """Smallest offset that sets a flag, and the largest that leaves it clear.

    The offsets may come in any order, but each must appear once, the smallest must leave
    the flag clear, and every offset above the first that sets it must set it too.
    """
    offsets = np.asarray(offsets, dtype=float)
    flags = np.asarray(flags)
    if offsets.ndim != 1 or offsets.shape != flags.shape or len(offsets) < 2:
        raise MeasurementError("one flag is needed for each of two or more offsets")
    if flags.dtype != bool:
        raise MeasurementError("flags must be true or false")
    order = np.argsort(offsets, kind="stable")
    offsets, flags = offsets[order], flags[order]
    if not np.all(np.isfinite(offsets)) or np.any(np.diff(offsets) <= 0):
        raise MeasurementError("offsets must be finite and each appear once")
    if not np.any(flags):
        raise MeasurementError(f"the flag is never set up to {offsets[-1] * 1e12:.1f} ps")
    first = int(np.argmax(flags))
    if first == 0:
        raise MeasurementError(f"the flag is already set at {offsets[0] * 1e12:.1f} ps")
    if not np.all(flags[first:]):
        again = first + int(np.argmin(flags[first:]))
        raise MeasurementError(f"the flag set at {offsets[first] * 1e12:.1f} ps is clear again "
                               f"at {offsets[again] * 1e12:.1f} ps")
    return float(offsets[first]), float(offsets[first - 1])


def next_offset(offsets, flags, resolution):
    """Middle of the bracket between the last clear and the first set offset.

    Returns None once the bracket is no wider than resolution.
    """
    if not resolution > 0:
        raise MeasurementError("the resolution must be positive")
    first_set, last_clear = flag_threshold(offsets, flags)
    if first_set - last_clear <= resolution * (1 + 1e-9):
        return None
    return 0.5 * (first_set + last_clear)


# ------------------------------------------------------------------------------------------
# Pump correction
# ------------------------------------------------------------------------------------------

def kicks(time, vctrl, edges, before, after):
    """Step of vctrl across each reference edge: mean after the edge less mean before it."""
    time, vctrl = checked(time, vctrl)
    edges = _edges(edges, "reference")
    if before <= 0 or after <= 0:
        raise MeasurementError("averaging spans must be positive")
    result = []
    for edge in edges:
        _window(time, edge - before, edge + after)
        result.append(_mean_over(time, vctrl, edge, edge + after)
                      - _mean_over(time, vctrl, edge - before, edge))
    return np.array(result)


def correction_sign(baseline, stepped, minimum):
    """Sign of the change in pump kick that a phase step caused: +1, -1, or 0 when too small."""
    baseline = np.asarray(baseline, dtype=float)
    stepped = np.asarray(stepped, dtype=float)
    if len(baseline) == 0 or len(stepped) == 0:
        raise MeasurementError("no kicks to compare")
    if not (np.all(np.isfinite(baseline)) and np.all(np.isfinite(stepped))):
        raise MeasurementError("kicks are not finite")
    change = float(np.mean(stepped) - np.mean(baseline))
    if abs(change) < minimum:
        return 0, change
    return (1 if change > 0 else -1), change


def correction_check(kicks, step_index, corrections, step, gain_sign, minimum):
    """Whether the pump answered a forced step of the phase error in the right direction.

    A negative step means that the reference came later, so that the ring runs ahead, and
    with a rising gain the kick must fall at step_index against the edge before, by minimum
    or more. Every correction of the error must carry the step's sign.
    """
    kicks = np.asarray(kicks, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    if kicks.ndim != 1 or not np.all(np.isfinite(kicks)):
        raise MeasurementError("kicks must be a finite one-dimensional list")
    if corrections.ndim != 1 or len(corrections) == 0 or not np.all(np.isfinite(corrections)):
        raise MeasurementError("corrections must be a finite, non-empty list")
    if not 1 <= step_index < len(kicks):
        raise MeasurementError("the step edge must follow an edge and lie in the kicks")
    if gain_sign == 0 or not np.isfinite(gain_sign) or step == 0 or not np.isfinite(step):
        raise MeasurementError("the ring's gain or the step has no sign")
    expected = int(np.sign(step) * np.sign(gain_sign))
    sign, change = correction_sign(kicks[step_index - 1:step_index],
                                   kicks[step_index:step_index + 1], minimum)
    return {"ok": bool(sign == expected and np.all(np.sign(corrections) == np.sign(step))),
            "kick": change}


def next_edge(edges):
    """The next edge of a clock and its last period, from the last two edges given."""
    edges = _edges(edges, "clock")
    if len(edges) < 2:
        raise MeasurementError("fewer than two edges to predict the next one")
    period = float(edges[-1] - edges[-2])
    return float(edges[-1] + period), period


def divider_cycle_frequency(edges, ratio):
    """Mean rate of the edges over the most whole divider cycles of ratio periods they span.

    The divider loads the ring differently in each of its states, so only whole cycles of
    ratio periods leave its pattern out of the mean.
    """
    edges = _edges(edges, "ring")
    if int(ratio) != ratio or ratio < 1:
        raise MeasurementError(f"the ratio must be a whole number, not {ratio}")
    periods = (len(edges) - 1) // int(ratio) * int(ratio)
    if periods == 0:
        raise MeasurementError(f"{len(edges)} edges hold no whole cycle of {ratio} periods")
    return periods / (edges[periods] - edges[0])


def counts_per_period(fast_edges, slow_edges):
    """Fast edges in each whole period [slow_k, slow_k+1) of the slow clock."""
    fast_edges = _edges(fast_edges, "fast")
    slow_edges = _edges(slow_edges, "slow")
    if len(slow_edges) < 2:
        raise MeasurementError("fewer than two slow edges")
    position = np.searchsorted(fast_edges, slow_edges, side="left")
    return np.diff(position)


def paired(measured, predicted, what):
    """Two equal, non-empty, finite one-dimensional arrays."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.ndim != 1 or measured.shape != predicted.shape or len(measured) == 0:
        raise MeasurementError(f"the two {what}s must be non-empty and of equal length")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise MeasurementError(f"a {what} holds a value that is not finite")
    return measured, predicted


def step_error_pct(measured, predicted, step):
    """Largest difference of two phase-step responses, in percent of the step."""
    measured, predicted = paired(measured, predicted, "response")
    if not np.isfinite(step) or step == 0:
        raise MeasurementError("the step must be finite and non-zero")
    return float(100 * np.max(np.abs(measured - predicted)) / abs(step))


def step_corrections(errors, step_index, cycles, trend_cycles, step):
    """Correction of a forced phase step after each of the cycles that follow it.

    errors holds the phase error at each reference edge, and the reference moves by the step
    at step_index. The line through the last trend_cycles errors before the step stands for
    the path that the loop would have taken without it, and is taken off every error first.
    The correction after k cycles is then the error at the step edge less the error k edges
    later. The step read at its own edge must match the one placed within a tenth of it.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise MeasurementError("errors must be a finite one-dimensional list")
    if int(cycles) != cycles or cycles < 1 or int(trend_cycles) != trend_cycles \
            or trend_cycles < 2:
        raise MeasurementError("at least one cycle after the step and two before it are needed")
    if not np.isfinite(step) or step == 0:
        raise MeasurementError("the step must be finite and non-zero")
    if step_index < trend_cycles or step_index + cycles >= len(errors):
        raise MeasurementError(f"{len(errors)} errors hold no {trend_cycles} cycles before "
                               f"edge {step_index} and {cycles} after it")
    before = np.arange(step_index - trend_cycles, step_index)
    line = np.polyfit(before, errors[before], 1)
    after = np.arange(step_index, step_index + cycles + 1)
    moved = errors[after] - np.polyval(line, after)
    if abs(moved[0] - step) > 0.1 * abs(step):
        raise MeasurementError(f"the error at the step edge moved by {moved[0] * 1e12:.1f} ps, "
                               f"not by the {step * 1e12:.1f} ps placed")
    return moved[0] - moved[1:], np.polyval(line, after)


def correction_error_pct(measured, predicted):
    """Largest difference of predicted from measured corrections, in percent of the measured."""
    measured, predicted = paired(measured, predicted, "correction")
    if np.any(measured == 0):
        raise MeasurementError("a measured correction is zero")
    return float(100 * np.max(np.abs(predicted - measured) / np.abs(measured)))


# ------------------------------------------------------------------------------------------
# Spur and power
# ------------------------------------------------------------------------------------------

def _whole_periods(span, frequency, name):
    periods = span * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasurementError(f"window holds {periods:.4f} periods of the {name}")


def spur_dbc(time, value, carrier, offset, start, stop, step=0.5e-12):
    """Sidebands at carrier -+ offset relative to the carrier, in dBc, as (worst, lower, upper).

    The window must hold a whole number of carrier and offset periods. The waveform is resampled
    on a uniform grid and weighted with a Hann window before the three tones are taken.
    """
    time, value = checked(time, value)
    _window(time, start, stop)
    if not 0 < offset < carrier:
        raise MeasurementError("offset must be positive and below the carrier")
    _whole_periods(stop - start, carrier, "carrier")
    _whole_periods(stop - start, offset, "offset")

    count = int(round((stop - start) / step))
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, value)
    samples = samples - samples.mean()
    weight = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)

    def tone(frequency):
        return abs(np.sum(weight * samples * np.exp(-2j * np.pi * frequency * (grid - start))))

    main = tone(carrier)
    if main <= 0 or main < 1e-9 * np.sum(np.abs(samples)):
        raise MeasurementError("no carrier in the waveform")
    lower = 20 * np.log10(max(tone(carrier - offset), 1e-300) / main)
    upper = 20 * np.log10(max(tone(carrier + offset), 1e-300) / main)
    return max(lower, upper), lower, upper


def clean_window(nominal, actual, first, cycles):
    """Window of whole reference cycles from edge first on that holds no forced step.

    nominal holds the unmoved reference edges and actual the edges as driven. Every driven
    edge that falls inside the window must sit on its nominal time.
    """
    nominal = _edges(nominal, "nominal")
    actual = _edges(actual, "driven")
    if len(actual) != len(nominal):
        raise MeasurementError("one driven edge is needed per nominal edge")
    if first < 0 or cycles < 1 or first + cycles >= len(nominal):
        raise MeasurementError("the window reaches past the reference edges")
    start, stop = float(nominal[first]), float(nominal[first + cycles])
    inside = (actual >= start) & (actual < stop)
    moved = np.abs(actual - nominal) > 1e-15
    if np.any(inside & moved):
        raise MeasurementError(f"a forced step lies inside the window "
                               f"{start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return start, stop


def average_power(time, current, voltage, start, stop):
    """Mean of current x voltage over the window; current counts positive into the IP."""
    time, current = checked(time, current)
    _, voltage = checked(time, voltage)
    _window(time, start, stop)
    power = _mean_over(time, current * voltage, start, stop)
    if power <= 0:
        raise MeasurementError("supply delivers no power: check the current's sign")
    return power


# ------------------------------------------------------------------------------------------
# Tuning curve through the local plateaus
# ------------------------------------------------------------------------------------------

def pinned_polynomial(points, pinned, degree):
    """Polynomial coefficients, highest power first, through every pinned point exactly.

    points and pinned map vctrl to frequency. The polynomial passes through each pinned point
    and fits the other points by least squares.
    """
    every = dict(points)
    every.update(pinned)
    volts = np.array(sorted(every), dtype=float)
    freqs = np.array([every[volt] for volt in sorted(every)], dtype=float)
    fixed = np.array(sorted(pinned), dtype=float)
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))) or np.any(freqs <= 0):
        raise MeasurementError("curve points must be finite, with positive frequencies")
    if int(degree) != degree or not len(fixed) <= degree < len(volts):
        raise MeasurementError(f"a degree-{degree} curve through {len(fixed)} pinned points "
                               f"needs more than {degree} points, not {len(volts)}")
    scale = float(np.mean(freqs))
    design = np.vander(volts, degree + 1)
    constraint = np.vander(fixed, degree + 1)
    size = degree + 1
    system = np.block([[2 * design.T @ design, constraint.T],
                       [constraint, np.zeros((len(fixed), len(fixed)))]])
    right = np.concatenate((2 * design.T @ (freqs / scale),
                            [pinned[volt] / scale for volt in sorted(pinned)]))
    solution = np.linalg.solve(system, right)
    return solution[:size] * scale


# ------------------------------------------------------------------------------------------
# Step convergence
# ------------------------------------------------------------------------------------------

def step_move(chosen, half, margin):
    """Move of a figure when the step is halved, and whether it stays within margin/10.

    A figure whose margin is spent has no room for any move.
    """
    values = (chosen, half, margin)
    if any(value is None or not np.isfinite(value) for value in values):
        raise MeasurementError("a figure or its margin is missing or not finite")
    move = abs(half - chosen)
    return move, bool(margin > 0 and move < margin / 10)
