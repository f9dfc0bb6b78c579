# ==========================================================================================
# test_dividers.py : divider bench measurements on known signals
# ==========================================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "dividers.py"
spec = importlib.util.spec_from_file_location("dividers", BENCH)
dividers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dividers)

STEP = 0.5e-12


def square(frequency, stop, delay=0.0, duty=0.5, high=0.55):
    time = np.arange(0.0, stop, STEP)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, high, 0.0)


# ------------------------------------------------------------------------------------------
# Cycle counts
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [6, 7, 12])
def test_counts_known_ratio(ratio):
    time, clock = square(3.0e9, 30e-9)
    _, output = square(3.0e9 / ratio, 30e-9, delay=50e-12, duty=0.3, high=0.7)
    counts = dividers.cycles_per_period(time, clock, output, 0.275, 0.35, 1e-9)
    assert len(counts) >= 3
    assert np.all(counts == ratio)
    assert dividers.counts_exactly(counts, ratio, 3)


def test_counts_catch_half_rate():
    time, clock = square(3.0e9, 30e-9)
    _, output = square(3.0e9 / 12, 30e-9, delay=50e-12)
    counts = dividers.cycles_per_period(time, clock, output, 0.275, 0.35, 0.0)
    assert not dividers.counts_exactly(counts, 6, 3)
    assert np.all(counts == 12)


def test_counts_catch_one_slip_and_too_few_periods():
    assert not dividers.counts_exactly([12, 12, 11, 12], 12, 3)
    assert not dividers.counts_exactly([12, 12], 12, 3)
    assert dividers.counts_exactly([12, 12, 12], 12, 3)


def test_counts_fail_on_missing_or_garbled_input():
    time, clock = square(3.0e9, 5e-9)
    with pytest.raises(dividers.MeasurementError):
        dividers.cycles_per_period(time, clock, np.zeros_like(clock), 0.275, 0.35, 0.0)
    broken = clock.copy()
    broken[10] = np.nan
    with pytest.raises(dividers.MeasurementError):
        dividers.cycles_per_period(time, broken, clock, 0.275, 0.35, 0.0)
    with pytest.raises(dividers.MeasurementError):
        dividers.cycles_per_period(time[:-1], clock, clock, 0.275, 0.35, 0.0)


# ------------------------------------------------------------------------------------------
# Edge delays
# ------------------------------------------------------------------------------------------

def test_delay_of_known_shift():
    time, source = square(1.0e9, 10e-9, delay=0.1e-9)
    _, target = square(1.0e9, 10e-9, delay=0.13e-9, high=0.7)
    delays = dividers.edge_delays(time, source, target, 0.275, 0.35, "rise", "rise", 1e-9)
    assert np.mean(delays) == pytest.approx(30e-12, abs=1e-12)


def test_delay_tells_rising_from_falling_target():
    time, source = square(1.0e9, 10e-9, delay=0.1e-9)
    _, target = square(1.0e9, 10e-9, delay=0.13e-9, high=0.7)
    inverted = 0.7 - target
    falling = dividers.edge_delays(time, source, inverted, 0.275, 0.35, "rise", "fall", 1e-9)
    rising = dividers.edge_delays(time, source, inverted, 0.275, 0.35, "rise", "rise", 1e-9)
    assert np.mean(falling) == pytest.approx(30e-12, abs=1e-12)
    assert np.mean(rising) == pytest.approx(530e-12, abs=1e-12)


def test_delay_limit_rejects_a_missed_edge():
    time, source = square(1.0e9, 10e-9, delay=0.1e-9)
    _, target = square(0.5e9, 10e-9, delay=0.13e-9)
    with pytest.raises(dividers.MeasurementError):
        dividers.edge_delays(time, target, source, 0.275, 0.275, "rise", "rise", 1e-9,
                             limit=0.6e-9)


def test_delay_needs_a_source_edge_first():
    time, source = square(1.0e9, 10e-9, delay=0.5e-9)
    _, target = square(1.0e9, 10e-9, delay=0.2e-9)
    with pytest.raises(dividers.MeasurementError):
        dividers.edge_delays(time, source, target, 0.275, 0.275, "rise", "rise", 0.0)


def test_path_delays_by_stage():
    time, ck = square(3.0e9, 6e-9)
    _, middle = square(3.0e9, 6e-9, delay=10e-12)
    _, last = square(3.0e9, 6e-9, delay=35e-12, high=0.7)
    waves = {"ck": ck, "middle": 0.55 - middle, "last": last}
    levels = {"ck": 0.275, "middle": 0.275, "last": 0.35}
    stages = (("first", "ck", "rise", "middle", "fall"), ("second", "middle", "fall", "last", "rise"))
    table = dividers.path_delays(time, waves, levels, stages, 1e-9, 0.3e-9)
    assert table["first"] == pytest.approx(10e-12, abs=1e-12)
    assert table["second"] == pytest.approx(25e-12, abs=1e-12)
    with pytest.raises(dividers.MeasurementError):
        dividers.path_delays(time, waves, levels, (("third", "ck", "rise", "gone", "rise"),),
                             1e-9, 0.3e-9)


# ------------------------------------------------------------------------------------------
# Frequency search and power
# ------------------------------------------------------------------------------------------

def test_highest_passing_in_both_orders():
    rising = {3.0e9: True, 4.0e9: True, 5.0e9: False, 6.0e9: True}
    falling = dict(reversed(list(rising.items())))
    assert dividers.highest_passing(rising) == 4.0e9
    assert dividers.highest_passing(falling) == 4.0e9


def test_highest_passing_when_the_lowest_fails_or_nothing_ran():
    assert dividers.highest_passing({4.0e9: True, 3.0e9: False}) is None
    assert dividers.highest_passing({3.0e9: True, 4.0e9: True}) == 4.0e9
    with pytest.raises(dividers.MeasurementError):
        dividers.highest_passing({})


def test_supply_power_sign_and_value():
    time = np.linspace(0.0, 1e-9, 101)
    current = np.full_like(time, -1e-3)
    assert dividers.supply_power(time, current, 0.55, 0.0) == pytest.approx(0.55e-3)
    assert dividers.supply_power(time, -current, 0.55, 0.0) == pytest.approx(-0.55e-3)
    with pytest.raises(dividers.MeasurementError):
        dividers.supply_power(time, current, 0.55, 2e-9)
