# ==========================================================================================
# test_sensitivity.py : impulse sensitivity from kicks, waveforms and device noise
# ==========================================================================================

import numpy as np
import pytest

from ringclock import sensitivity

PERIOD = 333e-12
CHARGE = 200e-18


def known_h(phase):
    """A ring's sensitivity with a delaying lobe and a shorter advancing one (s/C)."""
    return (300 * np.exp(-((phase - 0.3) / 0.05) ** 2)
            - 180 * np.exp(-((phase - 0.75) / 0.03) ** 2))


def synthetic_ring(spacing=1.02, count=50, offsets=tuple(np.arange(8) / 8 + 0.01), settle=0.75):
    """Edges of eight classes of a ring with period PERIOD, kicked count times.

    Each kick's shift reaches an edge only once the edge lies settle periods after it;
    earlier edges carry half the shift, as a ring that is still moving would.
    """
    first = 6.13 * PERIOD
    kicks = first + PERIOD * spacing * np.arange(count)
    phase = (kicks / PERIOD) % 1
    shift = known_h(phase) * CHARGE
    stop = kicks[-1] + 6 * PERIOD
    edges = {}
    for number, offset in enumerate(offsets):
        quiet = offset * PERIOD + PERIOD * np.arange(int(stop / PERIOD))
        moved = quiet.copy()
        for kick, step in zip(kicks, shift):
            moved += np.where(quiet >= kick + settle * PERIOD, step,
                              np.where(quiet > kick, step / 2, 0.0))
        edges[f"class{number}"] = 1e-9 + moved
    return kicks + 1e-9, edges, phase, shift


def test_kicks_one_period_apart_give_the_known_sensitivity():
    kicks, edges, phase, shift = synthetic_ring()
    fit = sensitivity.kick_shifts(kicks, edges, 0.75 * PERIOD, 4e-12)
    assert fit["period"] == pytest.approx(PERIOD, rel=1e-9)
    assert fit["shift"] / CHARGE == pytest.approx(shift / CHARGE, abs=1e-6)
    # a delaying lobe stays positive and an advancing one negative
    assert np.max(fit["shift"]) > 0 > np.min(fit["shift"])
    assert fit["residual"] < 1e-20


def test_kick_phases_follow_the_reference_edges():
    kicks, edges, phase, _ = synthetic_ring()
    found = sensitivity.kick_phases(kicks, edges["class0"], PERIOD)
    # the reference edges carry the shifts of earlier kicks, a picosecond at most here
    difference = (found - phase + 0.01 + 0.5) % 1 - 0.5
    assert np.max(np.abs(difference)) < 5e-3


def test_a_short_settle_reads_the_moving_edges_and_misses():
    kicks, edges, _, shift = synthetic_ring()
    fit = sensitivity.kick_shifts(kicks, edges, 0.2 * PERIOD, 4e-12)
    assert np.max(np.abs(fit["shift"] - shift)) > 0.1 * np.max(np.abs(shift))


def test_kicks_closer_than_the_settle_time_fail():
    kicks, edges, _, _ = synthetic_ring(spacing=0.7)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.kick_shifts(kicks, edges, 0.75 * PERIOD, 4e-12)


def test_missing_edge_or_quiet_tail_fails():
    kicks, edges, _, _ = synthetic_ring()
    broken = dict(edges, class1=np.delete(edges["class1"], 30))
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.kick_shifts(kicks, broken, 0.75 * PERIOD, 4e-12)
    short = {name: times[times < kicks[-1] + 0.5 * PERIOD] for name, times in edges.items()}
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.kick_shifts(kicks, short, 0.75 * PERIOD, 4e-12)


# ------------------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------------------

def test_cubic_crossings_beat_a_straight_line():
    step = 1.25e-12
    time = np.arange(0, 2e-9, step) + 0.37e-12
    frequency = 3e9
    wave = 0.275 + 0.3 * np.tanh(np.sin(2 * np.pi * frequency * time) / 0.3)
    rises = sensitivity.crossings(time, wave, 0.275, "rise")
    falls = sensitivity.crossings(time, wave, 0.275, "fall")
    true_rises = np.arange(1, len(rises) + 1) / frequency
    assert rises == pytest.approx(true_rises, abs=2e-15)
    assert falls[0] == pytest.approx(0.5 / frequency, abs=2e-15)


def test_garbled_waveform_fails():
    time = np.linspace(0, 1e-9, 50)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.crossings(time, np.full(49, 0.3), 0.275)
    wave = np.sin(time * 1e10)
    wave[10] = np.nan
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.crossings(time, wave, 0.0)


# ------------------------------------------------------------------------------------------
# Sensitivity from waveforms
# ------------------------------------------------------------------------------------------

def ramps(points=400):
    """Two nodes that never switch together: a rises over 0.1 to 0.2 of the cycle and falls
    over 0.6 to 0.7, b the same a quarter cycle earlier."""
    phase = (np.arange(points) + 0.5) / points
    a = np.interp(phase, [0, 0.1, 0.2, 0.6, 0.7, 1], [0, 0, 0.5, 0.5, 0, 0])
    b = np.interp((phase + 0.25) % 1, [0, 0.1, 0.2, 0.6, 0.7, 1], [0, 0, 0.5, 0.5, 0, 0])
    return phase, a, b


