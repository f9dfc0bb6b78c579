# ==========================================================================================
# test_ring_bands.py : band code decode of the ring netlist
# ==========================================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
# ports of each logic cell, inputs first, then its output, and the function
GATES = {
    "ring_inv":    (("a", "y"), lambda a: not a),
    "ring_nor2":   (("a", "b", "y"), lambda a, b: not (a or b)),
    "ring_nand2f": (("a", "b", "vctrl", "y"), lambda a, b: not (a and b)),
    "ring_nand2h": (("a", "b", "vctrl", "y"), lambda a, b: not (a and b)),
    "ring_nand4":  (("a", "b", "c", "d", "y"), lambda a, b, c, d: not (a and b and c and d)),
}


def load_bench():
    spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def select_gates():
    """Logic gates of the ring block as (cell, inputs, output), from its netlist."""
    gates = []
    for line in (ROOT / "spice" / "blocks" / "ring.sp").read_text().splitlines():
        tokens = line.split("$")[0].split()
        if not tokens or not tokens[0].lower().startswith("x") or tokens[-1] not in GATES:
            continue
        ports, _ = GATES[tokens[-1]]
        nets = dict(zip(ports, tokens[1:]))
        inputs = [nets[port] for port in ports if port not in ("vctrl", "y")]
        gates.append((tokens[-1], inputs, nets["y"]))
    return gates


def evaluate(gates, nets):
    nets = dict(nets)
    pending = list(gates)
    while pending:
        waiting = []
        for cell, inputs, output in pending:
            if all(net in nets for net in inputs):
                nets[output] = GATES[cell][1](*(nets[net] for net in inputs))
            else:
                waiting.append((cell, inputs, output))
        if len(waiting) == len(pending):
            raise AssertionError(f"gates with undriven inputs: {waiting}")
        pending = waiting
    return nets


bench = load_bench()


def test_code_levels_are_lsb_first():
    assert bench.code_levels(0) == (0, 0, 0, 0)
    assert bench.code_levels(1) == (1, 0, 0, 0)
    assert bench.code_levels(6) == (0, 1, 1, 0)
    assert bench.code_levels(15) == (1, 1, 1, 1)
    with pytest.raises(ValueError):
        bench.code_levels(16)
    with pytest.raises(ValueError):
        bench.code_levels(-1)


def test_band_table_never_shortens_with_code():
    length = bench.BAND_ELEMENTS
    assert len(length) == len(bench.BAND_TAPS) == 16
    assert all(later >= earlier for earlier, later in zip(length, length[1:]))
    assert length[-1] > length[0]


def tap_gates(gates):
    """Select gates by code, with the ring input of each renamed so that it can be driven alone."""
    found = {}
    rest = []
    for cell, inputs, output in gates:
        if output.startswith("t") and output[1:].isdigit():
            found[int(output[1:])] = (cell, inputs)
            rest.append((cell, [inputs[0], f"ring{output[1:]}"], output))
        else:
            rest.append((cell, inputs, output))
    return found, rest


def test_each_code_has_its_own_tap_gate_on_its_node():
    found, _ = tap_gates(select_gates())
    assert sorted(found) == list(range(16))
    for code, (cell, inputs) in found.items():
        assert inputs[1] == bench.BAND_TAPS[code]
        assert cell == "ring_nand2h"


@pytest.mark.parametrize("code", range(16))
def test_netlist_selects_the_gate_of_each_code(code):
    _, gates = tap_gates(select_gates())
    levels = {f"l{bit}": bool(level) for bit, level in enumerate(bench.code_levels(code))}
    levels["ring_en"] = True
    inputs = [f"ring{index}" for index in range(16)]
    for net in inputs:
        ones = {other: other == net for other in inputs}
        zeros = {other: other != net for other in inputs}
        selected = net == f"ring{code}"
        assert evaluate(gates, {**levels, **ones})["tap"] == selected
        assert evaluate(gates, {**levels, **zeros})["tap"] == (not selected)


