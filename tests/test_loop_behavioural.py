# ==========================================================================================
# test_loop_behavioural.py : fitted ring model of the settling run
# ==========================================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

from behavioural import RingFit, ring_and_dividers  # noqa: E402

VCTRL = np.array([0.18, 0.24, 0.30, 0.36, 0.42])


def known_ring():
    return 2.2e9 + 3.0e9 * VCTRL - 1.5e9 * VCTRL ** 2


def test_fit_recovers_frequency_gain_and_lock_point():
    fit = RingFit(VCTRL, known_ring())
    assert fit.residual < 1.0
    assert fit.frequency(0.33) == pytest.approx(2.2e9 + 3.0e9 * 0.33 - 1.5e9 * 0.33 ** 2)
    assert fit.gain(0.30) == pytest.approx(3.0e9 - 2 * 1.5e9 * 0.30)
    lock = fit.vctrl_for(3.0e9)
    assert fit.frequency(lock) == pytest.approx(3.0e9, rel=1e-9)
    assert 0.18 < lock < 0.42


def test_falling_gain_keeps_its_sign():
    fit = RingFit(VCTRL, 4.0e9 - 2.0e9 * VCTRL, degree=1)
    assert fit.gain(0.3) == pytest.approx(-2.0e9)
    assert fit.vctrl_for(3.5e9) == pytest.approx(0.25)


def test_expression_evaluates_to_the_fit():
    fit = RingFit(VCTRL, known_ring())
    text = fit.expression("vctrl").replace("v(vctrl)", "0.27")
    assert eval(text) == pytest.approx(fit.frequency(0.27), rel=1e-8)


def test_model_subcircuit_carries_ratio_start_and_load():
    fit = RingFit(VCTRL, known_ring())
    text = ring_and_dividers(fit, 12, -0.45, 2.5e-9, 15e-12, 1.2e-3)
    assert "1e-9 / 12" in text
    assert "u(time - 2.500000e-09)" in text
    assert "Vstart start vss -0.450000000" in text
    assert "Iload vreg vss 1.200000e-03" in text
    with pytest.raises(ValueError):
        ring_and_dividers(fit, 12, -0.45, 0.0, 15e-12, 1.2e-3)


def test_fit_refuses_too_few_or_garbled_points():
    with pytest.raises(ValueError):
        RingFit(VCTRL[:2], known_ring()[:2])
    with pytest.raises(ValueError):
        RingFit(VCTRL, known_ring()[:-1])
    garbled = known_ring()
    garbled[2] = np.nan
    with pytest.raises(ValueError):
        RingFit(VCTRL, garbled)
