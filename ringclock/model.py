# ==========================================================================================
# model.py : linear phase-domain model of the loop
# ==========================================================================================

import numpy as np
from scipy import optimize

JITTER_BAND_HZ = (10e3, 125e6)
LOOP_KEYS = ("fref_hz", "ratio", "icp_a", "r_ohm", "c1_f", "c2_f", "kvco_hz_per_v")


class ModelError(ValueError):
    pass


def check_params(params, keys=LOOP_KEYS):
    """Every loop parameter must be present, finite and positive."""
    if not isinstance(params, dict):
        raise ModelError("loop parameters must be a dict")
    for key in keys:
        if key not in params:
            raise ModelError(f"loop parameter {key} is missing")
        try:
            value = float(params[key])
        except (TypeError, ValueError) as error:
            raise ModelError(f"loop parameter {key} is not a number: {params[key]!r}") from error
        if not np.isfinite(value) or value <= 0:
            raise ModelError(f"loop parameter {key} must be finite and positive, not {value}")
    return {key: float(params[key]) for key in keys}


# ------------------------------------------------------------------------------------------
# Transfer functions
# ------------------------------------------------------------------------------------------

def filter_impedance(s, r_ohm, c1_f, c2_f):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    total = c1_f + c2_f
    return (1 + s * r_ohm * c1_f) / (s * total * (1 + s * r_ohm * c1_f * c2_f / total))


def open_loop(params, frequency_hz):
    """G(s) = Icp/(2 pi) Z(s) 2 pi Kvco/s 1/N exp(-s T/2) at the given frequencies."""
    p = check_params(params)
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    pump = p["icp_a"] / (2 * np.pi)
    ring = 2 * np.pi * p["kvco_hz_per_v"] / s
    delay = np.exp(-s / (2 * p["fref_hz"]))
    return pump * filter_impedance(s, p["r_ohm"], p["c1_f"], p["c2_f"]) * ring / p["ratio"] * delay


def closed_loop(params, frequency_hz):
    """Reference to feedback, G/(1 + G); the ring's output phase is N times this."""
    gain = open_loop(params, frequency_hz)
    return gain / (1 + gain)


def error_transfer(params, frequency_hz):
    """Ring noise to the ring's output, 1/(1 + G)."""
    return 1 / (1 + open_loop(params, frequency_hz))


def crossover_hz(params):
    """Unity-gain frequency of the open loop."""
    magnitude = lambda log_f: np.log(np.abs(open_loop(params, 10 ** log_f)))
    grid = np.linspace(3, 11, 801)
    values = magnitude(grid)
    below = np.nonzero(values < 0)[0]
    if values[0] < 0 or len(below) == 0:
        raise ModelError("the open loop has no unity-gain crossing between 1 kHz and 100 GHz")
    index = below[0]
    return 10 ** optimize.brentq(magnitude, grid[index - 1], grid[index], xtol=1e-12)


def phase_margin_deg(params):
    """180 degrees plus the open loop's phase at crossover, sampling delay included."""
    gain = open_loop(params, crossover_hz(params))
    return 180.0 + np.degrees(np.angle(gain) - 2 * np.pi * np.ceil(np.angle(gain) / (2 * np.pi)))


def bandwidth_hz(params):
    """Highest frequency at which |G/(1 + G)| falls through 1/sqrt(2)."""
    level = lambda log_f: np.abs(closed_loop(params, 10 ** log_f)) - 1 / np.sqrt(2)
    grid = np.linspace(3, 11, 1601)
    values = level(grid)
    above = np.nonzero(values > 0)[0]
    if len(above) == 0 or above[-1] == len(grid) - 1:
        raise ModelError("the closed loop has no -3 dB point between 1 kHz and 100 GHz")
    index = above[-1]
    return 10 ** optimize.brentq(level, grid[index], grid[index + 1], xtol=1e-12)


def peaking_db(params):
    frequency = np.logspace(3, 10, 2001)
    return float(20 * np.log10(np.max(np.abs(closed_loop(params, frequency)))))


# ------------------------------------------------------------------------------------------
# Phase-step response
# ------------------------------------------------------------------------------------------

def pulse_response(params, delay_s):
    """Feedback time shift at delay_s after the pump pushes the charge of one second of error.

    Charge Icp per second of error lands on the filter at once, and the feedback edge moves
    by T Kvco / N times the integral of the change in vctrl, T being the reference period.
    With Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s tau)) and tau = R C1 C2 / (C1 + C2) that is
    T Icp Kvco / (N (C1 + C2)) (t + (R C1 - tau) (1 - exp(-t / tau))).
    """
    p = check_params(params)
    delay = np.asarray(delay_s, dtype=float)
    total = p["c1_f"] + p["c2_f"]
    tau = p["r_ohm"] * p["c1_f"] * p["c2_f"] / total
    gain = p["icp_a"] * p["kvco_hz_per_v"] / (p["ratio"] * total * p["fref_hz"])
    later = np.maximum(delay, 0.0)
    shift = gain * (later + (p["r_ohm"] * p["c1_f"] - tau) * -np.expm1(-later / tau))
    return np.where(delay > 0, shift, 0.0)


