# ==========================================================================================
# test_pgood_measure.py : power-good threshold, delay and print-line measurements
# ==========================================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import startup  # noqa: E402

VDD = 0.7
LEVEL = VDD / 2

# ------------------------------------------------------------------------------------------
# Thresholds from a DC sweep
# ------------------------------------------------------------------------------------------


def sweep(low, high, step, switch, rising):
    """vreg = 0.55 times the sweep, and a flag that is high above the switch point or below."""
    shape = np.arange(low, high + step / 2, step)
    if not rising:
        shape = shape[::-1]
    vreg = 0.55 * shape
    flag = np.where(shape >= switch, VDD, 0.0) if rising else np.where(shape > switch, VDD, 0.0)
    return shape, vreg, flag


def test_rising_threshold_of_upward_sweep():
    shape, vreg, flag = sweep(0.86, 1.01, 0.001, 0.9405, rising=True)
    # the flag steps between 0.940 and 0.941, so the crossing is their midpoint
    assert startup.sweep_threshold(shape, vreg, flag, LEVEL, "rise") == pytest.approx(
        0.55 * 0.9405, abs=1e-6)


def test_falling_threshold_of_downward_sweep():
    shape, vreg, flag = sweep(0.86, 1.01, 0.001, 0.9115, rising=False)
    assert startup.sweep_threshold(shape, vreg, flag, LEVEL, "fall") == pytest.approx(
        0.55 * 0.9115, abs=1e-6)


def test_threshold_tells_the_two_edges_apart():
    shape, vreg, flag = sweep(0.86, 1.01, 0.001, 0.9405, rising=True)
    with pytest.raises(startup.MeasurementError):
        startup.sweep_threshold(shape, vreg, flag, LEVEL, "fall")


def test_threshold_refuses_a_chattering_flag():
    shape, vreg, flag = sweep(0.86, 1.01, 0.001, 0.9405, rising=True)
    flag[100] = 0.0
    with pytest.raises(startup.MeasurementError):
        startup.sweep_threshold(shape, vreg, flag, LEVEL, "rise")


@pytest.mark.parametrize("change", ["never", "nan", "back", "short", "length", "edge"])
def test_threshold_refuses_garbled_input(change):
    shape, vreg, flag = sweep(0.86, 1.01, 0.001, 0.9405, rising=True)
    edge = "rise"
    if change == "never":
        flag = np.zeros_like(flag)
    elif change == "nan":
        vreg[10] = np.nan
    elif change == "back":
        shape[20] = shape[18]
    elif change == "short":
        shape, vreg, flag = shape[:3], vreg[:3], flag[:3]
    elif change == "length":
        flag = flag[:-1]
    else:
        edge = "up"
    with pytest.raises(startup.MeasurementError):
        startup.sweep_threshold(shape, vreg, flag, LEVEL, edge)


# ------------------------------------------------------------------------------------------
# Delay from a stepped vreg
# ------------------------------------------------------------------------------------------


def stepped(rise_delay, fall_delay):
    """vreg stepped up at 100 ns and down at 350 ns, the flag following after its delays."""
    time = np.linspace(0, 600e-9, 60001)
    vreg = np.interp(time, [0, 100e-9, 110e-9, 350e-9, 360e-9, 600e-9],
                     [0.47, 0.47, 0.55, 0.55, 0.47, 0.47])
    # vreg crosses 0.52 at 106.25 ns on the way up and 0.50 at 356.25 ns on the way down
    up, down = 106.25e-9 + rise_delay, 356.25e-9 + fall_delay
    flag = np.where((time >= up) & (time < down), VDD, 0.0)
    return time, vreg, flag


def test_rise_delay_known_answer():
    time, vreg, flag = stepped(2e-9, 3e-9)
    delay = startup.comparator_delay(time, vreg, flag, 0.52, LEVEL, "rise", 100e-9, 350e-9)
    assert delay == pytest.approx(2e-9, abs=0.02e-9)


def test_fall_delay_known_answer():
    time, vreg, flag = stepped(2e-9, 3e-9)
    delay = startup.comparator_delay(time, vreg, flag, 0.50, LEVEL, "fall", 350e-9, 600e-9)
    assert delay == pytest.approx(3e-9, abs=0.02e-9)


