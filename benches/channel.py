#!/usr/bin/env python3
"""Channel-switch figures from the channel deck"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bazvi.bench import recovery_or_bound, report, report_worst  # noqa: E402
from bazvi.measure import MeasureError, read_columns  # noqa: E402

# SEL0 edges, each window running to the next edge or the record's end
EDGES = {"up": (5e-6, 35e-6), "down": (35e-6, 65e-6)}
BAND = 1e-6
SETTLED_SPAN = 2e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    try:
        columns = read_columns(folder / "channel.txt", ["iout"])
        time, iout = columns["time"], columns["iout"]
        for name, (edge, stop) in EDGES.items():
            switch = recovery_or_bound(f"channel {name}", time, iout, edge, stop, BAND, SETTLED_SPAN)
            figures[f"switch_{name}_us"] = switch * 1e6
        # Keep both settled levels, so that a change that moved nothing shows
        report(iout_ch0_ua=iout[time <= 5e-6][-1] * 1e6, iout_ch1_ua=iout[time <= 35e-6][-1] * 1e6)
        report_worst("switch_us", figures)
    except MeasureError as error:
        print(f"channel failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
