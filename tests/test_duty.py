# ==========================================================================================
# test_duty.py : duty and stage delays of the duty bench
# ==========================================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("duty_bench", ROOT / "benches" / "duty.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


class Context:
    vdd = 0.7


def square(time, rises, falls, high):
    """A wave that is high from each rise to the next fall, with 2 ps edges."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += high * np.clip((time - rise) / 2e-12 + 0.5, 0, 1)
    for fall in falls:
        wave -= high * np.clip((time - fall) / 2e-12 + 0.5, 0, 1)
    return np.clip(wave, 0, high)


def synthetic(set_total, reset_total):
    """Waves of one copy: set on even rising ck edges, reset on odd ones."""
    period = 1 / bench.INPUT_HZ
    time = np.arange(0, 3.2e-9, 0.25e-12)
    ck_rises = bench.ENABLE_AT + period * (np.arange(10) + 0.2)
    vreg, vdd = bench.dividers.VREG, Context.vdd
    sets, resets = ck_rises[0::2], ck_rises[1::2]
    steps = {"sb": 10e-12, "s": 20e-12, "sxb": 28e-12, "q": 36e-12}
    waves = {"ck": square(time, ck_rises, ck_rises + period / 2, vreg)}
    waves["sb"] = vreg - square(time, sets + steps["sb"], sets + steps["sb"] + 60e-12, vreg)
    waves["s"] = square(time, sets + steps["s"], sets + steps["s"] + 60e-12, vreg)
    waves["sxb"] = vdd - square(time, sets + steps["sxb"], sets + steps["sxb"] + 60e-12, vdd)
    waves["rb"] = vreg - square(time, resets + steps["sb"], resets + steps["sb"] + 60e-12, vreg)
    waves["r"] = square(time, resets + steps["s"], resets + steps["s"] + 60e-12, vreg)
    waves["rxb"] = vdd - square(time, resets + steps["sxb"], resets + steps["sxb"] + 60e-12, vdd)
    waves["q"] = square(time, sets + steps["q"], resets + steps["q"], vdd)
    waves["ck_out"] = square(time, sets + set_total, resets + reset_total, vdd)
    return time, waves


def test_duty_and_delays_of_a_known_wave():
    period = 1 / bench.INPUT_HZ
    time, waves = synthetic(70e-12, 76e-12)
    duty, delays = bench.copy_figures(Context(), time, waves)
    assert duty == pytest.approx((period + 6e-12) / (2 * period), abs=2e-5)
    assert delays["set_gate"] == pytest.approx(10e-12, abs=0.3e-12)
    assert delays["rise_buffer"] == pytest.approx(34e-12, abs=0.3e-12)
    assert delays["fall_buffer"] == pytest.approx(40e-12, abs=0.3e-12)


def test_slower_set_path_lowers_the_duty():
    low, _ = bench.copy_figures(Context(), *synthetic(80e-12, 70e-12))
    high, _ = bench.copy_figures(Context(), *synthetic(70e-12, 80e-12))
    assert low < 0.5 < high


def test_output_that_does_not_divide_fails():
    time, waves = synthetic(70e-12, 76e-12)
    waves["ck_out"] = np.zeros_like(time)
    with pytest.raises((bench.BenchError, bench.dividers.MeasurementError)):
        bench.copy_figures(Context(), time, waves)


def test_missing_stage_node_fails():
    time, waves = synthetic(70e-12, 76e-12)
    del waves["rxb"]
    with pytest.raises(bench.dividers.MeasurementError):
        bench.copy_figures(Context(), time, waves)


@pytest.mark.parametrize("duties", [{1: 0.49, 2: 0.51, 3: 0.50}, {3: 0.50, 2: 0.51, 1: 0.49}])
def test_spread_in_both_orders(duties):
    assert bench.spread(duties) == ((1, 0.49), (2, 0.51))


def test_spread_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        bench.spread({})


def test_each_copy_has_its_own_clock_driver():
    first, second = bench.clock_driver(0), bench.clock_driver(7)
    assert "ck0 ckgate0" in first and "ck7 ckgate7" in second
    assert first.splitlines()[0].split()[0] == "Rck0"
