# ==========================================================================================
# test_model_bench.py : parsing, lock points and worst-case picks of the model bench
# ==========================================================================================

import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
decks = sys.modules["model_decks"]


# ------------------------------------------------------------------------------------------
# Filter values and header
# ------------------------------------------------------------------------------------------

def test_filter_values_at_corner_scale():
    values = decks.filter_values(CASES / "model_lpf.sp", {"r_scale": 1.2, "c_scale": 0.8})
    assert values["r_ohm"] == pytest.approx(1200.0)
    assert values["c1_f"] == pytest.approx(120e-12)
    assert values["c2_f"] == pytest.approx(2e-12)


def test_filter_without_scale_fails(tmp_path):
    text = (CASES / "model_lpf.sp").read_text().replace("{150p*c_scale}", "150p")
    path = tmp_path / "lpf.sp"
    path.write_text(text)
    with pytest.raises(decks.BenchError):
        decks.filter_values(path, {"r_scale": 1.0, "c_scale": 1.0})


def test_filter_missing_capacitor_fails(tmp_path):
    text = "\n".join(line for line in (CASES / "model_lpf.sp").read_text().splitlines()
                     if not line.startswith("C2"))
    path = tmp_path / "lpf.sp"
    path.write_text(text)
    with pytest.raises(decks.BenchError):
        decks.filter_values(path, {"r_scale": 1.0, "c_scale": 1.0})


