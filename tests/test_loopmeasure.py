# ==========================================================================================
# test_loopmeasure.py : lock, correction, spur and power on known signals
# ==========================================================================================

import numpy as np
import pytest

from ringclock import loopmeasure, model
from ringclock.measure import MeasurementError

CARRIER = 1.5e9
OFFSET = 250e6
WINDOW = 32e-9


def uneven_grid(stop, step=0.7e-12, seed=3):
    """A strictly rising time grid with uneven steps, as a transient writes it."""
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(1.2 * stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop + 5 * step]


def phase_modulated_clock(beta, stop=WINDOW):
    time = uneven_grid(stop)
    phase = 2 * np.pi * CARRIER * time + beta * np.sin(2 * np.pi * OFFSET * time)
    return time, 0.35 * (1 + np.tanh(6 * np.cos(phase)))


def clock_with_sidebands(lower, upper, stop=WINDOW):
    time = uneven_grid(stop)
    value = 0.35 + 0.3 * np.cos(2 * np.pi * CARRIER * time)
    value += 0.3 * lower * np.cos(2 * np.pi * (CARRIER - OFFSET) * time)
    value += 0.3 * upper * np.cos(2 * np.pi * (CARRIER + OFFSET) * time)
    return time, value


# ------------------------------------------------------------------------------------------
# Spur
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("level", [-40.0, -30.0])
def test_spur_of_phase_modulated_clock(level):
    beta = 2 * 10 ** (level / 20)
    time, value = phase_modulated_clock(beta)
    worst, lower, upper = loopmeasure.spur_dbc(time, value, CARRIER, OFFSET, 0.0, WINDOW)
    assert worst == pytest.approx(level, abs=0.3)
    assert lower == pytest.approx(level, abs=0.3)
    assert upper == pytest.approx(level, abs=0.3)


def test_clean_clock_has_no_spur():
    time, value = phase_modulated_clock(0.0)
    worst, _, _ = loopmeasure.spur_dbc(time, value, CARRIER, OFFSET, 0.0, WINDOW)
    assert worst < -80


def test_spur_on_one_side_only():
    time, value = clock_with_sidebands(0.0, 0.01)
    worst, lower, upper = loopmeasure.spur_dbc(time, value, CARRIER, OFFSET, 0.0, WINDOW)
    assert upper == pytest.approx(-40.0, abs=0.2)
    assert lower < -80
    assert worst == pytest.approx(-40.0, abs=0.2)

    time, value = clock_with_sidebands(0.01, 0.0)
    worst, lower, upper = loopmeasure.spur_dbc(time, value, CARRIER, OFFSET, 0.0, WINDOW)
    assert lower == pytest.approx(-40.0, abs=0.2)
    assert upper < -80
    assert worst == pytest.approx(-40.0, abs=0.2)


def test_spur_picks_the_worse_side_in_both_orders():
    for lower_level, upper_level in ((-30.0, -40.0), (-40.0, -30.0)):
        time, value = clock_with_sidebands(10 ** (lower_level / 20), 10 ** (upper_level / 20))
        worst, lower, upper = loopmeasure.spur_dbc(time, value, CARRIER, OFFSET, 0.0, WINDOW)
        assert worst == pytest.approx(-30.0, abs=0.2)
        assert lower == pytest.approx(lower_level, abs=0.2)
        assert upper == pytest.approx(upper_level, abs=0.2)


def test_spur_rejects_a_bad_window_or_signal():
    time, value = phase_modulated_clock(0.02)
    with pytest.raises(MeasurementError):
        loopmeasure.spur_dbc(time, value, CARRIER, OFFSET, 0.0, WINDOW * 0.9)
    with pytest.raises(MeasurementError):
        loopmeasure.spur_dbc(time, value, CARRIER, OFFSET, 0.0, 2 * WINDOW)
    with pytest.raises(MeasurementError):
        loopmeasure.spur_dbc(time, value * 0.0 + 0.7, CARRIER, OFFSET, 0.0, WINDOW)
    with pytest.raises(MeasurementError):
        loopmeasure.spur_dbc(time[:5], value[:5], CARRIER, OFFSET, 0.0, WINDOW)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        loopmeasure.spur_dbc(time, broken, CARRIER, OFFSET, 0.0, WINDOW)


# ------------------------------------------------------------------------------------------
# Phase error and lock
# ------------------------------------------------------------------------------------------

PERIOD = 4e-9


