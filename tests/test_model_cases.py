# ==========================================================================================
# test_model_cases.py : drifted lock points and their loop verdicts
# ==========================================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("model_cases", ROOT / "benches" / "model_cases.py")
cases_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases_bench)
bench = cases_bench.bench

LIMITS = bench.model_limits(CASES / "model_limits.toml")


def case(ratio, code, vctrl, bandwidth, margin, picked=True):
    return dict(ratio=ratio, code=code, vctrl=vctrl, kvco_per_v=1.0, bandwidth=bandwidth,
                margin=margin, picked=picked)


@pytest.mark.parametrize("value, misses", [
    (None, ["LOST"]),
    (case(10, 1, 0.2, 9e6, 65.0), []),
    (case(10, 1, 0.2, 2.9e6, 65.0), ["bw_min_mhz"]),
    (case(10, 1, 0.2, 20.5e6, 65.0), ["bw_max_mhz"]),
    (case(10, 1, 0.2, 9e6, 49.0), ["pm_min_deg"]),
    (case(10, 1, 0.2, 21e6, 45.0), ["bw_max_mhz", "pm_min_deg"]),
])
def test_verdict_names_each_row_missed(value, misses):
    assert cases_bench.verdict(value, LIMITS) == misses


class FakeBand:
    def __init__(self, reach):
        self.reach = reach

    def lock_point(self, target):
        low, high = self.reach
        return 0.3 if low <= target <= high else None


class FakeCorner:
    def __init__(self, name, pairs, reach=(0.0, 1e12), failures=()):
        self.name = name
        self.ctx = name
        self.bands = {}
        self.reach = reach
        self.failures = list(failures)
        self.run = dict(pairs=pairs, picks={ratio: code for ratio, code in pairs}, vctrl=None,
                        currents=None, passives=None)

    def band(self, code):
        return FakeBand(self.reach)


def fake_corners(reach_hot=(0.0, 1e12)):
    return {"ss_cold": FakeCorner("ss_cold", [(10, 1)]),
            "ss_hot": FakeCorner("ss_hot", [(10, 2)], reach_hot),
            "ff_cold": FakeCorner("ff_cold", [(6, 13)]),
            "ff_hot": FakeCorner("ff_hot", [(6, 13)])}


class Cost:
    def charge(self, part):
        pass


def test_drift_cases_run_own_and_drifted_pairs_in_one_pass_a_corner(monkeypatch):
    asked = {}

    def lock_points(ctx, bands, pairs):
        asked[ctx] = pairs
        return {pair: pair for pair in pairs}

    def loop_cases(locks, picks, vctrl, currents, passives):
        return [case(ratio, code, 0.3, 9e6, 65.0) for ratio, code in locks]

    monkeypatch.setattr(bench, "lock_points", lock_points)
    monkeypatch.setattr(bench, "loop_cases", loop_cases)
    # ss_hot's band 1 cannot reach 2.5 GHz, so that drifted case is lost, not run
    found = cases_bench.drift_cases(fake_corners(reach_hot=(0.0, 2.4e9)), Cost())
    assert asked == {"ss_cold": [(10, 1), (10, 2)], "ss_hot": [(10, 2)],
                     "ff_cold": [(6, 13)], "ff_hot": [(6, 13)]}
    assert sorted(found["ss_cold"]) == [(10, 1), (10, 2)]


def test_drift_lists_every_move_and_counts_losses_and_misses():
    corners = fake_corners()
    corners["ff_hot"].failures = ["ff_hot N 6: no lock in the RTL run"]
    found = {"ss_cold": {(10, 1): case(10, 1, 0.224, 12e6, 66.0),
                         (10, 2): case(10, 2, 0.356, 8e6, 68.0, False)},
             "ss_hot": {(10, 2): case(10, 2, 0.323, 9e6, 67.0)},
             "ff_cold": {(6, 13): case(6, 13, 0.286, 2.5e6, 70.0)},
             "ff_hot": {(6, 13): case(6, 13, 0.237, 21e6, 48.0)}}
    lines, failures = cases_bench.drift(corners, found, LIMITS)
    moves = [line for line in lines if line.endswith(("holds", "LOST")) or "MISSES" in line]
    assert len(moves) == 4
    # ss_cold -> ss_hot lost, ff_hot -> ff_cold low, ff_cold -> ff_hot high with low margin,
    # and the failed RTL run at ff_hot
    assert failures == 4
    assert sum("LOST" in line for line in moves) == 1
    named = [line for line in lines if "worst drifted" in line]
    assert "2.50 MHz" in named[0] and "ff_hot -> ff_cold" in named[0]
    assert "21.00 MHz" in named[1] and "ff_cold -> ff_hot" in named[1]
    assert "48.0 deg" in named[2]
    assert any("no lock in the RTL run" in line for line in lines)


def test_drift_names_the_same_worst_moves_in_either_order():
    found = {"ss_cold": {(10, 2): case(10, 2, 0.356, 8e6, 68.0, False),
                         (10, 1): case(10, 1, 0.224, 12e6, 66.0)},
             "ss_hot": {(10, 2): case(10, 2, 0.323, 3.5e6, 69.0),
                        (10, 1): case(10, 1, 0.184, 5e6, 60.0)},
             "ff_cold": {(6, 13): case(6, 13, 0.286, 7e6, 70.0)},
             "ff_hot": {(6, 13): case(6, 13, 0.237, 10e6, 64.0)}}
    flipped = {name: dict(reversed(list(pairs.items()))) for name, pairs in found.items()}
    for cases in (found, flipped):
        lines, failures = cases_bench.drift(fake_corners(), cases, LIMITS)
        named = [line for line in lines if "worst drifted" in line]
        assert failures == 0
        # ss_hot's own 3.5 MHz is no drifted case; its drifted band 1 at 0.184 V is
        assert "5.00 MHz" in named[0] and "ss_cold -> ss_hot" in named[0]
        assert "10.00 MHz" in named[1] and "ff_cold -> ff_hot" in named[1]
        assert "60.0 deg" in named[2] and "0.1840 V" in named[2]