def test_header_scales(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 105\n.param vdd=0.665\n.param r_scale=1.2\n.param c_scale=1.2\n")
    assert decks.header_params(path) == {"r_scale": 1.2, "c_scale": 1.2}
    path.write_text(".param r_scale=1.2\n")
    with pytest.raises(decks.BenchError):
        decks.header_params(path)


@pytest.mark.parametrize("text, value", [("1k", 1e3), ("2.5p", 2.5e-12), ("1meg", 1e6), ("150", 150.0)])
def test_spice_values(text, value):
    assert decks.parse_value(text) == pytest.approx(value)


def test_garbled_spice_value_fails():
    with pytest.raises(decks.BenchError):
        decks.parse_value("1kk")


# ------------------------------------------------------------------------------------------
# Worst cases and band choice
# ------------------------------------------------------------------------------------------

def test_worst_in_both_orders():
    first = dict(bandwidth=4e6, margin=62.0)
    second = dict(bandwidth=15e6, margin=55.0)
    for cases in ([first, second], [second, first]):
        assert bench.worst(cases) == (4e6, 15e6, 55.0)


def test_worst_of_nothing_fails():
    with pytest.raises(decks.BenchError):
        bench.worst([])
    with pytest.raises(decks.BenchError):
        bench.worst_cases([])


def test_worst_cases_are_named_in_both_orders():
    low = dict(ratio=6, code=10, bandwidth=4e6, margin=66.0)
    high = dict(ratio=12, code=1, bandwidth=19e6, margin=58.0)
    middle = dict(ratio=9, code=5, bandwidth=9e6, margin=71.0)
    for cases in ([low, high, middle], [middle, high, low]):
        named = bench.worst_cases(cases)
        assert named["bandwidth low"] is low
        assert named["bandwidth high"] is high
        assert named["phase margin"] is high


def counts_rows(counts, ratio):
    """Sixteen rows whose preset frequency gives the window counts at one ratio."""
    return [[count * ratio * bench.FREF / bench.WINDOW * scale for scale in (0.8, 1.0, 1.2)]
            for count in counts]


PLANT = {"fref_hz": bench.FREF, "icp_unit_a": 20e-6, "r_ohm": 1e3, "c1_f": 150e-12,
         "c2_f": 2.5e-12, "vctrl_min_v": 0.05, "vctrl_max_v": 0.6, "vctrl_v": [0.15, 0.30, 0.45],
         "vpre_v": 0.30, "ring_start_s": 0.5e-9}
# at N = 8, band 5 reads 32 or 33 and band 4 reads 33 or 34: a tie that the faster band keeps
COUNTS = [45, 43, 41, 39, 33.4, 32.3, 29.5, 28, 27, 26, 25, 24, 23, 22, 21, 20]


def test_band_cases_hold_the_allowed_set_and_the_rtl_pick():
    params = dict(PLANT, freq_hz=counts_rows(COUNTS, 8))
    for pick in (4, 5):
        pairs, strays = bench.band_cases(params, {8: pick})
        assert [code for ratio, code in pairs if ratio == 8] == [4, 5]
        assert strays == []


def test_an_rtl_pick_outside_the_allowed_set_is_kept_and_reported():
    params = dict(PLANT, freq_hz=counts_rows(COUNTS, 8))
    pairs, strays = bench.band_cases(params, {8: 6})
    assert [code for ratio, code in pairs if ratio == 8] == [4, 5, 6]
    assert len(strays) == 1 and "band 6" in strays[0]


def test_a_ratio_without_an_rtl_lock_keeps_the_allowed_set():
    params = dict(PLANT, freq_hz=counts_rows(COUNTS, 8))
    pairs, strays = bench.band_cases(params, {})
    assert [code for ratio, code in pairs if ratio == 8] == [4, 5]
    assert strays == []


def test_band_cases_refuse_a_garbled_table():
    params = dict(PLANT, freq_hz=counts_rows(COUNTS[:15], 8))
    with pytest.raises(decks.BenchError):
        bench.band_cases(params, {8: 5})


# ------------------------------------------------------------------------------------------
# Bands that the BAND override can hold
# ------------------------------------------------------------------------------------------

def span_rows(spans):
    """Sixteen rows whose 0.15 and 0.45 V ends are the given GHz spans."""
    return [[low * 1e9, 0.5 * (low + high) * 1e9, high * 1e9] for low, high in spans]


# N = 6 wants 1.5 GHz and N = 12 wants 3.0 GHz
SPANS = [(3.10, 4.00), (2.90, 3.70), (2.60, 3.40), (2.30, 3.00), (2.05, 2.70), (1.85, 2.45),
         (1.70, 2.20), (1.55, 2.05), (1.45, 1.90), (1.35, 1.78), (1.27, 1.66), (1.20, 1.56),
         (1.14, 1.49), (1.08, 1.41), (1.00, 1.31), (0.93, 1.22)]


def test_held_sets_take_every_band_whose_span_holds_the_target():
    sets = bench.held_sets(span_rows(SPANS), set(range(16)))
    assert sets[6] == [8, 9, 10, 11]
    assert sets[12] == [1, 2, 3]
    # a band whose span ends exactly on the target holds it
    assert 3 in sets[12] and 12 not in sets[6]


def test_held_sets_widen_only_fitted_rows():
    rows = span_rows(SPANS)
    measured = set(range(16)) - {12}
    assert 12 not in bench.held_sets(rows, measured)[6]
    assert 12 in bench.held_sets(rows, measured, 0.05)[6]
    assert 0 not in bench.held_sets(rows, set(range(16)), 0.05)[12]


def test_held_sets_refuse_a_garbled_table():
    rows = span_rows(SPANS)
    with pytest.raises(decks.BenchError):
        bench.held_sets(rows[:15], set(range(15)))
    rows[4] = [2.7e9, 2.4e9, 2.05e9]
    with pytest.raises(decks.BenchError):
        bench.held_sets(rows, set(range(16)))
    rows[4] = [2.05e9, float("nan"), 2.7e9]
    with pytest.raises(decks.BenchError):
        bench.held_sets(rows, set(range(16)))


def test_held_cases_keep_measured_bands_only():
    params = dict(PLANT, freq_hz=span_rows(SPANS), measured_codes=[1, 2, 8, 9, 10])
    pairs = bench.held_cases(params)
    assert [code for ratio, code in pairs if ratio == 6] == [8, 9, 10]
    assert [code for ratio, code in pairs if ratio == 12] == [1, 2]


def test_ring_table_measures_every_band_that_can_lock(monkeypatch):
    # the bands as true 1/(2 (L de + fs)) rows, so that fitting two of them predicts the rest
    lengths = np.array(bench.ring.BAND_ELEMENTS)
    de, fs = np.array([14.0, 11.9, 10.7]) * 1e-12, np.array([33.0, 28.0, 25.0]) * 1e-12
    truth = 1 / (2 * (lengths[:, None] * de[None, :] + fs[None, :]))
    measured = []

    def run_band(ctx, code, guess, step, tag):
        measured.append(code)
        return decks.Band(code, truth[code], 0.30, 1e-3, 0.4e-9)

    monkeypatch.setattr(bench, "run_band", run_band)
    monkeypatch.setattr(bench, "MODEL_WORKERS", 1)
    ctx = type("Ctx", (), {"corner": "tt"})()
    base = {key: PLANT[key] for key in ("fref_hz", "icp_unit_a", "r_ohm", "c1_f", "c2_f",
                                        "vctrl_min_v", "vctrl_max_v")}
    bands, rows = bench.ring_table(ctx, base)
    held = bench.held_sets(truth, set(range(16)))
    wanted = {code for codes in held.values() for code in codes}
    assert wanted <= set(bands) and len(measured) == len(set(measured))
    assert np.allclose(rows, truth, rtol=1e-9)

    # without the override only the bands that search may keep are measured
    measured.clear()
    bands, _ = bench.ring_table(ctx, base, held=False)
    searched = {code for _, allowed in bench.search_sets(bench.plant_params(
        bands, truth.tolist(), base)).values() for code in allowed}
    assert searched <= set(bands) and not wanted <= set(bands)


class FixedLock:
    def __init__(self, code, vctrl, slope, target):
        self.code, self.vctrl, self.slope, self.target = code, vctrl, slope, target
        self.table, self.runs = vctrl, 1


def test_loop_cases_name_what_holds_each_band():
    vctrl = np.array([0.15, 0.30, 0.45])
    currents = {tag: np.full(3, 20e-6 * ratio) for tag, ratio in
                (("u6", 6), ("d6", 6), ("u12", 12), ("d12", 12))}
    passives = {"r_ohm": 680.0, "c1_f": 166e-12, "c2_f": 2.5e-12}
    locks = {(6, 9): FixedLock(9, 0.25, 2.0e9, 1.5e9), (6, 10): FixedLock(10, 0.33, 1.4e9, 1.5e9),
             (6, 11): FixedLock(11, 0.44, 0.6e9, 1.5e9)}
    cases = bench.loop_cases(locks, {6: 9}, vctrl, currents, passives, {(6, 9), (6, 10)})
    assert [case["held"] for case in cases] == ["RTL", "search", "override"]
    # the override's flat top gives the lowest bandwidth and phase margin
    named = bench.worst_cases(cases)
    assert named["bandwidth low"]["code"] == 11 and named["phase margin"]["code"] == 11
    assert named["bandwidth high"]["code"] == 9
    figures = bench.case_figures(cases)
    assert figures["cases"] == 3 and figures["override_cases"] == 1
    assert (figures["bw_min_band"], figures["bw_min_override"]) == (11, 1)
    assert figures["pm_min_vctrl_v"] == pytest.approx(0.44)
    assert (figures["bw_max_ratio"], figures["bw_max_band"], figures["bw_max_override"]) == (6, 9, 0)
    assert figures["bw_max_kvco_per_v"] == pytest.approx(2.0e9 / 1.5e9)


def test_lock_point_and_gain():
    band = decks.Band(3, [2.0e9, 2.5e9, 3.0e9], 0.3, 1e-3, 0.4e-9)
    assert band.lock_point(2.75e9) == pytest.approx(0.375, abs=1e-4)
    assert band.gain(0.3) == pytest.approx(1e9 / 0.3, rel=1e-9)
    assert band.lock_point(3.1e9) is None


def test_pump_current_blends_the_measured_ratios():
    vctrl = np.array([0.15, 0.30, 0.45])
    currents = {"u6": np.full(3, 120e-6), "d6": np.full(3, 120e-6),
                "u12": np.full(3, 252e-6), "d12": np.full(3, 228e-6)}
    icp, mismatch = decks.pump_current(vctrl, currents, 12, 0.3)
    assert icp == pytest.approx(240e-6)
    assert mismatch == pytest.approx(0.1)
    assert decks.pump_current(vctrl, currents, 6, 0.3)[0] == pytest.approx(120e-6)


# ------------------------------------------------------------------------------------------
# Ring deck
# ------------------------------------------------------------------------------------------

class DeckContext:
    directory = pathlib.Path("/nowhere")

    def includes(self, *blocks):
        return "\n".join(f'.include "{block}.sp"' for block in blocks)


def code_sources(text):
    return {line.split()[0]: " ".join(line.split()[3:]) for line in text.splitlines()
            if line.startswith("Vl")}


def test_ring_deck_sets_its_code_after_the_operating_point():
    sources = code_sources(decks.ring_deck(DeckContext(), 13, "0 0.3", 5e-9, 1e-12))
    step = f"pwl(0 0 {decks.CODE_SWITCH:.4g} 0 {decks.CODE_SWITCH + 20e-12:.4g} {{vdd}})"
    assert sources == {"Vl0": step, "Vl1": "0", "Vl2": step, "Vl3": step}
    assert decks.CODE_SWITCH + 20e-12 < decks.RESTART


def test_ring_deck_code_zero_holds_every_bit_low():
    sources = code_sources(decks.ring_deck(DeckContext(), 0, "0 0.3", 5e-9, 1e-12))
    assert set(sources.values()) == {"0"}


# ------------------------------------------------------------------------------------------
# Halving study
# ------------------------------------------------------------------------------------------

def test_model_limits_from_file():
    limits = decks.model_limits(CASES / "model_limits.toml")
    assert limits == {"lock_time_us": (None, 3.0), "bw_min_mhz": (3, None),
                      "bw_max_mhz": (None, 20), "pm_min_deg": (50, None)}


def test_jitter_limits_from_file():
    limits = decks.model_limits(CASES / "model_limits.toml", "jitter", decks.JITTER_FIGURES)
    assert limits == {"rj_rms_ps": (None, 4)}


def test_model_limits_missing_row_fails(tmp_path):
    text = (CASES / "model_limits.toml").read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace("model.pm_min_deg", "model.other"))
    with pytest.raises(decks.BenchError):
        decks.model_limits(path)
    path.write_text(text.replace("jitter.rj_rms_ps", "model.rj_rms_ps"))
    with pytest.raises(decks.BenchError):
        decks.model_limits(path, "jitter", decks.JITTER_FIGURES)


