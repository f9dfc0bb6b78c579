# ==========================================================================================
# test_bandsearch.py : window counts and the RTL's band search
# ==========================================================================================

import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from ringclock import bandsearch, measure  # noqa: E402

# ------------------------------------------------------------------------------------------
# Window counts and search
# ------------------------------------------------------------------------------------------

def test_window_count_is_the_floor_of_whole_cycles():
    assert bandsearch.window_count(3.0e9, 12) == 32
    assert bandsearch.window_count(2.99e9, 12) == 31
    assert bandsearch.window_count(3.1e9, 12) == 33
    assert bandsearch.window_count(3.0e9, 6) == 64


@pytest.mark.parametrize("frequency", [0.0, -3e9, float("nan"), float("inf"), True, "3e9", None])
def test_window_count_of_a_garbled_frequency_fails(frequency):
    with pytest.raises(bandsearch.SearchError):
        bandsearch.window_count(frequency, 12)


def counts_from(values):
    return dict(enumerate(values))


def test_search_bisects_from_band_8_and_keeps_the_band_on_w():
    # a count of 40 - L at band L
    code, trials = bandsearch.rtl_search(counts_from([40 - band for band in range(16)]))
    assert code == 8
    assert trials == [(8, 32), (12, 28), (10, 30), (9, 31), (8, 32)]


@pytest.mark.parametrize("counts, kept, neighbour", [
    # last trial 3 slow, its faster neighbour 2: a tie of 33 against 31
    ([35, 34, 33, 31, 30, 29, 28, 27, 26, 25, 24, 23, 22, 21, 20, 19], 2, 2),
    # last trial 3 fast, its slower neighbour 4: the same tie the other way round
    ([37, 36, 35, 33, 31, 30, 29, 28, 27, 26, 25, 24, 23, 22, 21, 20], 3, 4),
])
def test_a_tie_goes_to_the_faster_band_in_either_order(counts, kept, neighbour):
    code, trials = bandsearch.rtl_search(counts_from(counts))
    assert code == kept
    assert [band for band, _ in trials] == [8, 4, 2, 3, neighbour]


def test_the_band_nearer_w_is_kept_whether_slower_or_faster():
    # last trial 3 fast at 33, its slower neighbour 4 on W
    counts = [37, 36, 35, 33, 32, 30, 29, 28, 27, 26, 25, 24, 23, 22, 21, 20]
    assert bandsearch.rtl_search(counts_from(counts))[0] == 4
    # last trial 3 slow at 31, its faster neighbour 2 on W
    counts = [35, 34, 32, 31, 30, 29, 28, 27, 26, 25, 24, 23, 22, 21, 20, 19]
    assert bandsearch.rtl_search(counts_from(counts))[0] == 2


def test_the_search_takes_a_callable():
    seen = []

    def count(band):
        seen.append(band)
        return 40 - band

    assert bandsearch.rtl_search(count)[0] == 8
    assert seen == [8, 12, 10, 9, 8]


def test_the_slowest_band_is_kept_within_one_count():
    assert bandsearch.rtl_search(counts_from([33] * 16)) == (15, [(8, 33), (12, 33), (14, 33),
                                                             (15, 33)])
    with pytest.raises(bandsearch.SearchError):
        bandsearch.rtl_search(counts_from([34] * 16))


def test_a_ring_slow_at_every_band_fails():
    with pytest.raises(bandsearch.SearchError):
        bandsearch.rtl_search(counts_from([30] * 16))


@pytest.mark.parametrize("reading", [None, 31.5, -1, True, "32"])
def test_a_garbled_count_fails(reading):
    counts = counts_from([40 - band for band in range(16)])
    counts[12] = reading
    with pytest.raises(bandsearch.SearchError):
        bandsearch.rtl_search(counts)


def test_a_missing_count_fails():
    counts = counts_from([40 - band for band in range(16)])
    del counts[10]
    with pytest.raises(bandsearch.SearchError):
        bandsearch.rtl_search(counts)


def test_a_failed_search_is_a_measurement_error():
    with pytest.raises(measure.MeasurementError):
        bandsearch.rtl_search(counts_from([30] * 16))


def test_the_count_follows_the_window_and_the_reference():
    assert bandsearch.window_count(3.0e9, 12, window=64) == 64
    assert bandsearch.window_count(3.0e9, 12, fref=125e6) == 64


# ------------------------------------------------------------------------------------------
# Benches that search
# ------------------------------------------------------------------------------------------

def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["jitter", "loop"])
def test_each_bench_runs_the_shared_search(name):
    bench = load(name)
    assert bench.rtl_search is bandsearch.rtl_search
    assert bench.window_count is bandsearch.window_count
