# ==========================================================================================
# test_pump_measure.py : pump bench measurements on known signals
# ==========================================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "pump.py"
spec = importlib.util.spec_from_file_location("pump_bench", BENCH)
pump = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pump)

VCTRL = np.array([0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45])


# ------------------------------------------------------------------------------------------
# Current over vctrl
# ------------------------------------------------------------------------------------------

def test_span_of_known_sweep():
    current = np.array([230, 235, 238, 240, 241, 242, 250]) * 1e-6
    assert pump.span_pct(VCTRL, current) == pytest.approx(10 / 240 * 100)


def test_span_picks_worst_in_both_orders():
    low_end = np.array([200, 235, 238, 240, 241, 242, 250]) * 1e-6
    high_end = np.array([230, 235, 238, 240, 241, 242, 290]) * 1e-6
    assert pump.span_pct(VCTRL, low_end) == pytest.approx(-40 / 240 * 100)
    assert pump.span_pct(VCTRL, high_end) == pytest.approx(50 / 240 * 100)


def test_span_ignores_point_order():
    current = np.array([230, 235, 238, 240, 241, 242, 250]) * 1e-6
    order = np.arange(len(VCTRL))[::-1]
    assert pump.span_pct(VCTRL[order], current[order]) == pytest.approx(10 / 240 * 100)


def test_value_at_centre_and_missing_point():
    current = np.linspace(1, 7, 7)
    assert pump.value_at(VCTRL, current, 0.30) == 4.0
    with pytest.raises(pump.MeasurementError):
        pump.value_at(VCTRL[VCTRL != 0.30], current[VCTRL != 0.30], 0.30)


def test_mismatch_sign_and_size():
    assert pump.mismatch_pct(250e-6, 240e-6) == pytest.approx(10 / 245 * 100)
    assert pump.mismatch_pct(240e-6, 250e-6) == pytest.approx(-10 / 245 * 100)
    assert pump.mismatch_pct(240e-6, 120e-6) == pytest.approx(120 / 180 * 100)


# ------------------------------------------------------------------------------------------
# Reset pulse and charge
# ------------------------------------------------------------------------------------------

def pulse(time, start, width, high=0.7):
    return np.where((time >= start) & (time < start + width), high, 0.0)


def test_overlap_of_known_pulses():
    time = np.linspace(0, 2e-9, 4001)
    up = pulse(time, 0.50e-9, 0.100e-9)
    dn = pulse(time, 0.57e-9, 0.030e-9)
    assert pump.overlap(time, up, dn, 0.35) == pytest.approx(30e-12, abs=1.5e-12)
    assert pump.overlap(time, dn, up, 0.35) == pytest.approx(30e-12, abs=1.5e-12)


def test_overlap_tells_disjoint_pulses():
    time = np.linspace(0, 2e-9, 4001)
    assert pump.overlap(time, pulse(time, 0.2e-9, 0.1e-9), pulse(time, 0.5e-9, 0.1e-9), 0.35) == 0.0


def test_net_charge_of_known_pulse_and_sign():
    time = np.linspace(0, 4e-9, 8001)
    current = np.where((time >= 1e-9) & (time < 1.05e-9), 240e-6, 0.0)
    assert pump.net_charge(time, current, 0, 4e-9) == pytest.approx(12e-15, rel=0.02)
    assert pump.net_charge(time, -current, 0, 4e-9) == pytest.approx(-12e-15, rel=0.02)


def test_net_charge_window_outside_fails():
    time = np.linspace(0, 4e-9, 101)
    with pytest.raises(pump.MeasurementError):
        pump.net_charge(time, np.zeros_like(time), 0, 5e-9)


def test_correction_sign():
    assert pump.correction_sign_ok(12e-15, -12e-15) == 1
    assert pump.correction_sign_ok(-12e-15, 12e-15) == 0
    assert pump.correction_sign_ok(12e-15, 1e-15) == 0


def test_monotonic_catches_a_flat_or_reversed_step():
    errors = [-20, -10, 0, 10, 20]
    assert pump.monotonic(errors, [-5, -2.5, 0, 2.5, 5]) == 1
    assert pump.monotonic(errors[::-1], [5, 2.5, 0, -2.5, -5]) == 1
    assert pump.monotonic(errors, [-5, -0.1, -0.1, 2.5, 5]) == 0
    assert pump.monotonic(errors, [5, 2.5, 0, -2.5, -5]) == 0


def test_settle_time_of_known_exponential():
    time = np.linspace(0, 1e-6, 10001)
    value = 0.3 - 0.15 * np.exp(-time / 40e-9)
    expected = 40e-9 * np.log(0.15 / 3e-3)
    assert pump.settle_time(time, value, 0.3, 3e-3, 0.0) == pytest.approx(expected, rel=0.01)
    with pytest.raises(pump.MeasurementError):
        pump.settle_time(time, 0.3 - 0.15 * np.exp(-time / 1e-6), 0.3, 3e-3, 0.0)


# ------------------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------------------

def test_garbled_input_fails():
    with pytest.raises(pump.MeasurementError):
        pump.span_pct(VCTRL, np.array([1, 2, np.nan, 4, 5, 6, 7]) * 1e-6)
    with pytest.raises(pump.MeasurementError):
        pump.span_pct(VCTRL, np.ones(3))
    with pytest.raises(pump.MeasurementError):
        pump.overlap([0, 1e-9, 0.5e-9], [0, 1, 0], [0, 1, 0], 0.35)
    with pytest.raises(pump.MeasurementError):
        pump.monotonic([0, 0], [1, 2])
    with pytest.raises(pump.MeasurementError):
        pump.mismatch_pct(float("nan"), 240e-6)
    with pytest.raises(pump.MeasurementError):
        pump.monotonic([], [])
