# ==========================================================================================
# test_sim.py : ngspice runner on small known decks
# ==========================================================================================

import math
import os

import numpy as np
import pytest

from ringclock import sim

DIVIDER = """* divider
V1 in 0 1.0
R1 in out 3k
R2 out 0 1k
.control
op
let out_volts = v(out)
echo "out = $&out_volts"
.endc
.end
"""


def test_divider_runs(tmp_path):
    log = sim.run_deck(tmp_path, "divider", DIVIDER)
    line = next(text for text in log.splitlines() if text.startswith("out ="))
    assert float(line.split("=")[1]) == pytest.approx(0.25, rel=1e-6)


def test_broken_deck_raises(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.run_deck(tmp_path, "broken", DIVIDER.replace("R2 out 0 1k", "X1 out 0 nosuchcell"))


def test_wrdata_columns_are_checked(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, [[0.0, 1.0, 0.0, 2.0], [1e-9, 1.5, 1e-9, 2.5]])
    time, values = sim.read_wrdata(path, 2)
    assert values[1, 1] == pytest.approx(2.5)
    with pytest.raises(sim.SimulationError):
        sim.read_wrdata(path, 3)
    with pytest.raises(sim.SimulationError):
        sim.read_wrdata(tmp_path / "missing.txt", 1)


def test_early_end_is_caught():
    sim.require_end(np.array([0.0, 1e-9, 2e-9]), 2e-9, "full")
    with pytest.raises(sim.SimulationError):
        sim.require_end(np.array([0.0, 1e-9]), 2e-9, "short")


def test_tran_stop_rounds_up_to_the_picosecond():
    assert sim.tran_stop(15.21046e-9) == 15.211e-9
    assert sim.tran_stop(15.211e-9) == 15.211e-9
    assert sim.tran_stop(15.211000000000001e-9) == 15.211e-9
    assert sim.tran_stop(math.nextafter(15.211e-9, 1.0)) == 15.211e-9
    assert sim.tran_stop(math.nextafter(15.211e-9, 0.0)) == 15.211e-9
    assert sim.tran_stop(0.5e-12) == 1e-12
    assert sim.tran_stop(70e-9 + 80e-9) == 150e-9
    assert sim.tran_stop(12.301e-9, grid=5e-12) == pytest.approx(12.305e-9, abs=1e-21)


@pytest.mark.parametrize("stop", [-1e-9, 0.0, float("nan"), float("inf"), None, "15n"])
def test_tran_stop_refuses_a_garbled_stop(stop):
    with pytest.raises(ValueError):
        sim.tran_stop(stop)


def test_tran_stop_refuses_a_garbled_grid():
    with pytest.raises(ValueError):
        sim.tran_stop(1e-9, grid=0.0)


def test_spiceinit_loads_the_model_and_is_not_rewritten(tmp_path):
    sim.write_spiceinit(tmp_path)
    path = tmp_path / ".spiceinit"
    assert f"osdi {sim.osdi_path()}" in path.read_text().splitlines()
    os.utime(path, ns=(1_000_000_000, 1_000_000_000))
    sim.write_spiceinit(tmp_path)
    # an unchanged file is left alone, so a starting ngspice never meets it empty
    assert path.stat().st_mtime_ns == 1_000_000_000
    assert [item.name for item in tmp_path.iterdir()] == [".spiceinit"]


def test_spiceinit_is_replaced_whole_when_it_differs(tmp_path):
    path = tmp_path / ".spiceinit"
    path.write_text("osdi nokit.osdi\n")
    before = path.stat().st_ino
    sim.write_spiceinit(tmp_path)
    assert path.stat().st_ino != before
    assert f"osdi {sim.osdi_path()}" in path.read_text().splitlines()


def test_spiceinit_survives_threads_starting_decks(tmp_path):
    import concurrent.futures
    seen = []

    def start():
        sim.write_spiceinit(tmp_path)
        seen.append((tmp_path / ".spiceinit").read_text())

    with concurrent.futures.ThreadPoolExecutor(8) as pool:
        for _ in range(200):
            pool.submit(start)
    assert len(seen) == 200 and all(f"osdi {sim.osdi_path()}" in text for text in seen)


# ------------------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------------------

def test_corners_hold_the_limits_and_the_crossings():
    table = sim.corners()
    assert {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"} <= set(table)
    low = table["ff_hot_low"]
    assert (low["process"], low["vdd"], low["temp"]) == ("ff", 0.665, 105)
    assert low["params"] == {"r_scale": 0.8, "c_scale": 0.8}
    assert table["ff_cold_rc_high"]["params"]["r_scale"] == 1.2
    assert table["ss_hot_rc_low"]["process"] == "ss"


def test_crossing_header_sets_supply_and_passives(tmp_path):
    text = sim.standalone_header("ff_hot_low", tmp_path).read_text()
    assert "7nm_FF.pm" in text and ".temp 105" in text
    assert ".param vdd=0.665" in text and ".param r_scale=0.8" in text


@pytest.mark.parametrize("text, message", [
    ('name = "tt"\nprocess = "tt"\nvdd = 0.7\ntemp = 25\n', "twice"),
    ('name = "ss_low"\nprocess = "ss"\ntemp = 25\n', "vdd"),
])
def test_a_garbled_crossing_fails(tmp_path, monkeypatch, text, message):
    path = tmp_path / "crossings.toml"
    path.write_text("[[corner]]\n" + text)
    monkeypatch.setattr(sim, "CROSSINGS", path)
    with pytest.raises(sim.SimulationError, match=message):
        sim.corners()


def test_a_missing_crossings_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "CROSSINGS", tmp_path / "absent.toml")
    with pytest.raises(FileNotFoundError):
        sim.corners()
