# ==========================================================================================
# test_tuning.py : lock point and local gain from a band's plateaus
# ==========================================================================================

import numpy as np
import pytest

from ringclock import tuning

# An S-shaped band: slow at both ends, steep in the middle, as the second release's ring.
F0, SWING, MIDDLE, WIDTH = 2.6e9, 0.6e9, 0.28, 0.09


def s_curve(vctrl):
    return F0 + SWING * np.tanh((np.asarray(vctrl) - MIDDLE) / WIDTH)


def s_slope(vctrl):
    return SWING / WIDTH / np.cosh((vctrl - MIDDLE) / WIDTH) ** 2


def plateaus(volts):
    return {float(v): float(s_curve(v)) for v in volts}


def lock_of(target):
    return MIDDLE + WIDTH * np.arctanh((target - F0) / SWING)


def test_local_gain_on_an_s_curve_where_a_wide_parabola_is_30_percent_off():
    target = float(s_curve(0.26))
    # the three-point parabola through 0.15, 0.30 and 0.45 V, as the second release's table
    wide = np.polyfit([0.15, 0.30, 0.45], s_curve([0.15, 0.30, 0.45]), 2)
    grid = np.linspace(0.15, 0.45, 3001)
    wide_lock = float(np.interp(target, np.polyval(wide, grid), grid))
    wide_slope = np.polyval(np.polyder(wide), wide_lock)
    truth = s_slope(lock_of(target))
    assert abs(wide_slope / truth - 1) > 0.3
    # table estimate, then plateaus at the estimate and 20 mV either side
    estimate = tuning.estimate(plateaus([0.15, 0.30, 0.45]), target)
    around = tuning.span_points(estimate)
    try:
        lock, slope = tuning.local_gain(plateaus(around), target)
    except tuning.TuningError:
        # the coarse estimate was more than 10 mV off, so the plateaus move once
        lock, slope = None, None
    if lock is None:
        better = tuning.estimate(plateaus(around), target)
        lock, slope = tuning.local_gain(plateaus(tuning.span_points(better)), target)
    assert lock == pytest.approx(lock_of(target), abs=1e-3)
    assert slope == pytest.approx(truth, rel=0.02)


@pytest.mark.parametrize("offset", [-0.009, -0.003, 0.0, 0.004, 0.009])
def test_local_gain_is_the_slope_at_the_lock_point_not_at_the_middle(offset):
    target = float(s_curve(0.26 + offset))
    lock, slope = tuning.local_gain(plateaus(tuning.span_points(0.26)), target)
    assert lock == pytest.approx(0.26 + offset, abs=3e-4)
    assert slope == pytest.approx(s_slope(0.26 + offset), rel=0.02)


def test_a_linear_band_gives_its_slope_and_its_lock_point():
    line = {v: 3e9 + 4e9 * (v - 0.3) for v in (0.28, 0.30, 0.32)}
    lock, slope = tuning.local_gain(line, 3.02e9)
    assert lock == pytest.approx(0.305)
    assert slope == pytest.approx(4e9)


def test_a_lock_point_far_from_the_middle_plateau_raises():
    with pytest.raises(tuning.TuningError):
        tuning.local_gain(plateaus([0.23, 0.25, 0.27]), float(s_curve(0.265)))


def test_plateaus_spread_wider_than_the_span_raise():
    with pytest.raises(tuning.TuningError):
        tuning.local_gain(plateaus([0.20, 0.25, 0.30]), float(s_curve(0.25)))


def test_a_target_outside_the_plateaus_raises_and_has_no_estimate():
    points = plateaus([0.23, 0.25, 0.27])
    with pytest.raises(tuning.TuningError):
        tuning.local_gain(points, float(s_curve(0.28)))
    assert tuning.estimate(points, float(s_curve(0.28))) is None
    assert tuning.estimate(points, float(s_curve(0.22))) is None


@pytest.mark.parametrize("bad", [{}, {0.3: 3e9}, {0.28: 3e9, 0.30: 2.9e9, 0.32: 3.1e9},
                                 {0.28: float("nan"), 0.30: 3e9, 0.32: 3.1e9}, [0.3, 0.4]])
def test_garbled_plateaus_raise(bad):
    with pytest.raises(tuning.TuningError):
        tuning.local_gain(bad, 3.0e9)


def test_span_points_are_centred():
    assert tuning.span_points(0.2512) == (0.2312, 0.2512, 0.2712)
    with pytest.raises(tuning.TuningError):
        tuning.span_points(0.25, 0.0)


def test_recentre_interpolates_inside_and_extends_beyond_the_plateaus():
    line = {v: 3e9 + 4e9 * (v - 0.3) for v in (0.28, 0.30, 0.32)}
    assert tuning.recentre(line, 3.06e9) == pytest.approx(0.315)
    # beyond either end, along the line through the two end plateaus
    assert tuning.recentre(line, 3.12e9) == pytest.approx(0.33)
    assert tuning.recentre(line, 2.84e9) == pytest.approx(0.26)
    bent = {0.28: 2.90e9, 0.30: 3.00e9, 0.32: 3.04e9}
    assert tuning.recentre(bent, 3.08e9) == pytest.approx(0.34)
    assert tuning.recentre(bent, 2.80e9) == pytest.approx(0.26)
    with pytest.raises(tuning.TuningError):
        tuning.recentre({0.30: 3e9}, 3e9)
