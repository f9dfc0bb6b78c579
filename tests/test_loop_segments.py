# ==========================================================================================
# test_loop_segments.py : saved segments of the whole-transistor run
# ==========================================================================================

import pathlib
import sys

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