def test_phase_error_sign_and_pairing():
    ref = PERIOD * np.arange(6)
    known = np.array([200e-12, -150e-12, 30e-12, -5e-12, 0.0, 12e-12])
    _, errors = loopmeasure.phase_errors(ref, ref + known)
    assert errors == pytest.approx(known, abs=1e-15)
    _, swapped = loopmeasure.phase_errors(ref + known, ref)
    assert swapped == pytest.approx(-known, abs=1e-15)


def test_phase_error_finds_the_nearest_edge_with_a_missing_one():
    ref = PERIOD * np.arange(5)
    fb = np.delete(ref + 20e-12, 2)
    _, errors = loopmeasure.phase_errors(ref, fb)
    assert errors[2] == pytest.approx(PERIOD - 20e-12, abs=1e-15) or \
        errors[2] == pytest.approx(-PERIOD + 20e-12, abs=1e-15)
    assert errors[0] == pytest.approx(20e-12, abs=1e-15)


def test_settle_index_of_a_decaying_error():
    errors = 200e-12 * np.exp(-np.arange(80) / 10.0)
    assert loopmeasure.settle_index(errors, 10e-12) == 30
    assert loopmeasure.settle_index(-errors, 10e-12) == 30
    late = errors.copy()
    late[60] = 11e-12
    assert loopmeasure.settle_index(late, 10e-12) == 61
    late[-1] = -11e-12
    assert loopmeasure.settle_index(late, 10e-12) is None


def locked_case(cycles=40, error=3e-12, drift=0.2e-3):
    ref = PERIOD * np.arange(cycles)
    errors = np.full(cycles, error)
    errors[:5] = [200e-12, 120e-12, 60e-12, 25e-12, 11e-12]
    means = 0.31 + drift * np.linspace(0.0, 1.0, cycles)
    return ref, errors, means


def test_lock_verdict_on_a_settled_loop():
    ref, errors, means = locked_case()
    verdict = loopmeasure.lock_verdict(ref, errors, means)
    assert verdict["locked"]
    assert verdict["settled_error"] == pytest.approx(3e-12)
    assert verdict["lock_edge"] == pytest.approx(5 * PERIOD)
    assert verdict["vctrl_drift"] == pytest.approx(0.2e-3 * 19 / 39, rel=1e-6)


@pytest.mark.parametrize("position", [-20, -1])
def test_lock_verdict_refuses_one_late_excursion(position):
    for sign in (1, -1):
        ref, errors, means = locked_case()
        errors[position] = sign * 10.5e-12
        assert not loopmeasure.lock_verdict(ref, errors, means)["locked"]


def test_lock_verdict_refuses_a_drifting_vctrl():
    ref, errors, means = locked_case(drift=5e-3)
    assert not loopmeasure.lock_verdict(ref, errors, means)["locked"]
    ref, errors, means = locked_case(drift=-5e-3)
    assert not loopmeasure.lock_verdict(ref, errors, means)["locked"]


def test_lock_verdict_needs_enough_cycles():
    ref, errors, means = locked_case(cycles=15)
    with pytest.raises(MeasurementError):
        loopmeasure.lock_verdict(ref, errors, means)
    ref, errors, means = locked_case()
    with pytest.raises(MeasurementError):
        loopmeasure.lock_verdict(ref, errors[:-1], means)


def test_cycle_means_of_a_ramp():
    time = np.linspace(0.0, 10e-9, 1001)
    value = time * 1e8
    means = loopmeasure.cycle_means(time, value, [1e-9, 3e-9, 4e-9])
    assert means == pytest.approx([0.2, 0.35])
    with pytest.raises(MeasurementError):
        loopmeasure.cycle_means(time, value, [1e-9, 12e-9])


# ------------------------------------------------------------------------------------------
# Correction and count
# ------------------------------------------------------------------------------------------

def test_kicks_read_the_step_across_each_edge():
    time = np.linspace(0.0, 20e-9, 20001)
    vctrl = np.full_like(time, 0.3)
    vctrl[time >= 8e-9] -= 1e-3
    vctrl[time >= 12e-9] += 3e-3
    result = loopmeasure.kicks(time, vctrl, [4e-9, 8e-9, 12e-9], 1e-9, 1e-9)
    assert result == pytest.approx([0.0, -1e-3, 3e-3], abs=2e-6)
    with pytest.raises(MeasurementError):
        loopmeasure.kicks(time, vctrl, [0.5e-9], 1e-9, 1e-9)


