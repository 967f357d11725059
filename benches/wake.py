#!/usr/bin/env python3
"""Wake-up figures from the wake deck"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bazvi.bench import recovery_or_bound, report  # noqa: E402
from bazvi.measure import MeasureError, read_columns, worst  # noqa: E402

# PD falls at these times; each window ends at the next PD edge or the record's end
HELD_FALL, PULSE_RISE, PULSE_FALL, END = 15e-6, 85e-6, 85.55e-6, 160e-6
BAND = 1e-6
SETTLED_SPAN = 5e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures, swings = {}, {}
    try:
        for level in ("1v0", "2v0"):
            columns = read_columns(folder / f"wake_{level}.txt", ["iout"])
            time, iout = columns["time"], columns["iout"]
            # Report a converter that has not woken by the window's end by the window, a lower bound that fails
            figures[f"wake_held_{level}_us"] = recovery_or_bound(f"wake held {level}", time, iout, HELD_FALL,
                                                                 PULSE_RISE, BAND, SETTLED_SPAN) * 1e6
            figures[f"wake_pulse_{level}_us"] = recovery_or_bound(f"wake pulse {level}", time, iout, PULSE_FALL,
                                                                  END, BAND, SETTLED_SPAN) * 1e6
            # Keep the swing of IOUT on the way, for the datasheet
            waking = time >= HELD_FALL
            swings[f"wake_iout_min_{level}_ua"] = iout[waking].min() * 1e6
            swings[f"wake_iout_max_{level}_ua"] = iout[waking].max() * 1e6
        report(**swings, **figures)
        report(wake_held_us=worst({key: value for key, value in figures.items() if "held" in key})[1],
               wake_pulse_us=worst({key: value for key, value in figures.items() if "pulse" in key})[1],
               wake_us=worst(figures)[1])
    except MeasureError as error:
        print(f"wake failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
