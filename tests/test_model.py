# ==========================================================================================
# test_model.py : known answers of the linear loop model
# ==========================================================================================

import numpy as np
import pytest

from ringclock import model

LOOP = dict(fref_hz=250e6, ratio=12, icp_a=240e-6, r_ohm=1000.0, c1_f=150e-12, c2_f=2.5e-12,
            kvco_hz_per_v=2.4e9)


def second_order(omega_n, zeta, fref_hz=250e6):
    """Loop of G = wn^2 (1 + s/wz)/s^2 with a negligible C2."""
    c1_f = 100e-12
    r_ohm = 2 * zeta / (omega_n * c1_f)
    icp_a = 100e-6
    kvco = omega_n ** 2 * c1_f / icp_a
    return dict(fref_hz=fref_hz, ratio=1, icp_a=icp_a, r_ohm=r_ohm, c1_f=c1_f, c2_f=1e-21,
                kvco_hz_per_v=kvco)


# ------------------------------------------------------------------------------------------
# Bandwidth and phase margin
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.2])
def test_bandwidth_of_second_order_loop(zeta):
    omega_n = 2 * np.pi * 1e6
    params = second_order(omega_n, zeta, fref_hz=1e13)
    term = 1 + 2 * zeta ** 2
    expected = omega_n * np.sqrt(term + np.sqrt(term ** 2 + 1)) / (2 * np.pi)
    assert model.bandwidth_hz(params) == pytest.approx(expected, rel=1e-4)


def test_phase_margin_loses_the_sampling_delay():
    omega_n, zeta = 2 * np.pi * 2e6, 0.8
    quick = second_order(omega_n, zeta, fref_hz=1e13)
    sampled = second_order(omega_n, zeta, fref_hz=50e6)
    omega_z = omega_n / (2 * zeta)
    crossing = model.crossover_hz(quick)
    # |G| = 1 at crossover of the ideal loop
    ratio = (2 * np.pi * crossing) / omega_z
    assert omega_n ** 2 * np.sqrt(1 + ratio ** 2) / (2 * np.pi * crossing) ** 2 == pytest.approx(1, rel=1e-6)
    assert model.phase_margin_deg(quick) == pytest.approx(np.degrees(np.arctan(ratio)), abs=1e-3)
    lost = np.degrees(2 * np.pi * crossing / (2 * 50e6))
    assert model.phase_margin_deg(sampled) == pytest.approx(np.degrees(np.arctan(ratio)) - lost, abs=1e-3)


def test_plan_loop_at_twelve():
    assert model.bandwidth_hz(LOOP) == pytest.approx(10.9e6, rel=0.01)
    assert 60 < model.phase_margin_deg(LOOP) < 80


def test_bandwidth_follows_pump_current():
    half = dict(LOOP, icp_a=LOOP["icp_a"] / 2)
    assert model.bandwidth_hz(half) < 0.7 * model.bandwidth_hz(LOOP)


# ------------------------------------------------------------------------------------------
# Phase-step response
# ------------------------------------------------------------------------------------------

def test_step_error_of_second_order_loop():
    omega_n, zeta = 2 * np.pi * 0.2e6, 0.6
    params = second_order(omega_n, zeta)
    times = np.linspace(0.05e-6, 6e-6, 400)
    step = 20e-12
    damped = omega_n * np.sqrt(1 - zeta ** 2)
    expected = step * np.exp(-zeta * omega_n * times) * (
        np.cos(damped * times) - zeta * omega_n / damped * np.sin(damped * times))
    error = model.phase_step_error(params, times, step)
    assert np.max(np.abs(error - expected)) < 0.01 * step


def test_step_error_sign_and_first_correction():
    period = 1 / LOOP["fref_hz"]
    times = np.array([-1e-9, 0.0, period, 3e-6])
    error = model.phase_step_error(LOOP, times, 10e-12)
    assert error[0] == 0
    assert error[1] == pytest.approx(10e-12, rel=1e-12)
    assert 0 < error[2] < 10e-12
    assert abs(error[3]) < 1e-14
    assert model.phase_step_error(LOOP, times, -10e-12)[2] == pytest.approx(-error[2])


def test_first_correction_of_a_pump_pulse():
    # With C2 tiny, the pulse's charge Q sits on C1 behind R at once, so vctrl steps by Q R
    # for an instant and by Q / C1 for the period, and fb moves T Kvco / N times their integral.
    params = dict(LOOP, c2_f=1e-18)
    period = 1 / params["fref_hz"]
    step = 100e-12
    charge = params["icp_a"] * step
    integral = charge * params["r_ohm"] + charge / params["c1_f"] * period
    expected = period * params["kvco_hz_per_v"] / params["ratio"] * integral
    error = model.phase_step_error(params, np.array([period]), step)[0]
    assert step - error == pytest.approx(expected, rel=1e-6)
    # doubling the pump doubles the first correction
    double = model.phase_step_error(dict(params, icp_a=2 * params["icp_a"]), np.array([period]),
                                    step)[0]
    assert step - double == pytest.approx(2 * expected, rel=1e-6)


