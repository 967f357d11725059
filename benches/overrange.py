#!/usr/bin/env python3
"""Over-range recovery figures from the overrange deck"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bazvi.bench import recovery_to_level_or_bound, report  # noqa: E402
from bazvi.measure import MeasureError, read_columns, settled_value, steady_level  # noqa: E402

# VIN0 levels between the source edges, each edge 50 ns, and the record's end
PHASES = [(0.0, 1.5), (10e-6, 2.1), (30e-6, 1.5), (60e-6, 0.9), (80e-6, 1.5), (110e-6, 1.0), (140e-6, 2.0)]
END = 170e-6
EDGE_TIME = 50e-9
VIN_TOLERANCE = 1e-3
# Returns timed: figure name, edge, window's end, input after the edge
RETURNS = {"back_from_2v1": (30e-6, 60e-6, 1.5), "back_from_0v9": (80e-6, 110e-6, 1.5), "step": (140e-6, END, 2.0)}
BAND = 1e-6
SETTLED_SPAN = 5e-6
# Read the running IOUT at 1.5 V before the first excursion, and at 2.0 V over the end of its own run
MID_SPAN, HIGH_SPAN = (2e-6, 10e-6), (1e-6, 4e-6)


def check_input(time, vin):
    """Refuse a waveform whose VIN0 drive is not at each level of the sequence where this script expects."""
    stops = [start for start, _ in PHASES[1:]] + [END]
    for (start, level), stop in zip(PHASES, stops):
        span = (time > start + EDGE_TIME) & (time < stop)
        if not span.any() or np.any(np.abs(vin[span] - level) > VIN_TOLERANCE):
            raise MeasureError(f"VIN0 is not at {level} V from {start * 1e6:.4g} to {stop * 1e6:.4g} us")
    if time[-1] < END * (1 - 1e-6):
        raise MeasureError(f"the record ends at {time[-1]:.4g} s, before {END:.4g} s")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    try:
        columns = read_columns(folder / "overrange.txt", ["iout", "vin"])
        time, iout = columns["time"], columns["iout"]
        check_input(time, columns["vin"])
        run = read_columns(folder / "overrange_run_2v0.txt", ["iout"])
        # Take the running IOUT at 1.5 V and 2.0 V, the levels that the returns must reach
        # Hold both 1.5 V returns to the level before the first excursion, so that one
        # return left at a wrong level cannot become the next return's reference.
        running = {1.5: steady_level(time, iout, *MID_SPAN, BAND),
                   2.0: steady_level(run["time"], run["iout"], *HIGH_SPAN, BAND)}
        for name, (edge, stop, vin) in RETURNS.items():
            figures[f"{name}_us"] = recovery_to_level_or_bound(
                f"overrange {name}", time, iout, edge, stop, BAND, SETTLED_SPAN, running[vin], vin) * 1e6
            # Keep the peak deviation from the settled value after the edge
            window = (time >= edge) & (time <= stop)
            settled = settled_value(time[window], iout[window], SETTLED_SPAN)
            figures[f"peak_{name}_ua"] = np.abs(iout[window] - settled).max() * 1e6
            # Keep the overshoot past the settled value, away from the level before the edge
            direction = np.sign(settled - np.interp(edge, time, iout))
            figures[f"overshoot_{name}_ua"] = max(0.0, (direction * (iout[window] - settled)).max()) * 1e6
        report(iout_run_1v5_ua=running[1.5] * 1e6, iout_run_2v0_ua=running[2.0] * 1e6, **figures)
    except MeasureError as error:
        print(f"overrange failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
