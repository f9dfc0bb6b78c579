# ==========================================================================================
# test_plant.py : reference-cycle plant on known answers
# ==========================================================================================

import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from ringclock.plant import Filter, Plant, PlantError, band_table, offset_table, search_bands

DE = [16.932e-12, 14.900e-12, 13.304e-12]
FS = [169.318e-12, 149.000e-12, 133.036e-12]
PERIOD = 4e-9


def params(**changes):
    value = {"fref_hz": 250e6, "vctrl_v": [0.15, 0.30, 0.45], "freq_hz": band_table(DE, FS),
             "icp_unit_a": 20e-6, "r_ohm": 1000.0, "c1_f": 150e-12, "c2_f": 2.5e-12,
             "vpre_v": 0.30, "vctrl_min_v": 0.05, "vctrl_max_v": 0.60, "ring_start_s": 0.5e-9}
    value.update(changes)
    return value


def rising(edges):
    return [time for time, level in edges if level]


def counts_table(counts, ratio=8):
    """A flat band table whose windows of 32 hold the given fb counts at N = ratio."""
    rows = np.array(counts, dtype=float) * ratio * 250e6 / 32
    return np.repeat(rows[:, None], 3, axis=1)


# ------------------------------------------------------------------------------------------
# Band table
# ------------------------------------------------------------------------------------------

def test_band_table_follows_the_ring_equation():
    table = band_table(DE, FS)
    assert table.shape == (16, 3)
    assert table[0, 1] == pytest.approx(1 / (2 * FS[1]), rel=1e-12)
    assert table[5, 0] == pytest.approx(1 / (2 * (5 * DE[0] + FS[0])), rel=1e-12)
    assert np.all(np.diff(table[:, 1]) < 0)


@pytest.mark.parametrize("de, fs", [([1e-12, 2e-12], [1e-10]), ([1e-12, -2e-12], [1e-10, 1e-10])])
def test_band_table_refuses_garbled_delays(de, fs):
    with pytest.raises(PlantError):
        band_table(de, fs)


@pytest.mark.parametrize("change", [{"freq_hz": np.ones((15, 3))}, {"vctrl_v": [0.3, 0.15, 0.45]},
                                    {"r_ohm": float("nan")}, {"c1_f": 0.0}])
def test_plant_refuses_garbled_parameters(change):
    with pytest.raises(PlantError):
        Plant(params(**change))


def test_plant_refuses_a_missing_key():
    value = params()
    del value["vpre_v"]
    with pytest.raises(PlantError, match="vpre_v"):
        Plant(value)


# ------------------------------------------------------------------------------------------
# Band expected from the table
# ------------------------------------------------------------------------------------------

def test_search_band_is_the_nearest_by_frequency():
    # band 1 gives 3.0506 GHz at 0.30 V, 32.54 counts against 3 GHz at N = 12
    nearest, allowed, counts = search_bands(band_table(DE, FS), params(), 12, 32)
    assert nearest == 1 and allowed == [1]
    assert counts[1] == pytest.approx(32 / (2 * (DE[1] + FS[1])) / 3e9, rel=1e-9)


SLOWER = [45, 43, 41, 39, 37, 35]
TAIL = [28, 27, 26, 25, 24, 23, 22, 21, 20]


@pytest.mark.parametrize("counts, allowed", [
    # 32.3 reads 32 or 33, the faster 33.4 reads 33 at best: a tie, kept as the faster
    (SLOWER[:4] + [33.4, 32.3] + [29.5] + TAIL, [4, 5]),
    # 31.7 reads 31 or 32, the slower 30.6 reads 31 at best: a tie, lost as the slower
    (SLOWER[:4] + [35.0, 31.7] + [30.6] + TAIL, [5]),
    # 31.2 is nearer than 32.9, but 32.9 can read 32 while 31.2 reads 31
    (SLOWER[:4] + [32.9, 31.2] + [28.5] + TAIL, [4, 5]),
])
def test_search_band_allows_a_neighbour_by_the_window_readings(counts, allowed):
    assert search_bands(counts_table(counts), params(), 8, 32)[:2] == (5, allowed)


@pytest.mark.parametrize("table, ratio", [(np.ones((15, 3)) * 1e9, 8),
                                          (counts_table([32] * 16), 0)])
def test_search_band_refuses_a_garbled_table_or_ratio(table, ratio):
    with pytest.raises(PlantError):
        search_bands(table, params(), ratio, 32)


