# ==========================================================================================
# test_ring_decks.py : deck templates and supply plateaus of the ring bench
# ==========================================================================================

import importlib.util
import pathlib
import re

import numpy as np

import pytest

from ringclock import sim

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()
TEMPLATE = """* title
.include "a.sp"
.include "b.sp"
Vctl vcs 0 pwl(0 0.45)
Rctl vcs vctrl 10
.tran 4e-12 1e-9 0 4e-12
.control
run
wrdata ring_bands.txt v(n0) v(ck)
.endc
"""


def context():
    return sim.Context("tt", ROOT / "header.spice", ROOT / "cells.spice", ROOT, 0.7, 25)


def lines_of(text, word):
    return [line for line in text.splitlines() if line.split()[:1] == [word]]


# ------------------------------------------------------------------------------------------
# Filling a template
# ------------------------------------------------------------------------------------------

def test_fill_replaces_named_lines_includes_and_output():
    text = bench.fill_deck(TEMPLATE, ".include \"h\"\n.include \"c\"",
                           {"Vctl": "Vctl vcs 0 pwl(0 0.15)", ".tran": ".tran 1e-12 2e-9"},
                           "bands0.txt")
    assert "Vctl vcs 0 pwl(0 0.15)" in text and "pwl(0 0.45)" not in text
    assert ".tran 1e-12 2e-9" in text and "4e-12" not in text
    assert "wrdata bands0.txt v(n0) v(ck)" in text
    assert "a.sp" not in text and "b.sp" not in text
    assert text.index('.include "h"') < text.index("Vctl")
    assert "Rctl vcs vctrl 10" in text


@pytest.mark.parametrize("template", [
    TEMPLATE.replace("Vctl vcs", "Vcontrol vcs"),
    TEMPLATE + "Vctl vcs2 0 0\n",
    TEMPLATE.replace(".include", "*include"),
    TEMPLATE.replace("wrdata ring_bands.txt v(n0) v(ck)\n", ""),
])
def test_fill_refuses_a_template_without_its_lines(template):
    with pytest.raises(sim.SimulationError):
        bench.fill_deck(template, ".include \"h\"", {"Vctl": "Vctl vcs 0 0"}, "out.txt")


# ------------------------------------------------------------------------------------------
# Band and supply decks
# ------------------------------------------------------------------------------------------

def test_band_deck_holds_the_schedule_of_its_codes():
    schedule = bench.Schedule([5, 10], 1.0)
    text = bench.deck(context(), schedule, "bands5_10", 4e-12)
    for bit in range(4):
        assert lines_of(text, f"Vl{bit}") == [f"Vl{bit}   ls{bit} 0 pwl({schedule.level_pwl(bit)})"]
    assert lines_of(text, "Vctl") == [f"Vctl  vcs 0 pwl({schedule.vctrl_pwl()})"]
    assert lines_of(text, "Ven") == [f"Ven   ens 0 pwl({schedule.enable_pwl()})"]
    assert lines_of(text, ".tran")[0].split()[2] == f"{sim.tran_stop(schedule.stop):.12g}"
    assert "wrdata bands5_10.txt v(xring.n0) v(ck) v(vreg) v(vref) i(vring)" in text
    assert str(ROOT / "build" / "blocks" / "ring.sp") in text
    assert "../runs" not in text


def test_decks_carry_the_bench_values():
    for path in (bench.BANDS_DECK, bench.SUPPLY_DECK):
        text = path.read_text()
        assert f"Rctl  vcs vctrl {bench.VCTRL_OHM}" in text
        assert f"Cctl  vctrl 0 {{{bench.VCTRL_FARAD:g}*c_scale}}" in text
        assert f"Cck   ck 0 {{{bench.CK_LOAD_FARAD:g}*c_scale}}" in text
        assert len(re.findall(rf"^Rl\d +ls\d l\d {bench.CONTROL_OHM}$", text, re.M)) == 4
        assert (f"nfin={bench.DIODE_FINS} {bench.junctions(bench.DIODE_FINS)}") in text
        assert text.count(bench.junctions(2)) == 4


@pytest.mark.parametrize("code, levels", [(2, "l0=0 l1=1 l2=0 l3=0"),
                                          (13, "l0=1 l1=0 l2=1 l3=1")])
