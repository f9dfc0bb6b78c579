# ==========================================================================================
# test_loop_step.py : step study of the loop bench on recorded figures
# ==========================================================================================

import copy
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

CHOSEN = json.loads((ROOT / "tests" / "cases" / "loop_step_chosen.json").read_text())


def halved(**changes):
    record = copy.deepcopy(CHOSEN)
    record["steps_ps"] = {"probe": 1.0, "ring": 1.0, "settle": 2.5}
    record.update(changes)
    return record


def verdicts(lines):
    return {line.split(":")[0]: line.endswith("holds") for line in lines if " ps against " in line}


def row(lines, figure):
    found = [line for line in lines if figure in line]
    assert len(found) == 1
    return found[0].split()


def test_equal_runs_hold_everywhere():
    lines, holds = loop.compare_steps(CHOSEN, halved())
    assert holds
    assert set(verdicts(lines).values()) == {True}


def test_gap_move_is_judged_against_a_tenth_of_its_margin():
    # 507 ppm leaves 493 ppm, so 49 ppm is allowed and 50 ppm is not
    for gap, kept in ((556.0, True), (458.0, True), (557.0, False), (457.0, False)):
        lines, holds = loop.compare_steps(CHOSEN, halved(gap_ppm=gap))
        assert holds is kept
        assert verdicts(lines)["transistor run"] is kept
        assert verdicts(lines)["settling run"] is True
    # the same pair read in the other order judges the half-step run's own margin
    first, _ = loop.compare_steps(halved(gap_ppm=557.0), CHOSEN)
    assert row(first, "gap_ppm")[-1] == "no"


def test_band_frequency_may_move_by_a_quarter_percent():
    moved = dict(CHOSEN["fit_ghz"], **{"0.3000": 2.8407 * 1.0024})
    assert loop.compare_steps(CHOSEN, halved(fit_ghz=moved))[1]
    moved = dict(CHOSEN["fit_ghz"], **{"0.3000": 2.8407 * 1.0026})
    lines, holds = loop.compare_steps(CHOSEN, halved(fit_ghz=moved))
    assert not holds
    assert verdicts(lines)["band fit"] is False
    assert verdicts(lines)["band choice"] is True


def test_probe_frequency_may_move_by_a_quarter_percent():
    moved = dict(CHOSEN["probe_ghz"], **{"1": 3.1905 * 1.0024})
    assert loop.compare_steps(CHOSEN, halved(probe_ghz=moved))[1]
    moved = dict(CHOSEN["probe_ghz"], **{"1": 3.1905 * 0.9974})
    lines, holds = loop.compare_steps(CHOSEN, halved(probe_ghz=moved))
    assert not holds
    assert verdicts(lines)["band choice"] is False
    assert verdicts(lines)["band fit"] is True


def test_a_changed_count_fails_the_band_choice_alone():
    counts = dict(CHOSEN["counts"], **{"1": 33})
    lines, holds = loop.compare_steps(CHOSEN, halved(counts=counts))
    assert not holds
    assert verdicts(lines) == {"band choice": False, "band fit": True, "settling run": True,
                               "transistor run": True}
    assert not loop.compare_steps(halved(counts=counts), CHOSEN)[1]


def test_a_study_without_the_settling_run_judges_the_other_decks():
    settling = [key for key in CHOSEN if key.startswith("settle_")] + ["locked"]
    chosen = {key: value for key, value in CHOSEN.items() if key not in settling}
    half = {key: value for key, value in halved(gap_ppm=556.0).items() if key not in settling}
    lines, holds = loop.compare_steps(chosen, half)
    assert holds
    assert set(verdicts(lines)) == {"band choice", "band fit", "transistor run"}
    half["gap_ppm"] = 557.0
    assert not loop.compare_steps(chosen, half)[1]


def test_settled_error_of_either_sign_uses_its_distance_to_the_tolerance():
    # -7.47 ps leaves 2.53 ps as does +7.47 ps, so 0.26 ps is too much
    negative = dict(CHOSEN, settle_error_ps=-7.47)
    assert not loop.compare_steps(negative, halved(settle_error_ps=-7.21))[1]
    assert loop.compare_steps(negative, halved(settle_error_ps=-7.25))[1]


def test_a_different_band_or_count_does_not_compare():
    with pytest.raises(loop.BenchError):
        loop.compare_steps(CHOSEN, halved(band=3))
    with pytest.raises(loop.BenchError):
        loop.compare_steps(CHOSEN, halved(count_ok=0))


def test_a_missing_or_garbled_figure_fails():
    broken = halved()
    del broken["gap_ppm"]
    with pytest.raises(loop.BenchError):
        loop.compare_steps(CHOSEN, broken)
    broken = halved()
    del broken["counts"]
    with pytest.raises(loop.BenchError):
        loop.compare_steps(CHOSEN, broken)
    with pytest.raises(loop.BenchError):
        loop.compare_steps(CHOSEN, halved(probe_ghz={}))
    with pytest.raises(loop.loopmeasure.MeasurementError):
        loop.compare_steps(CHOSEN, halved(spur_dbc=float("nan")))