def test_correction_sign_in_both_directions():
    assert loopmeasure.correction_sign([0.0, 0.0], [-1e-3, -0.8e-3], 0.1e-3)[0] == -1
    assert loopmeasure.correction_sign([-1e-3, -0.8e-3], [0.0, 0.0], 0.1e-3)[0] == 1
    assert loopmeasure.correction_sign([0.0], [0.05e-3], 0.1e-3)[0] == 0
    with pytest.raises(MeasurementError):
        loopmeasure.correction_sign([], [1.0], 0.1)


def test_counts_per_period():
    ck = np.arange(200) / 3.0e9 + 10e-12
    fb = np.arange(5) * 4e-9 + 50e-12
    assert list(loopmeasure.counts_per_period(ck, fb)) == [12, 12, 12, 12]
    half = np.arange(100) / 1.5e9 + 10e-12
    assert list(loopmeasure.counts_per_period(half, fb)) == [6, 6, 6, 6]
    missing = np.delete(ck, 30)
    assert list(loopmeasure.counts_per_period(missing, fb)) == [12, 12, 11, 12]
    with pytest.raises(MeasurementError):
        loopmeasure.counts_per_period(ck, fb[:1])
    with pytest.raises(MeasurementError):
        loopmeasure.counts_per_period(ck[::-1], fb)


def test_next_edge_follows_the_last_period():
    warming = np.array([5.3077e-9, 9.2823e-9, 13.2728e-9, 17.2716e-9])
    edge, period = loopmeasure.next_edge(warming)
    assert period == pytest.approx(3998.8e-12, abs=0.1e-12)
    assert edge == pytest.approx(21.2704e-9, abs=0.1e-12)
    halved = warming[0] + (warming - warming[0]) / 2
    assert loopmeasure.next_edge(halved)[1] == pytest.approx(period / 2, abs=0.1e-12)
    assert loopmeasure.next_edge(warming[:2])[0] == pytest.approx(13.2569e-9, abs=0.1e-12)


def test_next_edge_refuses_too_few_or_garbled_edges():
    with pytest.raises(MeasurementError):
        loopmeasure.next_edge([4e-9])
    with pytest.raises(MeasurementError):
        loopmeasure.next_edge([8e-9, 4e-9])
    with pytest.raises(MeasurementError):
        loopmeasure.next_edge([4e-9, np.nan, 12e-9])


# ------------------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------------------

def test_average_power_of_a_known_load():
    time = np.linspace(0.0, 40e-9, 40001)
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * 250e6 * time)
    voltage = np.full_like(time, 0.7)
    assert loopmeasure.average_power(time, current, voltage, 8e-9, 40e-9) == \
        pytest.approx(1.4e-3, rel=1e-4)
    doubled = loopmeasure.average_power(time, 2 * current, voltage, 8e-9, 40e-9)
    assert doubled == pytest.approx(2.8e-3, rel=1e-4)


def test_average_power_refuses_a_swapped_sign_or_window():
    time = np.linspace(0.0, 40e-9, 4001)
    current = np.full_like(time, 2e-3)
    voltage = np.full_like(time, 0.7)
    with pytest.raises(MeasurementError):
        loopmeasure.average_power(time, -current, voltage, 8e-9, 40e-9)
    with pytest.raises(MeasurementError):
        loopmeasure.average_power(time, current, voltage, 8e-9, 48e-9)
    with pytest.raises(MeasurementError):
        loopmeasure.average_power(time, current, voltage[:-1], 8e-9, 40e-9)


# ------------------------------------------------------------------------------------------
# Correction check
# ------------------------------------------------------------------------------------------

def step_kicks(change=-7e-3):
    """Kicks of a locked loop whose reference steps at edge 9."""
    kicks = np.full(11, 0.05e-3)
    kicks[9] += change
    return kicks


RIGHT = np.array([-17e-12, -35e-12, -51e-12, -63e-12])


def test_correction_check_accepts_the_right_signs():
    result = loopmeasure.correction_check(step_kicks(), 9, RIGHT, -100e-12, 1.0, 0.2e-3)
    assert result["ok"]
    assert result["kick"] == pytest.approx(-7e-3)
    assert loopmeasure.correction_check(step_kicks(7e-3), 9, -RIGHT, 100e-12, 1.0,
                                        0.2e-3)["ok"]