# ------------------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("current", [240e-6, -120e-6])
def test_pump_pulse_moves_the_filter_charge(current):
    loop_filter = Filter(1000.0, 150e-12, 2.5e-12, v=0.3, vc1=0.3)
    loop_filter.advance(current, 1e-9)
    charge = 150e-12 * (loop_filter.vc1 - 0.3) + 2.5e-12 * (loop_filter.v - 0.3)
    assert charge == pytest.approx(current * 1e-9, rel=1e-9)
    assert math.copysign(1, loop_filter.v - 0.3) == math.copysign(1, current)
    loop_filter.advance(0.0, 200e-9)
    assert loop_filter.v == pytest.approx(0.3 + current * 1e-9 / 152.5e-12, rel=1e-6)


def test_filter_matches_its_differential_equations():
    r, c1, c2, current = 1000.0, 150e-12, 2.5e-12, 200e-6

    def slopes(_, state):
        v, vc1 = state
        return [(current - (v - vc1) / r) / c2, (v - vc1) / (r * c1)]

    reference = solve_ivp(slopes, (0, 3e-9), [0.25, 0.3], method="LSODA", rtol=1e-10,
                          atol=1e-13, dense_output=True)
    loop_filter = Filter(r, c1, c2, v=0.25, vc1=0.3)
    v, vc1, area = loop_filter.solution(current, 3e-9)
    assert v == pytest.approx(reference.y[0, -1], abs=1e-7)
    assert vc1 == pytest.approx(reference.y[1, -1], abs=1e-7)
    grid = np.linspace(0, 3e-9, 3001)
    assert area == pytest.approx(np.trapezoid(reference.sol(grid)[0], grid), rel=1e-6)


# ------------------------------------------------------------------------------------------
# Ring, divider and detector
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("band, ratio", [(1, 12), (12, 6)])
def test_fixed_vctrl_gives_fb_at_f_over_n(band, ratio):
    plant = Plant(params())
    edges = []
    for _ in range(400):
        edges += rising(plant.cycle(1, band, ratio, 0, 1))
    edges = np.array(edges[5:])
    rate = (len(edges) - 1) / (edges[-1] - edges[0])
    assert rate == pytest.approx(band_table(DE, FS)[band, 1] / ratio, rel=1e-6)


def test_ring_is_stopped_while_ring_en_is_low_and_starts_late():
    plant = Plant(params())
    for _ in range(10):
        assert plant.cycle(0, 3, 12, 0, 1) == []
    start = plant.time
    first = rising(plant.cycle(1, 3, 12, 0, 1))[0]
    fb_half = 0.5 * 12 / band_table(DE, FS)[3, 1]
    assert first - start == pytest.approx(0.5e-9 + fb_half, rel=1e-6)


def test_band_switched_while_running_restarts_with_three_edges():
    plant = Plant(params())
    for _ in range(5):
        plant.cycle(1, 4, 12, 0, 1)
    edges = []
    for _ in range(200):
        edges += rising(plant.cycle(1, 5, 12, 0, 1))
    rate = (len(edges) - 1) / (edges[-1] - edges[0])
    assert rate == pytest.approx(3 * band_table(DE, FS)[5, 1] / 12, rel=1e-3)


@pytest.mark.parametrize("band, sign", [(3, 1), (0, -1)])
def test_detector_pushes_vctrl_towards_the_reference(band, sign):
    # band 3 runs slow against 3 GHz, so fb lags and the pump charges; band 0 runs fast
    plant = Plant(params())
    for _ in range(3):
        plant.cycle(1, band, 12, 0, 1)
    for _ in range(3):
        plant.cycle(1, band, 12, 1, 0)
    assert math.copysign(1, plant.filter.v - 0.30) == sign
    assert abs(plant.filter.v - 0.30) > 1e-3


def test_pump_stops_at_its_rail():
    plant = Plant(params(vctrl_max_v=0.33))
    for _ in range(3):
        plant.cycle(1, 8, 12, 0, 1)
    highest = 0.0
    for _ in range(200):
        plant.cycle(1, 8, 12, 1, 0)
        highest = max(highest, plant.filter.v)
    assert 0.32 < plant.filter.v <= highest <= 0.33 + 1e-6


def test_closed_loop_settles_on_the_reference():
    plant = Plant(params())
    for _ in range(3):
        plant.cycle(1, 1, 12, 0, 1)
    for _ in range(3000):
        plant.cycle(1, 1, 12, 1, 0)
    error = (plant.fb_edges[-1] - plant.ref_edges[0]) % PERIOD
    assert min(error, PERIOD - error) < 1e-12
    assert plant.ring_frequency(1, plant.filter.v) == pytest.approx(3e9, rel=1e-6)


