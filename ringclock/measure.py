# ==========================================================================================
# measure.py : edge, frequency and duty measurements on waveforms
# ==========================================================================================

import numpy as np


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------------------

def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if len(time) < 2:
        raise MeasurementError("waveform has fewer than two points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which the waveform crosses level, interpolated linearly."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be rise or fall, not {edge}")
    time, value = _checked(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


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