def test_step_error_falls_first_then_overshoots():
    times = np.linspace(0, 1e-6, 2001)
    error = model.phase_step_error(LOOP, times, 10e-12)
    assert error[100] < error[10]
    assert np.min(error) < 0


SS_COLD = dict(fref_hz=250e6, ratio=12, icp_a=201.5e-6, kvco_hz_per_v=4.674e9, r_ohm=1080.0,
               c1_f=199.2e-12, c2_f=3e-12)


@pytest.mark.parametrize("change, expected, largest", [
    (dict(icp_a=1.5 * 201.5e-6), [50, 41, 31, 22], 22),
    (dict(kvco_hz_per_v=0.7 * 4.674e9), [-30, -28, -24, -21], 18),
    (dict(c2_f=9e-12), [-53, -41, -30, -18], 21)])
def test_corrections_of_a_wrong_loop(change, expected, largest):
    step = 100e-12
    truth = model.phase_step_corrections(SS_COLD, 4, step)
    wrong = model.phase_step_corrections(dict(SS_COLD, **change), 4, step)
    assert 100 * (wrong / truth - 1) == pytest.approx(expected, abs=0.6)
    # the errors themselves differ by far less, in percent of the step
    assert 100 * np.max(np.abs(wrong - truth)) / step == pytest.approx(largest, abs=0.6)


def test_corrections_follow_the_step_and_refuse_bad_cycles():
    first = model.phase_step_corrections(LOOP, 4, 10e-12)
    error = model.phase_step_error(LOOP, np.arange(5) / LOOP["fref_hz"], 10e-12)
    assert first == pytest.approx(error[0] - error[1:], rel=1e-12)
    assert np.all(first > 0) and np.all(np.diff(first) > 0)
    assert model.phase_step_corrections(LOOP, 4, -10e-12) == pytest.approx(-first)
    for cycles in (0, 2.5):
        with pytest.raises(model.ModelError):
            model.phase_step_corrections(LOOP, cycles, 10e-12)


# ------------------------------------------------------------------------------------------
# Jitter integral
# ------------------------------------------------------------------------------------------

def test_jitter_of_flat_spectrum():
    frequency = np.logspace(3, 9, 61)
    jitter = model.jitter_rms_s(frequency, np.full(61, -120.0), 1.5e9)
    expected = np.sqrt(2e-12 * (125e6 - 10e3)) / (2 * np.pi * 1.5e9)
    assert jitter == pytest.approx(expected, rel=1e-9)


def test_jitter_of_inverse_square_spectrum():
    frequency = np.logspace(3, 9, 7)
    ssb = 10 * np.log10(1e-8 * (1e6 / frequency) ** 2)
    jitter = model.jitter_rms_s(frequency, ssb, 1.5e9)
    expected = np.sqrt(2 * 1e4 * (1 / 10e3 - 1 / 125e6)) / (2 * np.pi * 1.5e9)
    assert jitter == pytest.approx(expected, rel=1e-9)


def test_jitter_of_spectrum_short_of_the_band_fails():
    frequency = np.logspace(5, 9, 41)
    with pytest.raises(model.ModelError):
        model.jitter_rms_s(frequency, np.full(41, -120.0), 1.5e9)


def test_jitter_of_garbled_spectrum_fails():
    frequency = np.logspace(3, 9, 61)
    ssb = np.full(61, -120.0)
    ssb[7] = np.nan
    with pytest.raises(model.ModelError):
        model.jitter_rms_s(frequency, ssb, 1.5e9)
    with pytest.raises(model.ModelError):
        model.jitter_rms_s(frequency[::-1], np.full(61, -120.0), 1.5e9)


# ------------------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------------------

def kicked_edges(shape, period=300e-12, charge=1e-15, kicks=24, spacing=2.618):
    """Edges of an ideal ring, quiet and with kicks that move every later edge by q h(phase)."""
    quiet = 100e-12 + period * np.arange(int(kicks * spacing) + 12)
    kick_times = 100e-12 + period * (2.2 + spacing * np.arange(kicks))
    edges = quiet.copy()
    for kick in kick_times:
        # phase on the ring's own, already shifted, time line
        last = edges[edges < kick][-1]
        edges[edges > kick + period] += charge * shape((kick - last) / period)
    return kick_times, edges, quiet, charge


def test_sensitivity_of_known_shape():
    scale = 2e3
    shape = lambda phase: scale * (0.3 + np.cos(2 * np.pi * phase))
    kick_times, edges, quiet, charge = kicked_edges(shape)
    phase, sensitivity = model.impulse_sensitivity(kick_times, edges, quiet, charge)
    assert np.allclose(phase[:3], [0.2, 0.818, 0.436], atol=0.01)
    assert np.allclose(sensitivity, shape(phase), rtol=1e-6, atol=1e-6 * scale)
    mean, rms = model.sensitivity_moments(phase, sensitivity)
    assert mean == pytest.approx(0.3 * scale, rel=0.03)
    assert rms == pytest.approx(scale * np.sqrt(0.09 + 0.5), rel=0.03)


