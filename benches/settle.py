#!/usr/bin/env python3
"""Settling figures from the settle deck"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bazvi.bench import report_worst  # noqa: E402
from bazvi.measure import MeasureError, read_columns, settling_time  # noqa: E402

EDGES_US = {"up_1v0": 20, "down_1v0": 40, "up_1v45": 80, "down_1v45": 100, "up_1v9": 140, "down_1v9": 160}
WINDOW_US = 20


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    try:
        for code in ("gt0", "gt31"):
            columns = read_columns(folder / f"settle_{code}.txt", ["iout"])
            time, iout = columns["time"], columns["iout"]
            for name, edge in EDGES_US.items():
                # Cut one window from just before the edge to the next edge
                start, edge_s, end = (edge - 1) * 1e-6, edge * 1e-6, (edge + WINDOW_US) * 1e-6
                window = (time >= start) & (time < end)
                settled = settling_time(time[window], iout[window], edge_s)
                figures[f"settle_{code}_{name}_us"] = settled * 1e6
        report_worst("settle_us", figures)
    except MeasureError as error:
        print(f"settle failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