def test_model_limits_garbled_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nfigure = jitter.rj_rms_ps\n")
    with pytest.raises(decks.BenchError):
        decks.model_limits(path)
    with pytest.raises(decks.BenchError):
        decks.model_limits(path, "jitter", decks.JITTER_FIGURES)
    with pytest.raises(decks.BenchError):
        decks.model_limits(tmp_path / "absent.toml")


def test_margin_to_either_limit():
    assert decks.margin_to((3, None), 4.6) == pytest.approx(1.6)
    assert decks.margin_to((None, 4), 1.5) == pytest.approx(2.5)
    assert decks.margin_to((3, 20), 18.0) == pytest.approx(2.0)
    assert decks.margin_to((3, 20), 5.0) == pytest.approx(2.0)
    assert decks.margin_to((50, None), 45.0) == pytest.approx(-5.0)
    with pytest.raises(decks.BenchError):
        decks.margin_to((None, 4), float("nan"))


def test_study_rows_judge_each_move_by_its_margin():
    limits = {"pm_min_deg": (50, None), "rj_rms_ps": (None, 4)}
    chosen = {"pm_min_deg": 60.0, "rj_rms_ps": 2.0}
    # pm margin 10 deg allows less than 1 deg; rj margin 2 ps allows less than 0.2 ps
    rows = decks.study_rows(limits, chosen, {"pm_min_deg": 60.9, "rj_rms_ps": 2.25})
    verdicts = {row[0]: row[-1] for row in rows}
    assert verdicts == {"pm_min_deg": True, "rj_rms_ps": False}
    moves = {row[0]: row[3] for row in rows}
    assert moves["rj_rms_ps"] == pytest.approx(0.25)
    rows = decks.study_rows(limits, chosen, {"pm_min_deg": 58.9, "rj_rms_ps": 1.85})
    verdicts = {row[0]: row[-1] for row in rows}
    assert verdicts == {"pm_min_deg": False, "rj_rms_ps": True}


