#!/usr/bin/env python3
# ==========================================================================================
# jitter.py : random jitter at the RTL's band for N = 12
# ==========================================================================================

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model_decks import (  # noqa: E402
    FREF, JITTER_FIGURES, KICK_INPUT, KICK_NODE, LOCK_STEP, NOISE_RATIO, STUDY_SHARE,
    TABLE_STEP, VCTRL_POINTS, WINDOW, BenchError, Cost, filter_values, first_guesses,
    frequency_move, header_params, lock_points, loop_case, model_limits, probe_ring,
    pump_sweep, run_band, study_lines, study_rows)
import model_jitter  # noqa: E402
from ringclock import measure, model, progress, sim  # noqa: E402
from ringclock.bandsearch import rtl_search, window_count  # noqa: E402

# ------------------------------------------------------------------------------------------
# Band search of the RTL
# ------------------------------------------------------------------------------------------

def preset_frequency(band):
    """The band's frequency at its own vpre, straight between the table's plateaus."""
    return float(np.interp(band.vpre, VCTRL_POINTS, band.frequencies))


def choose_band(ctx, ratio=NOISE_RATIO, step=TABLE_STEP, tag=""):
    """The RTL's band at ratio on this bench's own ring probes, each a table deck."""
    guesses = first_guesses(ctx.corner)
    bands = {}

    def count(code):
        if code not in bands:
            bands[code] = run_band(ctx, code, guesses[code], step, tag)
        return window_count(preset_frequency(bands[code]), ratio, WINDOW, FREF)

    code, trials = rtl_search(count, WINDOW)
    for band, reading in trials:
        frequency = preset_frequency(bands[band])
        print(f"  search N {ratio}: band {band:2d} {frequency / 1e9:.4f} GHz at "
              f"{bands[band].vpre:.4f} V, count {WINDOW * frequency / (ratio * FREF):6.2f}, "
              f"reads {reading}", file=sys.stderr)
    return code, bands, trials


# ------------------------------------------------------------------------------------------
# Loop at the lock point
# ------------------------------------------------------------------------------------------

def noise_case(ctx, passives, cost, pump=None, ratio=NOISE_RATIO, table_step=TABLE_STEP,
               lock_step=LOCK_STEP, tag=""):
    """Band choice, lock point and local gain, and the pump and filter at that point."""
    code, bands, trials = choose_band(ctx, ratio, table_step, tag)
    cost.charge(f"band choice at {table_step * 1e12:g} ps")
    lock = lock_points(ctx, {code: bands[code]}, [(ratio, code)], lock_step, tag)[(ratio, code)]
    cost.charge(f"lock point at {lock_step * 1e12:g} ps")
    if pump is None:
        pump = pump_sweep(ctx)
        cost.charge("pump sweep")
    case = loop_case(ratio, lock, *pump, passives, True)
    return dict(case=case, lock=lock, bands=bands, trials=trials, pump=pump)


def print_case(run):
    case, lock = run["case"], run["lock"]
    print(f"  band {case['code']} kept at N {case['ratio']}; lock point {case['vctrl']:.4f} V "
          f"(table {case['table']:.4f} V, {case['runs']} decks), Kvco/f "
          f"{case['kvco_per_v']:.3f}/V, ring current {lock.current * 1e3:.3f} mA, Icp "
          f"{case['params']['icp_a'] * 1e6:.1f} uA, up-dn {case['mismatch_pct']:+.1f} %",
          file=sys.stderr)
    params = case["params"]
    print(f"  filter {params['r_ohm']:.4g} ohm, {params['c1_f'] * 1e12:.4g} pF, "
          f"{params['c2_f'] * 1e12:.4g} pF; loop bandwidth {case['bandwidth'] / 1e6:.2f} MHz, "
          f"phase margin {case['margin']:.1f} deg (the model bench holds those rows)",
          file=sys.stderr)


# ------------------------------------------------------------------------------------------
# Halving study
# ------------------------------------------------------------------------------------------

