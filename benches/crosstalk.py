#!/usr/bin/env python3
"""Crosstalk figure from the crosstalk deck"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bazvi.bench import report  # noqa: E402
from bazvi.measure import MeasureError, peak_deviation, read_columns  # noqa: E402

PERIOD = 1 / 25e3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        columns = read_columns(folder / "crosstalk.txt", ["iout"])
        report(crosstalk_ua=peak_deviation(columns["time"], columns["iout"], PERIOD) * 1e6,
               iout_mean_ua=columns["iout"][columns["time"] >= PERIOD].mean() * 1e6)
    except MeasureError as error:
        print(f"crosstalk failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
