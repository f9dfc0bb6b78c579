# ==========================================================================================
# test_loop_agreement.py : agreement figures against wrong loop models
# ==========================================================================================

import numpy as np
import pytest

from ringclock import agreement, loopmeasure, model
from ringclock.measure import MeasurementError

# ------------------------------------------------------------------------------------------
# Loops and synthetic runs
# ------------------------------------------------------------------------------------------

PERIOD = 4e-9
STEP   = 100e-12

# loop parameters printed by the loop bench's settling runs at three corners
LOOPS = {
    "ff_hot":  dict(fref_hz=250e6, ratio=12, icp_a=316.4e-6, kvco_hz_per_v=2.473e9,
                    r_ohm=720.0, c1_f=132.8e-12, c2_f=2.0e-12),
    "ss_cold": dict(fref_hz=250e6, ratio=12, icp_a=201.5e-6, kvco_hz_per_v=4.674e9,
                    r_ohm=1080.0, c1_f=199.2e-12, c2_f=3.0e-12),
    "tt":      dict(fref_hz=250e6, ratio=12, icp_a=244e-6, kvco_hz_per_v=4.07e9,
                    r_ohm=680.0, c1_f=166e-12, c2_f=2.5e-12),
}
FIRST_TIMES = PERIOD * np.arange(1, 17) / 16
TAIL_TIMES  = PERIOD * np.arange(20, 40)
WRONG       = sorted(agreement.WRONG_MODELS)


def settle_run(loop, delay=0.0, noise=0.0, offset=0.0):
    """First cycle and tail of a settling run on the given loop, with seeded noise."""
    rng = np.random.default_rng(5)
    first = agreement.step_response(loop, FIRST_TIMES, STEP, delay)
    tail = agreement.step_response(loop, TAIL_TIMES, STEP, delay)
    return (first + noise * rng.standard_normal(len(first)),
            tail + offset + noise * rng.standard_normal(len(tail)))


def settle_figure(run, loop, delay=0.0):
    first, tail = run
    predicted_first = agreement.step_response(loop, FIRST_TIMES, STEP, delay)
    predicted_tail = agreement.step_response(loop, TAIL_TIMES, STEP, delay)
    return agreement.settle_agreement_pct((first, predicted_first), (tail, predicted_tail),
                                          STEP)


# ------------------------------------------------------------------------------------------
# Model response with a pump delay
# ------------------------------------------------------------------------------------------

def test_without_delay_the_response_is_the_bench_model():
    times = PERIOD * np.linspace(-0.5, 40, 331)
    expected = model.phase_step_error(LOOPS["tt"], times, STEP)
    got = agreement.step_response(LOOPS["tt"], times, STEP)
    assert got == pytest.approx(expected, abs=1e-18)


def test_the_first_cycle_follows_one_delayed_pulse():
    loop = LOOPS["tt"]
    times = np.array([0.5e-9, 1.0e-9, 2.5e-9, PERIOD])
    expected = STEP * (1 - model.pulse_response(loop, times - 1e-9))
    got = agreement.step_response(loop, times, STEP, 1e-9)
    assert got == pytest.approx(expected, abs=1e-18)
    assert got[:2] == pytest.approx([STEP, STEP], abs=1e-18)

    # first correction without delay, by hand from the pulse response
    total = loop["c1_f"] + loop["c2_f"]
    tau = loop["r_ohm"] * loop["c1_f"] * loop["c2_f"] / total
    gain = loop["icp_a"] * loop["kvco_hz_per_v"] / (loop["ratio"] * total * loop["fref_hz"])
    by_hand = STEP * gain * (PERIOD + (loop["r_ohm"] * loop["c1_f"] - tau)
                             * (1 - np.exp(-PERIOD / tau)))
    first = agreement.step_response(loop, [PERIOD], STEP)[0]
    assert STEP - first == pytest.approx(by_hand, rel=1e-9)
    assert STEP - first == pytest.approx(20.63e-12, abs=0.01e-12)