def step_study(ctx, passives, cost):
    """Band choice and lock point at their steps and half of them, then the kick and .noise
    decks at the chosen setting and its halving, with rj_rms_ps that each feeds."""
    limits = model_limits(bench="jitter", wanted=JITTER_FIGURES)
    chosen = noise_case(ctx, passives, cost)
    print_case(chosen)
    case = chosen["case"]
    halved_code, halved_bands, _ = choose_band(ctx, NOISE_RATIO, TABLE_STEP / 2, "_half")
    cost.charge(f"band choice at {TABLE_STEP * 0.5e12:g} ps")
    code = case["code"]
    halved_lock = lock_points(ctx, {code: chosen["bands"][code]}, [(NOISE_RATIO, code)],
                              LOCK_STEP / 2, "_half")[(NOISE_RATIO, code)]
    cost.charge(f"lock point at {LOCK_STEP * 0.5e12:g} ps")
    halved_case = loop_case(NOISE_RATIO, halved_lock, *chosen["pump"], passives, True)

    jitter_lines, jitter_rows, rj_chosen, rj_halved = model_jitter.step_rows(
        ctx, case, {code: chosen["lock"]}, halved_case, limits, cost)
    lock_rows = study_rows(limits, {"rj_rms_ps": rj_chosen}, {"rj_rms_ps": rj_halved})
    moved = frequency_move(chosen["bands"], halved_bands)

    lines = [f"jitter step study at {ctx.corner}",
             f"  limits from the locked limits; a figure converges when halving moves it by "
             f"less than {STUDY_SHARE:g} of its margin",
             f"  band choice, {TABLE_STEP * 1e12:g} ps against {TABLE_STEP * 0.5e12:g} ps: "
             f"band {code} against {halved_code}, largest move of a probed band frequency "
             f"{100 * moved:.3f} %"]
    lines += study_lines(f"lock-point decks, {LOCK_STEP * 1e12:g} ps against "
                         f"{LOCK_STEP * 0.5e12:g} ps (lock point {case['vctrl']:.4f} against "
                         f"{halved_case['vctrl']:.4f} V, Kvco/f {case['kvco_per_v']:.3f} against "
                         f"{halved_case['kvco_per_v']:.3f}/V)", lock_rows)
    lines += jitter_lines
    settled = halved_code == code and all(row[-1] for row in lock_rows + jitter_rows)
    lines.append(f"  chosen: band choice {TABLE_STEP * 1e12:g} ps, lock point "
                 f"{LOCK_STEP * 1e12:g} ps, {model_jitter.chosen_settings()}: "
                 f"{'converged' if settled else 'NOT CONVERGED'}")
    return lines, settled


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="random jitter at one corner")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--plot", default=None, help="write the phase noise by source to this PNG")
    parser.add_argument("--step-study", action="store_true",
                        help="halve each deck's step and the kick and .noise counts instead")
    args = parser.parse_args(argv)
    ctx = sim.Context.from_environment("jitter", args.corner)
    print(f"jitter bench at {ctx.corner}", file=sys.stderr)
    cost = Cost()
    errors = (sim.SimulationError, measure.MeasurementError, model.ModelError, BenchError)

    try:
        passives = filter_values(ROOT / "build" / "blocks" / "lpf.sp", header_params(ctx.header))
        probe_ring(ctx.directory, [KICK_INPUT, KICK_NODE])
        if args.step_study:
            lines, settled = step_study(ctx, passives, cost)
            print("\n".join(lines + cost.lines()))
            print(f"child cpu time {cost.now():.1f} s")
            return 0 if settled else 1
        run = noise_case(ctx, passives, cost)
        print_case(run)
        case = run["case"]
        figures = model_jitter.bench_jitter(ctx, case, {case["code"]: run["lock"]}, cost,
                                            args.plot)
    except errors as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        print("\n".join(cost.lines()), file=sys.stderr)
        print(f"child cpu time {cost.now():.1f} s", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    progress.show("jitter", figures)
    print("\n".join(cost.lines()), file=sys.stderr)
    print(f"child cpu time {cost.now():.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
