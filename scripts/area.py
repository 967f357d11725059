#!/usr/bin/env python3
"""Block area table

Prints each block's drawn box where build/layout/ holds its GDS, and for each block still on
its schematic an estimate: its MOS gate area (at least MOS_LEAST a device) times the overhead that the drawn blocks show,
plus its res_high_po strips at their pitch and its MIM plates, all read from ip/BLOCK.sp. The
overhead is the drawn boxes, less their strips and plates, over their gate area; it holds the
contacts, rings and wiring of a transistor array.

    python3 scripts/area.py        (after make layout)
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["bazvi_mux", "bazvi_bias", "bazvi_amp", "bazvi_mirror", "bazvi_gain", "bazvi_dac"]

# Strip pitch and head length of a w=1.41 res_high_po, in um
STRIP_PITCH = 1.41 + 1.69      # strip plus spacing to the next strip's implant
STRIP_HEADS = 2 * 2.0          # contact heads at both ends
# Least footprint of one 5 V MOS with its contacts and spacing, before the overhead
MOS_LEAST = 5.0


def device_area(path):
    """MOS gate, resistor strip and MIM plate areas of one netlist, in um2."""
    mos = strips = mim = 0.0
    for line in Path(path).read_text().splitlines():
        if line[:1] not in ("X", "x"):
            continue
        words = line.split()
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        size = dict(re.findall(r"(\w+)=([-+.\deE]+)", line))
        w, l, m = float(size.get("w", 0)), float(size.get("l", 0)), float(size.get("m", 1))
        if "fet" in model:
            mos += max(w * l, MOS_LEAST) * m
        elif "res_high_po" in model:
            strips += (l + STRIP_HEADS) * STRIP_PITCH * m
        elif "cap_mim" in model:
            mim += w * l * m
    return mos, strips, mim


def drawn_box(gds):
    """Bounding-box area of a drawn block's top cell, in um2, or None."""
    if not gds.exists():
        return None
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width() * box.height()


def main():
    rows = []
    for block in BLOCKS:
        mos, strips, mim = device_area(ROOT / "ip" / f"{block}.sp")
        rows.append((block, mos, strips, mim, drawn_box(ROOT / "build/layout" / f"{block}.gds")))

    # Take the overhead of the drawn blocks together
    drawn = [row for row in rows if row[4] is not None]
    if not drawn:
        sys.exit("no drawn block under build/layout/: run make layout first")
    overhead = sum(row[4] - row[2] - row[3] for row in drawn) / sum(row[1] for row in drawn)

    # Print the table
    print(f"{'block':14s} {'MOS um2':>9s} {'strips um2':>10s} {'MIM um2':>8s} {'box um2':>9s}  source")
    total = 0.0
    for block, mos, strips, mim, box in rows:
        area = box if box is not None else overhead * mos + strips + mim
        total += area
        source = "drawn" if box is not None else f"estimate, {overhead:.2f} x MOS area + strips + MIM"
        print(f"{block:14s} {mos:9.0f} {strips:10.0f} {mim:8.0f} {area:9.0f}  {source}")
    print(f"{'total':14s} {'':9s} {'':10s} {'':8s} {total:9.0f}")


if __name__ == "__main__":
    main()
