# ==========================================================================================
# test_logicrun.py : lock time of the logic closed around the plant
# ==========================================================================================

import json
import pathlib

import numpy as np
import pytest

from ringclock import logicrun
from ringclock.plant import PlantError, band_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = json.loads((ROOT / "tests" / "cases" / "logic_cases.json").read_text())


def params(ring):
    value = dict(CASES["plant"])
    delays = CASES["rings"][ring]
    value["freq_hz"] = band_table(np.array(delays["de_ps"]) * 1e-12,
                                  np.array(delays["fs_ps"]) * 1e-12).tolist()
    return value


def test_lock_time_covers_search_and_lock_count(tmp_path):
    # five windows of search and four clean windows cannot take less than 1.2 us
    times = logicrun.lock_time_us(params("typical"), ratios=[12, 6], workdir=tmp_path)
    assert sorted(times) == [6, 12]
    for ratio in (6, 12):
        assert 1.2 <= times[ratio] <= 2.0


def test_lock_time_is_none_when_no_band_brackets_the_target(tmp_path):
    assert logicrun.lock_time_us(params("shifted_up"), ratios=[6], workdir=tmp_path) == {6: None}


@pytest.mark.parametrize("ratios", [[5], [13], []])
def test_lock_time_refuses_ratios_outside_the_divider(ratios, tmp_path):
    with pytest.raises(logicrun.LogicRunError):
        logicrun.lock_time_us(params("typical"), ratios=ratios, workdir=tmp_path)


def test_lock_time_refuses_a_missing_parameter(tmp_path):
    value = params("typical")
    del value["c1_f"]
    with pytest.raises(PlantError):
        logicrun.lock_time_us(value, ratios=[12], workdir=tmp_path)