def test_study_row_that_misses_its_limit_never_converges():
    rows = decks.study_rows({"rj_rms_ps": (None, 4)}, {"rj_rms_ps": 4.5}, {"rj_rms_ps": 4.5})
    assert rows[0][-1] is False


def test_study_rows_without_halved_figure_fail():
    with pytest.raises(decks.BenchError):
        decks.study_rows({"rj_rms_ps": (None, 4)}, {"rj_rms_ps": 2.0}, {})


def test_frequency_move_is_the_largest_of_the_common_bands():
    first = {1: decks.Band(1, [2.0e9, 2.5e9, 3.0e9], 0.3, 1e-3, 0.4e-9),
             2: decks.Band(2, [1.0e9, 1.5e9, 2.0e9], 0.3, 1e-3, 0.4e-9)}
    second = {1: decks.Band(1, [2.0e9, 2.5e9, 3.006e9], 0.3, 1e-3, 0.4e-9),
              2: decks.Band(2, [0.99e9, 1.5e9, 2.0e9], 0.3, 1e-3, 0.4e-9),
              3: decks.Band(3, [5e9, 6e9, 7e9], 0.3, 1e-3, 0.4e-9)}
    assert decks.frequency_move(first, second) == pytest.approx(0.01)
    assert decks.frequency_move(second, first) == pytest.approx(0.01 / 0.99)
    with pytest.raises(decks.BenchError):
        decks.frequency_move(first, {3: second[3]})


