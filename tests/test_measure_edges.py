# ==========================================================================================
# test_measure_edges.py : edges, frequency and duty on known signals
# ==========================================================================================

import numpy as np
import pytest

from ringclock import measure


def square(frequency, duty, stop, step=1e-12, low=0.0, high=0.7, delay=0.0):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, high, low)


def test_frequency_of_known_clock():
    time, value = square(3.0e9, 0.5, 20e-9)
    assert measure.frequency(time, value, 0.35) == pytest.approx(3.0e9, rel=1e-3)


def test_frequency_tells_half_from_whole():
    time, value = square(1.5e9, 0.5, 20e-9)
    assert measure.frequency(time, value, 0.35) == pytest.approx(1.5e9, rel=1e-3)


def test_crossing_interpolates_a_ramp():
    time = np.array([0.0, 1e-9])
    value = np.array([0.0, 1.0])
    assert measure.crossings(time, value, 0.25)[0] == pytest.approx(0.25e-9)
    assert len(measure.crossings(time, value, 0.25, "fall")) == 0


def test_rise_and_fall_are_not_swapped():
    time, value = square(1e9, 0.3, 5e-9, delay=0.1e-9)
    rising = measure.crossings(time, value, 0.35, "rise")
    falling = measure.crossings(time, value, 0.35, "fall")
    assert rising[0] == pytest.approx(0.1e-9, abs=2e-12)
    assert falling[0] == pytest.approx(0.4e-9, abs=2e-12)


@pytest.mark.parametrize("duty", [0.3, 0.5, 0.7])
def test_duty_of_known_clock(duty):
    time, value = square(1.5e9, duty, 20e-9)
    assert measure.duty_cycle(time, value, 0.35) == pytest.approx(duty, abs=2e-3)


def test_count_edges_in_window():
    time, value = square(3.0e9, 0.5, 10e-9, delay=0.05e-9)
    assert measure.count_edges(time, value, 0.35, 0.0, 4e-9) == 12


def test_missing_or_garbled_input_fails():
    with pytest.raises(measure.MeasurementError):
        measure.frequency([0.0], [0.0], 0.35)
    with pytest.raises(measure.MeasurementError):
        measure.frequency([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.frequency([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")
    time, value = square(1e9, 0.5, 1.2e-9)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, value * 0.0, 0.35)
