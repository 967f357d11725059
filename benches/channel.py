#!/usr/bin/env python3
"""Channel-switch figures from the channel deck"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bazvi.bench import recovery_to_level_or_bound, report, report_worst  # noqa: E402
from bazvi.measure import MeasureError, read_columns, steady_level  # noqa: E402

# SEL0 edges, each window running to the next edge or the record's end, and the new channel's input
EDGES = {"up": (5e-6, 35e-6, 2.0), "down": (35e-6, 65e-6, 1.0)}
BAND = 1e-6
SETTLED_SPAN = 2e-6
# Read channel 0 before the first edge, and channel 1 over the end of its own run
CH0_SPAN, CH1_SPAN = (1e-6, 5e-6), (1e-6, 4e-6)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    try:
        columns = read_columns(folder / "channel.txt", ["iout"])
        time, iout = columns["time"], columns["iout"]
        run = read_columns(folder / "channel_run_ch1.txt", ["iout"])
        # Take each channel's running IOUT, the level that a change onto it must reach
        running = {"down": steady_level(time, iout, *CH0_SPAN, BAND),
                   "up": steady_level(run["time"], run["iout"], *CH1_SPAN, BAND)}
        for name, (edge, stop, vin) in EDGES.items():
            figures[f"switch_{name}_us"] = recovery_to_level_or_bound(
                f"channel {name}", time, iout, edge, stop, BAND, SETTLED_SPAN, running[name], vin) * 1e6
        # Keep both running levels, so that a change that moved nothing shows
        report(iout_ch0_ua=running["down"] * 1e6, iout_ch1_ua=running["up"] * 1e6)
        report_worst("switch_us", figures)
    except MeasureError as error:
        print(f"channel failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