# ------------------------------------------------------------------------------------------
# Lock points from plateau decks
# ------------------------------------------------------------------------------------------

def test_edge_frequency_of_a_known_clock_uses_rising_and_falling_pairs():
    time = np.arange(0, 3e-9, 0.5e-12)
    # 2.5 GHz, high for 40 % of a cycle
    wave = np.where((time * 2.5e9) % 1 < 0.4, 0.5, 0.0)
    frequency, span = decks.edge_frequency(time, wave, 0.25, 0.1e-9, 1.3e-9)
    assert frequency == pytest.approx(2.5e9, rel=2e-3)
    assert span[1] - span[0] == pytest.approx(0.8e-9, rel=2e-3)
    with pytest.raises(decks.BenchError):
        decks.edge_frequency(time, wave, 0.25, 0.1e-9, 0.3e-9)
    with pytest.raises(decks.BenchError):
        decks.edge_frequency(time, np.zeros_like(time), 0.25, 0.1e-9, 2e-9)


def s_curve(vctrl):
    return 2.6e9 + 0.6e9 * np.tanh((np.asarray(vctrl) - 0.28) / 0.09)


def s_slope(vctrl):
    return 0.6e9 / 0.09 / np.cosh((vctrl - 0.28) / 0.09) ** 2


def pwl_of(text):
    line = next(line for line in text.splitlines() if line.startswith("Vctl"))
    values = [float(value) for value in line[line.index("(") + 1:line.rindex(")")].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def synthetic_ring(curve, calls):
    """A stand-in for run_ring: a clock whose frequency follows vctrl through curve."""
    def run(ctx, name, text, stop):
        calls.append((name, text))
        time = np.arange(0, stop, 0.25e-12)
        moments, levels = pwl_of(text)
        vctrl = np.interp(time, moments, levels)
        rate = np.where(time > decks.RESTART, curve(vctrl), 0.0)
        phase = np.concatenate(([0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))))
        values = np.zeros((len(time), 9))
        values[:, 0] = 0.28 + 0.28 * np.sin(2 * np.pi * phase) * (time > decks.RESTART)
        values[:, 1] = 0.56
        values[:, 3] = 1e-3 + 1e-3 * vctrl
        values[:, 8] = vctrl
        return time, values
    return run


