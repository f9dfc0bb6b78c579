# ==========================================================================================
# test_regulator.py : lock-in, settling and loop-gain measurements
# ==========================================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import regulator  # noqa: E402
import startup  # noqa: E402

# ------------------------------------------------------------------------------------------
# Lock-in fit
# ------------------------------------------------------------------------------------------


def buried_tone(amplitude_pp, stop=170e-9, start=60e-9):
    """A 50 MHz tone under a larger 3 GHz ripple, a drift and an offset, on uneven steps."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(2e-12, 8e-12, size=int(stop / 4e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    tone = amplitude_pp / 2 * np.sin(2 * np.pi * 50e6 * (time - start) + 0.6)
    ring = 3e-3 * np.sign(np.sin(2 * np.pi * 3e9 * time))
    return time, 0.55 + 2e3 * (time - start) * 1e-3 + tone + ring


def test_lockin_finds_known_tone_under_ring_ripple():
    time, value = buried_tone(0.25e-3)
    found = regulator.lockin_amplitude(time, value, 50e6, 60e-9, 5)
    assert found == pytest.approx(0.25e-3, rel=0.05)


def test_lockin_tells_double_amplitude():
    time, value = buried_tone(0.5e-3)
    found = regulator.lockin_amplitude(time, value, 50e6, 60e-9, 5)
    assert found == pytest.approx(0.5e-3, rel=0.05)


def test_lockin_ignores_the_other_frequency():
    time = np.linspace(0, 160e-9, 40001)
    value = 1e-3 * np.sin(2 * np.pi * 100e6 * time)
    assert regulator.lockin_amplitude(time, value, 50e6, 60e-9, 5) < 0.03 * 2e-3


def test_lockin_phasor_gives_phase_of_cosine():
    time = np.linspace(0, 200e-9, 20001)
    value = 0.55 + 2e-3 * np.cos(2 * np.pi * 50e6 * (time - 60e-9) + 0.6)
    found = regulator.lockin_phasor(time, value, 50e6, 60e-9, 5)
    assert abs(found) == pytest.approx(2e-3, rel=1e-3)
    assert np.angle(found) == pytest.approx(0.6, abs=1e-3)
    lagging = regulator.lockin_phasor(time, 0.55 + 2e-3 * np.cos(2 * np.pi * 50e6 * (time - 60e-9) - 0.6),
                                      50e6, 60e-9, 5)
    assert np.angle(lagging) == pytest.approx(-0.6, abs=1e-3)


def test_rejection_sign_and_scale():
    assert regulator.rejection_db(10e-3, 0.25e-3) == pytest.approx(32.04, abs=0.01)
    assert regulator.rejection_db(10e-3, 0.5e-3) == pytest.approx(26.02, abs=0.01)


@pytest.mark.parametrize("time, value", [
    (np.array([]), np.array([])),
    (np.linspace(0, 1e-7, 100), np.full(99, 0.5)),
    (np.linspace(0, 1e-7, 100), np.where(np.arange(100) == 40, np.nan, 0.5)),
    (np.linspace(1e-7, 0, 100), np.full(100, 0.5)),
])
def test_lockin_refuses_garbled_input(time, value):
    with pytest.raises(regulator.MeasurementError):
        regulator.lockin_amplitude(time, value, 50e6, 0.0, 5)


def test_lockin_refuses_window_past_end():
    time, value = buried_tone(0.25e-3, stop=100e-9)
    with pytest.raises(regulator.MeasurementError):
        regulator.lockin_amplitude(time, value, 50e6, 60e-9, 5)


def test_peak_to_peak_of_known_window():
    time = np.linspace(0, 100e-9, 10001)
    value = 0.55 + np.where(time < 50e-9, 2e-3 * np.sin(2 * np.pi * 3e9 * time), 0.0)
    assert regulator.window_peak_to_peak(time, value, 0.0, 40e-9) == pytest.approx(4e-3, rel=0.01)
    assert regulator.window_peak_to_peak(time, value, 60e-9, 90e-9) == pytest.approx(0.0, abs=1e-12)


def test_peak_to_peak_refuses_empty_window():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(regulator.MeasurementError):
        regulator.window_peak_to_peak(time, np.full(101, 0.55), 200e-9, 300e-9)


# ------------------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------------------

LDO_BLOCK = """.subckt ldo vdd vss ldo_en vref ibias_ldo vreg
Xamp ldo_en ibias_ldo vref vreg gp vdd vss ldo_amp
Xpass ldo_en gp vreg vdd ldo_pass
.ends
"""


def test_open_loop_moves_only_the_feedback_input():
    amplifier = ".subckt ldo_amp en ibias vref fb gate vdd vss\n.ends\n"
    text = regulator.open_loop_ldo(LDO_BLOCK, amplifier)
    assert ".subckt ldo_open vdd vss ldo_en vref ibias_ldo vreg vfb" in text
    assert "Xamp ldo_en ibias_ldo vref vfb gp vdd vss ldo_amp" in text
    assert "Xpass ldo_en gp vreg vdd ldo_pass" in text


def test_open_loop_follows_the_amplifier_port_order():
    # with fb listed first, the node moved is the first one, which is not vreg here
    amplifier = ".subckt ldo_amp fb en ibias vref gate vdd vss\n.ends\n"
    with pytest.raises(regulator.sim.SimulationError):
        regulator.open_loop_ldo(LDO_BLOCK, amplifier)


@pytest.mark.parametrize("block, amplifier", [
    (LDO_BLOCK.replace("ldo_amp", "ldo_other"), ".subckt ldo_amp en ibias vref fb gate vdd vss\n"),
    (LDO_BLOCK, ".subckt ldo_amp en ibias vref sense gate vdd vss\n"),
    (LDO_BLOCK, ""),
])
def test_open_loop_refuses_garbled_netlist(block, amplifier):
    with pytest.raises(regulator.sim.SimulationError):
        regulator.open_loop_ldo(block, amplifier)


def two_pole_loop(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_known_loop():
    frequency = np.logspace(3, 10, 2000)
    # crossover near dc_gain * first when second is far away
    gain = two_pole_loop(frequency, 100, 1e5, 1e9)
    crossing, margin = regulator.phase_margin(frequency, gain)
    assert crossing == pytest.approx(1e7, rel=0.02)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_phase_margin_falls_with_closer_second_pole():
    frequency = np.logspace(3, 10, 2000)
    _, far = regulator.phase_margin(frequency, two_pole_loop(frequency, 100, 1e5, 1e8))
    _, near = regulator.phase_margin(frequency, two_pole_loop(frequency, 100, 1e5, 1e7))
    assert near < far
    assert near == pytest.approx(52.56, abs=1.0)


def test_phase_margin_refuses_garbled_gain():
    frequency = np.logspace(3, 10, 200)
    gain = two_pole_loop(frequency, 100, 1e5, 1e9)
    gain[50] = np.nan
    with pytest.raises(regulator.MeasurementError):
        regulator.phase_margin(frequency, gain)
    with pytest.raises(regulator.MeasurementError):
        regulator.phase_margin(frequency[::-1], two_pole_loop(frequency[::-1], 100, 1e5, 1e9))


def test_phase_margin_refuses_loop_below_unity():
    frequency = np.logspace(3, 10, 200)
    with pytest.raises(regulator.MeasurementError):
        regulator.phase_margin(frequency, two_pole_loop(frequency, 0.5, 1e5, 1e9))


# ------------------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------------------


def exponential(tau, stop=60e-6, final=0.55):
    time = np.linspace(0, stop, 60001)
    return time, final * (1 - np.exp(-time / tau))


def test_settle_time_of_exponential():
    time, value = exponential(2e-6)
    assert startup.settle_time(time, value) == pytest.approx(2e-6 * np.log(100), rel=0.01)


def test_settle_time_tells_double_time_constant():
    time, value = exponential(4e-6)
    assert startup.settle_time(time, value) == pytest.approx(4e-6 * np.log(100), rel=0.01)


def test_settle_time_of_falling_edge():
    time, value = exponential(2e-6)
    falling = 1.0 - value
    # settles to 0.45 from 1.0, so the band is 4.5 mV and the excursion 0.55 V
    assert startup.settle_time(time, falling) == pytest.approx(2e-6 * np.log(0.55 / 4.5e-3),
                                                               rel=0.01)


def test_settle_time_refuses_unsettled_waveform():
    time, value = exponential(20e-6)
    with pytest.raises(startup.MeasurementError):
        startup.settle_time(time, value)


@pytest.mark.parametrize("time, value", [
    (np.array([0.0, 1.0]), np.array([0.0, 1.0])),
    (np.linspace(0, 60e-6, 100), np.full(99, 0.5)),
    (np.linspace(0, 60e-6, 100), np.where(np.arange(100) == 3, np.inf, 0.5)),
    (np.linspace(0, 60e-6, 100), np.zeros(100)),
])
def test_settle_time_refuses_garbled_input(time, value):
    with pytest.raises(startup.MeasurementError):
        startup.settle_time(time, value)


# ------------------------------------------------------------------------------------------
# Loop gain from injected tones
# ------------------------------------------------------------------------------------------


def test_bench_tone_plan_fits_its_window():
    assert regulator.tone_plan_errors(regulator.TONE_HZ, regulator.RIPPLE_HZ,
                                      regulator.WINDOW_SECONDS) == []


@pytest.mark.parametrize("tones", [
    (12.5e6, 25e6, 87.5e6),
    (12.5e6, 87.5e6, 137.5e6),
    (12.5e6, 100e6, 162.5e6),
    (13e6, 87.5e6, 162.5e6),
    (87.5e6, 12.5e6, 162.5e6),
])
def test_tone_plan_refuses_tones_that_meet_the_ripple(tones):
    assert regulator.tone_plan_errors(tones, 50e6, 80e-9)


def tone_waveforms(loop, start=70e-9, window=80e-9, amplitude=0.4e-3):
    """vreg and vfb of a loop whose gain is given at each tone, under a 3.37 GHz ring ripple."""
    time = np.arange(0, start + window + 1e-12, 1e-12)
    ripple = 0.55 + 2e-3 * np.sin(2 * np.pi * 3.37e9 * time)
    vreg, vfb = ripple.copy(), ripple.copy()
    for index, tone in enumerate(regulator.TONE_HZ):
        gain = loop(tone)
        forward = amplitude / (1 + gain) * np.exp(0.3j * index)
        carrier = np.exp(2j * np.pi * tone * (time - start))
        vfb += np.real(forward * carrier)
        vreg += np.real(-gain * forward * carrier)
    return time, vreg, vfb


def test_tones_recover_known_loop_gain():
    def loop(frequency):
        return two_pole_loop(frequency, 300, 1e6, 600e6)
    time, vreg, vfb = tone_waveforms(loop)
    frequency, gain = regulator.loop_gain_from_tones(time, vreg, vfb, regulator.TONE_HZ,
                                                     70e-9, 80e-9, 0.4e-3)
    expected = np.array([loop(tone) for tone in regulator.TONE_HZ])
    assert np.allclose(np.abs(gain), np.abs(expected), rtol=0.02)
    assert np.allclose(np.angle(gain), np.angle(expected), atol=0.02)


def test_tones_give_phase_margin_near_the_exact_one():
    fine = np.logspace(6, 10, 4000)

    def loop(frequency):
        return two_pole_loop(frequency, 300, 1e6, 600e6)
    exact_ugf, exact_margin = regulator.phase_margin(fine, loop(fine))
    time, vreg, vfb = tone_waveforms(loop)
    frequency, gain = regulator.loop_gain_from_tones(time, vreg, vfb, regulator.TONE_HZ,
                                                     70e-9, 80e-9, 0.4e-3)
    ugf, margin = regulator.phase_margin(frequency, gain)
    assert ugf == pytest.approx(exact_ugf, rel=0.1)
    assert margin == pytest.approx(exact_margin, abs=3.0)


def test_tones_tell_a_lower_margin():
    def wide(frequency):
        return two_pole_loop(frequency, 300, 1e6, 600e6)

    def narrow(frequency):
        return two_pole_loop(frequency, 300, 1e6, 150e6)
    margins = []
    for loop in (wide, narrow):
        time, vreg, vfb = tone_waveforms(loop)
        frequency, gain = regulator.loop_gain_from_tones(time, vreg, vfb, regulator.TONE_HZ,
                                                         70e-9, 80e-9, 0.4e-3)
        margins.append(regulator.phase_margin(frequency, gain)[1])
    assert margins[1] < margins[0] - 10


def test_tones_refuse_a_missing_injection():
    time = np.linspace(0, 150e-9, 150001)
    flat = np.full_like(time, 0.55)
    with pytest.raises(regulator.MeasurementError):
        regulator.loop_gain_from_tones(time, flat, flat, regulator.TONE_HZ, 70e-9, 80e-9, 0.4e-3)


def test_tones_refuse_a_wrong_injection_amplitude():
    def loop(frequency):
        return two_pole_loop(frequency, 300, 1e6, 600e6)
    time, vreg, vfb = tone_waveforms(loop, amplitude=0.8e-3)
    with pytest.raises(regulator.MeasurementError):
        regulator.loop_gain_from_tones(time, vreg, vfb, regulator.TONE_HZ, 70e-9, 80e-9, 0.4e-3)


# ------------------------------------------------------------------------------------------
# Ring instance
# ------------------------------------------------------------------------------------------

RING_BLOCK = ".subckt ring vreg vss vctrl ring_en l0 l1 l2 l3 ck\n.ends\n"


def test_ring_instance_sets_band_bits():
    line = regulator.ring_instance(RING_BLOCK, "vring", "ring_en", band=5)
    assert line == "Xring vring 0 vctrl ring_en vdd 0 vdd 0 ck ring"
    line = regulator.ring_instance(RING_BLOCK, "vring", "ring_en", band=10)
    assert line == "Xring vring 0 vctrl ring_en 0 vdd 0 vdd ck ring"


@pytest.mark.parametrize("block, band", [
    (RING_BLOCK, 16),
    (RING_BLOCK.replace("ck", "ck trim"), 0),
    (".subckt ring vreg vss vctrl ring_en ck\n.ends\n", 0),
    ("", 0),
])
def test_ring_instance_refuses_unknown_ring(block, band):
    with pytest.raises(regulator.sim.SimulationError):
        regulator.ring_instance(block, "vring", "ring_en", band=band)
