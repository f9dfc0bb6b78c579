# ==========================================================================================
# test_model_bench.py : parsing and worst-case picks of the model bench
# ==========================================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# ------------------------------------------------------------------------------------------
# Filter values and header
# ------------------------------------------------------------------------------------------

def test_filter_values_at_corner_scale():
    values = bench.filter_values(CASES / "model_lpf.sp", {"r_scale": 1.2, "c_scale": 0.8})
    assert values["r_ohm"] == pytest.approx(1200.0)
    assert values["c1_f"] == pytest.approx(120e-12)
    assert values["c2_f"] == pytest.approx(2e-12)


def test_filter_without_scale_fails(tmp_path):
    text = (CASES / "model_lpf.sp").read_text().replace("{150p*c_scale}", "150p")
    path = tmp_path / "lpf.sp"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.filter_values(path, {"r_scale": 1.0, "c_scale": 1.0})


def test_filter_missing_capacitor_fails(tmp_path):
    text = "\n".join(line for line in (CASES / "model_lpf.sp").read_text().splitlines()
                     if not line.startswith("C2"))
    path = tmp_path / "lpf.sp"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.filter_values(path, {"r_scale": 1.0, "c_scale": 1.0})


def test_header_scales(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 105\n.param vdd=0.665\n.param r_scale=1.2\n.param c_scale=1.2\n")
    assert bench.header_params(path) == {"r_scale": 1.2, "c_scale": 1.2}
    path.write_text(".param r_scale=1.2\n")
    with pytest.raises(bench.BenchError):
        bench.header_params(path)


@pytest.mark.parametrize("text, value", [("1k", 1e3), ("2.5p", 2.5e-12), ("1meg", 1e6), ("150", 150.0)])
def test_spice_values(text, value):
    assert bench.parse_value(text) == pytest.approx(value)


def test_garbled_spice_value_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_value("1kk")


# ------------------------------------------------------------------------------------------
# Worst cases and band choice
# ------------------------------------------------------------------------------------------

def test_worst_in_both_orders():
    first = dict(bandwidth=4e6, margin=62.0)
    second = dict(bandwidth=15e6, margin=55.0)
    for cases in ([first, second], [second, first]):
        assert bench.worst(cases) == (4e6, 15e6, 55.0)


def test_worst_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        bench.worst([])


def test_chosen_band_is_nearest_count():
    # preset frequencies 3.2, 3.0 and 2.8 GHz: N = 12 wants 3.0 GHz
    rows = [[3.0e9, 3.2e9, 3.4e9], [2.8e9, 3.0e9, 3.2e9], [2.6e9, 2.8e9, 3.0e9]]
    assert bench.chosen_codes(rows, 12) == [1]
    assert bench.chosen_codes(rows[::-1], 12) == [1]
    assert bench.chosen_codes(rows, 11) == [2]


def test_lock_point_and_gain():
    band = bench.Band(3, [2.0e9, 2.5e9, 3.0e9], 0.3, 1e-3, 0.4e-9)
    assert band.lock_point(2.75e9) == pytest.approx(0.375, abs=1e-4)
    assert band.gain(0.3) == pytest.approx(1e9 / 0.3, rel=1e-9)
    assert band.lock_point(3.1e9) is None


def test_pump_current_blends_the_measured_ratios():
    vctrl = np.array([0.15, 0.30, 0.45])
    currents = {"u6": np.full(3, 120e-6), "d6": np.full(3, 120e-6),
                "u12": np.full(3, 252e-6), "d12": np.full(3, 228e-6)}
    icp, mismatch = bench.pump_current(vctrl, currents, 12, 0.3)
    assert icp == pytest.approx(240e-6)
    assert mismatch == pytest.approx(0.1)
    assert bench.pump_current(vctrl, currents, 6, 0.3)[0] == pytest.approx(120e-6)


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
    sources = code_sources(bench.ring_deck(DeckContext(), 13, "0 0.3", 5e-9, 1e-12))
    step = f"pwl(0 0 {bench.CODE_SWITCH:.4g} 0 {bench.CODE_SWITCH + 20e-12:.4g} {{vdd}})"
    assert sources == {"Vl0": step, "Vl1": "0", "Vl2": step, "Vl3": step}
    assert bench.CODE_SWITCH + 20e-12 < bench.RESTART


def test_ring_deck_code_zero_holds_every_bit_low():
    sources = code_sources(bench.ring_deck(DeckContext(), 0, "0 0.3", 5e-9, 1e-12))
    assert set(sources.values()) == {"0"}


# ------------------------------------------------------------------------------------------
# Halving study
# ------------------------------------------------------------------------------------------

def test_model_limits_from_file():
    limits = bench.model_limits(CASES / "model_limits.toml")
    assert limits == {"lock_time_us": (None, 3.0), "bw_min_mhz": (3, None),
                      "bw_max_mhz": (None, 20), "pm_min_deg": (50, None),
                      "rj_rms_ps": (None, 4)}


def test_model_limits_missing_row_fails(tmp_path):
    text = (CASES / "model_limits.toml").read_text().replace("model.rj_rms_ps", "model.other")
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.model_limits(path)


def test_model_limits_garbled_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nfigure = model.rj_rms_ps\n")
    with pytest.raises(bench.BenchError):
        bench.model_limits(path)
    with pytest.raises(bench.BenchError):
        bench.model_limits(tmp_path / "absent.toml")


def test_margin_to_either_limit():
    assert bench.margin_to((3, None), 4.6) == pytest.approx(1.6)
    assert bench.margin_to((None, 4), 1.5) == pytest.approx(2.5)
    assert bench.margin_to((3, 20), 18.0) == pytest.approx(2.0)
    assert bench.margin_to((3, 20), 5.0) == pytest.approx(2.0)
    assert bench.margin_to((50, None), 45.0) == pytest.approx(-5.0)
    with pytest.raises(bench.BenchError):
        bench.margin_to((None, 4), float("nan"))


def test_study_rows_judge_each_move_by_its_margin():
    limits = {"pm_min_deg": (50, None), "rj_rms_ps": (None, 4)}
    chosen = {"pm_min_deg": 60.0, "rj_rms_ps": 2.0}
    # pm margin 10 deg allows less than 1 deg; rj margin 2 ps allows less than 0.2 ps
    rows = bench.study_rows(limits, chosen, {"pm_min_deg": 60.9, "rj_rms_ps": 2.25})
    verdicts = {row[0]: row[-1] for row in rows}
    assert verdicts == {"pm_min_deg": True, "rj_rms_ps": False}
    moves = {row[0]: row[3] for row in rows}
    assert moves["rj_rms_ps"] == pytest.approx(0.25)
    rows = bench.study_rows(limits, chosen, {"pm_min_deg": 58.9, "rj_rms_ps": 1.85})
    verdicts = {row[0]: row[-1] for row in rows}
    assert verdicts == {"pm_min_deg": False, "rj_rms_ps": True}


def test_study_row_that_misses_its_limit_never_converges():
    rows = bench.study_rows({"rj_rms_ps": (None, 4)}, {"rj_rms_ps": 4.5}, {"rj_rms_ps": 4.5})
    assert rows[0][-1] is False


def test_study_rows_without_halved_figure_fail():
    with pytest.raises(bench.BenchError):
        bench.study_rows({"rj_rms_ps": (None, 4)}, {"rj_rms_ps": 2.0}, {})


def test_frequency_move_is_the_largest_of_the_common_bands():
    first = {1: bench.Band(1, [2.0e9, 2.5e9, 3.0e9], 0.3, 1e-3, 0.4e-9),
             2: bench.Band(2, [1.0e9, 1.5e9, 2.0e9], 0.3, 1e-3, 0.4e-9)}
    second = {1: bench.Band(1, [2.0e9, 2.5e9, 3.006e9], 0.3, 1e-3, 0.4e-9),
              2: bench.Band(2, [0.99e9, 1.5e9, 2.0e9], 0.3, 1e-3, 0.4e-9),
              3: bench.Band(3, [5e9, 6e9, 7e9], 0.3, 1e-3, 0.4e-9)}
    assert bench.frequency_move(first, second) == pytest.approx(0.01)
    assert bench.frequency_move(second, first) == pytest.approx(0.01 / 0.99)
    with pytest.raises(bench.BenchError):
        bench.frequency_move(first, {3: second[3]})
