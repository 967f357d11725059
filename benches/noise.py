#!/usr/bin/env python3
"""Output noise shares from the noise deck"""

import math
import os
import re
import sys
from pathlib import Path

LOAD_OHM = 5e3
DEVICE_TOTAL = re.compile(r"(?m)^onoise_total(?:\.m\.(\S+\.msky130\S*?)|_([^.\s]\S*?))\s*=\s*(\S+)\s*$")
PART_SUFFIX = re.compile(r"_(thermal|1overf)$|\.(id|rd|rs|rg|1overf|corl|igs|igd|igb|rbps|rbpd|rbpb|rbsb|rbdb)$")
ALLOWED_SHORTFALL = 0.01


def device_totals(text):
    """Each device's integrated output noise in volts; ngspice prints -nan for a negative share."""
    totals = {}
    for mos, other, value in DEVICE_TOTAL.findall(text):
        name = mos or other
        if PART_SUFFIX.search(name):
            continue
        totals[name] = float(value)
    return totals


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_parts.txt"
    try:
        text = path.read_text()
        total = float(re.search(r"(?m)^onoise_total\s*=\s*(\S+)", text)[1])
    except (OSError, TypeError, ValueError) as error:
        print(f"noise parts unreadable in {path}: {error}", file=sys.stderr)
        return 1

    # Sum the thermal noise of every resistor inside the gain block
    resistors = [float(value) for value in re.findall(r"(?m)^onoise_total_r\.\S*xgain\S*_thermal\s*=\s*(\S+)", text)]
    resistor_volts = math.sqrt(sum(value ** 2 for value in resistors))
    if not resistor_volts > 0:
        print("the gain resistors read silent in .noise", file=sys.stderr)
        return 1
    print(f"gain_resistor_parts = {len(resistors)}")
    print(f"gain_resistor_noise_na = {resistor_volts / LOAD_OHM * 1e9:.4g}")

    # Compare the total with the devices that printed a real share
    # A fully-on nfet_g5v0d10v5 prints nan, since the kit gives it negative thermal noise; its
    # negative power would lower the total, so the total must not fall short of the real shares.
    totals = device_totals(text)
    silent = sorted(name for name, value in totals.items() if math.isnan(value))
    real = math.sqrt(sum(value ** 2 for value in totals.values() if not math.isnan(value)))
    print(f"noise_nan_devices = {len(silent)}")
    print(f"noise_total_to_shares = {total / real:.6f}")
    if silent:
        print(f"devices with no real noise share: {', '.join(silent[:6])}", file=sys.stderr)
    if total < real * (1 - ALLOWED_SHORTFALL):
        print(f"the total {total:.4g} V falls short of the devices' own shares {real:.4g} V", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
