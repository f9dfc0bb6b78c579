# ==========================================================================================
# test_loop_segments.py : saved segments of the whole-transistor run
# ==========================================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402


def test_segments_end_on_whole_picoseconds_at_the_stop():
    ends = loop.segment_ends(700e-9)
    assert len(ends) == 14
    assert ends[0] == pytest.approx(50e-9, abs=1e-18)
    assert ends[-1] == pytest.approx(700e-9, abs=1e-18)
    assert loop.segment_ends(120e-9) == pytest.approx([50e-9, 100e-9, 120e-9], abs=1e-18)
    assert loop.segment_ends(30e-9) == pytest.approx([30e-9], abs=1e-18)


def test_fb_rise_time_is_the_median_20_to_80_percent_rise():
    # fb rises from 0 to 0.7 V in 30 ps at 0.1, 0.3 and 0.5 ns, so 20 to 80 % takes 18 ps
    time = np.arange(0, 600e-12, 1e-12)
    fb = 0.7 * np.clip((time % 200e-12 - 100e-12) / 30e-12, 0, 1)
    assert loop.fb_rise_time(time, fb, 0.7) == pytest.approx(18e-12, rel=1e-6)
    assert loop.fb_rise_time(time, np.zeros_like(time), 0.7) == loop.FB_RISE_MIN
    with pytest.raises(ValueError):
        loop.fb_rise_time(time, fb[:-1], 0.7)


def write_deck(folder, level):
    (folder / "wire.sp").write_text(f".param cw={level}\n")
    (folder / "block.sp").write_text('.include "wire.sp"\n.subckt block a b\n.ends\n')
    deck = folder / "full.sp"
    deck.write_text(f'* deck\n.include "{folder / "block.sp"}"\n.end\n')
    return deck


def test_hash_follows_every_included_file(tmp_path):
    deck = write_deck(tmp_path, "0.15f")
    first = loop.deck_hash(deck)
    assert loop.deck_hash(deck) == first
    write_deck(tmp_path, "0.30f")
    assert loop.deck_hash(deck) != first
    write_deck(tmp_path, "0.15f")
    assert loop.deck_hash(deck) == first


def test_hash_refuses_a_missing_include(tmp_path):
    deck = write_deck(tmp_path, "0.15f")
    (tmp_path / "wire.sp").unlink()
    with pytest.raises(loop.BenchError):
        loop.deck_hash(deck)
