# ==========================================================================================
# test_ring_measure.py : band figures on known answers
# ==========================================================================================

import numpy as np
import pytest

from ringclock import measure


def clock(frequency, stop, step=1e-12, start_phase=0.1):
    time = np.arange(0.0, stop, step)
    return time, np.where(((time * frequency + start_phase) % 1.0) < 0.5, 0.55, 0.0)


# ------------------------------------------------------------------------------------------
# Window frequency
# ------------------------------------------------------------------------------------------

def test_window_frequency_of_two_plateaus():
    first_time, first_value = clock(2.0e9, 4e-9)
    second_time, second_value = clock(3.0e9, 4e-9)
    time = np.concatenate([first_time, second_time + 4.0005e-9])
    value = np.concatenate([first_value, second_value])
    assert measure.window_frequency(time, value, 0.275, 1e-9, 4e-9, 2) == pytest.approx(2.0e9, rel=2e-3)
    assert measure.window_frequency(time, value, 0.275, 5e-9, 8e-9, 2) == pytest.approx(3.0e9, rel=2e-3)


def test_window_frequency_tells_half_from_whole():
    time, value = clock(1.5e9, 6e-9)
    assert measure.window_frequency(time, value, 0.275, 0.0, 6e-9, 3) == pytest.approx(1.5e9, rel=2e-3)


def test_window_frequency_needs_its_periods():
    time, value = clock(1.0e9, 3e-9)
    with pytest.raises(measure.MeasurementError):
        measure.window_frequency(time, value, 0.275, 0.0, 1.5e-9, 2)
    with pytest.raises(measure.MeasurementError):
        measure.window_frequency(time, value, 0.275, 2e-9, 1e-9, 1)
    with pytest.raises(measure.MeasurementError):
        measure.window_frequency(time, value, 0.8, 0.0, 3e-9, 1)


# ------------------------------------------------------------------------------------------
# Reach, gain and margins
# ------------------------------------------------------------------------------------------

def test_reach_of_known_band():
    low, high = measure.reach_pct(1.76e9, 2.0e9, 2.3e9)
    assert low == pytest.approx(12.0)
    assert high == pytest.approx(15.0)


def test_reach_sign_follows_a_falling_curve():
    low, high = measure.reach_pct(2.3e9, 2.0e9, 1.76e9)
    assert low == pytest.approx(-15.0)
    assert high == pytest.approx(-12.0)


def test_kvco_norm_known_and_signed():
    assert measure.kvco_norm(1.92e9, 2.08e9, 2.0e9, 0.05) == pytest.approx(0.8)
    assert measure.kvco_norm(2.08e9, 1.92e9, 2.0e9, 0.05) == pytest.approx(-0.8)
    assert measure.kvco_norm(1.92e9, 2.08e9, 2.0e9, 0.1) == pytest.approx(0.4)


def test_end_band_margins():
    fast, slow = measure.end_band_margins(3.1875e9 * 1.1, 1.40625e9 * 0.9)
    assert fast == pytest.approx(10.0)
    assert slow == pytest.approx(10.0)
    fast, slow = measure.end_band_margins(3.0e9, 1.5e9)
    assert fast < 0 and slow < 0