def chain_enables(code):
    """Levels of the chain's gated-element enables for a code, from the netlist's decode."""
    gates = [gate for gate in select_gates()]
    levels = {f"l{bit}": bool(level) for bit, level in enumerate(bench.code_levels(code))}
    nets = evaluate([gate for gate in gates if not gate[2].startswith(("t", "or", "ors"))
                     and gate[2] not in ("tap", "n0")], levels)
    return nets


def test_chain_runs_past_the_tap_of_every_code():
    gated = {}
    for line in (ROOT / "spice" / "blocks" / "ring.sp").read_text().splitlines():
        tokens = line.split("$")[0].split()
        if tokens and tokens[-1] == "ring_delayg":
            gated[int(tokens[4][1:])] = tokens[2]
    assert gated
    for code in range(16):
        nets = chain_enables(code)
        length = int(bench.BAND_TAPS[code][1:])
        for element, enable in gated.items():
            if element <= length:
                assert nets[enable], f"code {code} stops element {element}"


def test_ring_gate_inverts_and_stops():
    gates = select_gates()
    start = [gate for gate in gates if gate[2] == "n0"]
    gates = [gate for gate in gates if gate[2] != "n0"]
    assert len(start) == 1 and sorted(start[0][1]) == ["ring_en", "tap"]
    assert evaluate(start, {"tap": True, "ring_en": True})["n0"] is False
    assert evaluate(start, {"tap": False, "ring_en": True})["n0"] is True
    assert evaluate(start, {"tap": False, "ring_en": False})["n0"] is True
    assert evaluate(start, {"tap": True, "ring_en": False})["n0"] is True


# ------------------------------------------------------------------------------------------
# Schedule of one deck
# ------------------------------------------------------------------------------------------

def pwl_points(text):
    values = text.replace("{vdd}", "1").split()
    return [(float(t), float(v)) for t, v in zip(values[::2], values[1::2])]


def level_at(points, moment):
    times = [t for t, _ in points]
    return float(np.interp(moment, times, [v for _, v in points]))


def test_code_changes_only_while_the_ring_is_stopped():
    schedule = bench.Schedule((0, 5, 15))
    enable = pwl_points(schedule.enable_pwl())
    assert [t for t, _ in enable] == sorted(t for t, _ in enable)
    for bit in range(4):
        for moment, value in pwl_points(schedule.level_pwl(bit))[1:]:
            assert level_at(enable, moment) == 0.0
    for plateau in schedule.plateaus:
        assert level_at(enable, plateau.start) == 1.0
        assert level_at(enable, plateau.stop - 1e-12) == 1.0
    codes = [plateau.code for plateau in schedule.plateaus]
    assert codes == [0] * 3 + [5] * 2 + [15] * 3
    assert schedule.stop >= schedule.plateaus[-1].stop


def test_signoff_run_takes_the_ends_and_the_end_bands_at_the_preset():
    schedule = bench.Schedule(range(16))
    for code in range(16):
        volts = [plateau.vctrl for plateau in schedule.plateaus if plateau.code == code]
        if code in (0, 15):
            assert volts == [0.45, 0.30, 0.15]
        else:
            assert volts == [0.45, 0.15]


def test_curves_take_seven_points_from_the_top():
    schedule = bench.Schedule((2, 11), points=bench.curve_points)
    volts = [plateau.vctrl for plateau in schedule.plateaus]
    assert volts == [0.45, 0.40, 0.35, 0.30, 0.25, 0.20, 0.15] * 2
    enable = pwl_points(schedule.enable_pwl())
    for plateau in schedule.plateaus:
        assert level_at(enable, plateau.stop - 1e-12) == 1.0