def test_correction_check_refuses_a_reversed_pump_or_correction():
    assert not loopmeasure.correction_check(step_kicks(7e-3), 9, RIGHT, -100e-12, 1.0,
                                            0.2e-3)["ok"]
    assert not loopmeasure.correction_check(step_kicks(), 9, -RIGHT, -100e-12, 1.0,
                                            0.2e-3)["ok"]
    wrong_last = RIGHT * np.array([1, 1, 1, -1])
    assert not loopmeasure.correction_check(step_kicks(), 9, wrong_last, -100e-12, 1.0,
                                            0.2e-3)["ok"]


def test_correction_check_follows_the_gain_sign():
    assert not loopmeasure.correction_check(step_kicks(), 9, RIGHT, -100e-12, -1.0,
                                            0.2e-3)["ok"]
    assert loopmeasure.correction_check(step_kicks(7e-3), 9, RIGHT, -100e-12, -1.0,
                                        0.2e-3)["ok"]


def test_correction_check_refuses_a_kick_too_small_or_a_bad_input():
    assert not loopmeasure.correction_check(step_kicks(-0.1e-3), 9, RIGHT, -100e-12, 1.0,
                                            0.2e-3)["ok"]
    with pytest.raises(MeasurementError):
        loopmeasure.correction_check(step_kicks(), 0, RIGHT, -100e-12, 1.0, 0.2e-3)
    with pytest.raises(MeasurementError):
        loopmeasure.correction_check(step_kicks(), 11, RIGHT, -100e-12, 1.0, 0.2e-3)
    with pytest.raises(MeasurementError):
        loopmeasure.correction_check(step_kicks(), 9, RIGHT, -100e-12, 0.0, 0.2e-3)
    with pytest.raises(MeasurementError):
        loopmeasure.correction_check(step_kicks(), 9, RIGHT, 0.0, 1.0, 0.2e-3)
    with pytest.raises(MeasurementError):
        loopmeasure.correction_check(step_kicks(), 9, [], -100e-12, 1.0, 0.2e-3)
    garbled = step_kicks()
    garbled[4] = np.nan
    with pytest.raises(MeasurementError):
        loopmeasure.correction_check(garbled, 9, RIGHT, -100e-12, 1.0, 0.2e-3)


# ------------------------------------------------------------------------------------------
# Step-free window
# ------------------------------------------------------------------------------------------

def test_clean_window_lies_before_the_steps():
    nominal = 5e-9 + PERIOD * np.arange(11)
    actual = nominal.copy()
    actual[9:] += 10e-12
    actual[10:] -= 20e-12
    start, stop = loopmeasure.clean_window(nominal, actual, 1, 8)
    assert start == pytest.approx(nominal[1])
    assert stop - start == pytest.approx(8 * PERIOD)


def test_clean_window_refuses_a_step_inside():
    nominal = 5e-9 + PERIOD * np.arange(11)
    for moved, shift in ((5, 10e-12), (9, -10e-12), (2, -20e-12)):
        actual = nominal.copy()
        actual[moved:] += shift
        with pytest.raises(MeasurementError):
            loopmeasure.clean_window(nominal, actual, 1, 8)
    with pytest.raises(MeasurementError):
        loopmeasure.clean_window(nominal, nominal, 3, 8)


def clock_with_spur_and_step(step_time, step=10e-12, level=-50.0, stop=80e-9):
    """A clock with a -50 dBc spur and a step of its phase at step_time."""
    time = uneven_grid(stop)
    beta = 2 * 10 ** (level / 20)
    phase = 2 * np.pi * CARRIER * (time + step * (time >= step_time))
    phase += beta * np.sin(2 * np.pi * OFFSET * time)
    return time, 0.35 * (1 + np.tanh(6 * np.cos(phase)))


def test_a_step_inside_the_window_changes_the_spur():
    time, value = clock_with_spur_and_step(60e-9)
    clean, _, _ = loopmeasure.spur_dbc(time, value, CARRIER, OFFSET, 4e-9, 4e-9 + WINDOW)
    stepped, _, _ = loopmeasure.spur_dbc(time, value, CARRIER, OFFSET, 40e-9, 40e-9 + WINDOW)
    assert clean == pytest.approx(-50.0, abs=0.5)
    assert abs(stepped - clean) > 3.0


# ------------------------------------------------------------------------------------------
# Model agreement
# ------------------------------------------------------------------------------------------

