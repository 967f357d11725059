#!/usr/bin/env python3
"""Mode-sequence figures from the modes deck"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bazvi.bench import recovery_to_level_or_bound, report  # noqa: E402
from bazvi.measure import MeasureError, read_columns, settled_value, steady_level  # noqa: E402

# Match the deck's pin edges, by the start of each 50 ns edge
EDGE = 50e-9
PIN_EDGES = {
    "pd": [5e-6, 25e-6, 75e-6, 75.55e-6, 78.55e-6, 79.1e-6],
    "sel0": [15e-6, 65e-6, 130e-6, 131e-6],
    "sel1": [131e-6],
}
EDGE_AGREEMENT = 50e-9

# Name each case: its first pin edge, the edges measured from, its window's end, the input that IOUT
# must reach and where its running level comes from: a reference run, or the case's own level before it
CASES = {
    "sel_in_pd": {"first": 5e-6, "edges": {"wake": 25e-6}, "stop": 65e-6, "span": 5e-6, "vin": 2.0,
                  "running": "modes_run_vin1.txt"},
    "pd_twice": {"first": 75e-6, "edges": {"wake": 79.1e-6, "wake_first": 75.55e-6}, "stop": 120e-6, "span": 5e-6,
                 "vin": 2.0, "running": "before"},
    "sel_twice": {"first": 130e-6, "edges": {"switch": 131e-6}, "stop": 165e-6, "span": 2e-6, "vin": 1.5,
                  "running": "modes_run_vin2.txt"},
}
BAND = 1e-6
# Read each reference over the end of its own run
RUN_SPAN = (1e-6, 4e-6)


def crossings(time, level):
    """Times at which a pin crosses half its highest level, by linear interpolation."""
    half = level.max() / 2
    above = level >= half
    found = np.nonzero(above[:-1] != above[1:])[0]
    share = (half - level[found]) / (level[found + 1] - level[found])
    return time[found] + share * (time[found + 1] - time[found])


def check_edges(columns):
    """Refuse waveforms whose pin edges are not where this script expects them."""
    for pin, starts in PIN_EDGES.items():
        found = crossings(columns["time"], columns[pin])
        expected = np.array(starts) + EDGE / 2
        if found.size != expected.size or np.any(np.abs(found - expected) > EDGE_AGREEMENT):
            raise MeasureError(f"{pin} crosses half its level at {np.round(found * 1e6, 3).tolist()} us, "
                               f"the script expects {np.round(expected * 1e6, 3).tolist()} us")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    try:
        columns = read_columns(folder / "modes.txt", ["iout", "pd", "sel0", "sel1", "vin0"])
        check_edges(columns)
        time, iout = columns["time"], columns["iout"]
        for name, case in CASES.items():
            # Take the running IOUT that the case must reach
            if case["running"] == "before":
                running = steady_level(time, iout, case["first"] - case["span"], case["first"], BAND)
            else:
                run = read_columns(folder / case["running"], ["iout"])
                running = steady_level(run["time"], run["iout"], *RUN_SPAN, BAND)
            # A converter that stays down, or settles elsewhere, reads the window: a lower bound
            for figure, edge in case["edges"].items():
                figures[f"{name}_{figure}_us"] = recovery_to_level_or_bound(
                    f"modes {name} {figure}", time, iout, edge, case["stop"], BAND, case["span"], running,
                    case["vin"]) * 1e6
            # Keep the levels before and after, so that a case that moved nothing shows
            window = time <= case["stop"]
            figures[f"{name}_before_ua"] = iout[time <= case["first"]][-1] * 1e6
            figures[f"{name}_running_ua"] = running * 1e6
            figures[f"{name}_settled_ua"] = settled_value(time[window], iout[window], case["span"]) * 1e6
            # Keep the swing from the case's first edge on, against the ADC's input range
            moving = iout[(time >= case["first"]) & (time <= case["stop"])]
            figures[f"{name}_iout_min_ua"] = moving.min() * 1e6
            figures[f"{name}_iout_max_ua"] = moving.max() * 1e6
            figures[f"{name}_peak_ua"] = np.abs(moving).max() * 1e6
        report(**figures)
    except MeasureError as error:
        print(f"modes failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
