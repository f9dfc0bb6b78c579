#!/usr/bin/env python3
# ==========================================================================================
# settle_events.py : settling deck stepped finely only near detector events
# ==========================================================================================

import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from ringclock import sim  # noqa: E402

# ------------------------------------------------------------------------------------------
# Steps and windows
# ------------------------------------------------------------------------------------------

FINE_STEP   = 3e-12
OPEN_STEP   = 20e-12
BEFORE_EDGE = 20e-12
AFTER_EDGE  = 220e-12
PAUSE_EVERY = 1e-9
SLOPE_SPAN  = 0.25e-9
HORIZON     = PAUSE_EVERY + 0.3e-9
PHASE       = 5

SAVES = ["v(ref)", "v(fb)", "v(vctrl)", "i(viunit)", "v(wide)", "v(xmodel.phase)"]


class Deck:
    """The bench's settling deck with its maximum step opened and a window source added."""

    def __init__(self, path, tmax):
        text = pathlib.Path(path).read_text()
        tran = re.search(r"^\.tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*$", text, re.MULTILINE)
        pulse = re.search(r"^Vref\s+ref_source\s+0\s+PULSE\(([^)]*)\)", text,
                          re.MULTILINE | re.IGNORECASE)
        if not tran or not pulse:
            raise loop.BenchError(f"{loop.shown(path)} holds no .tran line or reference PULSE")
        values = [float(value) for value in pulse.group(1).split()]
        self.first_ref = values[2] + values[3] / 2
        self.period = values[6]
        self.stop = float(tran.group(2))

        # Each corner of this source is a breakpoint, which holds the step to FINE_STEP
        # inside a window, and the 1 kOhm load keeps the node out of the way of Newton.
        window = "Vwindow window 0 PWL(0 0 1e-6 0)\nRwindow window 0 1k\n"
        self.text = (text[:tran.start()] + window
                     + f".tran {tmax / 2:.3e} {self.stop:.6e} 0 {tmax:.3e}"
                     + text[tran.end():])


def windows(edges, start, stop):
    """Corners every FINE_STEP over each edge's window that falls in (start, stop)."""
    spans = []
    for edge in sorted(edges):
        low, high = max(edge - BEFORE_EDGE, start), min(edge + AFTER_EDGE, stop)
        if high <= low:
            continue
        if spans and low <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], high)
        else:
            spans.append([low, high])
    corners = [np.arange(low, high + FINE_STEP / 2, FINE_STEP) for low, high in spans]
    return (np.concatenate(corners) if corners else np.array([])), spans


def window_points(corners, now):
    if len(corners) == 0:
        return [(now, 0.0), (now + 1e-9, 0.0)]
    return [(time, 1e-3 * (index % 2)) for index, time in enumerate(corners)]


def expected_edges(deck, now, time, phase):
    """Reference edges ahead, and fb rises where the phase node will cross a whole cycle."""
    count = np.arange(np.floor((now - deck.first_ref) / deck.period),
                      np.ceil((now + HORIZON - deck.first_ref) / deck.period) + 1)
    edges = list(deck.first_ref + count * deck.period)
    if len(time) < 2 or now < SLOPE_SPAN:
        return edges
    here = float(np.interp(now, time, phase))
    back = float(np.interp(now - SLOPE_SPAN, time, phase))
    slope = (here - back) / SLOPE_SPAN
    if slope > 0:
        for cycle in range(int(np.ceil(here)), int(np.floor(here + slope * HORIZON)) + 1):
            edges.append(now + (cycle - here) / slope)
    return edges


# ------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------

def event_run(ctx, deck, stop):
    """Run on in pauses of PAUSE_EVERY, each with the windows of the edges ahead of it."""
    session = loop.Session(ctx, "events", "settle_events", deck.text, SAVES)
    now, reached = 0.0, 0.0
    time, phase = np.array([]), np.array([])
    spans = []
    error = None
    try:
        while now < stop:
            end = min(now + PAUSE_EVERY, stop)
            corners, ahead = windows(expected_edges(deck, now, time, phase), now + 1e-13,
                                     now + HORIZON)
            session.alter("vwindow", window_points(corners, now))
            spans.extend(span for span in ahead if span[0] < end)
            time, values = session.pause(end)
            phase = values[:, PHASE]
            reached = now = end
    except sim.SimulationError as stopped:
        error = str(stopped)
    finally:
        session.close()
    return {"reached": reached, "cpu": session.spent, "log": session.log_path, "error": error,
            "time": time, "spans": spans}