def test_step_error_is_the_largest_gap_in_percent_of_the_step():
    predicted = 100e-12 * np.exp(-np.arange(40) / 8.0)
    measured = predicted.copy()
    measured[6] += 7e-12
    measured[20] -= 3e-12
    assert loopmeasure.step_error_pct(measured, predicted, 100e-12) == pytest.approx(7.0)
    assert loopmeasure.step_error_pct(predicted, measured, 100e-12) == pytest.approx(7.0)
    assert loopmeasure.step_error_pct(measured, predicted, 50e-12) == pytest.approx(14.0)
    measured[30] -= 12e-12
    assert loopmeasure.step_error_pct(measured, predicted, -100e-12) == pytest.approx(12.0)


def test_step_error_refuses_a_garbled_response():
    predicted = 100e-12 * np.exp(-np.arange(40) / 8.0)
    with pytest.raises(MeasurementError):
        loopmeasure.step_error_pct(predicted[:-1], predicted, 100e-12)
    with pytest.raises(MeasurementError):
        loopmeasure.step_error_pct([], [], 100e-12)
    with pytest.raises(MeasurementError):
        loopmeasure.step_error_pct(predicted, predicted, 0.0)
    garbled = predicted.copy()
    garbled[3] = np.inf
    with pytest.raises(MeasurementError):
        loopmeasure.step_error_pct(garbled, predicted, 100e-12)


# ------------------------------------------------------------------------------------------
# Correction of the transistor run's phase step
# ------------------------------------------------------------------------------------------

# the loop of the ss_cold run, and a step of the reference 100 ps late at edge 9
SS_COLD = dict(fref_hz=250e6, ratio=12, icp_a=201.5e-6, kvco_hz_per_v=4.674e9, r_ohm=1080.0,
               c1_f=199.2e-12, c2_f=3e-12)
STEP_AT = 9
LATE = -100e-12


def top_errors(params, step=LATE, offset_ppm=-300, static=7e-12, last=13, noise=0.0):
    """Errors of a loop that starts offset_ppm off the reference and is stepped at edge 9."""
    period = 1 / params["fref_hz"]
    edges = np.arange(last + 1)
    drift = -offset_ppm * 1e-6 * period
    errors = np.full(len(edges), static)
    for edge in edges[1:]:
        errors += model.phase_step_error(params, period * (edges - edge), drift)
    errors += model.phase_step_error(params, period * (edges - STEP_AT), step)
    return errors + noise * np.random.default_rng(11).standard_normal(len(edges))


def figure(errors, params, step=LATE):
    measured, _ = loopmeasure.step_corrections(errors, STEP_AT, 4, 4, step)
    return loopmeasure.correction_error_pct(measured, model.phase_step_corrections(params, 4,
                                                                                   step))


WRONG = {"gain x1.5": dict(SS_COLD, icp_a=1.5 * SS_COLD["icp_a"]),
         "gain x0.7": dict(SS_COLD, kvco_hz_per_v=0.7 * SS_COLD["kvco_hz_per_v"]),
         "C2 x3": dict(SS_COLD, c2_f=3 * SS_COLD["c2_f"])}


@pytest.mark.parametrize("step", [LATE, -LATE])
def test_the_true_model_agrees_through_the_drift(step):
    for offset in (-300, 300, -1000):
        assert figure(top_errors(SS_COLD, step, offset), SS_COLD, step) < 2.0


@pytest.mark.parametrize("name", sorted(WRONG))
def test_a_wrong_loop_fails_the_twenty_percent_row(name):
    errors = top_errors(SS_COLD)
    assert figure(errors, WRONG[name]) > 20
    assert figure(top_errors(SS_COLD, noise=0.3e-12), SS_COLD) < 10
    assert figure(top_errors(SS_COLD, noise=0.3e-12), WRONG[name]) > 20


def test_the_first_correction_of_a_wrong_gain_reads_as_worked():
    measured, _ = loopmeasure.step_corrections(top_errors(SS_COLD, offset_ppm=0), STEP_AT, 4,
                                               4, LATE)
    predicted = model.phase_step_corrections(WRONG["gain x1.5"], 4, LATE)
    assert 100 * (predicted / measured - 1) == pytest.approx([50, 41, 31, 22], abs=1)
    assert figure(top_errors(SS_COLD, offset_ppm=0), WRONG["gain x1.5"]) == pytest.approx(50,
                                                                                           abs=1)


def test_a_linear_drift_leaves_the_corrections_alone():
    errors = top_errors(SS_COLD, offset_ppm=0)
    tilted = errors + 2e-12 * np.arange(len(errors))
    plain, _ = loopmeasure.step_corrections(errors, STEP_AT, 4, 4, LATE)
    moved, trend = loopmeasure.step_corrections(tilted, STEP_AT, 4, 4, LATE)
    assert moved == pytest.approx(plain, abs=1e-16)
    assert trend == pytest.approx(7e-12 + 2e-12 * np.arange(STEP_AT, STEP_AT + 5), abs=1e-16)