def test_a_step_of_the_other_sign_mirrors_the_response():
    times = PERIOD * np.arange(41)
    late = agreement.step_response(LOOPS["tt"], times, STEP, 0.3e-9)
    early = agreement.step_response(LOOPS["tt"], times, -STEP, 0.3e-9)
    assert early == pytest.approx(-late, abs=1e-18)
    assert late[0] == STEP and late[1] < late[0]


def test_model_corrections_match_the_bench_model():
    expected = model.phase_step_corrections(LOOPS["ss_cold"], 5, -STEP)
    got = agreement.model_corrections(LOOPS["ss_cold"], 5, -STEP)
    assert got == pytest.approx(expected, abs=1e-18)
    delayed = agreement.model_corrections(LOOPS["ss_cold"], 5, -STEP, 1e-9)
    assert abs(delayed[0]) < abs(expected[0])


def test_wrong_models_scale_exactly_the_named_parameter():
    loop = LOOPS["tt"]
    cases = agreement.wrong_models(loop)
    assert set(cases) == {"gain_high", "gain_low", "c2_triple", "c1_triple", "c1_third",
                          "pump_delay"}
    assert cases["gain_high"][0]["icp_a"] == pytest.approx(1.5 * loop["icp_a"])
    assert cases["gain_low"][0]["icp_a"] == pytest.approx(0.7 * loop["icp_a"])
    assert cases["c2_triple"][0]["c2_f"] == pytest.approx(3 * loop["c2_f"])
    assert cases["c1_triple"][0]["c1_f"] == pytest.approx(3 * loop["c1_f"])
    assert cases["c1_third"][0]["c1_f"] == pytest.approx(loop["c1_f"] / 3)
    assert cases["pump_delay"] == (pytest.approx(loop), 1e-9)
    assert all(delay == 0 for name, (_, delay) in cases.items() if name != "pump_delay")
    assert loop["icp_a"] == 244e-6 and loop["c1_f"] == 166e-12


# ------------------------------------------------------------------------------------------
# Baseline before the step
# ------------------------------------------------------------------------------------------

def test_the_baseline_carries_the_slow_mode_on():
    # 2 ps plus 5 ps decaying by 0.95 a cycle, over edges 0 to 19 and then 20 to 22
    edges = np.arange(23)
    errors = 2e-12 - 5e-12 * 0.95 ** edges
    got = agreement.step_baseline(errors[:20], 3)
    assert got == pytest.approx(errors[20:], abs=0.002e-12)
    assert got[0] == pytest.approx(0.2075e-12, abs=0.002e-12)
    rising = agreement.step_baseline(-errors[:20], 3)
    assert rising == pytest.approx(-errors[20:], abs=0.002e-12)


def test_a_settled_baseline_stays_flat_and_a_line_is_not_carried_straight():
    assert agreement.step_baseline(np.full(20, 3e-12), 40) == pytest.approx(np.full(40, 3e-12))
    # a ramp of 0.3 ps a cycle is read as the slowest mode allowed, so 40 edges on it rises
    # less than the straight line's 12 ps
    ramp = 0.3e-12 * np.arange(20)
    carried = agreement.step_baseline(ramp, 40)
    assert carried[0] == pytest.approx(6e-12, abs=0.1e-12)
    assert 8e-12 < carried[-1] - carried[0] < 11.7e-12


def test_a_garbled_baseline_fails():
    for before, count in (([1e-12] * 3, 3), ([1e-12, 2e-12, 3e-12, np.nan], 3),
                          ([[1e-12, 2e-12, 3e-12, 4e-12]], 3), ([1e-12] * 5, 0),
                          ([1e-12] * 5, 1.5)):
        with pytest.raises(MeasurementError):
            agreement.step_baseline(before, count)


# ------------------------------------------------------------------------------------------
# Parts of the settling run's figure
# ------------------------------------------------------------------------------------------

def test_first_cycle_gap_in_percent_of_the_run_correction():
    measured = np.array([95e-12, 90e-12, 80e-12])
    # gaps of 1, 1 and 4 ps against a correction of 20 ps
    got = agreement.first_cycle_pct(measured, measured + [1e-12, -1e-12, 4e-12], STEP)
    assert got == pytest.approx(20.0)
    got = agreement.first_cycle_pct(measured, measured + [-4e-12, 1e-12, 1e-12], STEP)
    assert got == pytest.approx(20.0)
    got = agreement.first_cycle_pct(-measured, -measured + [0, 0, 2e-12], -STEP)
    assert got == pytest.approx(10.0)


