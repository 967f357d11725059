#!/usr/bin/env python3
"""Overdrive-recovery figures from the overdrive deck"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bazvi.bench import recovery_to_level_or_bound, report  # noqa: E402
from bazvi.measure import MeasureError, read_columns, settled_value, steady_level  # noqa: E402

# SEL0 falls onto the overdriven channel 0 and rises back to channel 1 at these times, each edge 50 ns
OVERDRIVE, EDGE, END = 5e-6, 105e-6, 145e-6
EDGE_TIME = 50e-9
VIN1 = 1.0
BAND = 1e-6
SETTLED_SPAN = 5e-6
# Read the running IOUT on channel 1 before the overdrive
RUN_SPAN = (1e-6, OVERDRIVE)


def check_select(time, sel0):
    """Refuse a waveform whose SEL0 is not high, low, then high again where this script expects."""
    high = sel0.max() / 2
    phases = [(time < OVERDRIVE, True), ((time > OVERDRIVE + EDGE_TIME) & (time < EDGE), False),
              (time > EDGE + EDGE_TIME, True)]
    for span, selected_1 in phases:
        if not span.any() or np.any((sel0[span] > high) != selected_1):
            raise MeasureError("SEL0 does not select channel 1, channel 0 and channel 1 at the expected times")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns = read_columns(folder / "overdrive.txt", ["iout", "sel0"])
        time, iout = columns["time"], columns["iout"]
        check_select(time, columns["sel0"])
        # Take the running IOUT at VIN1 = 1.0 V, the level that the recovery must reach
        running = steady_level(time, iout, *RUN_SPAN, BAND)
        recover = recovery_to_level_or_bound("overdrive", time, iout, EDGE, END, BAND, SETTLED_SPAN, running, VIN1)
        # Keep the level under overdrive and the swing after the edge, for the datasheet
        driven = settled_value(time[time <= EDGE], iout[time <= EDGE], SETTLED_SPAN)
        after = time >= EDGE
        settled = settled_value(time[time <= END], iout[time <= END], SETTLED_SPAN)
        report(iout_run_ua=running * 1e6, iout_overdrive_ua=driven * 1e6, iout_settled_ua=settled * 1e6,
               iout_min_ua=iout[after].min() * 1e6, iout_max_ua=iout[after].max() * 1e6,
               peak_dev_ua=np.abs(iout[after] - settled).max() * 1e6, recover_us=recover * 1e6)
    except MeasureError as error:
        print(f"overdrive failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