def test_a_step_of_the_wrong_sign_fails():
    with pytest.raises(MeasurementError):
        loopmeasure.step_corrections(top_errors(SS_COLD, step=-LATE), STEP_AT, 4, 4, LATE)
    measured, _ = loopmeasure.step_corrections(top_errors(SS_COLD), STEP_AT, 4, 4, LATE)
    swapped = model.phase_step_corrections(SS_COLD, 4, -LATE)
    assert loopmeasure.correction_error_pct(measured, swapped) == pytest.approx(200, abs=1)
    with pytest.raises(MeasurementError):
        loopmeasure.step_corrections(top_errors(SS_COLD, step=0.5 * LATE), STEP_AT, 4, 4, LATE)


def test_a_truncated_or_garbled_run_fails():
    errors = top_errors(SS_COLD)
    with pytest.raises(MeasurementError):
        loopmeasure.step_corrections(errors[:STEP_AT + 4], STEP_AT, 4, 4, LATE)
    with pytest.raises(MeasurementError):
        loopmeasure.step_corrections(errors[6:], STEP_AT - 6, 4, 4, LATE)
    garbled = errors.copy()
    garbled[11] = np.nan
    with pytest.raises(MeasurementError):
        loopmeasure.step_corrections(garbled, STEP_AT, 4, 4, LATE)
    with pytest.raises(MeasurementError):
        loopmeasure.step_corrections(errors, STEP_AT, 4, 1, LATE)
    with pytest.raises(MeasurementError):
        loopmeasure.step_corrections(errors, STEP_AT, 4, 4, 0.0)
    measured, _ = loopmeasure.step_corrections(errors, STEP_AT, 4, 4, LATE)
    predicted = model.phase_step_corrections(SS_COLD, 4, LATE)
    with pytest.raises(MeasurementError):
        loopmeasure.correction_error_pct(measured[:3], predicted)
    with pytest.raises(MeasurementError):
        loopmeasure.correction_error_pct(np.where(np.arange(4) == 2, np.inf, measured),
                                         predicted)
    with pytest.raises(MeasurementError):
        loopmeasure.correction_error_pct(np.zeros(4), predicted)
    with pytest.raises(MeasurementError):
        loopmeasure.correction_error_pct([], [])


# ------------------------------------------------------------------------------------------
# Curve through the local plateaus
# ------------------------------------------------------------------------------------------

def s_curve(vctrl):
    vctrl = np.asarray(vctrl, dtype=float)
    return 2.4e9 * (1 + 0.3 * (vctrl - 0.3) + 0.1 * np.tanh((vctrl - 0.27) / 0.05))


def test_pinned_curve_meets_its_pinned_points_and_recovers_a_quartic():
    others = {v: float(s_curve(v)) for v in (0.18, 0.24, 0.30, 0.36)}
    pinned = {v: float(s_curve(v)) for v in (0.25, 0.27, 0.29)}
    curve = loopmeasure.pinned_polynomial(others, pinned, 4)
    assert np.polyval(curve, list(pinned)) == pytest.approx(list(pinned.values()), abs=1.0)
    quartic = np.array([3e11, -2e11, 4e10, 2e9, 2e9])
    others = {v: float(np.polyval(quartic, v)) for v in (0.18, 0.24, 0.30, 0.36)}
    pinned = {v: float(np.polyval(quartic, v)) for v in (0.25, 0.27, 0.29)}
    assert loopmeasure.pinned_polynomial(others, pinned, 4) == pytest.approx(quartic, rel=1e-6)


def test_pinned_curve_refuses_too_few_or_garbled_points():
    pinned = {0.25: 2.9e9, 0.27: 3.0e9, 0.29: 3.1e9}
    with pytest.raises(MeasurementError):
        loopmeasure.pinned_polynomial({0.30: 3.15e9}, pinned, 4)
    with pytest.raises(MeasurementError):
        loopmeasure.pinned_polynomial({0.30: 3.15e9, 0.36: 3.3e9}, pinned, 2)
    with pytest.raises(MeasurementError):
        loopmeasure.pinned_polynomial({0.30: np.nan, 0.36: 3.3e9, 0.18: 2.7e9}, pinned, 4)


