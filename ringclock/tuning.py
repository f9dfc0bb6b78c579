# ==========================================================================================
# tuning.py : lock point and local gain of one band from its measured plateaus
# ==========================================================================================

import numpy as np

# A parabola through 0.15, 0.30 and 0.45 V put lock points 20 mV off and their gains up to
# 40 % low, so the gain is only ever taken from plateaus within SPAN of the lock point.
SPAN = 0.02


class TuningError(ValueError):
    pass


def _points(points):
    """Control voltages and frequencies of a dict {vctrl: frequency}, rising in vctrl."""
    if not isinstance(points, dict) or len(points) < 2:
        raise TuningError("need a dict of at least two plateaus {vctrl: frequency}")
    volts = np.array(sorted(points), dtype=float)
    freqs = np.array([points[volt] for volt in sorted(points)], dtype=float)
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))) or np.any(freqs <= 0):
        raise TuningError("plateaus must be finite, with positive frequencies")
    if np.any(np.diff(freqs) <= 0):
        raise TuningError("frequency does not rise with vctrl over the plateaus: "
                          + ", ".join(f"{v:.4f} V {f / 1e9:.4f} GHz" for v, f in zip(volts, freqs)))
    return volts, freqs


def estimate(points, target):
    """First estimate of the lock point: straight lines between neighbouring plateaus.

    Returns None when the target lies outside the plateaus' frequencies.
    """
    volts, freqs = _points(points)
    if not freqs[0] <= target <= freqs[-1]:
        return None
    return float(np.interp(target, freqs, volts))


def span_points(centre, span=SPAN):
    """The three control voltages whose plateaus give the local gain around centre."""
    if not span > 0:
        raise TuningError("span must be positive")
    return (round(centre - span, 4), round(centre, 4), round(centre + span, 4))


def local_gain(points, target, span=SPAN):
    """Lock point and slope df/dvctrl there, from the plateaus within span of the lock point.

    The parabola through the three plateaus nearest the target is solved for the target,
    and its slope at that point is the local gain. The outer two must lie within span of
    the middle one, and the lock point within half of span of it, so that no plateau is
    more than 1.5 span from the lock point and the slope is never extrapolated; otherwise
    this raises, and the caller runs plateaus around the better estimate that it names.
    """
    volts, freqs = _points(points)
    if not freqs[0] <= target <= freqs[-1]:
        raise TuningError(f"{target / 1e9:.4f} GHz lies outside the plateaus' "
                          f"{freqs[0] / 1e9:.4f} to {freqs[-1] / 1e9:.4f} GHz")
    first = float(np.interp(target, freqs, volts))
    near = np.argsort(np.abs(volts - first), kind="stable")[:3]
    if len(near) < 3:
        raise TuningError("the local gain needs three plateaus")
    near = np.sort(near)
    v, f = volts[near], freqs[near]
    centre = v[1]
    curve = np.polyfit(v - centre, f, 2)
    slope_of = lambda x: 2 * curve[0] * x + curve[1]
    roots = np.roots(curve - np.array([0.0, 0.0, target]))
    roots = [float(root.real) for root in roots if abs(root.imag) < 1e-12
             and v[0] - centre - 1e-9 <= root.real <= v[-1] - centre + 1e-9
             and slope_of(root.real) > 0]
    if len(roots) != 1:
        raise TuningError(f"the parabola through {', '.join(f'{x:.4f}' for x in v)} V meets "
                          f"{target / 1e9:.4f} GHz {len(roots)} times on a rising part")
    lock = centre + roots[0]
    if np.max(np.abs(v - centre)) > span + 1e-9 or abs(lock - centre) > span / 2 + 1e-9:
        raise TuningError(f"the lock point {lock:.4f} V is not within {span * 500:.0f} mV of "
                          f"the middle of the plateaus {', '.join(f'{x:.4f}' for x in v)} V, "
                          f"each within {span * 1e3:.0f} mV of it")
    return float(lock), float(slope_of(roots[0]))


def recentre(points, target):
    """Centre of the second set of plateaus: the straight-line estimate between plateaus, or
    the line through the two end plateaus when the target lies beyond them."""
    inside = estimate(points, target)
    if inside is not None:
        return inside
    volts, freqs = _points(points)
    pair = slice(0, 2) if target < freqs[0] else slice(-2, None)
    v, f = volts[pair], freqs[pair]
    return float(v[0] + (target - f[0]) * (v[1] - v[0]) / (f[1] - f[0]))
