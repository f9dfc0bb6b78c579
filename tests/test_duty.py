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


# ------------------------------------------------------------------------------------------
# Step by halving
# ------------------------------------------------------------------------------------------

LIMITS = {"duty_min_pct": ("duty_low", [("min", 48.5)]),
          "duty_max_pct": ("duty_high", [("max", 51.5)])}


def studied(low, high):
    """Figures at 8, 4 and 2 ps from the lowest and highest duty at each step."""
    return {step: {"duty_min_pct": a, "duty_max_pct": b}
            for step, a, b in zip((8e-12, 4e-12, 2e-12), low, high)}


def test_largest_converged_step_is_chosen():
    # margins 0.51 and 0.70 points at 4 ps, so a tenth is 0.051 and 0.070
    rows, chosen = bench.halving(studied((49.07, 49.01, 49.00), (50.75, 50.80, 50.80)), LIMITS)
    assert chosen == 4e-12
    first = {row["figure"]: row for row in rows if row["step"] == 8e-12}
    assert first["duty_min_pct"]["moved"] == pytest.approx(0.06)
    assert first["duty_min_pct"]["margin"] == pytest.approx(0.51)
    assert not first["duty_min_pct"]["converged"]
    assert first["duty_max_pct"]["margin"] == pytest.approx(0.70)
    assert first["duty_max_pct"]["converged"]


@pytest.mark.parametrize("limits", [LIMITS, dict(reversed(list(LIMITS.items())))])
def test_either_figure_can_hold_the_step_back(limits):
    _, chosen = bench.halving(studied((49.50, 49.50, 49.50), (51.00, 50.90, 50.90)), limits)
    assert chosen == 4e-12
    _, chosen = bench.halving(studied((49.00, 48.90, 48.90), (50.50, 50.50, 50.50)), limits)
    assert chosen == 4e-12


def test_high_bound_measures_its_margin_downwards():
    rows, _ = bench.halving(studied((49.0, 49.0, 49.0), (51.2, 51.2, 51.2)), LIMITS)
    high = [row for row in rows if row["figure"] == "duty_max_pct"]
    assert all(row["margin"] == pytest.approx(0.3) for row in high)


def test_move_of_exactly_a_tenth_does_not_converge():
    # a margin of 2.5 points and a move of 0.25, both exact in binary
    _, chosen = bench.halving(studied((51.25, 51.00, 51.00), (50.0, 50.0, 50.0)), LIMITS)
    assert chosen == 4e-12
    _, chosen = bench.halving(studied((48.60, 48.51, 48.50), (50.0, 50.0, 50.0)), LIMITS)
    assert chosen is None


def test_missed_bound_never_converges():
    _, chosen = bench.halving(studied((48.4, 48.4, 48.4), (50.0, 50.0, 50.0)), LIMITS)
    assert chosen is None


@pytest.mark.parametrize("values", [
    {4e-12: {"duty_min_pct": 49.0, "duty_max_pct": 51.0}},
    {4e-12: {"duty_min_pct": 49.0, "duty_max_pct": 51.0}, 2e-12: {"duty_min_pct": 49.0}},
    {4e-12: {"duty_min_pct": 49.0, "duty_max_pct": 51.0},
     1e-12: {"duty_min_pct": 49.0, "duty_max_pct": 51.0}},
    {4e-12: {"duty_min_pct": 49.0, "duty_max_pct": float("nan")},
     2e-12: {"duty_min_pct": 49.0, "duty_max_pct": 51.0}},
])
def test_incomplete_study_fails(values):
    with pytest.raises(bench.BenchError):
        bench.halving(values, LIMITS)


def test_lines_name_the_chosen_step():
    rows, chosen = bench.halving(studied((49.07, 49.01, 49.00), (50.75, 50.80, 50.80)), LIMITS)
    lines = bench.halving_lines(rows, chosen, 2e-12, "ps", 1e12)
    assert lines[-1] == "chosen step: 4 ps, the bench runs at 2 ps"
    assert lines[1].split()[:3] == ["duty_low", "duty_min_pct", ">="]


def test_row_limits_from_the_configuration():
    limits = bench.row_limits("duty", bench.FIGURES)
    assert limits["duty_min_pct"] == ("duty_low", [("min", 48.5)])
    assert limits["duty_max_pct"] == ("duty_high", [("max", 51.5)])


def test_row_limits_of_another_bench_from_a_case():
    case = ROOT / "tests" / "cases" / "cirecord" / "limits.toml"
    limits = bench.row_limits("startup", ("vreg_settle_us", "preset_c1_us"), (case,))
    assert limits["preset_c1_us"] == ("preset_charge", [("max", 0.25)])
    with pytest.raises(bench.BenchError):
        bench.row_limits("startup", ("vreg_settle_us", "vref_settle_us"), (case,))


def test_coarse_steps_that_agree_by_chance_are_not_taken():
    values = {step: {"duty_min_pct": low, "duty_max_pct": 50.0}
              for step, low in zip((16e-12, 8e-12, 4e-12, 2e-12), (49.30, 49.31, 49.60, 49.61))}
    rows, chosen = bench.halving(values, LIMITS)
    assert [row["converged"] for row in rows if row["figure"] == "duty_min_pct"] == \
        [True, False, True]
    assert chosen == 4e-12