# ------------------------------------------------------------------------------------------
# Frequency over whole divider cycles
# ------------------------------------------------------------------------------------------

def patterned_edges(count, period=1 / 3e9, ratio=12):
    """Ring edges whose period follows the divider's state, with a known mean period."""
    pattern = period * (1 + 0.01 * np.sin(2 * np.pi * np.arange(ratio) / ratio + 0.3))
    pattern *= period / np.mean(pattern)
    steps = np.resize(pattern, count - 1)
    return np.concatenate(([1e-9], 1e-9 + np.cumsum(steps)))


def test_divider_cycle_frequency_leaves_the_pattern_out():
    for count in (13, 20, 25, 30):
        edges = patterned_edges(count)
        assert loopmeasure.divider_cycle_frequency(edges, 12) == pytest.approx(3e9, rel=1e-12)
    # the mean over every period seen carries the pattern unless the edges hold whole cycles
    for count in (20, 30):
        edges = patterned_edges(count)
        assert abs((count - 1) / (edges[-1] - edges[0]) / 3e9 - 1) > 1e-5
    # a different ratio is read on its own cycle
    assert loopmeasure.divider_cycle_frequency(patterned_edges(15, ratio=7), 7) == pytest.approx(3e9, rel=1e-12)


def test_divider_cycle_frequency_needs_a_whole_cycle():
    with pytest.raises(MeasurementError):
        loopmeasure.divider_cycle_frequency(patterned_edges(12), 12)
    with pytest.raises(MeasurementError):
        loopmeasure.divider_cycle_frequency(patterned_edges(20)[::-1], 12)
    with pytest.raises(MeasurementError):
        loopmeasure.divider_cycle_frequency(patterned_edges(20), 2.5)


# ------------------------------------------------------------------------------------------
# Step convergence
# ------------------------------------------------------------------------------------------

def test_step_move_against_a_tenth_of_the_margin():
    assert loopmeasure.step_move(500.0, 509.0, 100.0) == (pytest.approx(9.0), True)
    assert loopmeasure.step_move(509.0, 500.0, 100.0) == (pytest.approx(9.0), True)
    assert loopmeasure.step_move(500.0, 511.0, 100.0) == (pytest.approx(11.0), False)
    assert loopmeasure.step_move(511.0, 500.0, 100.0) == (pytest.approx(11.0), False)
    # a spent margin leaves no room
    assert loopmeasure.step_move(1.0, 1.0, -2.0)[1] is False


def test_step_move_refuses_a_missing_figure():
    with pytest.raises(MeasurementError):
        loopmeasure.step_move(None, 1.0, 1.0)
    with pytest.raises(MeasurementError):
        loopmeasure.step_move(1.0, float("nan"), 1.0)


def test_settled_gap_carries_the_offset_along_the_fit():
    # The top runs 500 ppm fast where the fit gives 3.000 GHz; the settled point lies where
    # the fit gives 1.5 MHz less, so the top runs 500 - 500 = 0 ppm off there.
    gap = loopmeasure.settled_gap(500e-6, 3.0e9, 3.0e9 - 1.5e6, 3.0e9)
    assert gap == pytest.approx(0.0, abs=1e-12)
    # a settled point above the timed one adds to the offset: the move's sign matters
    gap = loopmeasure.settled_gap(500e-6, 3.0e9, 3.0e9 + 1.5e6, 3.0e9)
    assert gap == pytest.approx(1000e-6, rel=1e-9)
    # with the timed point above the settled one the offset is carried down instead
    assert loopmeasure.settled_gap(500e-6, 3.0e9 + 1.5e6, 3.0e9, 3.0e9) == pytest.approx(0.0,
                                                                                       abs=1e-12)


def test_settled_gap_refuses_garbled_input():
    for args in ((float("nan"), 3e9, 3e9, 3e9), (0.0, 3e9, 3e9, 0.0), (0.0, -1.0, 3e9, 3e9)):
        with pytest.raises(MeasurementError):
            loopmeasure.settled_gap(*args)


# ------------------------------------------------------------------------------------------
# Wide flag
# ------------------------------------------------------------------------------------------

PS = 1e-12


def flag_wave(rise, fall, stop=4e-9, vdd=0.7):
    """A flag that rises at rise and falls at fall, with 20 ps edges on an uneven grid."""
    time = uneven_grid(stop)
    value = vdd * np.clip((time - rise) / 20e-12, 0, 1) * np.clip((fall + 20e-12 - time)
                                                                   / 20e-12, 0, 1)
    return time, value