def fixed_run(ctx, path, stop):
    """The bench's own deck at its own step over the same span."""
    session = loop.Session(ctx, "fixed", "settle_fixed", pathlib.Path(path).read_text(), SAVES)
    try:
        time, _ = session.pause(stop)
    finally:
        session.close()
    return session.spent, time


def step_sizes(time, spans):
    """Median step inside the windows and outside them."""
    steps = np.diff(time)
    middle = time[:-1] + steps / 2
    inside = np.zeros(len(steps), dtype=bool)
    for low, high in spans:
        inside |= (middle >= low) & (middle <= high)
    median = lambda chosen: float(np.median(steps[chosen])) if np.any(chosen) else float("nan")
    return median(inside), median(~inside)


def stall(log_path):
    """Time and node of ngspice's last 'Timestep too small', when there is one."""
    text = pathlib.Path(log_path).read_text()
    found = re.findall(r"timestep too small[^\n]*?time\s*=\s*([0-9.eE+-]+)", text, re.IGNORECASE)
    node = re.findall(r"trouble with node\s*\"?([^\"\s]+)", text)
    refused = re.search(r"alter: [^\n]*", text)
    return (float(found[-1]) if found else None, node[-1] if node else None,
            refused.group(0) if refused else None)


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="settling deck with an event-following step")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stop-ns", type=float, default=40.0)
    parser.add_argument("--fixed", action="store_true",
                        help="also run the bench's deck at its own step over the same span")
    args = parser.parse_args(argv)
    directory = ROOT / "runs" / "loop" / args.corner
    source = directory / "settle.sp"
    if not source.exists():
        print(f"no settling deck in {loop.shown(directory)}: run make lock CORNER={args.corner} "
              "first", file=sys.stderr)
        return 2
    ctx = type("Place", (), {"directory": directory})()
    loop.log.open(directory / "settle_events.txt", False)
    stop = args.stop_ns * 1e-9
    deck = Deck(source, OPEN_STEP)
    loop.log("events", f"deck {loop.shown(source)}, corner {args.corner}: maximum step "
                       f"{OPEN_STEP * 1e12:g} ps, breakpoints every {FINE_STEP * 1e12:g} ps from "
                       f"{BEFORE_EDGE * 1e12:g} ps before to {AFTER_EDGE * 1e12:g} ps after each "
                       f"ref edge and each fb rise that the phase node predicts, windows set "
                       f"again every {PAUSE_EVERY * 1e9:g} ns")

    events = event_run(ctx, deck, stop)
    reached = events["reached"]
    at, node, refused = stall(events["log"])
    if events["error"]:
        loop.log("events", f"stopped: {events['error']}")
    if refused:
        loop.log("events", f"ngspice refused a window: {refused}")
    if at is not None:
        loop.log("events", f"ngspice: timestep too small at {at * 1e9:.4f} ns"
                           + (f", node {node}" if node else ""))
    if len(events["time"]) > 1:
        inside, outside = step_sizes(events["time"], events["spans"])
        loop.log("events", f"median step {inside * 1e12:.2f} ps inside the windows and "
                           f"{outside * 1e12:.2f} ps outside them up to "
                           f"{events['time'][-1] * 1e9:.2f} ns")
    loop.log("events", f"reached {reached * 1e9:.2f} ns of {args.stop_ns:g} ns in "
                       f"{events['cpu']:.1f} s CPU"
             + (f", {events['cpu'] / (reached * 1e9):.3f} s a ns" if reached > 0 else ""))

    if args.fixed:
        span = max(reached, PAUSE_EVERY)
        spent, time = fixed_run(ctx, source, span)
        loop.log("fixed", f"bench deck at its own {float(np.median(np.diff(time))) * 1e12:.2f} ps "
                          f"median step to {span * 1e9:.2f} ns: {spent:.1f} s CPU, "
                          f"{spent / (span * 1e9):.3f} s a ns")
    return 0 if reached >= stop else 1


if __name__ == "__main__":
    sys.exit(main())
