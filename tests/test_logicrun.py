# ==========================================================================================
# test_logicrun.py : lock time of the logic closed around the plant
# ==========================================================================================

import json
import pathlib

import numpy as np
import pytest

from ringclock import logicrun
from ringclock.plant import PlantError, band_table, search_bands

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = json.loads((ROOT / "tests" / "cases" / "logic_cases.json").read_text())


def params(ring):
    value = dict(CASES["plant"])
    delays = CASES["rings"][ring]
    value["freq_hz"] = band_table(np.array(delays["de_ps"]) * 1e-12,
                                  np.array(delays["fs_ps"]) * 1e-12).tolist()
    return value


def test_lock_time_covers_search_and_lock_count_and_gives_the_band(tmp_path):
    # five windows of search and four clean windows cannot take less than 1.2 us
    value = params("typical")
    runs = logicrun.lock_runs(value, ratios=[12, 6], workdir=tmp_path)
    assert sorted(runs) == [6, 12]
    for ratio in (6, 12):
        time, band = runs[ratio]
        assert 1.2 <= time <= 2.0
        nearest, allowed, _ = search_bands(value["freq_hz"], value, ratio, 32)
        assert band in allowed
    # the typical ring puts N = 12 on band 1 and N = 6 on a slower band
    assert runs[12][1] == 1 and runs[6][1] > runs[12][1]


def test_lock_time_and_band_are_none_when_no_band_brackets_the_target(tmp_path):
    assert logicrun.lock_runs(params("shifted_up"), ratios=[6], workdir=tmp_path) == {
        6: (None, None)}
    assert logicrun.lock_time_us(params("shifted_up"), ratios=[6], workdir=tmp_path) == {6: None}


def test_a_garbled_result_file_fails(tmp_path, monkeypatch):
    def garbled(runner, build_dir, module, environment, log_name):
        pathlib.Path(environment[logicrun.ENV_RESULTS]).write_text(json.dumps({"12": 1.5}))

    monkeypatch.setattr(logicrun, "build", lambda build_dir: None)
    monkeypatch.setattr(logicrun, "run_module", garbled)
    with pytest.raises(logicrun.LogicRunError):
        logicrun.lock_runs(params("typical"), ratios=[12], workdir=tmp_path)


@pytest.mark.parametrize("ratios", [[5], [13], []])
def test_lock_time_refuses_ratios_outside_the_divider(ratios, tmp_path):
    with pytest.raises(logicrun.LogicRunError):
        logicrun.lock_time_us(params("typical"), ratios=ratios, workdir=tmp_path)


def test_lock_time_refuses_a_missing_parameter(tmp_path):
    value = params("typical")
    del value["c1_f"]
    with pytest.raises(PlantError):
        logicrun.lock_time_us(value, ratios=[12], workdir=tmp_path)


def test_a_ring_running_free_never_locks(tmp_path):
    # with the pump dead the band counts near W, but its phase drifts through the wide flag
    value = dict(params("typical"), icp_unit_a=0.0)
    assert logicrun.lock_runs(value, ratios=[9], workdir=tmp_path) == {9: (None, None)}


@pytest.mark.parametrize("pattern", [[(0.0, 1)], [(2e-6, 1), (1e-6, 0)], [(1e-6, 1), (1e-6, 0)]])
def test_a_garbled_vreg_ok_pattern_is_refused(pattern):
    with pytest.raises(logicrun.LogicRunError):
        logicrun.ClosedLoop(None, params("typical"), vreg_ok_pattern=pattern)
