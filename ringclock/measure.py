# ==========================================================================================
# measure.py : edge, frequency and duty measurements on waveforms
# ==========================================================================================

import numpy as np


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------------------

def checked(time, value, points=2):
    """Time and value as float arrays, refused unless finite, rising in time and long enough."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if len(time) < points:
        raise MeasurementError(f"waveform has fewer than {points} points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which the waveform crosses level, interpolated linearly."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be rise or fall, not {edge}")
    time, value = checked(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_period(time, value, level, start, stop):
    """First crossing in [start, stop), either way, and the period to the next one that way."""
    if stop <= start:
        raise MeasurementError("the window must close after it opens")
    found = []
    for edge in ("rise", "fall"):
        times = crossings(time, value, level, edge)
        times = times[(times >= start) & (times < stop)]
        if len(times):
            found.append(times)
    if not found:
        raise MeasurementError(f"no crossing of {level:.4g} between {start:.4g} and {stop:.4g} s")
    times = min(found, key=lambda times: times[0])
    if len(times) < 2:
        raise MeasurementError(f"one crossing of {level:.4g} between {start:.4g} and {stop:.4g} s, "
                               "and a period needs two the same way")
    return float(times[0]), float(times[1] - times[0])


def frequency(time, value, level, start=0.0, edges=None):
    """Mean frequency over whole periods between rising edges after start."""
    rising = crossings(time, value, level, "rise")
    rising = rising[rising >= start]
    if edges is not None:
        rising = rising[-(edges + 1):]
    if len(rising) < 2:
        raise MeasurementError("fewer than two rising edges after the start time")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def duty_cycle(time, value, level, start=0.0):
    """Mean share of each whole period spent above level, from rising edge to rising edge."""
    rising = crossings(time, value, level, "rise")
    falling = crossings(time, value, level, "fall")
    rising = rising[rising >= start]
    if len(rising) < 2:
        raise MeasurementError("fewer than two rising edges after the start time")
    highs = []
    for first, second in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < second)]
        if len(inside) != 1:
            raise MeasurementError("a period does not hold exactly one falling edge")
        highs.append((inside[0] - first) / (second - first))
    return float(np.mean(highs))


def count_edges(time, value, level, start, stop, edge="rise"):
    """Number of edges of one kind in the interval [start, stop)."""
    found = crossings(time, value, level, edge)
    return int(np.count_nonzero((found >= start) & (found < stop)))


# ------------------------------------------------------------------------------------------
# Oscillator bands
# ------------------------------------------------------------------------------------------

def window_frequency(time, value, level, start, stop, periods):
    """Mean frequency over the last given number of whole periods in [start, stop)."""
    if periods < 1 or stop <= start:
        raise MeasurementError("need at least one period and a window that closes after it opens")
    rising = crossings(time, value, level, "rise")
    rising = rising[(rising >= start) & (rising < stop)]
    if len(rising) < periods + 1:
        raise MeasurementError(f"window holds {max(len(rising) - 1, 0)} periods, {periods} wanted")
    rising = rising[-(periods + 1):]
    return periods / (rising[-1] - rising[0])


def _positive(*values):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("frequencies must be finite and positive")
    return values


def reach_pct(f_low, f_preset, f_high):
    """How far a band tunes below and above its preset frequency, in percent of it."""
    f_low, f_preset, f_high = _positive(f_low, f_preset, f_high)
    return 100 * (1 - f_low / f_preset), 100 * (f_high / f_preset - 1)


def kvco_norm(f_minus, f_plus, f_preset, step):
    """Oscillator gain at the preset as a share of the preset frequency per volt.

    f_minus and f_plus are taken at the preset minus and plus step volts.
    """
    f_minus, f_plus, f_preset = _positive(f_minus, f_plus, f_preset)
    if not np.isfinite(step) or step <= 0:
        raise MeasurementError("the control step must be positive")
    return (f_plus - f_minus) / (2 * step) / f_preset


def band_overlaps(ranges):
    """Overlap of each pair of neighbouring bands in percent of the slower band's top.

    ranges holds one (lowest, highest) frequency pair per band in code order. The slower
    band of a pair is the one with the lower midpoint, so the order of codes does not matter.
    """
    ranges = np.asarray(ranges, dtype=float)
    if ranges.ndim != 2 or ranges.shape[1] != 2 or len(ranges) < 2:
        raise MeasurementError("need a (lowest, highest) pair for at least two bands")
    _positive(*ranges.ravel())
    if np.any(ranges[:, 0] > ranges[:, 1]):
        raise MeasurementError("a band's lowest frequency lies above its highest")
    overlaps = []
    for first, second in zip(ranges[:-1], ranges[1:]):
        slower, faster = (first, second) if first.sum() < second.sum() else (second, first)
        overlaps.append(100 * (slower[1] - faster[0]) / slower[1])
    return np.array(overlaps)


def end_band_margins(f_preset_fast, f_preset_slow, f_low=1.5e9, f_high=3.0e9, window=32):
    """Margins of the end bands at the preset, in percent.

    The fastest band must pass f_high (1 + 2/window) and the slowest must stay below
    f_low (1 - 2/window), so that band search still brackets the target at the range's ends.
    """
    f_preset_fast, f_preset_slow = _positive(f_preset_fast, f_preset_slow)
    fast_floor = f_high * (1 + 2 / window)
    slow_ceiling = f_low * (1 - 2 / window)
    return 100 * (f_preset_fast / fast_floor - 1), 100 * (1 - f_preset_slow / slow_ceiling)


def secant_gains(volts, frequencies):
    """Kvco/f between neighbouring control points, per volt of their mean frequency."""
    volts = np.asarray(volts, dtype=float)
    frequencies = _positive(*frequencies)
    if volts.ndim != 1 or len(volts) != len(frequencies) or len(volts) < 2:
        raise MeasurementError("need one frequency at each of two or more control voltages")
    if not np.all(np.isfinite(volts)) or np.any(np.diff(volts) <= 0):
        raise MeasurementError("control voltages must rise")
    return np.diff(frequencies) / np.diff(volts) / (0.5 * (frequencies[1:] + frequencies[:-1]))


def supply_gain(f_nominal, f_up, f_down, v_nominal, v_up, v_down):
    """Frequency move in percent per percent of supply, up and down, and the worse of the two.

    Each move is taken against the nominal plateau and divided by the supply's own measured
    move, so a step that lands off 1 % still reads per percent.
    """
    f_nominal, f_up, f_down = _positive(f_nominal, f_up, f_down)
    v_nominal, v_up, v_down = _positive(v_nominal, v_up, v_down)
    if not v_down < v_nominal < v_up:
        raise MeasurementError(f"supply plateaus {v_down:.5g}, {v_nominal:.5g} and {v_up:.5g} V "
                               "do not step down and up from the nominal one")
    up = (f_up / f_nominal - 1) / (v_up / v_nominal - 1)
    down = (f_down / f_nominal - 1) / (v_down / v_nominal - 1)
    return float(up), float(down), float(max(abs(up), abs(down)))


# ------------------------------------------------------------------------------------------
# Step convergence
# ------------------------------------------------------------------------------------------

class StepMove:
    def __init__(self, name, coarse, fine, limit=None, kind=None):
        self.name = name
        self.coarse = coarse
        self.fine = fine
        self.move = coarse - fine
        self.limit = limit
        self.kind = kind
        self.margin = None
        if kind == "min":
            self.margin = coarse - limit
        elif kind == "max":
            self.margin = limit - coarse

    @property
    def converged(self):
        """True or False for a figure with a limit, None for one without."""
        if self.margin is None:
            return None
        return self.margin > 0 and abs(self.move) < 0.1 * self.margin


def step_moves(coarse, fine, limits):
    """Each figure at a step and at half of it, with its margin to its limit if it has one.

    limits maps a figure's name to ("min" or "max", value). Every limited figure and every
    figure of either run must be present in both runs.
    """
    if set(coarse) != set(fine):
        missing = sorted(set(coarse) ^ set(fine))
        raise MeasurementError(f"figures missing from one of the runs: {', '.join(missing)}")
    for name, (kind, _) in limits.items():
        if name not in coarse:
            raise MeasurementError(f"no figure {name} to hold against its limit")
        if kind not in ("min", "max"):
            raise MeasurementError(f"limit kind of {name} is {kind}, not min or max")
    moves = []
    for name in coarse:
        values = np.array([coarse[name], fine[name]], dtype=float)
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"figure {name} is not finite")
        kind, limit = limits.get(name, (None, None))
        moves.append(StepMove(name, float(values[0]), float(values[1]), limit, kind))
    return moves


def grid_share(periods, step, tolerance=0.02):
    """Share of periods within tolerance steps of a whole number of steps.

    Periods that fall at random against the step give a share near twice the tolerance.
    """
    periods = _positive(*np.ravel(periods))
    if not np.isfinite(step) or step <= 0:
        raise MeasurementError("the step must be positive")
    if not 0 < tolerance < 0.5:
        raise MeasurementError("the tolerance must lie between 0 and half a step")
    ratio = periods / step
    return float(np.mean(np.abs(ratio - np.round(ratio)) < tolerance))
