# ==========================================================================================
# test_loop_band.py : band choice, plateau windows and fit of the loop bench
# ==========================================================================================

import pathlib
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402

TARGET = loop.TARGET
CTX = types.SimpleNamespace(vdd=0.7, corner="tt")
VREG = 0.55


def s_curve(vctrl, centre=0.27):
    """An S-shaped band that meets the target at centre, 1.05 f per volt there."""
    vctrl = np.asarray(vctrl, dtype=float)
    return TARGET * (1 + 0.3 * (vctrl - centre) + 0.06 * np.tanh((vctrl - centre) / 0.08))


# ------------------------------------------------------------------------------------------
# A ring deck that follows its control source
# ------------------------------------------------------------------------------------------

class FakeSession:
    """Stands for ngspice: ck runs at curve(vctrl), integrated on a 1 ps grid."""

    curve = staticmethod(s_curve)

    def __init__(self, ctx, run, name, text, saves):
        self.corners = list(FakeDeck.corners)
        self.spent = 1.0
        self.ends = []

    def alter(self, source, corners):
        assert source == "vctrl"
        self.corners = list(corners)

    def advance(self, end, progress=None):
        self.ends.append(end)
        time = np.arange(0.0, end + 1e-12, 1e-12)
        times, levels = zip(*self.corners)
        vctrl = np.interp(time, times, levels)
        frequency = self.curve(vctrl)
        phase = np.concatenate(([0.0], np.cumsum(frequency[1:] * np.diff(time))))
        ck = VREG / 2 * (1 - np.cos(2 * np.pi * phase))
        fb = CTX.vdd / 2 * (1 - np.cos(2 * np.pi * phase / loop.RATIO))
        columns = [ck, fb, ck, np.full_like(time, VREG), np.full_like(time, 1e-3),
                   np.full_like(time, 0.2998)]
        return time, np.column_stack(columns)

    def close(self):
        pass


class FakeDeck:
    corners = []


@pytest.fixture
def fake_ngspice(monkeypatch):
    sessions = []

    def ring_deck(ctx, band, vctrl, stop, name, vctrl_points=None, **options):
        FakeDeck.corners = list(vctrl_points)
        return ""

    def session(*args):
        sessions.append(FakeSession(*args))
        return sessions[-1]

    monkeypatch.setattr(loop, "operating_point", lambda *args, **options: {})
    monkeypatch.setattr(loop, "ring_deck", ring_deck)
    monkeypatch.setattr(loop, "Session", session)
    return sessions


# ------------------------------------------------------------------------------------------
# Plateau windows
# ------------------------------------------------------------------------------------------

def test_each_plateau_is_timed_over_one_divider_cycle_after_its_step(fake_ngspice):
    deck = loop.PlateauDeck(CTX, "band fit", 1, 1e-3, 0.30)
    points = deck.measure([0.30, 0.24, 0.36], [s_curve(0.30), s_curve(0.24), s_curve(0.36)])
    for vctrl, point in points.items():
        assert point.frequency == pytest.approx(float(s_curve(vctrl)), rel=2e-5)
    assert deck.pauses == 3
    # the last window ends within CYCLE_MARGIN and a little more of its twelfth period
    session = fake_ngspice[0]
    span = session.ends[-1] - session.corners[-1][0] - loop.CONTROL_EDGE
    assert span < (loop.RATIO + 1 + loop.CYCLE_MARGIN) / s_curve(0.36) + loop.FIT_STEP


def test_a_high_estimate_runs_on_until_the_cycle_is_whole(fake_ngspice):
    deck = loop.PlateauDeck(CTX, "band fit", 1, 1e-3, 0.30)
    points = deck.measure([0.30, 0.24], [s_curve(0.30), 1.3 * s_curve(0.24)])
    assert points[0.24].frequency == pytest.approx(float(s_curve(0.24)), rel=2e-5)
    assert deck.pauses == 3


def test_a_low_estimate_only_lengthens_the_plateau(fake_ngspice):
    deck = loop.PlateauDeck(CTX, "band fit", 1, 1e-3, 0.30)
    points = deck.measure([0.30], [0.8 * s_curve(0.30)])
    assert points[0.30].frequency == pytest.approx(float(s_curve(0.30)), rel=2e-5)
    assert deck.pauses == 1


def test_a_stopped_ring_stops_the_deck(fake_ngspice, monkeypatch):
    monkeypatch.setattr(FakeSession, "curve", staticmethod(lambda vctrl: 1e-6 * s_curve(vctrl)))
    deck = loop.PlateauDeck(CTX, "band fit", 1, 1e-3, 0.30)
    with pytest.raises(loop.BenchError):
        deck.measure([0.30], [s_curve(0.30)])


# ------------------------------------------------------------------------------------------
# Fit on the lock side
# ------------------------------------------------------------------------------------------

def probe(frequency):
    return loop.RingPoint(frequency, VREG, 1e-3, 0.2998, 15e-12, np.array([]))


@pytest.mark.parametrize("centre, coarse, far", [(0.27, 0.24, 0.18), (0.33, 0.36, 0.42),
                                                 (0.232, 0.24, 0.171), (0.39, 0.36, 0.45)])