def test_supply_deck_sets_the_code_and_follow(code, levels):
    plateaus = bench.supply_plateaus([(0.0, 0.0)], 350e-12)
    text = bench.supply_deck(context(), code, plateaus, True, 2e-12, "probe")
    assert lines_of(text, ".param") == [f".param {levels} follow=1"]
    text = bench.supply_deck(context(), code, plateaus, False, 2e-12, "probe")
    assert lines_of(text, ".param") == [f".param {levels} follow=0"]


def test_supply_plateaus_follow_one_another_and_hold_their_periods():
    period = 350e-12
    plateaus = bench.supply_plateaus([(0.31, 0.0), (0.31, 0.0056), (0.31, -0.0056)], period)
    assert plateaus[0].start == pytest.approx(bench.SUPPLY_START + bench.EDGE_SECONDS
                                              + bench.WARM_PERIODS * period)
    for first, second in zip(plateaus, plateaus[1:]):
        assert second.start == pytest.approx(first.stop)
    drop, count = bench.SUPPLY_PERIODS
    for plateau in plateaus:
        window = (plateau.stop - plateau.start - bench.EDGE_SECONDS - bench.SETTLE_SECONDS
                  - drop * period)
        assert window == pytest.approx((count + 1) * period)
        assert plateau.measured == count


def test_supply_pwl_steps_up_then_down_at_each_plateau():
    plateaus = bench.supply_plateaus([(0.31, 0.0), (0.31, 0.0056), (0.31, -0.0056)], 350e-12)
    words = bench.stepped_pwl(plateaus, lambda plateau: plateau.step).split()
    pairs = [(float(words[index]), float(words[index + 1])) for index in range(0, len(words), 2)]
    assert pairs[0] == (0.0, 0.0)
    assert pairs[1] == (pytest.approx(plateaus[1].start), 0.0)
    assert pairs[2] == (pytest.approx(plateaus[1].start + bench.EDGE_SECONDS), 0.0056)
    assert pairs[3] == (pytest.approx(plateaus[2].start), 0.0056)
    assert pairs[4] == (pytest.approx(plateaus[2].start + bench.EDGE_SECONDS), -0.0056)


@pytest.mark.parametrize("settings, period, periods", [
    ([], 350e-12, (1.0, 3)), ([(0.3, 0.0)], 0.0, (1.0, 3)), ([(0.3, 0.0)], 350e-12, (1.0, 0)),
    ([(0.3, 0.0)], 350e-12, (-1.0, 3))])
def test_supply_plateaus_refuse_an_empty_or_timeless_deck(settings, period, periods):
    with pytest.raises(bench.measure.MeasurementError):
        bench.supply_plateaus(settings, period, periods)


# ------------------------------------------------------------------------------------------
# Band search on probes and band ends
# ------------------------------------------------------------------------------------------

def fake_bands(at_vpre, spread):
    """Bands running at_vpre[code] at vpre, and spread apart at 0.15 and 0.45 V."""
    bands = {}
    for code, frequency in enumerate(at_vpre):
        band = bench.Band(code)
        band.volts = [0.15, 0.45]
        band.frequencies = [frequency * (1 - spread), frequency * (1 + spread)]
        bands[code] = band
    return bands


def search(monkeypatch, at_vpre, spread):
    probed = []

    def run_supply(ctx, code, settings, period, periods, follow, tmax, name):
        assert follow and settings == [(0.0, 0.0)]
        probed.append(code)
        plateau = bench.SupplyPlateau(0.0, 0.0, 0.0, 1.0, 1)
        plateau.frequency, plateau.control = at_vpre[code], 0.3
        return [plateau]

    monkeypatch.setattr(bench, "run_supply", run_supply)
    code, probe = bench.search_band(context(), fake_bands(at_vpre, spread))
    return code, probe, probed


def full_search(at_vpre):
    counts = {code: bench.bandsearch.window_count(frequency, bench.SEARCH_RATIO)
              for code, frequency in enumerate(at_vpre)}
    return bench.bandsearch.rtl_search(counts)[0]


# tt-like bands: band 1 counts 34 and band 2 counts 30 at vpre, a tie kept by band 1
TT_BANDS = [3.76e9, 3.22e9, 2.84e9, 2.55e9, 2.38e9, 2.2e9, 2.0e9, 1.85e9,
            1.74e9, 1.62e9, 1.52e9, 1.42e9, 1.34e9, 1.27e9, 1.20e9, 1.13e9]