def test_tail_gap_about_its_mean_in_percent_of_the_model_depth():
    measured = np.zeros(3)
    predicted = np.array([-10e-12, -20e-12, -10e-12])
    # gaps -10, -20, -10 about their mean of -13.33: largest 6.67 of a 20 ps depth
    assert agreement.tail_pct(measured, predicted) == pytest.approx(100 / 3)
    # the run deeper than the model and the other way round: the model's depth sets the scale
    shallow = np.array([-10e-12, -20e-12, -10e-12])
    deep = np.array([-10e-12, -30e-12, -10e-12])
    assert agreement.tail_pct(deep, shallow) == pytest.approx(100 * (20 / 3) / 20)
    assert agreement.tail_pct(shallow, deep) == pytest.approx(100 * (20 / 3) / 30)
    # an offset alone is left out
    assert agreement.tail_pct(predicted + 3e-12, predicted) == pytest.approx(0, abs=1e-9)


def test_the_figure_is_the_worse_part_in_either_order():
    first = (np.array([90e-12, 80e-12]), np.array([90e-12, 84e-12]))
    close_tail = (np.array([-9e-12, -10e-12, -9e-12]), np.array([-9e-12, -10.3e-12, -9e-12]))
    far_tail = (np.zeros(3), np.array([-10e-12, -20e-12, -10e-12]))
    figure, parts = agreement.settle_agreement_pct(first, close_tail, STEP)
    assert figure == pytest.approx(20.0) == parts["first_cycle"]
    assert parts["tail"] == pytest.approx(100 * 0.2 / 10.3)
    figure, parts = agreement.settle_agreement_pct(first, far_tail, STEP)
    assert figure == pytest.approx(100 / 3) == parts["tail"]
    assert parts["first_cycle"] == pytest.approx(20.0)


# ------------------------------------------------------------------------------------------
# Right and wrong models against synthetic runs
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", sorted(LOOPS))
def test_the_right_model_scores_well_inside(corner):
    loop = LOOPS[corner]
    figure, parts = settle_figure(settle_run(loop, noise=0.1e-12, offset=1.5e-12), loop)
    assert figure < 8
    assert parts["first_cycle"] < 5


@pytest.mark.parametrize("corner", sorted(LOOPS))
@pytest.mark.parametrize("name", WRONG)
def test_a_wrong_model_fails_the_settling_figure(corner, name):
    loop = LOOPS[corner]
    wrong, delay = agreement.wrong_models(loop)[name]
    figure, _ = settle_figure(settle_run(loop, noise=0.1e-12, offset=1.5e-12), wrong, delay)
    assert figure > 25


@pytest.mark.parametrize("corner", sorted(LOOPS))
def test_a_run_near_the_model_still_fails_every_wrong_model(corner):
    loop = LOOPS[corner]
    near = {"C2 +20 %": (dict(loop, c2_f=1.2 * loop["c2_f"]), 0.0),
            "Kvco -5 %": (dict(loop, kvco_hz_per_v=0.95 * loop["kvco_hz_per_v"]), 0.0),
            "pump 100 ps late": (loop, 0.1e-9)}
    for name, (true, delay) in near.items():
        run = settle_run(true, delay, noise=0.1e-12)
        assert settle_figure(run, loop)[0] < 12, name
        for wrong_name, (wrong, wrong_delay) in agreement.wrong_models(loop).items():
            assert settle_figure(run, wrong, wrong_delay)[0] > 20, (name, wrong_name)


def test_each_part_catches_its_own_wrong_models():
    loop = LOOPS["tt"]
    run = settle_run(loop)
    for name, (wrong, delay) in agreement.wrong_models(loop).items():
        parts = settle_figure(run, wrong, delay)[1]
        if name in ("c1_triple", "c1_third"):
            assert parts["first_cycle"] < 5 and parts["tail"] > 40, name
        else:
            assert parts["first_cycle"] > 25, name