def test_the_coarse_plateau_lies_on_the_lock_side(fake_ngspice, monkeypatch, centre, coarse,
                                                  far):
    curve = staticmethod(lambda vctrl: s_curve(vctrl, centre))
    monkeypatch.setattr(FakeSession, "curve", curve)
    fit, points = loop.fit_band(CTX, 1, probe(float(s_curve(0.2998, centre))), 0.2998)
    assert fit.lock == pytest.approx(centre, abs=3e-4)
    assert fit.kvco == pytest.approx(1.05 * TARGET, rel=0.03)
    # the far plateau sits FIT_SPAN past the straight-line estimate, not past the lock point
    assert coarse in points
    assert min(abs(point - far) for point in points) < 2e-3
    assert 2 * loop.PRESET_VCTRL - coarse not in points
    assert set(fit.coarse) == {loop.PRESET_VCTRL, coarse}
    assert fit.curve_lock == pytest.approx(centre, abs=1e-3)


@pytest.mark.parametrize("side, guess, far", [(-1, 0.27, 0.18), (1, 0.33, 0.42),
                                              (-1, 0.21, 0.15), (1, 0.40, 0.45),
                                              (1, 0.37, 0.43), (-1, 0.23, 0.17)])
def test_the_far_plateau_lies_past_the_lock_estimate(side, guess, far):
    assert loop.far_plateau(side, guess) == pytest.approx(far, abs=1e-9)


def test_a_band_that_falls_stops_the_fit(fake_ngspice, monkeypatch):
    monkeypatch.setattr(FakeSession, "curve", staticmethod(lambda vctrl: s_curve(0.6 - vctrl)))
    with pytest.raises(loop.BenchError):
        loop.fit_band(CTX, 1, probe(float(s_curve(0.30))), 0.2998)


# ------------------------------------------------------------------------------------------
# Band choice by the RTL's counts
# ------------------------------------------------------------------------------------------

def preset_table(counts):
    """Ring frequencies at which one window reads each count and a quarter."""
    return {band: (count + 0.25) * loop.RATIO * loop.FREF / loop.WINDOW
            for band, count in enumerate(counts)}


@pytest.fixture
def probes(monkeypatch):
    held = []
    table = {}

    def ring_points(ctx, run, band, preloads, jobs, **timing):
        held.extend(preloads)
        assert timing["tmax"] == loop.PROBE_TMAX
        return {vctrl: probe(table[band]) for vctrl in preloads}

    monkeypatch.setattr(loop, "operating_point", lambda *args, **options: {"vpre": 0.29981})
    monkeypatch.setattr(loop, "ring_points", ring_points)
    return table, held


def test_the_tie_goes_to_the_faster_band_not_the_nearer_frequency(probes):
    table, held = probes
    # band 1 reads 34 and band 2 reads 30: a tie, which the RTL gives to band 1, while band
    # 2's 30.25 counts lie nearer 3.0 GHz in frequency than band 1's 34.25
    table.update(preset_table([37, 34, 30, 28, 26, 25, 24, 23, 22, 21, 20, 19, 18, 17, 16, 15]))
    band, point, vpre, seen, trials = loop.choose_band(CTX)
    assert band == 1
    assert point.frequency == table[1]
    assert trials == [(8, 22), (4, 26), (2, 30), (1, 34), (2, 30)]
    assert set(seen) == {8, 4, 2, 1}
    assert vpre == 0.2998 and set(held) == {0.2998}


def test_the_band_nearer_w_is_kept_whether_slower_or_faster(probes):
    table, _ = probes
    table.update(preset_table([37, 36, 35, 33, 32, 30, 29, 28, 27, 26, 25, 24, 23, 22, 21, 20]))
    assert loop.choose_band(CTX)[0] == 4
    table.update(preset_table([35, 34, 32, 31, 26, 25, 24, 23, 22, 21, 20, 19, 18, 17, 16, 15]))
    assert loop.choose_band(CTX)[0] == 2


def test_no_bracket_or_no_vpre_stops_the_band_choice(probes, monkeypatch):
    table, _ = probes
    table.update(preset_table([29] * 16))
    with pytest.raises(loop.measure.MeasurementError):
        loop.choose_band(CTX)
    table.update(preset_table([37, 34, 30] + [20] * 13))
    monkeypatch.setattr(loop, "operating_point", lambda *args, **options: {})
    with pytest.raises(loop.BenchError):
        loop.choose_band(CTX)


# ------------------------------------------------------------------------------------------
# Curve past the outer plateaus
# ------------------------------------------------------------------------------------------

def spice_value(expression, vctrl):
    text = expression.replace("v(vctrl)", repr(vctrl))
    return eval(text, {"min": min, "max": max})


def test_the_curve_goes_on_straight_past_its_outer_plateaus():
    points = {vctrl: float(s_curve(vctrl, 0.25)) for vctrl in (0.18, 0.24, 0.30)}
    local = {vctrl: float(s_curve(vctrl, 0.25)) for vctrl in (0.23, 0.25, 0.27)}
    curve = loop.LocalCurve(points, local, 4)
    assert curve.span == (0.18, 0.30)
    top, bottom = float(curve.gain(0.30)), float(curve.gain(0.18))
    assert top > 0 and bottom > 0
    assert float(curve.frequency(0.44)) == pytest.approx(float(curve.frequency(0.30))
                                                         + 0.14 * top, rel=1e-12)
    assert float(curve.frequency(0.10)) == pytest.approx(float(curve.frequency(0.18))
                                                         - 0.08 * bottom, rel=1e-12)
    assert float(curve.gain(0.44)) == pytest.approx(top)
    for vctrl in (0.10, 0.20, 0.25, 0.30, 0.44):
        assert spice_value(curve.expression("vctrl"), vctrl) == pytest.approx(
            float(curve.frequency(vctrl)), rel=1e-8)