def test_vctrl_holds_each_point_over_its_plateau():
    for points in (bench.signoff_points, bench.curve_points):
        schedule = bench.Schedule((0, 3, 9), points=points)
        vctrl = pwl_points(schedule.vctrl_pwl())
        for plateau in schedule.plateaus:
            assert level_at(vctrl, plateau.start) == pytest.approx(plateau.vctrl)
            assert level_at(vctrl, plateau.stop - 1e-12) == pytest.approx(plateau.vctrl)
        # the first point is held from the stop, so it starts with no step
        first = schedule.plateaus[0]
        assert level_at(vctrl, first.start - bench.EDGE_SECONDS - 1e-12) == first.vctrl


# ------------------------------------------------------------------------------------------
# Figures on known bands
# ------------------------------------------------------------------------------------------

def known_bands(gain=1.0, ratio=1.08, top=4.0e9, points=bench.curve_points):
    bands = []
    for code in range(16):
        band = bench.Band(code)
        volts = np.asarray(points(code))
        band.volts = list(volts)
        band.frequencies = top / ratio ** code * np.exp(gain * (volts - 0.30))
        band.currents = list(band.frequencies * 0.3e-12)
        band.vregs = [0.55] * len(volts)
        band.vrefs = [0.55] * len(volts)
        band.sort()
        bands.append(band)
    return bands


def test_figures_of_known_bands():
    result = bench.figures(known_bands(), 0.70, curves=True)
    assert result["fmax_ghz"] == pytest.approx(4.0 * np.exp(0.15))
    assert result["fmin_ghz"] == pytest.approx(4.0 / 1.08 ** 15 * np.exp(-0.15))
    assert result["overlap_min_pct"] == pytest.approx(100 * (1 - 1.08 * np.exp(-0.30)))
    assert result["reach_high_pct_b7"] == pytest.approx(100 * (np.exp(0.15) - 1))
    assert result["reach_low_pct_b7"] == pytest.approx(100 * (1 - np.exp(-0.15)))
    assert result["step_max_pct"] == pytest.approx(8.0)
    # the secant of an exponential over the mean frequency reads a little below its exponent
    assert 0.999 < result["kvco_norm_min"] <= result["kvco_norm_max"] < 1.0
    # the slope at the preset between 0.25 and 0.35 V of exp(v - 0.30) is sinh(0.05) / 0.05
    assert result["kvco_preset_min"] == pytest.approx(np.sinh(0.05) / 0.05)
    # 0.3 mA per GHz, read at 3 GHz
    assert result["current_3ghz_ma"] == pytest.approx(0.9)
    assert result["headroom_mv"] == pytest.approx(150.0)
    assert result["f_preset_fast_ghz"] == pytest.approx(4.0)
    assert result["f_preset_slow_ghz"] == pytest.approx(4.0 / 1.08 ** 15)


def test_signoff_figures_come_from_the_ends_alone():
    curves = bench.figures(known_bands(), 0.70, curves=True)
    ends = bench.figures(known_bands(points=bench.signoff_points), 0.70)
    assert set(ends) == {"fmin_ghz", "fmax_ghz", "overlap_min_pct", "vref_v", "vreg_v",
                         "headroom_mv", "f_preset_fast_ghz", "f_preset_slow_ghz",
                         "preset_margin_fast_pct", "preset_margin_slow_pct"}
    for name, value in ends.items():
        assert value == pytest.approx(curves[name])


def test_gain_of_a_steeper_band_reads_higher():
    bands = known_bands()
    volts = np.asarray(bands[4].volts)
    bands[4].frequencies = bands[4].frequencies * np.exp(0.3 * (volts - 0.30))
    result = bench.figures(bands, 0.70, curves=True)
    assert result["kvco_min_b4"] == pytest.approx(1.3, rel=2e-3)
    assert result["kvco_norm_max"] == pytest.approx(result["kvco_max_b4"])
    assert result["kvco_max_b3"] < 1.0