def test_worst_delay_either_order():
    for rise, fall in ((2e-9, 3e-9), (3e-9, 2e-9)):
        time, vreg, flag = stepped(rise, fall)
        delays = (startup.comparator_delay(time, vreg, flag, 0.52, LEVEL, "rise", 100e-9, 350e-9),
                  startup.comparator_delay(time, vreg, flag, 0.50, LEVEL, "fall", 350e-9, 600e-9))
        assert max(delays) == pytest.approx(3e-9, abs=0.02e-9)


def test_delay_refuses_a_flag_ahead_of_vreg():
    time, vreg, flag = stepped(-2e-9, 3e-9)
    with pytest.raises(startup.MeasurementError):
        startup.comparator_delay(time, vreg, flag, 0.52, LEVEL, "rise", 100e-9, 350e-9)


def test_delay_refuses_a_flag_that_never_follows():
    time, vreg, _ = stepped(2e-9, 3e-9)
    with pytest.raises(startup.MeasurementError):
        startup.comparator_delay(time, vreg, np.zeros_like(time), 0.52, LEVEL, "rise",
                                 100e-9, 350e-9)


@pytest.mark.parametrize("threshold, start, stop", [
    (0.60, 100e-9, 350e-9),
    (0.52, 350e-9, 100e-9),
    (0.52, 0.0, 600e-9 + 1e-9),
])
def test_delay_refuses_a_bad_window_or_threshold(threshold, start, stop):
    time, vreg, flag = stepped(2e-9, 3e-9)
    time = time.copy()
    if start == 0.0:
        # two rising crossings of vreg in one window
        vreg = np.concatenate([vreg[:30000], vreg[:30001]])
        time = np.linspace(0, 600e-9, len(vreg))
        flag = np.concatenate([flag[:30000], flag[:30001]])
    with pytest.raises(startup.MeasurementError):
        startup.comparator_delay(time, vreg, flag, threshold, LEVEL, "rise", start, stop)


def test_delay_refuses_garbled_waveform():
    time, vreg, flag = stepped(2e-9, 3e-9)
    flag[500] = np.inf
    with pytest.raises(startup.MeasurementError):
        startup.comparator_delay(time, vreg, flag, 0.52, LEVEL, "rise", 100e-9, 350e-9)


# ------------------------------------------------------------------------------------------
# Window extremes and print lines
# ------------------------------------------------------------------------------------------


def test_window_extreme_known_answers():
    time = np.linspace(0, 4e-6, 401)
    value = 0.3 + 0.01 * np.exp(-((time - 1.5e-6) / 0.2e-6) ** 2)
    assert startup.window_extreme(time, value, 0.5e-6, 4e-6, "max") == pytest.approx(0.31)
    assert startup.window_extreme(time, value, 0.5e-6, 4e-6, "min") == pytest.approx(0.3,
                                                                                     abs=1e-9)


@pytest.mark.parametrize("start, stop, kind", [(5e-6, 6e-6, "max"), (0.0, 4e-6, "peak")])
def test_window_extreme_refuses_empty_window_or_kind(start, stop, kind):
    time = np.linspace(0, 4e-6, 401)
    with pytest.raises(startup.MeasurementError):
        startup.window_extreme(time, np.ones_like(time), start, stop, kind)


LOG = """Doing analysis at TEMP = 25.000000
vreg_final = 5.603921e-01
ok_off = 9.602856e-07
 Reference value :  1.00000e-06
ok_unbiased = 9.603103e-07
"""


def test_printed_values_known_answer():
    found = startup.printed_values(LOG, ("vreg_final", "ok_off", "ok_unbiased"))
    assert found == {"vreg_final": pytest.approx(0.5603921), "ok_off": pytest.approx(9.602856e-7),
                     "ok_unbiased": pytest.approx(9.603103e-7)}


@pytest.mark.parametrize("log", [
    LOG.replace("ok_off = 9.602856e-07\n", ""),
    LOG.replace("9.602856e-07", "nan"),
    LOG.replace("9.602856e-07", "9.6e-07x"),
    LOG + "ok_off = 1.0e-03\n",
    "",
])
def test_printed_values_refuse_missing_or_garbled_lines(log):
    with pytest.raises(startup.MeasurementError):
        startup.printed_values(log, ("vreg_final", "ok_off", "ok_unbiased"))
