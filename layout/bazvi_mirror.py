#!/usr/bin/env python3
"""Mirror layout writer"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "layout"))
from gen_mirror import COPIES, DIFFUSION, HALVES, UNITS  # noqa: E402
from parts import (DIFF_GAP, GRID, HEAD_BUS, HEAD_PAD, HVNTM_ENC, IMPLANT_ENC,  # noqa: E402
                   LAYERS, LU_REACH, NWELL_ENC, TAP_GAP, TAP_W, VIA, VIA2, VIA2_ENC, VIA2_SPACE,
                   VIA_ENC, VIA_SPACE, ENDCAP, Canvas, Unit, cover_thick_oxide, draw_mos, draw_tap, nm,
                   snap, write_gds)

CELL = "bazvi_mirror"
PORTS = "VDD VSS GP GN X IOUT VCP VCN".split()

# Mirror dimensions in nm
SD = round(DIFFUSION * 1000)   # contacted source or drain length
TRACK_W = 1000                 # met2 track over a row
SPINE_W = 1000                 # met3 spine between rows
SPINE_PITCH = 3000
CENTRE_GAP = (2500, 500)       # centre line to the PMOS and NMOS rings
DUMMIES = 1                    # per end of each main row


@dataclass
class Row:
    """One row of units with its tracks; sizes and places are filled in when it is drawn."""
    units: list
    tracks: list               # met2 track nets, foot to head
    gate: str
    w: int = 0
    l: int = 0
    y: int = 0                 # diffusion foot, local frame
    x: list = field(default_factory=list)
    cols: list = field(default_factory=list)


# Floor plan, the PMOS half above the centre line and the NMOS half its mirror image below:
#
#     ring (n-tap in nwell, VDD) ---------------------------------------------
#       GP bus over the gate heads
#       main row:  dummy  out x10  push-pull  out x10  dummy   (VDD, pdo, pd0 tracks)
#     n-tap strip ------------------------------------------------------------
#       VCP bus over the gate heads
#       cascode row:      cas x10  cascode 0  cas x10         (pdo, pd0, IOUT, X tracks)
#     ring -------------------------------------------------------------------  centre line
#       (NMOS half mirrored: p-tap ring and strip on VSS, VCN, cascode row, GN, main row)
#
# Source and drain are vertical met1 strips, buses are horizontal met2 tracks over the rows,
# and met3 spines join a net's tracks in different rows. Tap columns split a row wherever a
# unit would otherwise lie more than LU_REACH from a tap.


def plan():
    """Rows of each half, in the order of HALVES, with every device the layout draws."""
    assert COPIES % 2 == 0, "the push-pull unit sits at the centre of an even number of copies"
    halves = {}
    for half, (unit, cascode, gate, bias, rail, prefix) in HALVES.items():
        push, output = f"{prefix.lower()}d0", f"{prefix.lower()}do"
        main = Row([], [push, output, rail], gate)
        cas = Row([], ["X", "IOUT", push, output], bias)

        # Place copies either side of the push-pull unit, mirrored about it
        order = list(range(1, COPIES // 2 + 1)) + [0] + list(range(COPIES // 2 + 1, COPIES + 1))
        for position, index in enumerate(order):
            flip = position > COPIES // 2
            drain = push if index == 0 else output
            main.units.append(Unit(f"M{prefix}{index}", unit, drain, gate, rail, rail,
                                   UNITS[unit]["w"], UNITS[unit]["l"], flip=flip))
            cas.units.append(Unit(f"M{prefix}C{index}", cascode, "X" if index == 0 else "IOUT",
                                  bias, drain, rail, UNITS[cascode]["w"], UNITS[cascode]["l"],
                                  flip=flip))

        # Add shorted dummies at both ends of the main row
        size = UNITS[unit]
        left = [Unit(f"D{prefix}L{i}", unit, rail, rail, rail, rail, size["w"], size["l"], dummy=True)
                for i in range(DUMMIES)]
        right = [Unit(f"D{prefix}R{i}", unit, rail, rail, rail, rail, size["w"], size["l"], dummy=True)
                 for i in range(DUMMIES)]
        main.units = left + main.units + right
        halves[half] = (main, cas, rail, prefix)
    return halves


def devices():
    """Every planned device, dummies included."""
    return [u for main, cas, _, _ in plan().values() for u in main.units + cas.units]


def draw_unit(cv, x0, row, unit):
    """Draw one transistor of a row; return its two strips as (net, x1, x2) and its gate pad."""
    return draw_mos(cv, x0, row.y, row.w, row.l, SD, unit)


def slots(row):
    """Each track's y range over the row's diffusion."""
    # Keep every via on the strips' met1
    lo, hi = row.y + 40 + VIA_ENC, row.y + row.w - 40 - VIA_ENC
    pitch = (hi - lo) // len(row.tracks)
    width = min(TRACK_W, pitch - 400) // GRID * GRID
    assert width >= 2 * VIA_ENC + VIA, f"unit w={row.w} nm leaves no room for {len(row.tracks)} tracks"
    # Share the diffusion's height evenly among the tracks
    out = {}
    for i, net in enumerate(row.tracks):
        centre = lo + pitch * i + pitch // 2
        out[net] = (snap(centre - width / 2), snap(centre - width / 2) + width)
    return out


def groups(row, gap_below, gap_above):
    """Unit counts between tap columns, symmetric about the centre unit, within the latch-up reach."""
    n, u = len(row.units), 2 * SD + row.l
    assert n % 2 == 1
    assert (u / 2 + TAP_GAP) <= LU_REACH, f"unit l={row.l} nm is too long for the latch-up reach"

    # Keep the whole row in one group when the strips above and below reach its middle
    if (row.w + gap_below + gap_above) / 2 <= LU_REACH:
        return [n]

    # Find the widest group that a column on each side reaches
    k = 1
    while ((k + 1) * u + k * DIFF_GAP) / 2 + TAP_GAP <= LU_REACH:
        k += 1

    # Split into an odd number of groups, the larger ones at the centre and the ends
    g = -(-n // k)
    g += 1 - g % 2
    sizes = [n // g] * g
    extra = n - sum(sizes)
    if extra % 2:
        sizes[g // 2] += 1
    for i in range(extra // 2):
        sizes[i] += 1
        sizes[-1 - i] += 1
    return sizes


def place(row, sizes):
    """Centre a row on x = 0 with a tap column at each end and between groups."""
    u = 2 * SD + row.l
    x, row.x, row.cols = 0, [], []
    for i, size in enumerate(sizes):
        row.cols.append(x)
        x += TAP_W + TAP_GAP
        for j in range(size):
            row.x.append(x)
            x += u + (DIFF_GAP if j < size - 1 else TAP_GAP)
    row.cols.append(x)
    shift = snap((x + TAP_W) / 2)
    row.x = [v - shift for v in row.x]
    row.cols = [v - shift for v in row.cols]


def draw_half(cv, main, cas, rail, spines):
    """Draw one half in its local frame; return its label points."""
    p = main.units[0].kind[0] == "p"
    for row in (main, cas):
        row.w, row.l = nm(row.units[0].w), nm(row.units[0].l)

    # Stack ring, cascode row, tap strip, main row and ring from the centre line out
    yb = CENTRE_GAP[0 if p else 1]
    cas.y = yb + TAP_W + TAP_GAP + ENDCAP
    strip = cas.y + cas.w + HEAD_PAD[1] + TAP_GAP
    main.y = strip + TAP_W + TAP_GAP
    yt = main.y + main.w + HEAD_BUS[1] + TAP_GAP + TAP_W
    place(cas, groups(cas, TAP_GAP + ENDCAP, HEAD_PAD[1] + TAP_GAP))
    place(main, groups(main, TAP_GAP, HEAD_BUS[1] + TAP_GAP))

    # Draw the guard ring on the main row's end columns, and the strip between the rows
    xl, xr = main.cols[0], main.cols[-1] + TAP_W
    draw_tap(cv, xl, yb, xr, yb + TAP_W, p)
    draw_tap(cv, xl, yt - TAP_W, xr, yt, p)
    draw_tap(cv, xl, strip, xr, strip + TAP_W, p)
    for x in main.cols:
        draw_tap(cv, x, strip + TAP_W, x + TAP_W, yt - TAP_W, p, inset=300)
    for x in cas.cols:
        draw_tap(cv, x, yb + TAP_W, x + TAP_W, strip, p, inset=300)
    if p:
        cv.box("nwell", xl - NWELL_ENC, yb - NWELL_ENC, xr + NWELL_ENC, yt + NWELL_ENC)

    tracks, labels = {}, {}
    for row in (main, cas):
        spans = {net: [] for net in row.tracks}
        track_y = slots(row)
        pads = []
        for x0, unit in zip(row.x, row.units):
            strips, pad = draw_unit(cv, x0, row, unit)
            pads.append(pad)
            for net, sx1, sx2 in strips:
                ty1, ty2 = track_y[net]
                mid = (sx1 + sx2) // 2 // GRID * GRID
                cv.cuts("via", mid - VIA // 2 - 20, ty1 + VIA_ENC, mid + VIA // 2 + 20, ty2 - VIA_ENC, VIA, VIA_SPACE)
                spans[net] += [sx1, sx2]
            # Tie each live gate to the row's gate bus
            if not unit.dummy:
                cv.cuts("via", pad[0] + VIA_ENC, pad[1] + 235, pad[2] - VIA_ENC, pad[3] - VIA_ENC, VIA, VIA_SPACE)

        # Cover each group's diffusions with one implant, so that no gaps open between units
        for c1, c2 in zip(row.cols, row.cols[1:]):
            dx1, dx2 = c1 + TAP_W + TAP_GAP, c2 - TAP_GAP
            cv.box("psdm" if p else "nsdm", dx1 - IMPLANT_ENC, row.y - IMPLANT_ENC, dx2 + IMPLANT_ENC,
                   row.y + row.w + IMPLANT_ENC)
            if not p:
                cv.box("hvntm", dx1 - HVNTM_ENC, row.y - HVNTM_ENC, dx2 + HVNTM_ENC,
                       row.y + row.w + HVNTM_ENC)

        # Run the gate bus over every head
        by1, by2 = row.y + row.w + HEAD_BUS[0], row.y + row.w + HEAD_BUS[1]
        cv.box("met2", pads[0][0], by1, pads[-1][2], by2)
        labels[row.gate] = ((pads[0][0] + pads[-1][2]) // 2, (by1 + by2) // 2)

        # Run each track from its strips to its spine, and the rail out to the ring
        for net in row.tracks:
            xs = spans[net] + ([spines[net] - SPINE_W // 2, spines[net] + SPINE_W // 2] if net in spines else [])
            if net == rail:
                xs += [xl, xr]
            ty1, ty2 = track_y[net]
            cv.box("met2", min(xs), ty1, max(xs), ty2)
            centre = ((min(xs) + max(xs)) // 2, (ty1 + ty2) // 2)
            tracks.setdefault(net, []).append((ty1, ty2))
            if net == rail:
                for x in row.cols:
                    cv.cuts("via", x + 100, ty1 + VIA_ENC, x + TAP_W - 100, ty2 - VIA_ENC, VIA, VIA_SPACE)
                labels[rail] = (xl + TAP_W + 2 * DIFF_GAP, (ty1 + ty2) // 2)
            if net in ("X", "IOUT"):
                labels[net] = centre

    # Join each net's tracks with its met3 spine; X and IOUT run on to the centre line
    for net, x in spines.items():
        ys = [y for span in tracks[net] for y in span]
        if net in ("X", "IOUT"):
            ys.append(0)
        cv.box("met3", x - SPINE_W // 2, min(ys), x + SPINE_W // 2, max(ys))
        for ty1, ty2 in tracks[net]:
            cv.cuts("via2", x - SPINE_W // 2 + VIA2_ENC, ty1 + VIA2_ENC, x + SPINE_W // 2 - VIA2_ENC,
                    ty2 - VIA2_ENC, VIA2, VIA2_SPACE)
    return labels


def build():
    """The whole cell, in a new layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    cv = Canvas(layout, top)

    # Draw both halves, the NMOS one mirrored below the centre line
    for (main, cas, rail, prefix), sign in zip(plan().values(), (1, -1)):
        cv.sign = sign
        push, output = f"{prefix.lower()}d0", f"{prefix.lower()}do"
        spines = {output: -2 * SPINE_PITCH, push: -SPINE_PITCH, "X": 0, "IOUT": SPINE_PITCH}
        labels = draw_half(cv, main, cas, rail, spines)
        for net, (x, y) in labels.items():
            if net in PORTS and not (sign < 0 and net in ("X", "IOUT")):
                cv.label(net, x, y)

    # Cover every device whole with the thick-oxide marker
    cover_thick_oxide(cv, top)
    return layout


def main(argv):
    # Write the GDS where signoff/bazvi_mirror.toml reads it, unless told otherwise
    write_gds(argv, ROOT / "build/layout/bazvi_mirror.gds", build, len(devices()))


if __name__ == "__main__":
    main(sys.argv)
