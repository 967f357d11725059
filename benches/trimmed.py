#!/usr/bin/env python3
"""Trimmed converter benches"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bazvi import measure  # noqa: E402
from bazvi.bench import Part, SimulationError, report, say  # noqa: E402
from bazvi.trim import TrimRefused  # noqa: E402

FULL_SCALE = 100e-6
GAIN = 200e-6
CENTRE = 1.5


def fullscale(part, gt, zt):
    low, high = part.ends(gt, zt)
    error = measure.full_scale_error(low, high, FULL_SCALE) * 100
    report(fs_error_pct=error, i_low_ua=low * 1e6, i_high_ua=high * 1e6)


def zeroscale(part, gt, zt):
    middle = part.middle(gt, zt)
    report(zs_error_ua=abs(middle) * 1e6, i_mid_ua=middle * 1e6)


def zerodrift(part, gt, zt):
    reference = part.middle(gt, zt, temp=27)
    moved = {temp: part.middle(gt, zt, temp=temp) for temp in (0, 70)}
    report(drift_ua=measure.largest_change(reference, moved) * 1e6,
           drift_0c_ua=(moved[0] - reference) * 1e6, drift_70c_ua=(moved[70] - reference) * 1e6)


def inl(part, gt, zt):
    vin, iout = part.sweep(gt, zt)
    report(inl_ua=measure.inl(vin, iout) * 1e6)


def transfer(part, gt, zt):
    frequency = 25e3
    time, vin, iout = part.sine(gt, zt, frequency)
    error, delay = measure.tracking_error(time, vin, iout, GAIN, CENTRE, 1 / frequency)
    report(track_error_ua=error * 1e6, delay_us=delay * 1e6)
    # Fit gain, offset and lag, refusing a gain under half the ideal
    residue, gain, offset, lag = measure.tracking_residue(time, vin, iout, 1 / frequency, CENTRE, GAIN / 2)
    report(track_residue_ua=residue * 1e6, fit_gain_uav=gain * 1e6, fit_offset_ua=offset * 1e6, fit_delay_us=lag * 1e6)
    # Read the harmonics of IOUT
    thd, h2, h3 = measure.harmonic_distortion(time, iout, 1 / frequency)
    report(thd_db=thd, h2_dbc=h2, h3_dbc=h3)


BENCHES = {"fullscale": fullscale, "zeroscale": zeroscale, "zerodrift": zerodrift, "inl": inl, "transfer": transfer}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        say(f"usage: trimmed.py {'|'.join(BENCHES)}")
        return 2
    try:
        part = Part()
        say(f"{arguments[0]}: trimming at 27 C and 3.3 V, measuring at {part.temp:g} C and {part.vdd:g} V")
        gt, zt = part.trim()
        report(trim_gt=gt, trim_zt=zt)
        BENCHES[arguments[0]](part, gt, zt)
    except (SimulationError, TrimRefused, measure.MeasureError) as error:
        say(f"{arguments[0]} failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
