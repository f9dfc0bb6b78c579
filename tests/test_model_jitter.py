# ==========================================================================================
# test_model_jitter.py : preset frequency, decks, loop nodes and readers of the jitter bench
# ==========================================================================================

import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

spec = importlib.util.spec_from_file_location("jitter_bench", ROOT / "benches" / "jitter.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
jitter = bench.model_jitter
decks = sys.modules["model_decks"]

NETLIST = None


class DeckContext:
    directory = pathlib.Path("/nowhere")

    @property
    def netlist(self):
        return NETLIST

    def includes(self, *blocks):
        return "\n".join(f'.include "{block}.sp"' for block in blocks)


@pytest.fixture(scope="module", autouse=True)
def ring_cells(tmp_path_factory):
    """The built ring's cells in one file, as the bench's netlist gives them."""
    global NETLIST
    cells = sorted((ROOT / "build" / "cells").glob("ring_*.sp"))
    if not cells:
        pytest.fail("no built ring cells: run make netlist first")
    NETLIST = tmp_path_factory.mktemp("cells") / "cells.spice"
    NETLIST.write_text("".join(cell.read_text() for cell in cells))


# ------------------------------------------------------------------------------------------
# Loop nodes
# ------------------------------------------------------------------------------------------

def test_band_one_loop_runs_through_three_elements_and_the_select_path():
    nodes = [node for _, node in decks.loop_gates(1)]
    assert nodes == ["n0", "xd1.mid", "e1", "xd2.mid", "e2", "xd3.mid", "e3",
                     "t1", "or0", "ors0", "tap"]
    slow = dict(decks.loop_gates(13))
    assert slow["xt13"] == "t13" and slow["xg3"] == "or3" and slow["xs3"] == "ors3"
    assert len([gate for gate, _ in decks.loop_gates(13) if gate.startswith("xd")]) == 2 * 15


def test_gate_copies_sense_each_node_once_and_hold_mid_of_every_element():
    _, copies, devices = jitter.gate_copies(DeckContext(), 9)
    sensed = [copy["nets"][copy["sensed"]] for copy in copies]
    assert sensed == [node for _, node in decks.loop_gates(9)]
    gated = [copy for copy in copies if copy["cell"] == "ring_delayg_noise"]
    # code 9 runs through e10, whose element is gated by l3
    assert len(gated) == 2 and gated[0]["nets"][-1] == "xd10.mid"
    foot = [device for device in devices if device[1] == "xd1.N5"]
    assert [device[0] for device in foot] == ["xd1.mid", "e1"]
    assert all(device[2] == -1 and device[3] == "nmos" for device in foot)
    assert {device[2] for device in devices if device[3] == "pmos"} == {1}


def test_kick_probe_brings_out_inner_and_outer_nodes(tmp_path):
    path, cell, ports = decks.kick_probe(tmp_path, NETLIST, ["t1", "xd1.mid"], "probe")
    text = path.read_text()
    assert ports == ["n0", "e1", "kick0", "kick1"]
    assert ".subckt ring_kick vreg vss vctrl ring_en l0 l1 l2 l3 ck n0 e1 kick0 kick1" in text
    assert "Vkick0 kick0 t1 0" in text
    assert "xd1 n0 vctrl e1 vreg vss kick1 ring_delay_kick1" in text
    assert "Vkin kin mid 0" in text
    with pytest.raises(decks.BenchError):
        decks.kick_probe(tmp_path, NETLIST, ["xd1.nowhere"], "probe")
    with pytest.raises(decks.BenchError):
        decks.kick_probe(tmp_path, NETLIST, ["e99"], "probe")


def test_node_capacitance_counts_gate_and_diffusion_fins():
    _, instances = jitter.ring_instances()
    per_fin = dict(gate_nmos=1.0, gate_pmos=10.0, drain_nmos=100.0, drain_pmos=1000.0,
                   wire=1e4)
    # t1: drains of two 20-fin pull-ups and one 40-fin pull-down, gates of xg0's second
    # input (96 and 192 fins), the ring's wire
    t1 = jitter.node_capacitance("t1", instances, NETLIST, per_fin)
    assert t1 == pytest.approx(40 * 1000 + 40 * 100 + 96 * 10 + 192 + 1e4)
    mid = jitter.node_capacitance("xd1.mid", instances, NETLIST, per_fin)
    assert mid == pytest.approx(96 * 1000 + 144 * 100 + 96 * 10 + 144 + 1e4)


EDGES = {"e1": (0.0, 0.58), "xd1.mid": (0.56, 0.98), "n0": (0.95, 0.51), "t1": (0.77, 0.20),
         "or0": (0.29, 0.82), "ors0": (0.87, 0.39), "tap": (0.45, 0.90)}


def in_window(phase, edges):
    return any(((phase - edge + jitter.KICK_BEFORE) % 1) < jitter.KICK_BEFORE + jitter.KICK_AFTER
               for edge in edges)


def test_kick_assignment_puts_most_kicks_at_the_nodes_own_edges():
    first, second = jitter.kick_assignment(1, EDGES)
    assert [node for node, _ in first] == ["e1"] * jitter.KICK_COUNT
    assert sum(in_window(phase, EDGES["e1"]) for _, phase in first) == 36
    mid = [phase for node, phase in second if node == "xd1.mid"]
    assert len(mid) == jitter.KICK_COUNT // 2
    assert sum(in_window(phase, EDGES["xd1.mid"]) for phase in mid) == 18
    path = [node for node, _ in second if node != "xd1.mid"]
    assert sorted(set(path)) == ["n0", "or0", "ors0", "t1", "tap"]
    assert all(path.count(node) == 5 for node in set(path))
    for plan in (first, second):
        phases = [phase for _, phase in plan]
        assert phases == sorted(phases) and 0 <= phases[0] and phases[-1] < 1


def test_kick_plan_keeps_one_kick_a_cycle_at_its_phase():
    first, _ = jitter.kick_assignment(1, EDGES)
    phases = np.array([phase for _, phase in first])
    period, reference = 333e-12, 1.9e-9
    kicks, quiet_end = jitter.kick_plan(period, phases, reference)
    spacing = np.diff(kicks) / period
    assert np.all(spacing > 1) and np.all(spacing < 1.1)
    assert ((kicks - reference) / period) % 1 == pytest.approx(phases, abs=1e-9)
    assert kicks[0] > jitter.RESTART + jitter.WARM_SECONDS + jitter.QUIET_BEFORE * period
    assert quiet_end - kicks[-1] == pytest.approx((0.75 + jitter.QUIET_AFTER) * period)
    with pytest.raises(jitter.BenchError):
        jitter.kick_plan(period, phases[::-1], reference)


# ------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------

def test_kick_deck_below_the_jitter_step_count_fails():
    band = decks.Band(1, [2.0e9, 2.5e9, 3.0e9], 0.3, 1e-3, 0.4e-9)
    # 2.5 GHz at 0.3 V is a 400 ps cycle, so 2.5 ps gives only 160 steps
    with pytest.raises(jitter.BenchError):
        jitter.kick_run(DeckContext(), band, 0.3, 0.55, [("e1", 0.1), ("e1", 0.2)], [], "kick",
                        0.4e-9, 1e-9, 2.5e-12)


def test_ring_deck_on_an_ideal_supply_keeps_its_first_columns():
    text = decks.ring_deck(DeckContext(), 1, "0 0.25", 1e-9, 1e-12, supply=0.5512,
                           saves=["v(xring.t1)"])
    assert "Vreg  vreg 0 0.551200" in text and "Xldo" not in text
    saved = text.split("wrdata {name}.txt ")[1].splitlines()[0].split()
    assert saved[:4] == ["v(ck)", "v(vreg)", "v(vpre)", "i(vring)"]
    assert saved[-1] == "v(xring.t1)"
    assert "Xldo  vdd 0 vdd vref ibias vreg ldo" in decks.ring_deck(DeckContext(), 1, "0 0.25",
                                                                    1e-9, 1e-12)


def test_regulator_deck_loads_with_the_ring_not_a_resistor():
    text = jitter.regulator_deck(DeckContext(), (1.2e-3, 4e-3, 0.5e-12))
    assert "Iring vreg_r 0 dc 1.200000e-03" in text
    assert "Rring vreg_r 0 250" in text
    assert "Cring vreg_r 0 5.000000e-13" in text
    assert "noise v(vreg_r)" in text


def test_reset_deck_runs_ref_and_fb_together():
    text, stop = jitter.reset_deck(DeckContext())
    sources = {line.split()[0]: line.split(None, 3)[3] for line in text.splitlines()
               if line.startswith(("Vref", "Vfb"))}
    assert sources["Vref"] == sources["Vfb"]
    assert sources["Vref"].count("{vdd}") == 2 * jitter.RESET_CYCLES
    assert stop == pytest.approx(jitter.RESET_CYCLES * jitter.pump.PERIOD + 0.2e-9)
    assert f"tran 1p {stop:.4e}" in text


# ------------------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------------------

def write_raw(path, names, rows, last=None):
    """An ngspice ASCII noise file of the given vectors; last replaces the final value."""
    lines = ["Title: * noise case", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in row[1:]]
        lines.append("")
    if last is not None:
        lines[-2] = f"\t{last}"
    path.write_text("\n".join(lines) + "\n")
    return path


SAMPLE_NAMES = ["frequency", "onoise_spectrum", "onoise_n.xc0.n1", "onoise_n.xc0.n1_1overf"]
SAMPLE_ROWS = [(1e5, 5e-11, 5e-11, 4e-11), (1e6, 2e-11, 2e-11, 1.264911e-11),
               (1e7, 3.162278e-11, 3.162278e-11, 4e-12)]


def test_raw_file_gives_every_device_vector(tmp_path):
    names, values = jitter.read_raw(write_raw(tmp_path / "sample.raw", SAMPLE_NAMES,
                                              SAMPLE_ROWS))
    assert names == SAMPLE_NAMES
    assert values.shape == (3, 4)
    assert values[1, 0] == pytest.approx(1e6)
    assert values[2, 3] == pytest.approx(4e-12)


def test_garbled_or_missing_raw_file_fails(tmp_path):
    # the file ends in the first value of its last point
    garbled = write_raw(tmp_path / "garbled.raw", SAMPLE_NAMES, SAMPLE_ROWS[:1], last="9.0e-11")
    garbled.write_text(garbled.read_text().replace("\t5.000000000e-11\n\t9.0e-11", "\t9.0e-11"))
    with pytest.raises(jitter.BenchError):
        jitter.read_raw(garbled)
    with pytest.raises(jitter.BenchError):
        jitter.read_raw(tmp_path / "absent.raw")


def test_quiet_cycle_samples_the_last_cycle_before_the_kicks():
    time = np.linspace(0, 4e-9, 4001)
    columns = {vector: time * 1e9 for vector in jitter.STANDARD_VECTORS}
    columns["v(xring.t1)"] = 2 * time * 1e9
    run = dict(time=time, columns=columns, kicks=np.array([3.0e-9, 3.3e-9]))
    edges = {"e1 rise": np.array([1.0e-9, 1.4e-9, 1.8e-9, 2.2e-9, 2.6e-9, 3.1e-9])}
    ports, _ = jitter.ring_instances()
    waves = jitter.quiet_cycle(run, edges, ["t1", "e1"], ports, 4)
    grid = 2.2 + 0.4 * (np.arange(4) + 0.5) / 4
    assert waves["e1"] == pytest.approx(grid)
    assert waves["t1"] == pytest.approx(2 * grid)


def test_spectrum_splits_into_white_and_each_devices_flicker(tmp_path):
    # 4e-22 V^2/Hz white and 1/f parts of 1e-16 and 3e-16 V^2 over f
    frequency = jitter.NOISE_FREQUENCIES
    rows = [(f, np.sqrt(4e-22 + 4e-16 / f), np.sqrt(2e-22 + 1e-16 / f), np.sqrt(1e-16 / f),
             np.sqrt(2e-22 + 3e-16 / f), np.sqrt(3e-16 / f)) for f in frequency]
    names = ["frequency", "onoise_spectrum", "onoise_n.xa.n1", "onoise_n.xa.n1_1overf",
             "onoise_n.xb.n2", "onoise_n.xb.n2_1overf"]
    parts = jitter.split_spectrum(write_raw(tmp_path / "spectrum.raw", names, rows))
    assert parts["white"] == pytest.approx(np.full(len(frequency), 4e-22), rel=1e-4, abs=1e-26)
    assert parts["flicker"] == pytest.approx(4e-16 / frequency, rel=1e-6)


def test_spectrum_on_another_grid_fails(tmp_path):
    with pytest.raises(jitter.BenchError):
        jitter.split_spectrum(write_raw(tmp_path / "sample.raw", SAMPLE_NAMES, SAMPLE_ROWS))


# ------------------------------------------------------------------------------------------
# Preset frequency of a table band
# ------------------------------------------------------------------------------------------

def test_preset_frequency_lies_on_the_line_between_plateaus():
    band = decks.Band(5, [2.0e9, 2.6e9, 3.0e9], 0.225, 1e-3, 0.4e-9)
    assert bench.preset_frequency(band) == pytest.approx(2.3e9)
    band.vpre = 0.375
    assert bench.preset_frequency(band) == pytest.approx(2.8e9)


class CornerContext:
    corner = "tt"


def test_band_choice_runs_only_the_bands_that_the_search_counts(monkeypatch):
    runs = []

    def run_band(ctx, code, guess, step, tag):
        runs.append(code)
        # band L at 3.0 GHz (W exactly at N = 12) for L = 6, 0.1 GHz slower per step of L
        frequency = 3.0e9 - 0.1e9 * (code - 6)
        return decks.Band(code, [frequency - 0.5e9, frequency, frequency + 0.5e9], 0.30,
                          1e-3, 0.4e-9)

    monkeypatch.setattr(bench, "run_band", run_band)
    code, bands, trials = bench.choose_band(CornerContext())
    assert code == 6
    assert [band for band, _ in trials] == [8, 4, 6, 7, 6]
    assert runs == [8, 4, 6, 7] and sorted(bands) == [4, 6, 7, 8]


# ------------------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------------------

def by_scale(total, ring=1.2e-12, pump=0.4e-12):
    return {"by_source": {"ring": ring, "pump and bias": pump, "filter": 0.1e-12,
                          "regulator": 0.3e-12, "total": total}}


def test_bench_figures_name_the_totals_and_every_source_in_ps():
    figures = {1.0: by_scale(1.8e-12), 0.1: by_scale(1.5e-12), 10.0: by_scale(3.1e-12)}
    printed = jitter.bench_figures(figures)
    assert printed == pytest.approx({"rj_rms_ps": 1.8, "rj_flicker_low_ps": 1.5,
                                     "rj_flicker_high_ps": 3.1, "rj_ring_ps": 1.2,
                                     "rj_pump_and_bias_ps": 0.4, "rj_filter_ps": 0.1,
                                     "rj_regulator_ps": 0.3})


def test_bench_figures_keep_low_and_high_flicker_apart():
    figures = {1.0: by_scale(1.8e-12), 0.1: by_scale(3.1e-12), 10.0: by_scale(1.5e-12)}
    printed = jitter.bench_figures(figures)
    assert printed["rj_flicker_low_ps"] == pytest.approx(3.1)
    assert printed["rj_flicker_high_ps"] == pytest.approx(1.5)


def test_bench_figures_missing_a_scale_or_garbled_fail():
    with pytest.raises(decks.BenchError):
        jitter.bench_figures({1.0: by_scale(1.8e-12), 0.1: by_scale(1.5e-12)})
    with pytest.raises(decks.BenchError):
        jitter.bench_figures({1.0: by_scale(float("nan")), 0.1: by_scale(1.5e-12),
                              10.0: by_scale(3.1e-12)})
    with pytest.raises(decks.BenchError):
        jitter.bench_figures({1.0: {"by_source": {"ring": 1e-12}}, 0.1: by_scale(1.5e-12),
                              10.0: by_scale(3.1e-12)})


def test_figure_names_refuse_a_source_without_words():
    assert jitter.figure_name("Pump and bias") == "rj_pump_and_bias_ps"
    with pytest.raises(decks.BenchError):
        jitter.figure_name(" - ")


# ------------------------------------------------------------------------------------------
# Ring share by node
# ------------------------------------------------------------------------------------------

def levels(white, flicker, origin):
    by_node = {node: {"white": {"nmos": value}, "flicker": {"pmos": flicker[node]}}
               for node, value in white.items()}
    return {"white": {"nmos": sum(white.values())}, "flicker": {"pmos": sum(flicker.values())},
            "by_node": by_node, "origin": origin}


def test_node_shares_split_each_level_and_its_power():
    terms = levels({"e1": 3e-16, "t1": 1e-16}, {"e1": 1e-17, "t1": 3e-17},
                   {"e1": "kicked", "t1": "model"})
    parts = {"white": 1.0e-12, "nmos flicker": 0.0, "pmos flicker": 0.5e-12}
    rows = {row["node"]: row for row in jitter.node_shares(terms, parts)}
    assert rows["e1"]["white"] == pytest.approx(0.75)
    assert rows["t1"]["flicker"] == pytest.approx(0.75)
    assert rows["e1"]["jitter"] == pytest.approx(np.sqrt(0.75 * 1e-24 + 0.25 * 0.25e-24))
    assert rows["t1"]["jitter"] == pytest.approx(np.sqrt(0.25 * 1e-24 + 0.75 * 0.25e-24))
    assert rows["t1"]["origin"] == "model"
    power = sum(row["jitter"] ** 2 for row in rows.values())
    assert power == pytest.approx(1.25e-24)


def test_node_shares_keep_a_negative_part_negative():
    terms = levels({"e1": 5e-16, "xd1.mid": -1e-16}, {"e1": 1e-17, "xd1.mid": 0.0},
                   {"e1": "kicked", "xd1.mid": "kicked"})
    rows = {row["node"]: row for row in jitter.node_shares(
        terms, {"white": 1e-12, "nmos flicker": 0.1e-12, "pmos flicker": 0.1e-12})}
    assert rows["xd1.mid"]["jitter"] == pytest.approx(-np.sqrt(0.25e-24))


def test_node_shares_without_flicker_fail():
    terms = levels({"e1": 1e-16}, {"e1": 0.0}, {"e1": "kicked"})
    with pytest.raises(decks.BenchError):
        jitter.node_shares(terms, {"white": 1e-12, "pmos flicker": 0.0})


BAND_ONE = {"n0": 0.6, "xd1.mid": 0.3, "e1": 1.1, "xd2.mid": -0.2, "e2": 0.9, "xd3.mid": 0.4,
            "e3": 0.8, "t1": 2.8, "or0": 1.3, "ors0": 1.5, "tap": 0.5}
PARTS = {"white": 1.0e-12, "nmos flicker": 0.1e-12, "pmos flicker": 0.1e-12}


def band_one(white):
    flicker = {node: 1e-18 for node in white}
    return levels({node: value * 1e-16 for node, value in white.items()}, flicker,
                  {node: "kicked" for node in white})


def test_white_shares_by_node_and_kind_add_to_the_ring():
    rows = jitter.node_shares(band_one(BAND_ONE), PARTS)
    figures = jitter.node_figures(rows)
    assert figures["ring_white_t1_pct"] == pytest.approx(28.0)
    assert figures["ring_white_xd2_mid_pct"] == pytest.approx(-2.0)
    assert figures["ring_white_n0_pct"] == pytest.approx(6.0)
    assert len(figures) == 11 and sum(figures.values()) == pytest.approx(100.0)
    kinds = {entry["kind"]: entry for entry in jitter.kind_shares(rows)}
    assert kinds["element output"]["white"] == pytest.approx(0.28)
    assert kinds["element mid"]["white"] == pytest.approx(0.05)
    assert kinds["element output"]["nodes"] == ["e1", "e2", "e3"]
    assert kinds["group nand2f"]["white"] == pytest.approx(0.15)
    assert [entry["kind"] for entry in jitter.kind_shares(rows)][0] == "start nand2f"
    power = sum(np.copysign(entry["jitter"] ** 2, entry["jitter"]) for entry in kinds.values())
    assert power == pytest.approx(PARTS["white"] ** 2 + 2 * PARTS["pmos flicker"] ** 2)


def test_white_shares_follow_their_nodes_in_either_order():
    forward = jitter.node_figures(jitter.node_shares(band_one(BAND_ONE), PARTS))
    swapped = dict(BAND_ONE, t1=BAND_ONE["or0"], or0=BAND_ONE["t1"])
    backward = jitter.node_figures(jitter.node_shares(band_one(swapped), PARTS))
    assert forward["ring_white_t1_pct"] > forward["ring_white_or0_pct"]
    assert backward["ring_white_or0_pct"] == pytest.approx(forward["ring_white_t1_pct"])
    assert backward["ring_white_t1_pct"] == pytest.approx(forward["ring_white_or0_pct"])


def test_garbled_node_noise_fails():
    garbled = band_one(BAND_ONE)
    garbled["by_node"]["t1"]["white"]["nmos"] = float("nan")
    with pytest.raises(decks.BenchError):
        jitter.node_shares(garbled, PARTS)
    short = band_one(BAND_ONE)
    del short["by_node"]["ors0"]
    with pytest.raises(decks.BenchError):
        jitter.node_shares(short, PARTS)
    stranger = band_one(dict(BAND_ONE, x9=0.0))
    with pytest.raises(decks.BenchError):
        jitter.node_shares(stranger, PARTS)
    with pytest.raises(decks.BenchError):
        jitter.node_shares(band_one(BAND_ONE), {"white": 1e-12})
    with pytest.raises(decks.BenchError):
        jitter.node_shares(dict(band_one(BAND_ONE), by_node={}), PARTS)


# ------------------------------------------------------------------------------------------
# Select path against its waveform model
# ------------------------------------------------------------------------------------------

def test_select_assignment_kicks_each_node_at_its_own_edges():
    edges = {"t1": (0.10, 0.60), "or0": (0.12, 0.62), "ors0": (0.15, 0.65)}
    plan = jitter.select_assignment(edges, list(edges))
    phases = np.array([phase for _, phase in plan])
    assert len(plan) == 3 * jitter.SELECT_KICKS and np.all(np.diff(phases) > 0)
    for node, node_edges in edges.items():
        mine = [phase for name, phase in plan if name == node]
        assert len(mine) == jitter.SELECT_KICKS
        # a kick moved on by one grid point can cross into a window
        assert 18 <= sum(in_window(phase, node_edges) for phase in mine) <= 19


def test_select_assignment_that_overflows_the_cycle_fails():
    edges = {node: (0.9, 0.95) for node in ("t1", "or0")}
    with pytest.raises(decks.BenchError):
        jitter.select_assignment(edges, list(edges), count=3000)


def test_own_scale_finds_the_scale_in_either_direction():
    modelled = np.array([100.0, -40.0, 300.0, 0.0, 20.0])
    assert jitter.own_scale(0.7 * modelled, modelled) == pytest.approx(0.7)
    assert jitter.own_scale(modelled, 0.7 * modelled) == pytest.approx(1 / 0.7)
    with pytest.raises(decks.BenchError):
        jitter.own_scale([1.0], [2.0])
    with pytest.raises(decks.BenchError):
        jitter.own_scale([1.0, 2.0], [0.0, 0.0])


def test_select_nodes_read_the_model_high_against_its_kicks():
    grid = (np.arange(jitter.WAVE_POINTS) + 0.5) / jitter.WAVE_POINTS
    model_h = {"t1": 1000 * np.exp(-((grid - 0.3) / 0.02) ** 2),
               "or0": -500 * np.exp(-((grid - 0.35) / 0.02) ** 2)}
    phase = np.linspace(0.25, 0.40, 25)
    samples = {"t1": (phase, 0.7 * np.interp(phase, grid, model_h["t1"])),
               "or0": (phase, 1.4 * np.interp(phase, grid, model_h["or0"]))}
    rows, curves, alternate, scaled = jitter.select_nodes(samples, model_h)
    assert rows["t1"]["scale"] == pytest.approx(0.7) and rows["or0"]["scale"] == pytest.approx(1.4)
    assert rows["t1"]["model_rms"] / rows["t1"]["kicked_rms"] == pytest.approx(1 / 0.7)
    assert rows["t1"]["scale_even"] == pytest.approx(0.7) and rows["t1"]["misfit_scaled"] < 1e-9
    assert rows["or0"]["misfit"] == pytest.approx(abs(1 - 1 / 1.4))
    assert scaled["t1"] == pytest.approx(0.7 * model_h["t1"])
    assert curves["t1"].shape == alternate["t1"].shape == grid.shape


def test_select_nodes_with_few_kicks_fail():
    grid = (np.arange(jitter.WAVE_POINTS) + 0.5) / jitter.WAVE_POINTS
    with pytest.raises(decks.BenchError):
        jitter.select_nodes({"t1": (np.array([0.1, 0.2, 0.3]), np.ones(3))},
                            {"t1": np.ones(len(grid))})


def test_select_check_without_kicks_on_a_path_node_fails():
    band = type("Band", (), {"code": 1})()
    run = {"assignment": ["t1", "or0"] * 10, "phase": np.linspace(0.01, 0.99, 20),
           "h": np.ones(20)}
    result = {"gate": None, "loop": None, "duty": 0.01}
    with pytest.raises(decks.BenchError, match="ors0"):
        jitter.select_check({}, {"selected": run, "band": band}, result)


def test_node_samples_sort_each_node_by_phase():
    run = {"assignment": ["t1", "or0", "t1"], "phase": np.array([0.6, 0.2, 0.1]),
           "h": np.array([1.0, 2.0, 3.0])}
    samples = jitter.node_samples(run)
    assert list(samples["t1"][0]) == [0.1, 0.6] and list(samples["t1"][1]) == [3.0, 1.0]
    assert list(samples["or0"][1]) == [2.0]