def test_waveform_sensitivity_of_a_ramp_is_one_over_its_current():
    phase, a, b = ramps()
    caps = {"a": 10e-15, "b": 20e-15}
    found = sensitivity.waveform_sensitivity({"a": a, "b": b}, caps, PERIOD, floor=1e-9)
    slope = 0.5 / (0.1 * PERIOD)
    rising = (phase > 0.12) & (phase < 0.18)
    # charge into a rising node advances it, so h is negative there, positive on its fall
    assert found["a"][rising] == pytest.approx(-1 / (caps["a"] * slope), rel=1e-6)
    falling = (phase > 0.62) & (phase < 0.68)
    assert found["a"][falling] == pytest.approx(1 / (caps["a"] * slope), rel=1e-6)
    assert np.all(np.abs(found["a"][(phase > 0.3) & (phase < 0.5)]) < 1e-6 * np.max(found["a"]))
    assert np.max(np.abs(found["b"])) == pytest.approx(0.5 * np.max(np.abs(found["a"])), rel=1e-6)


def test_waveform_sensitivity_needs_every_capacitance():
    _, a, b = ramps()
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.waveform_sensitivity({"a": a, "b": b}, {"a": 1e-15}, PERIOD)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.waveform_sensitivity({"a": a}, {"a": -1e-15}, PERIOD)


def test_calibration_finds_the_scale_and_the_misfit():
    modelled = np.array([1.0, -2.0, 3.0, 0.5, -1.0])
    scale, misfit = sensitivity.calibrate(1.7 * modelled, modelled)
    assert scale == pytest.approx(1.7)
    assert misfit == pytest.approx(0.0, abs=1e-12)
    _, worse = sensitivity.calibrate(1.7 * modelled[::-1], modelled)
    assert worse > 0.5
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.calibrate(np.zeros(5), modelled)


# ------------------------------------------------------------------------------------------
# Noise of the free ring
# ------------------------------------------------------------------------------------------

GRID = 200


def flat(value):
    return np.full(GRID, value)


def test_white_noise_is_h_squared_times_its_density():
    phases = (np.arange(8) + 0.5) / 8
    devices = [("a", "x.N1", -1, "nmos")]
    levels = sensitivity.ring_fractional_noise({"a": flat(100.0)}, phases, devices,
                                               np.full((8, 1), 1e-24), np.zeros((8, 1)))
    assert levels["white"]["nmos"] == pytest.approx(100.0 ** 2 * 1e-24, rel=1e-9)
    assert levels["flicker"]["nmos"] == 0


def test_flicker_adds_within_a_device_and_in_power_between_devices():
    phases = (np.arange(8) + 0.5) / 8
    h = {"a": flat(100.0), "b": flat(100.0)}
    density = np.full((8, 2), 1e-22)
    shared = [("a", "x.N5", -1, "nmos"), ("b", "x.N5", -1, "nmos")]
    apart = [("a", "x.N5", -1, "nmos"), ("b", "x.N6", -1, "nmos")]
    one = sensitivity.ring_fractional_noise(h, phases, shared, density, density)
    two = sensitivity.ring_fractional_noise(h, phases, apart, density, density)
    assert one["flicker"]["nmos"] == pytest.approx(4 * 100.0 ** 2 * 1e-22, rel=1e-9)
    assert two["flicker"]["nmos"] == pytest.approx(2 * 100.0 ** 2 * 1e-22, rel=1e-9)


def test_flicker_averages_a_sensitivity_that_changes_sign():
    phases = (np.arange(16) + 0.5) / 16
    grid = (np.arange(GRID) + 0.5) / GRID
    h = {"a": np.where(grid < 0.5, 100.0, -100.0)}
    devices = [("a", "x.N1", 1, "pmos")]
    levels = sensitivity.ring_fractional_noise(h, phases, devices, np.full((16, 1), 1e-22),
                                               np.full((16, 1), 1e-22))
    assert levels["flicker"]["pmos"] < 1e-3 * levels["white"]["pmos"]


def test_kinds_stay_apart_in_both_orders():
    phases = (np.arange(4) + 0.5) / 4
    h = {"a": flat(10.0)}
    devices = [("a", "x.N1", 1, "pmos"), ("a", "x.N2", -1, "nmos")]
    flicker = np.column_stack((np.full(4, 1e-20), np.full(4, 4e-20)))
    levels = sensitivity.ring_fractional_noise(h, phases, devices, np.zeros((4, 2)), flicker)
    swapped = sensitivity.ring_fractional_noise(h, phases, devices, np.zeros((4, 2)),
                                                flicker[:, ::-1])
    assert levels["flicker"]["nmos"] == pytest.approx(4 * levels["flicker"]["pmos"])
    assert swapped["flicker"]["pmos"] == pytest.approx(4 * swapped["flicker"]["nmos"])


