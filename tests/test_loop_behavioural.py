# ==========================================================================================
# test_loop_behavioural.py : fitted ring model of the settling run
# ==========================================================================================

import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

from behavioural import RingFit, ring_and_dividers  # noqa: E402
from ringclock import measure  # noqa: E402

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


def test_model_in_ngspice_runs_at_f_over_n_from_the_set_time(tmp_path):
    fit = RingFit(VCTRL, known_ring())
    ratio, phase_start, start, rise, load = 12, -0.45, 1e-9, 15e-12, 1.2e-3
    deck = "\n".join([
        "* ring and divider model alone",
        ring_and_dividers(fit, ratio, phase_start, start, rise, load),
        "Vvdd  vdd 0 0.7",
        "Vvreg vreg 0 0.55",
        "Vctrl vctrl 0 0.33",
        "xmodel vdd 0 vreg vctrl fb ring_divider_model",
        "Cfb fb 0 0.5f",
        ".options method=trap",
        ".tran 0.5p 50n 0 1p",
        ".control",
        "set num_threads=1",
        "run",
        "wrdata model.txt v(fb) i(vvreg)",
        ".endc",
        ".end",
    ])
    (tmp_path / "model.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "model.txt")
    time, fb, supply = data[:, 0], data[:, 1], data[:, 3]
    assert time[-1] == pytest.approx(50e-9, rel=1e-6)

    period = ratio / fit.frequency(0.33)
    rising = measure.crossings(time, fb, 0.35)
    assert rising[0] == pytest.approx(start - phase_start * period, abs=2e-12)
    assert np.mean(np.diff(rising)) == pytest.approx(period, rel=1e-3)
    low = measure.crossings(time, fb, 0.2 * 0.7)
    high = measure.crossings(time, fb, 0.8 * 0.7)
    assert high[0] - low[0] == pytest.approx(rise, rel=0.15)
    assert np.mean(supply) == pytest.approx(-load, rel=1e-6)
