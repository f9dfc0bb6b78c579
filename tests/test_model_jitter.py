# ==========================================================================================
# test_model_jitter.py : decks and sampling of the model bench's jitter part
# ==========================================================================================

import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
jitter = bench.model_jitter


class DeckContext:
    directory = pathlib.Path("/nowhere")

    def includes(self, *blocks):
        return "\n".join(f'.include "{block}.sp"' for block in blocks)


def test_bias_points_sample_the_cycle_at_mid_phases():
    time = np.linspace(0, 1e-9, 1001)
    values = np.column_stack([time * 1e9 * (column + 1) for column in range(9)])
    hot = dict(period=0.4e-9, cycle=(time, values, 0.2e-9))
    four = jitter.bias_points(hot, 4)
    assert four["bias_phases"] == pytest.approx([0.125, 0.375, 0.625, 0.875])
    # column 4 is the element input, which rises by 5 V a nanosecond here
    assert four["bias"]["in"] == pytest.approx(5 * (0.2 + 0.4 * np.array([0.125, 0.375, 0.625, 0.875])))
    eight = jitter.bias_points(hot, 8)
    assert len(eight["bias"]["vreg"]) == 8
    assert eight["bias"]["vreg"][0] == pytest.approx(8 * (0.2 + 0.4 / 16))


# ------------------------------------------------------------------------------------------
# Reset-width deck
# ------------------------------------------------------------------------------------------

def test_reset_deck_runs_ref_and_fb_together():
    text, stop = jitter.reset_deck(DeckContext())
    sources = {line.split()[0]: line.split(None, 3)[3] for line in text.splitlines()
               if line.startswith(("Vref", "Vfb"))}
    assert sources["Vref"] == sources["Vfb"]
    assert sources["Vref"].count("{vdd}") == 2 * jitter.RESET_CYCLES
    assert stop == pytest.approx(jitter.RESET_CYCLES * jitter.pump.PERIOD + 0.2e-9)
    assert f"tran 1p {stop:.4e}" in text


def test_kick_deck_below_the_jitter_step_count_fails():
    band = bench.Band(1, [2.0e9, 2.5e9, 3.0e9], 0.3, 1e-3, 0.4e-9)
    # 2.5 GHz at 0.3 V is a 400 ps cycle, so 2.5 ps gives only 160 steps
    with pytest.raises(jitter.BenchError):
        jitter.kick_run(DeckContext(), band, 0.3, False, 2.5e-12)