def test_levels_are_read_at_each_moment():
    time, value = flag_wave(1e-9, 2e-9)
    levels = loopmeasure.levels_at(time, value, [0.5e-9, 1.5e-9, 2.5e-9, 1.1e-9], 0.14, 0.56)
    assert levels.tolist() == [False, True, False, True]


def test_a_level_between_the_thresholds_or_outside_the_run_fails():
    time, value = flag_wave(1e-9, 2e-9)
    with pytest.raises(MeasurementError, match="neither"):
        loopmeasure.levels_at(time, value, [1.01e-9], 0.14, 0.56)
    with pytest.raises(MeasurementError, match="outside"):
        loopmeasure.levels_at(time, value, [5e-9], 0.14, 0.56)
    with pytest.raises(MeasurementError):
        loopmeasure.levels_at(time, value, [], 0.14, 0.56)
    with pytest.raises(MeasurementError):
        loopmeasure.levels_at(time, value, [1e-9], 0.56, 0.14)
    with pytest.raises(MeasurementError):
        loopmeasure.levels_at(time[::-1], value, [1e-9], 0.14, 0.56)
    garbled = value.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasurementError):
        loopmeasure.levels_at(time, garbled, [1e-9], 0.14, 0.56)


def test_threshold_of_a_rising_and_a_falling_sweep():
    offsets = np.arange(80, 241, 10) * PS
    flags = offsets >= 165 * PS
    assert loopmeasure.flag_threshold(offsets, flags) == (pytest.approx(170 * PS),
                                                          pytest.approx(160 * PS))
    assert loopmeasure.flag_threshold(offsets[::-1], flags[::-1]) == (
        pytest.approx(170 * PS), pytest.approx(160 * PS))
    # the tries of a bisection come in no order
    order = [0, 16, 8, 4, 12, 6, 10, 9]
    assert loopmeasure.flag_threshold(offsets[order], flags[order]) == (
        pytest.approx(170 * PS), pytest.approx(160 * PS))


def test_a_flag_never_set_set_from_the_start_or_set_and_cleared_fails():
    offsets = np.arange(80, 241, 10) * PS
    with pytest.raises(MeasurementError, match="never set"):
        loopmeasure.flag_threshold(offsets, np.zeros(len(offsets), dtype=bool))
    with pytest.raises(MeasurementError, match="already set"):
        loopmeasure.flag_threshold(offsets, np.ones(len(offsets), dtype=bool))
    flags = offsets >= 165 * PS
    flags[-3] = False
    with pytest.raises(MeasurementError, match="clear again"):
        loopmeasure.flag_threshold(offsets, flags)


def test_garbled_sweeps_fail():
    offsets = np.array([80, 160, 240]) * PS
    flags = np.array([False, False, True])
    for bad_offsets, bad_flags in ((offsets, flags[:2]), (offsets[:1], flags[:1]),
                                   (np.array([80, 160, 160]) * PS, flags),
                                   (np.array([80, np.nan, 240]) * PS, flags),
                                   (offsets, np.array([0.0, 0.2, 1.0]))):
        with pytest.raises(MeasurementError):
            loopmeasure.flag_threshold(bad_offsets, bad_flags)


def test_bisection_closes_on_the_threshold_to_the_resolution():
    threshold = 167.3 * PS
    offsets, flags = [400 * PS, 80 * PS], [True, False]
    while True:
        offset = loopmeasure.next_offset(offsets, flags, 5 * PS)
        if offset is None:
            break
        offsets.append(offset)
        flags.append(offset >= threshold)
    first_set, last_clear = loopmeasure.flag_threshold(offsets, flags)
    assert last_clear < threshold <= first_set
    assert first_set - last_clear == pytest.approx(5 * PS)
    assert len(offsets) == 8
    assert loopmeasure.next_offset([80 * PS, 400 * PS], [False, True], 5 * PS) == (
        pytest.approx(240 * PS))


def test_bisection_refuses_a_bracket_that_is_not_one():
    with pytest.raises(MeasurementError, match="never set"):
        loopmeasure.next_offset([400 * PS, 80 * PS], [False, False], 5 * PS)
    with pytest.raises(MeasurementError, match="already set"):
        loopmeasure.next_offset([400 * PS, 80 * PS], [True, True], 5 * PS)
    with pytest.raises(MeasurementError):
        loopmeasure.next_offset([400 * PS, 80 * PS], [True, False], 0.0)
