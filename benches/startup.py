#!/usr/bin/env python3
"""Start-up figures from the start-up deck"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bazvi.bench import report_worst  # noqa: E402
from bazvi.measure import MeasureError, NotStarted, read_columns, start_time  # noqa: E402

FLOOR = 80e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    try:
        for ramp in ("10us", "1ms"):
            columns = read_columns(folder / f"startup_{ramp}.txt", ["vdd", "iout"])
            # Report a converter that never starts by the record's length, a lower bound that fails the row
            try:
                started = start_time(columns["time"], columns["vdd"], columns["iout"], FLOOR)
            except NotStarted as late:
                print(f"startup {ramp}: {late}; reporting the record's length as a lower bound", file=sys.stderr)
                started = late.bound
            figures[f"start_{ramp}_us"] = started * 1e6
        report_worst("start_us", figures)
    except MeasureError as error:
        print(f"startup failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
