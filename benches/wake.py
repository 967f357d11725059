#!/usr/bin/env python3
"""Wake-up figures from the wake deck"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bazvi.bench import recovery_to_level_or_bound, report  # noqa: E402
from bazvi.measure import MeasureError, read_columns, steady_level, worst  # noqa: E402

# PD falls at these times; each window ends at the next PD edge or the record's end
HELD_FALL, PULSE_RISE, PULSE_FALL, END = 15e-6, 85e-6, 85.55e-6, 160e-6
BAND = 1e-6
SETTLED_SPAN = 5e-6
# Read the running reference over the end of its run
RUN_START, RUN_STOP = 1e-6, 4e-6
LEVELS = {"1v0": 1.0, "2v0": 2.0}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures, levels = {}, {}
    try:
        for name, vin in LEVELS.items():
            columns = read_columns(folder / f"wake_{name}.txt", ["iout"])
            time, iout = columns["time"], columns["iout"]
            # Take the running IOUT from the reference run, and the level before the PD pulse
            run = read_columns(folder / f"wake_run_{name}.txt", ["iout"])
            running = steady_level(run["time"], run["iout"], RUN_START, RUN_STOP, BAND)
            before = steady_level(time, iout, PULSE_RISE - SETTLED_SPAN, PULSE_RISE, BAND)
            levels[f"wake_run_{name}_ua"] = running * 1e6
            levels[f"wake_before_pulse_{name}_ua"] = before * 1e6
            # Time each wake-up against the level that it must return to
            # A converter that has not woken, or woke elsewhere, reads the window: a lower bound that fails.
            figures[f"wake_held_{name}_us"] = recovery_to_level_or_bound(
                f"wake held {name}", time, iout, HELD_FALL, PULSE_RISE, BAND, SETTLED_SPAN, running, vin) * 1e6
            figures[f"wake_pulse_{name}_us"] = recovery_to_level_or_bound(
                f"wake pulse {name}", time, iout, PULSE_FALL, END, BAND, SETTLED_SPAN, before, vin) * 1e6
            # Keep the swing of IOUT on the way, for the datasheet
            waking = time >= HELD_FALL
            levels[f"wake_iout_min_{name}_ua"] = iout[waking].min() * 1e6
            levels[f"wake_iout_max_{name}_ua"] = iout[waking].max() * 1e6
        report(**levels, **figures)
        report(wake_held_us=worst({key: value for key, value in figures.items() if "held" in key})[1],
               wake_pulse_us=worst({key: value for key, value in figures.items() if "pulse" in key})[1],
               wake_us=worst(figures)[1])
    except MeasureError as error:
        print(f"wake failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