def test_garbled_frequencies_fail():
    with pytest.raises(measure.MeasurementError):
        measure.reach_pct(0.0, 2.0e9, 2.2e9)
    with pytest.raises(measure.MeasurementError):
        measure.kvco_norm(np.nan, 2.0e9, 2.0e9, 0.05)
    with pytest.raises(measure.MeasurementError):
        measure.kvco_norm(1.9e9, 2.1e9, 2.0e9, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.end_band_margins(-3.2e9, 1.4e9)


# ------------------------------------------------------------------------------------------
# Band overlap
# ------------------------------------------------------------------------------------------

def test_overlap_of_known_bands():
    # slower band tops out at 2.2 GHz, the faster one starts at 1.98 GHz: 10 % of 2.2 GHz
    overlaps = measure.band_overlaps([(2.0e9, 2.2e9), (1.98e9, 2.5e9)])
    assert overlaps == pytest.approx([10.0])


def test_overlap_does_not_depend_on_code_order():
    forward = measure.band_overlaps([(3.0e9, 3.6e9), (2.6e9, 3.2e9), (2.3e9, 2.8e9)])
    backward = measure.band_overlaps([(2.3e9, 2.8e9), (2.6e9, 3.2e9), (3.0e9, 3.6e9)])
    assert forward == pytest.approx([6.25, 100 * (2.8 - 2.6) / 2.8])
    assert backward == pytest.approx(forward[::-1])
    assert np.min(forward) == pytest.approx(np.min(backward)) == pytest.approx(6.25)


def test_gap_between_bands_is_negative():
    overlaps = measure.band_overlaps([(1.0e9, 1.2e9), (1.5e9, 1.8e9)])
    assert overlaps[0] == pytest.approx(-25.0)


def test_garbled_bands_fail():
    with pytest.raises(measure.MeasurementError):
        measure.band_overlaps([(1.0e9, 1.2e9)])
    with pytest.raises(measure.MeasurementError):
        measure.band_overlaps([(1.2e9, 1.0e9), (1.1e9, 1.3e9)])
    with pytest.raises(measure.MeasurementError):
        measure.band_overlaps([(1.0e9, 1.2e9), (np.nan, 1.3e9)])
    with pytest.raises(measure.MeasurementError):
        measure.band_overlaps([1.0e9, 1.2e9])


# ------------------------------------------------------------------------------------------
# Gain between plateaus
# ------------------------------------------------------------------------------------------

def test_secant_gains_of_known_curve():
    volts = [0.15, 0.225, 0.30, 0.375, 0.45]
    # f rises by 9 % per 75 mV step: (1.09 - 1) / 0.075 / 1.045 per volt
    frequencies = [2.0e9 * 1.09 ** index for index in range(5)]
    gains = measure.secant_gains(volts, frequencies)
    assert gains == pytest.approx([0.09 / 0.075 / 1.045] * 4)
    assert measure.secant_gains(volts, frequencies[::-1]) == pytest.approx(-gains)


def test_secant_gains_keep_their_order():
    gains = measure.secant_gains([0.15, 0.30, 0.45], [1.0e9, 1.2e9, 1.3e9])
    assert gains[0] == pytest.approx(0.2e9 / 0.15 / 1.1e9)
    assert gains[1] == pytest.approx(0.1e9 / 0.15 / 1.25e9)
    assert gains[0] > 2 * gains[1] * 0.8


def test_garbled_secant_input_fails():
    with pytest.raises(measure.MeasurementError):
        measure.secant_gains([0.15, 0.30], [1.0e9])
    with pytest.raises(measure.MeasurementError):
        measure.secant_gains([0.30, 0.15], [1.0e9, 1.2e9])
    with pytest.raises(measure.MeasurementError):
        measure.secant_gains([0.15, 0.30], [1.0e9, 0.0])
    with pytest.raises(measure.MeasurementError):
        measure.secant_gains([0.15, np.nan], [1.0e9, 1.1e9])


# ------------------------------------------------------------------------------------------
# First period after a start, either edge
# ------------------------------------------------------------------------------------------

def test_first_period_takes_the_earlier_sense():
    time = np.linspace(0.0, 4e-9, 40001)
    value = 0.275 + 0.275 * np.sin(2 * np.pi * 1.0e9 * time)
    # rises at 0, 1, 2 ns and falls at 0.5, 1.5 ns: from 0.3 ns the first edge is a fall
    first, period = measure.first_period(time, value, 0.275, 0.3e-9, 2.0e-9)
    assert first == pytest.approx(0.5e-9, abs=1e-13)
    assert period == pytest.approx(1.0e-9, rel=1e-4)
    first, period = measure.first_period(time, value, 0.275, 0.8e-9, 2.5e-9)
    assert first == pytest.approx(1.0e-9, abs=1e-13)
    assert period == pytest.approx(1.0e-9, rel=1e-4)


def test_first_period_times_the_first_period_only():
    time = np.linspace(0.0, 6e-9, 60001)
    phase = np.where(time < 2.5e-9, 1.0e9 * time, 2.5 + 2.0e9 * (time - 2.5e-9))
    value = 0.275 + 0.275 * np.sin(2 * np.pi * phase)
    assert measure.first_period(time, value, 0.275, 0.1e-9, 6e-9)[1] == pytest.approx(1.0e-9, rel=1e-4)
    assert measure.first_period(time, value, 0.275, 2.6e-9, 6e-9)[1] == pytest.approx(0.5e-9, rel=1e-3)


def test_first_period_needs_two_like_edges():
    time = np.linspace(0.0, 4e-9, 40001)
    value = 0.275 + 0.275 * np.sin(2 * np.pi * 1.0e9 * time)
    with pytest.raises(measure.MeasurementError):
        measure.first_period(time, value, 0.275, 0.3e-9, 1.2e-9)
    with pytest.raises(measure.MeasurementError):
        measure.first_period(time, value, 0.8, 0.0, 4e-9)
    with pytest.raises(measure.MeasurementError):
        measure.first_period(time, value, 0.275, 2e-9, 1e-9)
    garbled = value.copy()
    garbled[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.first_period(time, garbled, 0.275, 0.0, 4e-9)


# ------------------------------------------------------------------------------------------
# Step convergence
# ------------------------------------------------------------------------------------------

LIMITS = {"fmin_ghz": ("max", 1.5), "overlap_min_pct": ("min", 5.0)}


def test_step_moves_against_each_limit():
    coarse = {"fmin_ghz": 1.00, "overlap_min_pct": 9.0, "vreg_v": 0.55}
    fine = {"fmin_ghz": 1.04, "overlap_min_pct": 9.5, "vreg_v": 0.56}
    moves = {row.name: row for row in measure.step_moves(coarse, fine, LIMITS)}
    # fmin: 0.5 GHz to its ceiling, moved 0.04 GHz
    assert moves["fmin_ghz"].margin == pytest.approx(0.5)
    assert moves["fmin_ghz"].move == pytest.approx(-0.04)
    assert moves["fmin_ghz"].converged is True
    # overlap: 4 points above its floor, moved 0.5 points, more than a tenth
    assert moves["overlap_min_pct"].margin == pytest.approx(4.0)
    assert moves["overlap_min_pct"].move == pytest.approx(-0.5)
    assert moves["overlap_min_pct"].converged is False
    assert moves["vreg_v"].margin is None and moves["vreg_v"].converged is None


def test_step_moves_do_not_depend_on_the_sign_of_the_move():
    up = measure.step_moves({"fmin_ghz": 1.0}, {"fmin_ghz": 1.06}, {"fmin_ghz": ("max", 1.5)})
    down = measure.step_moves({"fmin_ghz": 1.0}, {"fmin_ghz": 0.94}, {"fmin_ghz": ("max", 1.5)})
    assert up[0].converged is False and down[0].converged is False
    up = measure.step_moves({"fmin_ghz": 1.0}, {"fmin_ghz": 1.04}, {"fmin_ghz": ("max", 1.5)})
    down = measure.step_moves({"fmin_ghz": 1.0}, {"fmin_ghz": 0.96}, {"fmin_ghz": ("max", 1.5)})
    assert up[0].converged is True and down[0].converged is True


def test_step_moves_fail_a_figure_past_its_limit():
    moves = measure.step_moves({"fmin_ghz": 1.6}, {"fmin_ghz": 1.6}, {"fmin_ghz": ("max", 1.5)})
    assert moves[0].margin == pytest.approx(-0.1)
    assert moves[0].converged is False


def test_step_moves_refuse_missing_or_garbled_figures():
    with pytest.raises(measure.MeasurementError):
        measure.step_moves({"fmin_ghz": 1.0}, {"fmin_ghz": 1.0, "fmax_ghz": 4.0}, {})
    with pytest.raises(measure.MeasurementError):
        measure.step_moves({"fmax_ghz": 4.0}, {"fmax_ghz": 4.0}, {"fmin_ghz": ("max", 1.5)})
    with pytest.raises(measure.MeasurementError):
        measure.step_moves({"fmin_ghz": np.nan}, {"fmin_ghz": 1.0}, {})
    with pytest.raises(measure.MeasurementError):
        measure.step_moves({"fmin_ghz": 1.0}, {"fmin_ghz": 1.0}, {"fmin_ghz": ("below", 1.5)})


def test_grid_share_finds_periods_on_the_step():
    step = 4e-12
    locked = step * np.array([50, 61, 75, 120, 250])
    assert measure.grid_share(locked, step) == pytest.approx(1.0)
    # a quarter of a step off the grid is well outside the tolerance
    assert measure.grid_share(locked + 0.25 * step, step) == pytest.approx(0.0)
    assert measure.grid_share(locked[:4].tolist() + [252.5 * step], step) == pytest.approx(0.8)


def test_grid_share_of_free_periods_is_about_twice_the_tolerance():
    periods = np.random.default_rng(5).uniform(190e-12, 1.2e-9, 4000)
    assert measure.grid_share(periods, 4e-12, 0.02) == pytest.approx(0.04, abs=0.01)
    assert measure.grid_share(periods, 4e-12, 0.1) == pytest.approx(0.2, abs=0.02)


def test_grid_share_refuses_garbled_input():
    with pytest.raises(measure.MeasurementError):
        measure.grid_share([200e-12, np.nan], 4e-12)
    with pytest.raises(measure.MeasurementError):
        measure.grid_share([200e-12, -1e-12], 4e-12)
    with pytest.raises(measure.MeasurementError):
        measure.grid_share([200e-12], 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.grid_share([200e-12], 4e-12, 0.5)


# ------------------------------------------------------------------------------------------
# Supply gain
# ------------------------------------------------------------------------------------------

def test_supply_gain_of_known_moves():
    up, down, worst = measure.supply_gain(3.0e9, 3.048e9, 2.961e9, 0.55, 0.5555, 0.5445)
    assert up == pytest.approx(1.6, rel=1e-9)
    assert down == pytest.approx(1.3, rel=1e-9)
    assert worst == pytest.approx(1.6, rel=1e-9)


def test_supply_gain_takes_the_worse_step_either_way():
    _, _, worst = measure.supply_gain(3.0e9, 3.039e9, 2.952e9, 0.55, 0.5555, 0.5445)
    assert worst == pytest.approx(1.6, rel=1e-9)
    _, _, worst = measure.supply_gain(3.0e9, 3.048e9, 2.961e9, 0.55, 0.5555, 0.5445)
    assert worst == pytest.approx(1.6, rel=1e-9)


def test_supply_gain_keeps_the_sign_of_a_falling_ring():
    up, down, worst = measure.supply_gain(3.0e9, 2.97e9, 3.03e9, 0.55, 0.5555, 0.5445)
    assert up == pytest.approx(-1.0, rel=1e-9)
    assert down == pytest.approx(-1.0, rel=1e-9)
    assert worst == pytest.approx(1.0, rel=1e-9)


def test_supply_gain_reads_per_percent_of_the_measured_step():
    _, _, worst = measure.supply_gain(3.0e9, 3.096e9, 2.904e9, 0.55, 0.561, 0.539)
    assert worst == pytest.approx(1.6, rel=1e-9)


@pytest.mark.parametrize("values", [
    (3.0e9, 3.05e9, 2.95e9, 0.55, 0.5445, 0.5555),
    (3.0e9, 3.05e9, 2.95e9, 0.55, 0.55, 0.5445),
    (0.0, 3.05e9, 2.95e9, 0.55, 0.5555, 0.5445),
    (3.0e9, float("nan"), 2.95e9, 0.55, 0.5555, 0.5445),
    (3.0e9, 3.05e9, 2.95e9, -0.55, 0.5555, 0.5445),
])
def test_supply_gain_refuses_garbled_plateaus(values):
    with pytest.raises(measure.MeasurementError):
        measure.supply_gain(*values)