def phase_step_error(params, times, step_s):
    """Detector time error t_fb - t_ref after the reference edges move earlier by step_s at 0.

    The detector samples the error at each reference edge k, and its pump pulse moves every
    later feedback edge by e_k times the pulse response.
    """
    p = check_params(params)
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) == 0 or not np.all(np.isfinite(times)):
        raise ModelError("times must be a non-empty one-dimensional array of finite values")
    if not np.isfinite(step_s):
        raise ModelError("step_s must be finite")

    period = 1 / p["fref_hz"]
    count = int(np.floor(max(float(np.max(times)), 0.0) / period)) + 1
    edges = period * np.arange(count)
    weights = pulse_response(p, edges)
    errors = np.empty(count)
    for edge in range(count):
        errors[edge] = step_s - np.dot(errors[:edge], weights[edge:0:-1])

    later = pulse_response(p, times[:, None] - edges[None, :])
    result = step_s - later @ errors
    result[times < 0] = 0.0
    return result


def phase_step_corrections(params, cycles, step_s):
    """Correction of a reference step after each of the next cycles: e_0 - e_k, k = 1..cycles."""
    p = check_params(params)
    if int(cycles) != cycles or cycles < 1:
        raise ModelError("cycles must be a whole number of one or more")
    errors = phase_step_error(p, np.arange(int(cycles) + 1) / p["fref_hz"], step_s)
    return errors[0] - errors[1:]


# ------------------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------------------