def test_stopped_reference_leaves_the_pump_pulling_down():
    plant = Plant(params())
    for _ in range(3):
        plant.cycle(1, 1, 12, 0, 1)
    for _ in range(500):
        plant.cycle(1, 1, 12, 1, 0)
    references = len(plant.ref_edges)
    fb_edges = len(plant.fb_edges)
    locked = plant.filter.v
    for _ in range(100):
        plant.cycle(1, 1, 12, 1, 0, reference=False)
    # 240 uA into 152.5 pF reaches the 0.05 V rail in about 150 ns, then C2 shares with C1
    assert len(plant.ref_edges) == references
    assert len(plant.fb_edges) > fb_edges + 50
    assert locked > 0.25 and plant.filter.v < 0.07


# ------------------------------------------------------------------------------------------
# Wide flag
# ------------------------------------------------------------------------------------------

def flat(frequency_hz):
    return np.full((16, 3), frequency_hz)


def free_run(plant, cycles, band=3, ratio=12):
    """The wide level at the end of each cycle of a ring held at the preset."""
    levels = []
    for _ in range(cycles):
        plant.cycle(1, band, ratio, 0, 1)
        levels.append(plant.wide)
    return levels


@pytest.mark.parametrize("threshold_s, wide", [(0.2e-9, True), (0.4e-9, False)])
def test_wide_follows_a_steady_phase_error(threshold_s, wide):
    # fb at N fref from a start delay that puts its edges 0.3 ns after ref's
    plant = Plant(params(freq_hz=flat(3e9), ring_start_s=2.3e-9, wide_threshold_s=threshold_s))
    levels = free_run(plant, 12)
    assert plant.fb_edges[-1] - plant.ref_edges[-1] == pytest.approx(0.3e-9, abs=1e-15)
    assert levels[2:] == [wide] * 10
    last_time, last_level = plant.wide_changes[-1]
    assert (last_level, last_time % PERIOD) == (wide, pytest.approx(threshold_s, abs=1e-15))


@pytest.mark.parametrize("threshold_s, expected", [(0.2e-9, 20), (0.4e-9, 40)])
def test_wide_is_low_only_while_a_drifting_phase_is_within_the_threshold(threshold_s, expected):
    # 0.5 % fast from a 0.5 ns lag drifts 20 ps a cycle into a lead of 2.5 ns, so the phase
    # spends 2 threshold / 20 ps cycles inside on both sides of zero
    plant = Plant(params(freq_hz=flat(3e9 * 1.005), ring_start_s=2.5e-9,
                         wide_threshold_s=threshold_s))
    levels = free_run(plant, 150)
    lead = plant.ref_edges[-1] - plant.fb_edges[-1] + PERIOD
    assert lead == pytest.approx(2.5e-9, abs=0.05e-9)
    assert abs(levels.count(False) - expected) <= 1
    assert levels[:5] == [True] * 5 and levels[-5:] == [True] * 5


def test_a_dead_divider_holds_wide_high():
    plant = Plant(params(freq_hz=flat(3e9), ring_start_s=2.1e-9))
    assert free_run(plant, 10)[-1] is False
    plant.divider_dead = True
    assert free_run(plant, 3) == [True] * 3


@pytest.mark.parametrize("threshold_s", [0.0, -0.2e-9, float("nan"), "0.2e-9"])
def test_a_garbled_wide_threshold_is_refused(threshold_s):
    with pytest.raises(PlantError):
        Plant(params(wide_threshold_s=threshold_s))


# ------------------------------------------------------------------------------------------
# Kept band off N fref
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("fraction", [0.001, -0.005, 0.02])
def test_offset_table_puts_the_kept_band_the_given_fraction_off(fraction):
    value = params()
    nearest = search_bands(value["freq_hz"], value, 12, 32)[0]
    moved = offset_table(value["freq_hz"], value, 12, 32, fraction)
    assert np.interp(0.30, [0.15, 0.30, 0.45], moved[nearest]) == pytest.approx(
        12 * 250e6 * (1 + fraction), rel=1e-12)
    assert search_bands(moved, value, 12, 32)[:2] == (nearest, [nearest])


def test_offset_table_refuses_an_offset_that_brings_a_neighbour_within_reach():
    value = params()
    with pytest.raises(PlantError):
        offset_table(value["freq_hz"], value, 12, 32, 0.06)
