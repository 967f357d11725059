#!/usr/bin/env python3
"""Gain-resistor share of the output noise"""

import math
import os
import re
import sys
from pathlib import Path

LOAD_OHM = 5e3


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_parts.txt"
    try:
        text = path.read_text()
    except OSError as error:
        print(f"noise parts missing: {error}", file=sys.stderr)
        return 1

    # Sum the thermal noise of every resistor inside the gain block
    parts = re.findall(r"(?m)^onoise_total_r\.\S*xgain\S*_thermal\s*=\s*(\S+)", text)
    if not parts:
        print(f"no gain-resistor noise in {path}: the resistors make no noise in .noise", file=sys.stderr)
        return 1
    volts = math.sqrt(sum(float(part) ** 2 for part in parts))
    if not volts > 0:
        print("the gain resistors read silent in .noise", file=sys.stderr)
        return 1
    print(f"gain_resistor_parts = {len(parts)}")
    print(f"gain_resistor_noise_na = {volts / LOAD_OHM * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