def test_search_probes_only_the_bands_near_the_target(monkeypatch):
    code, probe, probed = search(monkeypatch, TT_BANDS, 0.13)
    assert code == full_search(TT_BANDS) == 1
    assert probe.frequency == TT_BANDS[1]
    assert 8 not in probed and 4 not in probed
    assert {1, 2} <= set(probed)


def test_search_probes_a_bounded_band_of_the_last_pair(monkeypatch):
    # with narrow bands every band is bounded, so the last pair must still be probed
    code, _, probed = search(monkeypatch, TT_BANDS, 0.01)
    assert code == full_search(TT_BANDS) == 1
    assert {1, 2} <= set(probed)


@pytest.mark.parametrize("shift", [0.97, 1.0, 1.03, 1.06])
def test_search_keeps_the_band_of_the_full_search(monkeypatch, shift):
    at_vpre = [frequency * shift for frequency in TT_BANDS]
    code, _, _ = search(monkeypatch, at_vpre, 0.13)
    assert code == full_search(at_vpre)


# ------------------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------------------

def lock_of(monkeypatch, curve, band_volts=(0.15, 0.45), vpre=0.30):
    def run_supply(ctx, code, settings, period, periods, follow, tmax, name):
        assert not follow and len(settings) == len(bench.LOCK_OFFSETS)
        plateaus = []
        for vctrl, step in settings:
            plateau = bench.SupplyPlateau(vctrl, step, 0.0, 1.0, 1)
            plateau.frequency = curve(vctrl)
            plateaus.append(plateau)
        return plateaus

    monkeypatch.setattr(bench, "run_supply", run_supply)
    band = bench.Band(1)
    band.volts = list(band_volts)
    band.frequencies = [curve(volt) for volt in band_volts]
    probe = bench.SupplyPlateau(0.0, 0.0, 0.0, 1.0, 1)
    probe.frequency, probe.control = curve(vpre), vpre
    return bench.lock_point(context(), band, probe)


def test_lock_point_of_a_straight_band(monkeypatch):
    vctrl, slope = lock_of(monkeypatch, lambda v: 3.0e9 * (1 + 1.3 * (v - 0.25)))
    assert vctrl == pytest.approx(0.25, abs=1e-6)
    assert slope == pytest.approx(3.9e9, rel=1e-6)


def test_lock_point_of_a_band_bent_off_its_estimate(monkeypatch):
    # steep near 0.25 V and flat at the ends, so the straight lines miss by about 20 mV
    curve = lambda v: 3.0e9 * (1 + 0.12 * np.tanh((v - 0.25) / 0.06))
    vctrl, slope = lock_of(monkeypatch, curve)
    assert vctrl == pytest.approx(0.25, abs=1e-3)
    assert slope == pytest.approx(6.0e9, rel=0.05)


def test_lock_point_refuses_a_band_that_misses_the_target(monkeypatch):
    with pytest.raises(bench.measure.MeasurementError):
        lock_of(monkeypatch, lambda v: 2.0e9 * (1 + 1.3 * (v - 0.25)))


def test_lock_point_refuses_an_estimate_too_far_off(monkeypatch):
    # nearly flat up to 0.40 V and steep above it, so the straight line from vpre misses
    # the lock at 0.42 V by 52 mV
    curve = lambda v: 3.0e9 * (0.9 + 0.2 * (v - 0.3) if v < 0.4 else 0.92 + 4 * (v - 0.4))
    with pytest.raises(bench.tuning.TuningError):
        lock_of(monkeypatch, curve)


def test_lock_point_of_an_end_band_with_a_plateau_beside_vpre(monkeypatch):
    # an end band's own 0.30 V plateau reads 0.3 % slow against the probe at 0.2997 V
    curve = lambda v: 3.0e9 * (1 + 1.3 * (v - 0.25))
    slow = lambda v: curve(v) * (0.997 if abs(v - 0.30) < 1e-9 else 1.0)
    vctrl, _ = lock_of(monkeypatch, slow, band_volts=(0.15, 0.30, 0.45), vpre=0.2997)
    assert vctrl == pytest.approx(0.25, abs=1e-6)