def test_signoff_figures_refuse_a_band_without_its_ends():
    bands = known_bands(points=bench.signoff_points)
    del bands[6].volts[0]
    bands[6].frequencies = bands[6].frequencies[1:]
    with pytest.raises(bench.measure.MeasurementError):
        bench.figures(bands, 0.70)


def test_curve_figures_refuse_a_signoff_run():
    with pytest.raises(bench.measure.MeasurementError):
        bench.figures(known_bands(points=bench.signoff_points), 0.70, curves=True)


def test_current_is_read_from_the_band_nearest_its_preset():
    bands = known_bands()
    for band in bands:
        band.currents = [band.code * 1e-3] * len(band.volts)
    code, current, _ = bench.current_at(bands, 3.0e9)
    assert abs(np.log(bands[code].at(0.30) / 3.0e9)) <= np.log(1.08) / 2 + 1e-9
    assert current == pytest.approx(code * 1e-3)


def test_figures_refuse_a_band_faster_than_the_one_before():
    # a restart that left three edges in the ring runs at three times its frequency
    for points in (bench.signoff_points, bench.curve_points):
        bands = known_bands(points=points)
        bands[9].frequencies = 3 * bands[9].frequencies
        with pytest.raises(bench.measure.MeasurementError):
            bench.figures(bands, 0.70)


def test_figures_need_every_code():
    with pytest.raises(bench.measure.MeasurementError):
        bench.figures(known_bands()[:15], 0.70)


# ------------------------------------------------------------------------------------------
# Plateau timing
# ------------------------------------------------------------------------------------------

def test_plateaus_hold_an_edge_and_a_period_at_the_slowest_corner():
    # the slowest corner of each process against tt, from the bench's own runs
    slowest = {"ss": 1.18, "tt": 1.0, "ff": 0.915}
    for process, factor in slowest.items():
        schedule = bench.Schedule(range(16), bench.PACE[process])
        for plateau in schedule.plateaus:
            period = factor / (bench.GUESS_GHZ[plateau.code] * 1e9)
            period /= bench.SPEED_UP[plateau.vctrl]
            assert plateau.stop - plateau.start - bench.SETTLE_SECONDS >= 1.6 * period


def test_slow_process_stretches_every_plateau():
    def timed(plateau):
        return plateau.stop - plateau.start - bench.SETTLE_SECONDS + bench.EDGE_SECONDS

    slow = bench.Schedule((4,), bench.PACE["ss"]).plateaus
    typical = bench.Schedule((4,), bench.PACE["tt"]).plateaus
    for first, second in zip(slow, typical):
        assert timed(first) == pytest.approx(bench.PACE["ss"] * timed(second), rel=1e-9)


def test_pace_refuses_an_unknown_process():
    assert bench.pace("ss_hot") == bench.PACE["ss"]
    with pytest.raises(bench.measure.MeasurementError):
        bench.pace("nokit_hot")


# ------------------------------------------------------------------------------------------
# Step study
# ------------------------------------------------------------------------------------------

CASES = ROOT / "tests" / "cases"


def test_ring_limits_keep_only_ring_rows():
    limits = bench.ring_limits(CASES / "ring_limits.toml")
    assert limits == {"fmin_ghz": ("max", 1.5), "overlap_min_pct": ("min", 5.0)}


def test_ring_limits_of_the_project_name_the_three_rows():
    limits = bench.ring_limits()
    assert set(limits) == {"fmin_ghz", "fmax_ghz", "overlap_min_pct"}


def test_ring_limits_refuse_a_garbled_or_empty_file():
    with pytest.raises(Exception):
        bench.ring_limits(CASES / "ring_limits_garbled.toml")
    with pytest.raises(bench.measure.MeasurementError):
        bench.ring_limits(CASES / "ring_limits_other.toml")
    with pytest.raises(OSError):
        bench.ring_limits(CASES / "ring_limits_missing.toml")


