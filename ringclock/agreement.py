# ==========================================================================================
# agreement.py : phase-step agreement of the loop with its model
# ==========================================================================================

import numpy as np

from ringclock import model
from ringclock.loopmeasure import paired
from ringclock.measure import MeasurementError

# ------------------------------------------------------------------------------------------
# Wrong models
# ------------------------------------------------------------------------------------------

# name: (factors on the loop parameters, pump delay in s)
WRONG_MODELS = {
    "gain_high":  ({"icp_a": 1.5},   0.0),
    "gain_low":   ({"icp_a": 0.7},   0.0),
    "c2_triple":  ({"c2_f": 3.0},    0.0),
    "c1_triple":  ({"c1_f": 3.0},    0.0),
    "c1_third":   ({"c1_f": 1 / 3},  0.0),
    "pump_delay": ({},               1e-9),
}


def loop_parameters(params):
    try:
        return model.check_params(params)
    except model.ModelError as error:
        raise MeasurementError(str(error)) from error


def wrong_models(params):
    """Each wrong loop of WRONG_MODELS on the given parameters, with its pump delay."""
    loop = loop_parameters(params)
    cases = {}
    for name, (factors, delay) in WRONG_MODELS.items():
        changed = dict(loop)
        for key, factor in factors.items():
            changed[key] = loop[key] * factor
        cases[name] = (changed, delay)
    return cases


# ------------------------------------------------------------------------------------------
# Model response
# ------------------------------------------------------------------------------------------

def step_response(params, times, step, pump_delay=0.0):
    """Detector error t_fb - t_ref at the given times after the reference moves earlier by step.

    The step lands on the reference edge at time 0 and every later edge follows one period
    on. The charge of each edge reaches the filter pump_delay after it.
    """
    loop = loop_parameters(params)
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) == 0 or not np.all(np.isfinite(times)):
        raise MeasurementError("times must be a finite, non-empty one-dimensional list")
    if not np.isfinite(step) or step == 0:
        raise MeasurementError("the step must be finite and non-zero")
    period = 1 / loop["fref_hz"]
    if not np.isfinite(pump_delay) or not 0 <= pump_delay < period:
        raise MeasurementError(f"pump delay {pump_delay} s lies outside one reference period")

    count = int(np.floor(max(float(np.max(times)), 0.0) / period)) + 1
    edges = period * np.arange(count)
    errors = np.empty(count)
    for edge in range(count):
        weights = model.pulse_response(loop, edges[edge] - edges[:edge] - pump_delay)
        errors[edge] = step - np.dot(weights, errors[:edge])

    later = model.pulse_response(loop, times[:, None] - edges[None, :] - pump_delay)
    result = step - later @ errors
    result[times < 0] = 0.0
    return result


def model_corrections(params, cycles, step, pump_delay=0.0):
    """Correction e(0) - e(k) of a reference step after each of the next cycles."""
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError("at least one cycle after the step is needed")
    loop = loop_parameters(params)
    errors = step_response(loop, np.arange(int(cycles) + 1) / loop["fref_hz"], step,
                           pump_delay)
    return errors[0] - errors[1:]


# ------------------------------------------------------------------------------------------
# Measured response
# ------------------------------------------------------------------------------------------

SLOW_RATES = np.linspace(0.5, 0.995, 991)


def step_baseline(before, count):
    """The errors before a step carried over the count edges from the step on.

    The loop is still settling on its slowest mode when lock is declared, so the errors
    before the step are fitted as a constant plus one decaying exponential, whose rate a
    cycle is searched between 0.5 and 0.995. A straight line carried over 40 cycles put the
    error 10 ps too high at the last edge at tt.
    """
    before = np.asarray(before, dtype=float)
    if before.ndim != 1 or len(before) < 4 or not np.all(np.isfinite(before)):
        raise MeasurementError("at least four finite errors before the step are needed")
    if int(count) != count or count < 1:
        raise MeasurementError("at least one edge after the step is needed")
    edges = np.arange(len(before))
    best = None
    for rate in SLOW_RATES:
        design = np.column_stack((np.ones(len(before)), rate ** edges))
        solution = np.linalg.lstsq(design, before, rcond=None)[0]
        residual = float(np.sum((design @ solution - before) ** 2))
        if best is None or residual < best[0]:
            best = (residual, rate, solution)
    _, rate, (level, slow) = best
    return level + slow * rate ** (len(before) + np.arange(int(count)))


# ------------------------------------------------------------------------------------------
# Agreement figures
# ------------------------------------------------------------------------------------------

def first_cycle_pct(measured, predicted, step):
    """Largest gap over the first cycle after a step, in percent of the run's correction.

    Both responses are sampled through the cycle with the last sample at the next reference
    edge, where the run's correction is the step less its error.
    """
    measured, predicted = paired(measured, predicted, "first-cycle response")
    if not np.isfinite(step) or step == 0:
        raise MeasurementError("the step must be finite and non-zero")
    correction = step - measured[-1]
    if np.sign(correction) != np.sign(step) or abs(correction) >= 2 * abs(step):
        raise MeasurementError(f"the run corrected {correction * 1e12:.2f} ps of a "
                               f"{step * 1e12:.1f} ps step in its first cycle")
    return float(100 * np.max(np.abs(predicted - measured)) / abs(correction))


def tail_pct(measured, predicted):
    """Largest gap of two slow tails about its mean, in percent of the model's deepest point.

    A constant offset of a few picoseconds between run and model is left out, because the
    static error of the run is not known that well, while the integral path sets the
    tail's depth and timing.
    """
    measured, predicted = paired(measured, predicted, "tail response")
    if len(measured) < 3:
        raise MeasurementError("a tail needs at least three edges")
    depth = np.max(np.abs(predicted))
    if depth == 0:
        raise MeasurementError("the model's tail is zero")
    gap = predicted - measured
    return float(100 * np.max(np.abs(gap - np.mean(gap))) / depth)


def settle_agreement_pct(first, tail, step):
    """The settling run's figure, the worse of its first cycle and its tail.

    first and tail each hold the run's response and the model's, in that order.
    """
    parts = {"first_cycle": first_cycle_pct(*first, step), "tail": tail_pct(*tail)}
    return max(parts.values()), parts