def integrate_power_law(frequency_hz, density, band=JITTER_BAND_HZ):
    """Integral of a positive density over band, exact on each segment of a power law."""
    frequency = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ModelError("frequency and density must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ModelError("spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("frequencies must be positive and rise strictly")
    if np.any(density <= 0):
        raise ModelError("a density must be positive")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ModelError(f"spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"not the band {low:.3g} to {high:.3g} Hz")

    log_f, log_d = np.log(frequency), np.log(density)
    inner = frequency[(frequency > low) & (frequency < high)]
    edges = np.unique(np.concatenate(([low, high], inner)))
    log_edges = np.log(edges)
    values = np.exp(np.interp(log_edges, log_f, log_d))
    slope = np.diff(np.log(values)) / np.diff(log_edges)
    f0, f1, d0 = edges[:-1], edges[1:], values[:-1]
    flat = np.abs(slope + 1) < 1e-9
    with np.errstate(divide="ignore", invalid="ignore"):
        general = d0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    pieces = np.where(flat, d0 * f0 * np.log(f1 / f0), general)
    return float(np.sum(pieces))


def jitter_rms_s(frequency_hz, ssb_dbc_hz, carrier_hz, band=JITTER_BAND_HZ):
    """RMS time jitter of a carrier from its single-sideband phase noise L(f) in dBc/Hz."""
    if not np.isfinite(carrier_hz) or carrier_hz <= 0:
        raise ModelError("carrier frequency must be finite and positive")
    density = 10 ** (np.asarray(ssb_dbc_hz, dtype=float) / 10)
    power = integrate_power_law(frequency_hz, density, band)
    return float(np.sqrt(2 * power) / (2 * np.pi * carrier_hz))


# ------------------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------------------

def pair_edges(quiet_edges, loud_edges, period):
    """The edge of the kicked run nearest each quiet edge, each within a quarter period.

    The quiet run sets the window, so an edge that the kicks move across a window's end is
    still paired with its own quiet edge.
    """
    quiet = np.asarray(quiet_edges, dtype=float)
    loud = np.asarray(loud_edges, dtype=float)
    if quiet.ndim != 1 or loud.ndim != 1 or len(quiet) == 0 or len(loud) == 0:
        raise ModelError("need edges of both runs")
    if not (np.all(np.isfinite(quiet)) and np.all(np.isfinite(loud))):
        raise ModelError("an edge time is not finite")
    if np.any(np.diff(loud) <= 0) or np.any(np.diff(quiet) <= 0):
        raise ModelError("edges must rise in time")
    index = np.clip(np.searchsorted(loud, quiet), 1, len(loud) - 1)
    nearer = np.where(np.abs(loud[index - 1] - quiet) <= np.abs(loud[index] - quiet),
                      index - 1, index)
    if len(loud) == 1:
        nearer = np.zeros(len(quiet), dtype=int)
    paired = loud[nearer]
    if np.any(np.abs(paired - quiet) > 0.25 * period):
        raise ModelError("an edge of the kicked run strays by more than a quarter period")
    if len(np.unique(nearer)) != len(nearer):
        raise ModelError("two quiet edges pair with one edge of the kicked run")
    return paired


def impulse_sensitivity(kick_times, edge_times, quiet_edges, charge):
    """Time shift of the ring per coulomb, h = dt/dq, for each kick, and the kick's phase.

    edge_times and quiet_edges are one edge of one node in the kicked run and in the same run
    without kicks, so that a slow drift of the supply cancels. The lag between them is fitted
    as the sum of the shifts of the kicks before each edge. Edges less than 1.5 periods after
    a kick can still be moving and are left out. A positive h means the kick delays the ring.
    """
    kicks = np.asarray(kick_times, dtype=float)
    edges = np.asarray(edge_times, dtype=float)
    quiet = np.asarray(quiet_edges, dtype=float)
    if kicks.ndim != 1 or len(kicks) < 2 or np.any(np.diff(kicks) <= 0):
        raise ModelError("need at least two kicks in rising order")
    if edges.ndim != 1 or len(edges) < 4 or np.any(np.diff(edges) <= 0):
        raise ModelError("need at least four edges in rising order")
    if quiet.shape != edges.shape:
        raise ModelError(f"the kicked run has {len(edges)} edges, the quiet run {len(quiet)}")
    if not all(np.all(np.isfinite(times)) for times in (kicks, edges, quiet)):
        raise ModelError("an edge or kick time is not finite")
    if charge == 0 or not np.isfinite(charge):
        raise ModelError("kick charge must be finite and non-zero")
    if kicks[0] <= quiet[0] or kicks[-1] >= quiet[-1]:
        raise ModelError("every kick must fall between the first and the last edge")

    period = float(np.median(np.diff(quiet)))
    lag = edges - quiet
    if np.any(np.abs(lag) > 0.25 * period):
        raise ModelError("kicked and quiet edges stray by more than a quarter period")
    moving = np.zeros(len(quiet), dtype=bool)
    for kick in kicks:
        moving |= (quiet > kick) & (quiet < kick + 1.5 * period)
    after = (quiet[:, None] > kicks[None, :]).astype(float)
    design = np.column_stack((np.ones(len(quiet)), after))[~moving]
    for index in range(len(kicks)):
        column = design[:, index + 1]
        if not np.any(column == 0) or np.count_nonzero(np.diff(column)) == 0:
            raise ModelError("kicks must be spaced by more than two periods of edges")
    solution, _, rank, _ = np.linalg.lstsq(design, lag[~moving], rcond=None)
    if rank < design.shape[1]:
        raise ModelError("kicks must be spaced by more than two periods of edges")
    previous = np.array([edges[edges < kick][-1] for kick in kicks])
    phase = ((kicks - previous) / period) % 1
    return phase, solution[1:] / charge


def sensitivity_moments(phase, sensitivity):
    """Mean and rms of h over one cycle from samples at the given phases (0 to 1)."""
    phase = np.asarray(phase, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phase.shape != sensitivity.shape or len(phase) < 8:
        raise ModelError("need at least eight samples of the impulse sensitivity")
    order = np.argsort(phase)
    phase, sensitivity = phase[order], sensitivity[order]
    wrapped_phase = np.concatenate((phase[-1:] - 1, phase, phase[:1] + 1))
    wrapped = np.concatenate((sensitivity[-1:], sensitivity, sensitivity[:1]))
    grid = np.linspace(0, 1, 2001)
    curve = np.interp(grid, wrapped_phase, wrapped)
    mean = float(np.trapezoid(curve, grid))
    rms = float(np.sqrt(np.trapezoid(curve ** 2, grid)))
    return mean, rms


def ring_phase_noise(frequency_hz, carrier_hz, h_mean, h_rms, white_a2_hz, flicker_a2_hz):
    """Single-sideband phase noise of a free-running ring, L(f) = (f0/f)^2 S_y(f)/2.

    A noise current i at a node moves each period by T h, so white current noise random-walks
    the edges with h_rms, and slow current noise shifts the frequency through h_mean.
    white_a2_hz and flicker_a2_hz are one-sided densities summed over the nodes.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    fractional = h_rms ** 2 * np.asarray(white_a2_hz) + h_mean ** 2 * np.asarray(flicker_a2_hz)
    return (carrier_hz / frequency) ** 2 * fractional / 2
