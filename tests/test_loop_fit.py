# ==========================================================================================
# test_loop_fit.py : local gain, curve and top of the loop bench
# ==========================================================================================

import pathlib
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from ringclock import tuning  # noqa: E402

TARGET = loop.TARGET


def s_curve(vctrl):
    """An S-shaped band whose Kvco/f runs from 0.44 to 1.05 per volt, 1.05 at 0.27 V."""
    vctrl = np.asarray(vctrl, dtype=float)
    return TARGET * (1 + 0.3 * (vctrl - 0.27) + 0.06 * np.tanh((vctrl - 0.27) / 0.08))


def slope(vctrl):
    return TARGET * (0.3 + 0.06 / 0.08 / np.cosh((vctrl - 0.27) / 0.08) ** 2)


def band_fit(curve=s_curve):
    coarse = {v: float(curve(v)) for v in (0.24, 0.30, 0.36, 0.18)}
    local = {v: float(curve(v)) for v in tuning.span_points(0.27)}
    lock, kvco = tuning.local_gain(local, TARGET)
    return loop.BandFit(loop.LocalCurve(coarse, local), coarse, local, lock, kvco)


# ------------------------------------------------------------------------------------------
# Local gain and the behavioural ring's curve
# ------------------------------------------------------------------------------------------

def test_local_gain_is_the_slope_at_lock_not_the_secant():
    fit = band_fit()
    assert fit.lock == pytest.approx(0.27, abs=2e-4)
    assert fit.kvco == pytest.approx(slope(0.27), rel=0.03)
    secant = (s_curve(0.45) - s_curve(0.15)) / 0.30
    assert fit.kvco > 1.4 * secant


def test_curve_meets_the_local_plateaus_and_their_slope():
    fit = band_fit()
    for vctrl, frequency in fit.local.items():
        assert fit.curve.frequency(vctrl) == pytest.approx(frequency, abs=1e3)
    lock = fit.curve.vctrl_for(TARGET, guess=fit.lock)
    assert lock == pytest.approx(fit.lock, abs=3e-4)
    assert fit.curve.gain(lock) == pytest.approx(fit.kvco, rel=0.05)


def test_curve_that_falls_over_the_travel_stops_the_bench():
    coarse = {0.18: 2.70e9, 0.24: 2.95e9, 0.30: 3.05e9, 0.36: 2.60e9}
    local = {0.25: 2.97e9, 0.27: 3.00e9, 0.29: 3.03e9}
    with pytest.raises(loop.BenchError):
        loop.LocalCurve(coarse, local)


def test_top_gain_follows_the_offset_of_the_top():
    fit = band_fit()
    lock, gain = fit.top_gain(fit.lock, 0.0)
    assert lock == pytest.approx(fit.lock, abs=1e-6)
    assert gain == pytest.approx(fit.kvco, rel=1e-3)
    # A top 500 ppm fast locks below the curve's point. The band is odd about 0.27 V, so the
    # parabola's slope is the same there, and the top's own is 500 ppm steeper.
    lock, gain = fit.top_gain(fit.lock, 500e-6)
    assert lock == pytest.approx(fit.lock - 500e-6 * TARGET / fit.kvco, abs=2e-5)
    assert gain == pytest.approx(fit.kvco * (1 + 500e-6), rel=1e-4)
    with pytest.raises(loop.BenchError):
        fit.top_gain(fit.lock, 0.05)


def test_local_plateaus_stay_inside_the_control_range():
    assert loop.local_plateaus(0.27) == (0.25, 0.27, 0.29)
    assert loop.local_plateaus(0.14) == (0.15, 0.17, 0.19)
    assert loop.local_plateaus(0.46) == (0.41, 0.43, 0.45)


# ------------------------------------------------------------------------------------------
# Whole top with its pump current sensed
# ------------------------------------------------------------------------------------------

def test_sensed_top_adds_one_zero_volt_source(tmp_path):
    built = loop.ROOT / "build" / "blocks" / "ringclock.sp"
    if not built.exists():
        pytest.fail("build/blocks/ringclock.sp is missing: run make netlist")
    text = loop.sensed_top(types.SimpleNamespace(directory=tmp_path)).read_text()
    original = built.read_text().splitlines()
    sensed = text.splitlines()
    assert len(sensed) == len(original) + 1
    assert "Viunit iunit_cp iunit_bias 0" in sensed
    bias = [line for line in sensed if line.split() and line.split()[0] == "xbias"]
    assert len(bias) == 1 and "iunit_bias" in bias[0].split()
    assert "iunit_cp" not in bias[0].split()
    pump = [line for line in sensed if line.split() and line.split()[0] == "xcp"]
    assert "iunit_cp" in pump[0].split()


# ------------------------------------------------------------------------------------------
# Progress lines
# ------------------------------------------------------------------------------------------

def test_progress_lines_reach_stderr_when_the_log_is_quiet(tmp_path, capsys):
    log = loop.Log()
    log.open(tmp_path / "loop.log", quiet=True)
    log("band fit", "detail")
    log.progress("band fit", "stage done")
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "detail" not in captured.err
    assert "[band fit] stage done" in captured.err and "s CPU in the bench so far" in captured.err
    written = (tmp_path / "loop.log").read_text()
    assert "detail" in written and "stage done" in written
    log.quiet = False
    log("band fit", "second detail")
    assert "second detail" in capsys.readouterr().err