def test_sensitivity_under_slow_drift():
    scale = 2e3
    shape = lambda phase: scale * (0.3 + np.cos(2 * np.pi * phase))
    kick_times, edges, quiet, charge = kicked_edges(shape)
    # the period stretches by 0.2 % over both runs, as a recovering supply would do
    count = np.arange(len(edges))
    stretch = 300e-12 * 0.002 * count ** 2 / (2 * len(edges))
    _, clean = model.impulse_sensitivity(kick_times, edges, quiet, charge)
    _, drifted = model.impulse_sensitivity(kick_times, edges + stretch, quiet + stretch, charge)
    assert np.allclose(drifted, clean, rtol=1e-6, atol=1e-6 * scale)


def test_sensitivity_sign_follows_the_shift():
    kick_times, edges, quiet, charge = kicked_edges(lambda phase: -1e3 + 0 * phase)
    _, sensitivity = model.impulse_sensitivity(kick_times, edges, quiet, charge)
    assert np.allclose(sensitivity, -1e3, rtol=1e-6)
    _, sensitivity = model.impulse_sensitivity(kick_times, edges, quiet, -charge)
    assert np.allclose(sensitivity, 1e3, rtol=1e-6)


def test_sensitivity_with_unequal_edge_counts_fails():
    kick_times, edges, quiet, charge = kicked_edges(lambda phase: 1e3 + 0 * phase)
    with pytest.raises(model.ModelError):
        model.impulse_sensitivity(kick_times, np.delete(edges, 30), quiet, charge)


def test_sensitivity_with_crowded_kicks_fails():
    kick_times, edges, quiet, charge = kicked_edges(lambda phase: 1e3 + 0 * phase, spacing=1.2)
    with pytest.raises(model.ModelError):
        model.impulse_sensitivity(kick_times, edges, quiet, charge)


def test_ring_phase_noise_of_white_current():
    # 1e-24 A^2/Hz at h_rms = 1e3 s/C gives L = (f0/f)^2 5e-19
    density = model.ring_phase_noise(np.array([1e6]), 3e9, 0.0, 1e3, 1e-24, 0.0)
    assert density[0] == pytest.approx((3e3) ** 2 * 1e-24 * 1e6 / 2, rel=1e-12)


# ------------------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------------------

def test_missing_parameter_fails():
    params = dict(LOOP)
    del params["c2_f"]
    with pytest.raises(model.ModelError):
        model.bandwidth_hz(params)


@pytest.mark.parametrize("value", ["1k", None, float("nan"), -1.0, 0.0])
def test_garbled_parameter_fails(value):
    with pytest.raises(model.ModelError):
        model.phase_step_error(dict(LOOP, r_ohm=value), np.array([0.0, 1e-9]), 1e-12)


def test_garbled_times_fail():
    with pytest.raises(model.ModelError):
        model.phase_step_error(LOOP, np.array([0.0, np.nan]), 1e-12)
    with pytest.raises(model.ModelError):
        model.phase_step_error(LOOP, np.array([]), 1e-12)


# ------------------------------------------------------------------------------------------
# Pairing the kicked run's edges with the quiet run's
# ------------------------------------------------------------------------------------------

def test_pairing_keeps_an_edge_moved_across_the_window():
    quiet = np.arange(10) * 1e-9 + 0.3e-9
    loud = np.concatenate(([0.1e-9], quiet + 2e-12, [10.31e-9]))
    paired = model.pair_edges(quiet, loud, 1e-9)
    assert np.allclose(paired - quiet, 2e-12)


def test_pairing_picks_the_nearer_edge_either_side():
    quiet = np.array([1.0e-9, 2.0e-9])
    early = model.pair_edges(quiet, np.array([0.97e-9, 1.5e-9, 1.98e-9]), 1e-9)
    late = model.pair_edges(quiet, np.array([1.03e-9, 1.5e-9, 2.02e-9]), 1e-9)
    assert np.allclose(early, [0.97e-9, 1.98e-9])
    assert np.allclose(late, [1.03e-9, 2.02e-9])


def test_pairing_fails_on_a_missing_edge():
    quiet = np.arange(5) * 1e-9
    loud = np.delete(quiet, 2)
    with pytest.raises(model.ModelError):
        model.pair_edges(quiet, loud, 1e-9)


@pytest.mark.parametrize("loud", [np.array([]), np.array([1e-9, np.nan]), np.array([2e-9, 1e-9])])
def test_pairing_fails_on_garbled_edges(loud):
    with pytest.raises(model.ModelError):
        model.pair_edges(np.array([1e-9, 2e-9]), loud, 1e-9)