def coarse_band(code, curve):
    return decks.Band(code, [float(curve(v)) for v in decks.VCTRL_POINTS], 0.3, 1e-3, 0.4e-9)


def test_lock_deck_times_each_plateau_after_it_settles(monkeypatch):
    calls = []
    monkeypatch.setattr(decks, "run_ring", synthetic_ring(s_curve, calls))
    band = coarse_band(3, s_curve)
    found = decks.run_lock_deck(DeckContext(), band, {"a": 0.26, "b": 0.36})
    assert len(calls) == 1
    for key, centre in (("a", 0.26), ("b", 0.36)):
        points, current = found[key]
        assert sorted(points) == list(decks.tuning.span_points(centre))
        for volt, frequency in points.items():
            assert frequency == pytest.approx(float(s_curve(volt)), rel=1e-4)
        assert current == pytest.approx(1e-3 + 1e-3 * centre, rel=1e-6)


def test_lock_points_on_an_s_curve_give_the_local_slope(monkeypatch):
    calls = []
    monkeypatch.setattr(decks, "run_ring", synthetic_ring(s_curve, calls))
    target = float(s_curve(0.25))
    # the coarse parabola puts this lock point more than 10 mV off, so a second deck runs
    band = coarse_band(4, s_curve)
    assert abs(band.lock_point(target) - 0.25) > 0.01
    monkeypatch.setattr(decks, "FREF", target / 12)
    locks = decks.lock_points(DeckContext(), {4: band}, [(12, 4)])
    lock = locks[(12, 4)]
    assert lock.runs == 2 and [name for name, _ in calls] == ["lock4", "lock4_again"]
    assert lock.vctrl == pytest.approx(0.25, abs=1e-3)
    assert lock.slope == pytest.approx(float(s_slope(0.25)), rel=0.02)
    assert lock.frequency(lock.vctrl) == pytest.approx(target, rel=1e-4)


def test_lock_points_on_a_straight_band_need_one_deck(monkeypatch):
    calls = []
    line = lambda v: 2.0e9 + 3.0e9 * np.asarray(v)
    monkeypatch.setattr(decks, "run_ring", synthetic_ring(line, calls))
    monkeypatch.setattr(decks, "FREF", float(line(0.33)) / 12)
    locks = decks.lock_points(DeckContext(), {2: coarse_band(2, line)}, [(12, 2)])
    assert len(calls) == 1 and locks[(12, 2)].runs == 1
    assert locks[(12, 2)].slope == pytest.approx(3.0e9, rel=0.005)


def test_a_lock_point_that_escapes_twice_fails(monkeypatch):
    calls = []
    monkeypatch.setattr(decks, "run_ring", synthetic_ring(s_curve, calls))
    monkeypatch.setattr(decks, "FREF", float(s_curve(0.25)) / 12)
    monkeypatch.setattr(decks.tuning, "recentre", lambda points, target: sorted(points)[1])
    with pytest.raises(decks.BenchError):
        decks.lock_points(DeckContext(), {4: coarse_band(4, s_curve)}, [(12, 4)])
    assert len(calls) == 2


def test_a_band_that_cannot_reach_its_target_fails(monkeypatch):
    monkeypatch.setattr(decks, "run_ring", synthetic_ring(s_curve, []))
    monkeypatch.setattr(decks, "FREF", 4.0e9 / 12)
    with pytest.raises(decks.BenchError):
        decks.lock_points(DeckContext(), {4: coarse_band(4, s_curve)}, [(12, 4)])
    with pytest.raises(decks.BenchError):
        decks.lock_points(DeckContext(), {4: coarse_band(4, s_curve)}, [(12, 5)])


