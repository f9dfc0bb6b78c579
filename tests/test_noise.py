# ==========================================================================================
# test_noise.py : phase noise of the locked loop by source
# ==========================================================================================

import numpy as np
import pytest

from ringclock import model, noise

LOOP = dict(fref_hz=250e6, ratio=12, icp_a=240e-6, r_ohm=900.0, c1_f=166e-12, c2_f=2.5e-12,
            kvco_hz_per_v=2.9e9)
FREQUENCY = np.logspace(3, 9, 121)


def shaped(ring=1e-30, pump=1e-40, filter_v=1e-40, supply=1e-40, kvdd=1e9):
    return noise.ring_output(LOOP, FREQUENCY, ring, pump, filter_v, supply, kvdd)


def test_pump_noise_in_band_is_scaled_by_n_over_icp():
    sources = shaped(pump=1e-22)
    expected = 1e-22 * (2 * np.pi * LOOP["ratio"] / LOOP["icp_a"]) ** 2 / 2
    assert sources["pump and bias"][0] == pytest.approx(expected, rel=0.01)
    # far outside the loop the filter's pole and the ring's integration take it away
    assert sources["pump and bias"][-1] < 1e-4 * expected


def test_ring_noise_is_high_passed():
    flat = 1e-10
    sources = shaped(ring=flat)
    assert sources["ring"][0] < 1e-4 * flat
    assert sources["ring"][-1] == pytest.approx(flat, rel=0.01)


def test_supply_and_filter_follow_their_gains():
    sources = shaped(filter_v=1e-16, supply=1e-16, kvdd=LOOP["kvco_hz_per_v"] / 3)
    assert np.allclose(sources["regulator"], sources["filter"] / 9, rtol=1e-12)


def test_jitter_sum_is_in_power():
    sources = {"a": np.full(FREQUENCY.shape, 1e-13), "b": np.full(FREQUENCY.shape, 3e-13)}
    jitter = noise.jitter_by_source(FREQUENCY, sources, 3e9)
    assert jitter["total"] == pytest.approx(np.hypot(jitter["a"], jitter["b"]), rel=1e-12)
    assert jitter["b"] == pytest.approx(np.sqrt(3) * jitter["a"], rel=1e-9)


def test_negative_density_fails():
    with pytest.raises(model.ModelError):
        shaped(pump=-1e-22)
    with pytest.raises(model.ModelError):
        shaped(ring=np.nan)