def test_a_swapped_step_sign_fails_the_settling_figure():
    run = settle_run(LOOPS["tt"])
    first = agreement.step_response(LOOPS["tt"], FIRST_TIMES, -STEP)
    tail = agreement.step_response(LOOPS["tt"], TAIL_TIMES, -STEP)
    figure, _ = agreement.settle_agreement_pct((run[0], first), (run[1], tail), STEP)
    assert figure > 100


# ------------------------------------------------------------------------------------------
# The transistor run's five corrections
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["gain_high", "gain_low", "c2_triple"])
def test_five_corrections_fail_a_wrong_gain_or_c2(name):
    loop = LOOPS["tt"]
    measured = agreement.model_corrections(loop, 5, -STEP)
    wrong, delay = agreement.wrong_models(loop)[name]
    assert loopmeasure.correction_error_pct(measured, measured) == 0
    figure = loopmeasure.correction_error_pct(
        measured, agreement.model_corrections(wrong, 5, -STEP, delay))
    assert figure > 25


@pytest.mark.parametrize("name", ["c1_triple", "c1_third", "pump_delay"])
def test_five_corrections_cannot_see_the_integral_path_or_the_delay(name):
    # listed as a known limit: 20 ns of corrections against an R C1 of about 113 ns
    loop = LOOPS["tt"]
    measured = agreement.model_corrections(loop, 5, -STEP)
    wrong, delay = agreement.wrong_models(loop)[name]
    figure = loopmeasure.correction_error_pct(
        measured, agreement.model_corrections(wrong, 5, -STEP, delay))
    assert 2 < figure < 20


# ------------------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------------------

def test_a_missing_or_bad_loop_parameter_fails():
    loop = dict(LOOPS["tt"])
    del loop["c2_f"]
    for bad in (loop, dict(LOOPS["tt"], icp_a=-1e-6), dict(LOOPS["tt"], r_ohm="680 ohm"),
                [1, 2]):
        with pytest.raises(MeasurementError):
            agreement.step_response(bad, FIRST_TIMES, STEP)
        with pytest.raises(MeasurementError):
            agreement.wrong_models(bad)


def test_garbled_times_step_or_delay_fail():
    loop = LOOPS["tt"]
    for times in ([], [[1e-9]], [1e-9, np.nan]):
        with pytest.raises(MeasurementError):
            agreement.step_response(loop, times, STEP)
    for step in (0.0, np.inf, np.nan):
        with pytest.raises(MeasurementError):
            agreement.step_response(loop, FIRST_TIMES, step)
    for delay in (-1e-12, PERIOD, np.nan):
        with pytest.raises(MeasurementError):
            agreement.step_response(loop, FIRST_TIMES, STEP, delay)
    for cycles in (0, 2.5):
        with pytest.raises(MeasurementError):
            agreement.model_corrections(loop, cycles, STEP)


def test_garbled_responses_fail():
    first = np.array([95e-12, 90e-12, 80e-12])
    for measured, predicted, step in ((first, first[:-1], STEP), ([], [], STEP),
                                      (first, np.where(first > 85e-12, np.nan, first), STEP),
                                      (first, first, 0.0)):
        with pytest.raises(MeasurementError):
            agreement.first_cycle_pct(measured, predicted, step)

    # a run that moved away from the step, or not at all, has no correction to compare
    for measured in (first + 30e-12, np.full(3, STEP), first - 250e-12):
        with pytest.raises(MeasurementError):
            agreement.first_cycle_pct(measured, first, STEP)

    tail = np.array([-9e-12, -10e-12, -9e-12])
    for measured, predicted in ((tail, np.zeros(3)), ([1e-12, np.inf, 0], tail),
                                (tail[:2], tail[:2]), (tail, tail[:2])):
        with pytest.raises(MeasurementError):
            agreement.tail_pct(measured, predicted)
    with pytest.raises(MeasurementError):
        agreement.settle_agreement_pct((first, first), (tail, tail[:2]), STEP)