def test_an_override_lock_outside_the_control_range_is_left_out(monkeypatch):
    # a straight band that reaches 3.0 GHz at 0.448 V by its table but 0.458 V in its decks
    table = lambda v: 2.0e9 + 1.0e9 * (np.asarray(v) - 0.15) / 0.298
    truth = lambda v: 2.0e9 + 1.0e9 * (np.asarray(v) - 0.15) / 0.308
    monkeypatch.setattr(decks, "run_ring", synthetic_ring(truth, []))
    monkeypatch.setattr(decks, "FREF", 3.0e9 / 12)
    band = coarse_band(3, table)
    assert band.lock_point(3.0e9) is not None
    assert decks.lock_points(DeckContext(), {3: band}, [(12, 3)], optional={(12, 3)}) == {}
    with pytest.raises(decks.BenchError):
        decks.lock_points(DeckContext(), {3: band}, [(12, 3)])


def test_shape_offset_needs_two_spread_cases_and_fits_a_line():
    assert decks.shape_offset([(0.23, 0.25)]) is None
    assert decks.shape_offset([(0.30, 0.31), (0.305, 0.31), (0.31, 0.31)]) is None
    offset = decks.shape_offset([(0.23, 0.25), (0.30, 0.30), (0.37, 0.35)])
    assert offset(0.23) == pytest.approx(0.02)
    assert offset(0.335) == pytest.approx(-0.01)
    # never more than twice the span
    assert offset(0.0) == pytest.approx(2 * decks.tuning.SPAN)


def test_shape_offset_follows_the_cases_seen_between_them():
    # the parabola's miss on an S-shaped band: high at the bottom, low near the top
    seen = [(0.17, 0.206), (0.23, 0.257), (0.29, 0.293), (0.40, 0.377), (0.44, 0.435)]
    offset = decks.shape_offset(seen)
    assert offset(0.17) == pytest.approx(0.036)
    assert offset(0.345) == pytest.approx(-0.010)
    assert offset(0.44) == pytest.approx(-0.005)
    # held beyond the cases seen, never more than twice the span, repeated points averaged
    assert offset(0.10) == pytest.approx(0.036)
    assert decks.shape_offset(seen + [(0.17, 0.266)])(0.17) == pytest.approx(2 * decks.tuning.SPAN)
    assert decks.shape_offset(seen + [(0.29, 0.285)])(0.29) == pytest.approx(-0.001)
    # the order of the cases does not matter
    assert decks.shape_offset(seen[::-1])(0.345) == pytest.approx(-0.010)


def test_bands_run_from_both_ends_inwards():
    first = {1: 0.25, 2: 0.35, 3: 0.28, 5: 0.33, 7: 0.24}
    assert decks.outside_in(first, first) == [7, 2, 1, 5, 3]


def test_later_waves_start_nearer_the_lock_on_like_bands(monkeypatch):
    # five bands of one S shape, scaled in frequency, with targets on their steep parts
    scales = {code: 1.0 - 0.08 * code for code in range(5)}
    targets = {code: float(s_curve(0.23 + 0.035 * code)) * scales[code] for code in range(5)}
    calls = []

    def run(ctx, name, text, stop):
        code = int(name[4:].split("_")[0])
        return synthetic_ring(lambda v: s_curve(v) * scales[code], calls)(ctx, name, text, stop)

    monkeypatch.setattr(decks, "run_ring", run)
    monkeypatch.setattr(decks, "FREF", 1.0)
    bands = {code: coarse_band(code, lambda v, code=code: s_curve(v) * scales[code])
             for code in range(5)}
    pairs = [(targets[code], code) for code in range(5)]
    locks = decks.lock_points(DeckContext(), bands, pairs)
    for (target, code), lock in locks.items():
        truth = 0.23 + 0.035 * code
        assert lock.vctrl == pytest.approx(truth, abs=1e-3)
        assert lock.slope == pytest.approx(float(s_slope(truth)) * scales[code], rel=0.02)
    # the outer bands run first on the table's estimate; the rest start from the fitted move
    later = [name for name, _ in calls if name.endswith("_again")]
    assert sorted(later) == ["lock0_again", "lock4_again"] and len(calls) == 7