def test_bad_noise_input_fails():
    phases = (np.arange(4) + 0.5) / 4
    devices = [("a", "x.N1", 1, "pmos")]
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.ring_fractional_noise({"a": flat(1.0)}, phases, devices,
                                          np.full((4, 1), -1e-24), np.zeros((4, 1)))
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.ring_fractional_noise({"a": flat(1.0)}, phases, devices,
                                          np.zeros((3, 1)), np.zeros((3, 1)))
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.ring_fractional_noise({"b": flat(1.0)}, phases, devices,
                                          np.zeros((4, 1)), np.zeros((4, 1)))


def test_node_parts_of_a_shared_device_follow_their_own_entries():
    phases = (np.arange(8) + 0.5) / 8
    h = {"a": flat(100.0), "b": flat(300.0)}
    devices = [("a", "x.N5", -1, "nmos"), ("b", "x.N5", -1, "nmos")]
    density = np.full((8, 2), 1e-24)
    parts = sensitivity.ring_noise_by_node(h, phases, devices, density, 4 * density)
    assert parts["a"]["white"]["nmos"] == pytest.approx(100 * 400 * 1e-24, rel=1e-9)
    assert parts["b"]["white"]["nmos"] == pytest.approx(300 * 400 * 1e-24, rel=1e-9)
    assert parts["b"]["flicker"]["nmos"] == pytest.approx(300 * 400 * 4e-24, rel=1e-9)
    swapped = sensitivity.ring_noise_by_node({"a": h["b"], "b": h["a"]}, phases, devices,
                                             density, 4 * density)
    assert swapped["a"]["white"]["nmos"] == pytest.approx(3 * swapped["b"]["white"]["nmos"])


def test_node_parts_add_to_the_ring_levels_and_can_be_negative():
    phases = (np.arange(8) + 0.5) / 8
    grid = (np.arange(GRID) + 0.5) / GRID
    h = {"a": 200 * np.sin(2 * np.pi * grid), "b": -50 * np.sin(2 * np.pi * grid),
         "c": flat(30.0)}
    devices = [("a", "x.N1", -1, "nmos"), ("b", "x.N1", -1, "nmos"), ("c", "x.N2", 1, "pmos")]
    white = np.full((8, 3), 1e-24)
    flicker = np.full((8, 3), 2e-24)
    parts = sensitivity.ring_noise_by_node(h, phases, devices, white, flicker)
    levels = sensitivity.ring_fractional_noise(h, phases, devices, white, flicker)
    for kind in ("nmos", "pmos"):
        for level in ("white", "flicker"):
            total = sum(part[level].get(kind, 0.0) for part in parts.values())
            assert total == pytest.approx(levels[level][kind], rel=1e-9)
    assert parts["b"]["white"]["nmos"] < 0 < parts["a"]["white"]["nmos"]


def test_node_parts_of_garbled_noise_fail():
    phases = (np.arange(4) + 0.5) / 4
    devices = [("a", "x.N1", 1, "pmos")]
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.ring_noise_by_node({"a": flat(1.0)}, phases, devices,
                                       np.full((4, 1), np.nan), np.zeros((4, 1)))
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.ring_noise_by_node({"b": flat(1.0)}, phases, devices,
                                       np.zeros((4, 1)), np.zeros((4, 1)))


def test_flicker_scale_moves_only_the_flicker():
    frequency = np.array([1e4, 1e6, 1e8])
    base = sensitivity.ring_ssb(frequency, 3e9, 1e-20, 1e-18, 1e6, 1.0)
    high = sensitivity.ring_ssb(frequency, 3e9, 1e-20, 1e-18, 1e6, 1.0, 10.0)
    at_reference = (3e9 / 1e6) ** 2 / 2
    assert base[1] == pytest.approx(at_reference * (1e-20 + 1e-18))
    assert high[1] == pytest.approx(at_reference * (1e-20 + 1e-17))
    assert high[0] / base[0] == pytest.approx((1e-20 + 1e-15) / (1e-20 + 1e-16))


def test_moved_sensitivity_lands_each_lobe_on_the_target_edges():
    phase, a, _ = ramps()
    caps = {"a": 10e-15}
    h = sensitivity.waveform_sensitivity({"a": a}, caps, PERIOD, floor=1e-9)["a"]
    source = sensitivity.cycle_edges(a, 0.25)
    assert source == pytest.approx((0.15, 0.65), abs=1e-6)
    # the target rises at 0.40 and falls at 0.80, so its high half is shorter
    moved = sensitivity.moved_sensitivity(h, source, (0.40, 0.80), 0.5)
    assert np.interp(0.40, phase, moved) == pytest.approx(0.5 * np.interp(0.15, phase, h),
                                                          rel=0.02)
    assert np.interp(0.80, phase, moved) == pytest.approx(0.5 * np.interp(0.65, phase, h),
                                                          rel=0.02)
    assert abs(np.interp(0.60, phase, moved)) < 1e-3 * np.max(h)
    assert abs(np.interp(0.15, phase, moved)) < 1e-3 * np.max(h)


def test_cycle_edges_need_one_edge_of_each_kind():
    phase, a, _ = ramps()
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.cycle_edges(a, 0.9)
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.cycle_edges(np.sin(4 * np.pi * phase), 0.0)