def test_least_overlap_names_its_pair():
    bands = known_bands()
    # band 6 is pulled down, so it overlaps band 5 least
    bands[6].frequencies = bands[6].frequencies * 0.97
    low, high, overlap = bench.least_overlap(bands)
    assert (low, high) == (5, 6)
    ranges = [(np.min(band.frequencies), np.max(band.frequencies)) for band in bands]
    assert overlap == pytest.approx(np.min(bench.measure.band_overlaps(ranges)))
    bands = known_bands()
    bands[11].frequencies = bands[11].frequencies * 1.03
    assert bench.least_overlap(bands)[:2] == (11, 12)


def test_periods_of_a_signoff_run_cover_every_plateau():
    bands = known_bands(points=bench.signoff_points)
    periods = bench.band_periods(bands)
    assert len(periods) == 14 * 2 + 2 * 3
    assert periods[0] == pytest.approx(1 / bands[0].frequencies[0])
    assert periods[-1] == pytest.approx(1 / bands[15].frequencies[-1])
    # every period a whole number of 4 ps steps reads as locked to the step
    for band in bands:
        band.frequencies = 1 / (4e-12 * np.round(1 / band.frequencies / 4e-12))
    assert bench.measure.grid_share(bench.band_periods(bands), 4e-12) == 1.0
    assert bench.measure.grid_share(bench.band_periods(bands), 3.3e-12) < 0.5


def test_frequency_move_takes_the_largest_either_way():
    coarse = known_bands(points=bench.signoff_points)
    fine = known_bands(points=bench.signoff_points)
    coarse[3].frequencies = coarse[3].frequencies * np.array([0.995, 1.0])
    coarse[9].frequencies = coarse[9].frequencies * np.array([1.0, 1.008])
    move, code, vctrl = bench.frequency_move(coarse, fine)
    assert (code, vctrl) == (9, 0.45)
    assert move == pytest.approx(0.8)
    move, code, vctrl = bench.frequency_move(fine, coarse)
    assert (code, vctrl) == (9, 0.45)
    assert move == pytest.approx(100 * (1 / 1.008 - 1) * -1)


def test_frequency_move_needs_the_same_plateaus():
    coarse, fine = known_bands(), known_bands()
    with pytest.raises(bench.measure.MeasurementError):
        bench.frequency_move(coarse, fine[::-1])
    with pytest.raises(bench.measure.MeasurementError):
        bench.frequency_move(coarse, known_bands(points=bench.signoff_points))
    with pytest.raises(bench.measure.MeasurementError):
        bench.frequency_move(coarse, fine[:15])


def test_frequency_figures_move_in_percent_of_the_finer_step():
    coarse = {"fmin_ghz": 0.99, "fmax_ghz": 4.0, "overlap_min_pct": 11.0}
    fine = {"fmin_ghz": 1.0, "fmax_ghz": 3.99, "overlap_min_pct": 12.0}
    moves = bench.frequency_figure_moves(coarse, fine)
    assert set(moves) == {"fmin_ghz", "fmax_ghz"}
    assert moves["fmin_ghz"] == pytest.approx(1.0)
    assert moves["fmax_ghz"] == pytest.approx(100 * (4.0 / 3.99 - 1))
    assert bench.frequency_figure_moves(fine, coarse)["fmin_ghz"] == pytest.approx(
        100 * (1 / 0.99 - 1))


def test_frequency_figures_refuse_a_missing_or_garbled_figure():
    with pytest.raises(bench.measure.MeasurementError):
        bench.frequency_figure_moves({"fmin_ghz": 1.0}, {})
    with pytest.raises(bench.measure.MeasurementError):
        bench.frequency_figure_moves({"fmin_ghz": 1.0}, {"fmin_ghz": float("nan")})
    with pytest.raises(bench.measure.MeasurementError):
        bench.frequency_figure_moves({"overlap_min_pct": 1.0}, {"overlap_min_pct": 1.0})
