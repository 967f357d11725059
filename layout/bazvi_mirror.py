#!/usr/bin/env python3
"""Mirror layout writer"""

import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "layout"))
from gen_mirror import COPIES, DIFFUSION, HALVES, UNITS  # noqa: E402
from parts import (DIFF_GAP, ENDCAP, GRID, HEAD_BUS, HEAD_PAD, HVNTM_ENC, IMPLANT_ENC,  # noqa: E402
                   LAYERS, LU_REACH, NWELL_ENC, TAP_GAP, TAP_W, VIA, VIA2, VIA2_ENC, VIA2_SPACE,
                   VIA_ENC, VIA_SPACE, Canvas, Unit, cover_thick_oxide, draw_mos, draw_tap, nm, snap,
                   write_gds)

CELL = "bazvi_mirror"
PORTS = "VDD VSS GP GN X IOUT VCP VCN".split()

# Mirror dimensions in nm, unless marked um
SD = round(DIFFUSION * 1000)   # contacted source or drain length
TRACK_W = 1000                 # met2 track over a row
SPINE_W = 1000                 # met3 spine between rows
SPINE_PITCH = 3000
CENTRE_GAP = (2500, 500)       # centre line to the PMOS and NMOS rings
SLOTS = (3, 7)                 # live units of a half, rows x columns
DUMMY_W = 2                    # um, ring dummies above and below an array
DUMMY_L = 1                    # um, ring dummies beside an array
CASCODE_DUMMIES = 1            # per end of each cascode row
ISLAND_GAP = 2 * ENDCAP + 300  # between a unit's two islands, poly end to poly end
# Keep facing gate pads 280 nm from a dummy's plate, which is wide metal (m1.3b)
HEAD_GAP = 2 * HEAD_PAD[1] + 290


@dataclass
class Device(Unit):
    """A planned transistor, drawn in pieces of w / pieces; a ring dummy above or below is one piece."""
    pieces: int = 2


@dataclass
class Half:
    grid: list                 # rows of devices from the centre line out, the dummy ring included
    cascodes: list             # the cascode row, left to right
    gate: str
    bias: str
    rail: str
    prefix: str


# Floor plan, the PMOS half above the centre line and the NMOS half its mirror image below:
#
#     ring (n-tap in nwell, VDD) ---------------------------------------------
#       dummy row:  narrow dummies across the array
#       3 x 7 units, each row ended by a short-gate dummy:
#               D  out  out  out  out  out  out  out  D
#               D  out  out  out  PUSH out  out  out  D
#               D  out  out  out  out  out  out  out  D
#       dummy row
#     n-tap strip ------------------------------------------------------------
#       cascode row:  dummy  cas x10  cascode 0  cas x10  dummy
#     ring -------------------------------------------------------------------  centre line
#       (NMOS half mirrored: p-tap ring and strip on VSS, cascode row, array)
#
# Each transistor is drawn as two halves of w / 2 in opposite orientations, so that every group
# holds both and the push-pull unit is split as the outputs are; LVS merges the halves again. A
# main unit is two islands, one above the other with their gate heads outward; a cascode is two
# fingers that share their drain. A tap column runs beside every array column: it keeps every
# diffusion within the latch-up reach for less area than a strip under every island row would.
# The ring dummies copy the side of a unit that they face, at a fraction of its area: those
# above and below are one island with the unit's gate length and a short width, those beside
# it two islands with the unit's width and a short gate.
#
# Source and drain strips drop in met1 to horizontal met2 tracks over their island, gate pads to
# a met2 bus between facing heads, and met3 spines join a net's tracks in different rows.


def plan():
    """Each half's array and cascode row, in the order of HALVES."""
    rows, cols = SLOTS
    assert rows % 2 and cols % 2, "the push-pull unit sits at the centre of an odd array"
    assert rows * cols == COPIES + 1 and COPIES % 2 == 0
    halves = {}
    for half, (unit, cascode, gate, bias, rail, prefix) in HALVES.items():
        push, output = f"{prefix.lower()}d0", f"{prefix.lower()}do"
        size, cas = UNITS[unit], UNITS[cascode]

        # Fill the array row by row, the push-pull unit in its centre, the dummy ring round it
        grid, index = [], 1
        for r in range(rows + 2):
            line = []
            for c in range(cols + 2):
                end_row, end_col = r in (0, rows + 1), c in (0, cols + 1)
                if end_row or end_col:
                    line.append(Device(f"D{prefix}{r}_{c}", unit, rail, rail, rail, rail,
                                       DUMMY_W if end_row else size["w"], DUMMY_L if end_col else size["l"],
                                       dummy=True, pieces=1 if end_row else 2))
                elif (r, c) == (rows // 2 + 1, cols // 2 + 1):
                    line.append(Device(f"M{prefix}0", unit, push, gate, rail, rail, size["w"], size["l"]))
                else:
                    line.append(Device(f"M{prefix}{index}", unit, output, gate, rail, rail, size["w"], size["l"]))
                    index += 1
            grid.append(line)

        # Line up the cascodes either side of the push-pull cascode, with dummies at both ends
        order = list(range(1, COPIES // 2 + 1)) + [0] + list(range(COPIES // 2 + 1, COPIES + 1))
        dummy = [Device(f"D{prefix}C{i}", cascode, rail, rail, rail, rail, cas["w"], cas["l"], dummy=True)
                 for i in range(2 * CASCODE_DUMMIES)]
        cascodes = dummy[:CASCODE_DUMMIES] + [
            Device(f"M{prefix}C{i}", cascode, "X" if i == 0 else "IOUT", bias, push if i == 0 else output,
                   rail, cas["w"], cas["l"]) for i in order] + dummy[CASCODE_DUMMIES:]
        halves[half] = Half(grid, cascodes, gate, bias, rail, prefix)
    return halves


def devices():
    """Every planned device, dummies included."""
    return [d for h in plan().values() for d in [u for line in h.grid for u in line] + h.cascodes]


def parts(device):
    """The pieces that draw a device, each a one-finger Unit; the halves take both orientations."""
    w = nm(device.w) // device.pieces
    assert w * device.pieces == nm(device.w) and w % GRID == 0, f"{device.name} does not split on the grid"
    return [replace(device, w=w / 1000, flip=bool(i % 2)) for i in range(device.pieces)]


class Frame:
    """A canvas seen from y0 upward, or from y0 + h downward when flipped."""

    def __init__(self, cv, y0, h, down):
        self.cv, self.y0, self.h, self.down = cv, y0, h, down

    def y(self, v):
        return self.y0 + self.h - v if self.down else self.y0 + v

    def box(self, layer, x1, y1, x2, y2):
        return self.cv.box(layer, x1, self.y(y1), x2, self.y(y2))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        a, b = sorted((self.y(y1), self.y(y2)))
        self.cv.cuts(layer, x1, a, x2, b, size, space)


def draw_piece(cv, x0, y0, down, piece):
    """Draw one finger with its head up or down; return its strips and tie a live gate to its bus."""
    frame = Frame(cv, y0, nm(piece.w), down)
    strips, pad = draw_mos(frame, x0, 0, nm(piece.w), nm(piece.l), SD, piece)
    if not piece.dummy:
        frame.cuts("via", pad[0] + VIA_ENC, pad[1] + 235, pad[2] - VIA_ENC, pad[3] - VIA_ENC, VIA, VIA_SPACE)
    return strips


def slots(y, h, nets):
    """Each track's y range over a diffusion from y to y + h."""
    # Keep every via on the strips' met1
    lo, hi = y + 40 + VIA_ENC, y + h - 40 - VIA_ENC
    pitch = (hi - lo) // len(nets)
    width = min(TRACK_W, pitch - 400) // GRID * GRID
    assert width >= 2 * VIA_ENC + VIA, f"a {h} nm diffusion leaves no room for {len(nets)} tracks"
    # Share the diffusion's height evenly among the tracks
    out = {}
    for i, net in enumerate(nets):
        centre = lo + pitch * i + pitch // 2
        out[net] = (snap(centre - width / 2), snap(centre - width / 2) + width)
    return out


def columns(grid):
    """Tap column and array column left edges, centred on x = 0."""
    widths = [2 * SD + nm(u.l) for u in grid[1]]
    x, taps, lefts = 0, [], []
    for width in widths:
        taps.append(x)
        lefts.append(x + TAP_W + TAP_GAP)
        x += TAP_W + 2 * TAP_GAP + width
    taps.append(x)
    shift = snap((x + TAP_W) / 2)
    return [v - shift for v in taps], [v - shift for v in lefts]


def draw_half(cv, h, spines):
    """Draw one half in its local frame; return its label points."""
    p = h.grid[0][0].kind[0] == "p"
    taps, lefts = columns(h.grid)
    xl, xr = taps[0], taps[-1] + TAP_W
    tracks, labels = {}, {}

    def run_tracks(y, hgt, strips, nets):
        """Drop each strip to its net's track over one diffusion row, and run the tracks out."""
        ty = slots(y, hgt, nets)
        spans = {net: [] for net in nets}
        for net, sx1, sx2 in strips:
            mid = (sx1 + sx2) // 2 // GRID * GRID
            cv.cuts("via", mid - VIA // 2 - 20, ty[net][0] + VIA_ENC, mid + VIA // 2 + 20, ty[net][1] - VIA_ENC,
                    VIA, VIA_SPACE)
            spans[net] += [sx1, sx2]
        for net in nets:
            xs = spans[net] + ([spines[net] - SPINE_W // 2, spines[net] + SPINE_W // 2] if net in spines else [])
            if net == h.rail:
                xs += [xl, xr]
            cv.box("met2", min(xs), ty[net][0], max(xs), ty[net][1])
            tracks.setdefault(net, []).append(ty[net])
            if net == h.rail:
                for x in taps:
                    cv.cuts("via", x + 100, ty[net][0] + VIA_ENC, x + TAP_W - 100, ty[net][1] - VIA_ENC, VIA, VIA_SPACE)
        return ty

    # Stack ring, cascode row and tap strip from the centre line out
    yb = CENTRE_GAP[0 if p else 1]
    ch = nm(h.cascodes[0].w) // 2
    cy = yb + TAP_W + TAP_GAP + ENDCAP
    strip = cy + ch + HEAD_PAD[1] + TAP_GAP

    # Stack the array's diffusion rows above the strip: dummy, two islands a unit row, dummy
    rows = []                  # (y, height, head down, devices, piece index)
    y = strip + TAP_W + TAP_GAP + ENDCAP
    for r, line in enumerate(h.grid):
        if r in (0, len(h.grid) - 1):
            rows.append((y, nm(line[1].w), r > 0, line, 0))
            y += nm(line[1].w) + HEAD_GAP
        else:
            uh = nm(line[1].w) // 2
            rows += [(y, uh, True, line, 0), (y + uh + ISLAND_GAP, uh, False, line, 1)]
            y += 2 * uh + ISLAND_GAP + HEAD_GAP
    yt = y - HEAD_GAP + ENDCAP + TAP_GAP + TAP_W

    # Check the latch-up reach: across a column to its taps, and up a cascode to the ring or strip
    widest = max(2 * SD + nm(u.l) for u in h.grid[1])
    assert widest / 2 + TAP_GAP <= LU_REACH, "an array column is too wide for the latch-up reach"
    assert (ch + TAP_GAP + ENDCAP + HEAD_PAD[1] + TAP_GAP) / 2 <= LU_REACH, "the cascode row is too tall"

    # Draw the ring, the strip, and a tap column beside every array column
    draw_tap(cv, xl, yb, xr, yb + TAP_W, p)
    draw_tap(cv, xl, strip, xr, strip + TAP_W, p)
    draw_tap(cv, xl, yt - TAP_W, xr, yt, p)
    for x in (xl, xr - TAP_W):
        draw_tap(cv, x, yb + TAP_W, x + TAP_W, strip, p, inset=300)
    for x in taps:
        draw_tap(cv, x, strip + TAP_W, x + TAP_W, yt - TAP_W, p, inset=300)
    if p:
        cv.box("nwell", xl - NWELL_ENC, yb - NWELL_ENC, xr + NWELL_ENC, yt + NWELL_ENC)

    # Draw the array's rows, each with its own tracks
    for y, hgt, down, line, k in rows:
        strips = []
        for x0, device in zip(lefts, line):
            strips += draw_piece(cv, x0, y, down, parts(device)[k])
        nets = sorted({net for net, _, _ in strips} - {h.rail}) + [h.rail]
        ty = run_tracks(y, hgt, strips, nets)
        if line is h.grid[0]:
            labels[h.rail] = (xl + TAP_W + 2 * DIFF_GAP, sum(ty[h.rail]) // 2)

    # Run a gate bus between each pair of facing heads
    buses = []
    for (y1, h1, _, _, _), (y2, _, down, _, _) in zip(rows, rows[1:]):
        if down:
            by1, by2 = y1 + h1 + HEAD_BUS[0], y2 - HEAD_BUS[0]
            cv.box("met2", lefts[0], by1, lefts[-1] + 2 * SD + nm(h.grid[1][-1].l), by2)
            buses.append((by1, by2))
    tracks[h.gate] = buses
    labels[h.gate] = (0, sum(buses[len(buses) // 2]) // 2)

    # Cover each array column's diffusions with one implant, so that no gaps open between rows
    y1, y2 = rows[0][0], rows[-1][0] + rows[-1][1]
    for x1, device in zip(lefts, h.grid[1]):
        x2 = x1 + 2 * SD + nm(device.l)
        cv.box("psdm" if p else "nsdm", x1 - IMPLANT_ENC, y1 - IMPLANT_ENC, x2 + IMPLANT_ENC, y2 + IMPLANT_ENC)
        if not p:
            cv.box("hvntm", x1 - HVNTM_ENC, y1 - HVNTM_ENC, x2 + HVNTM_ENC, y2 + HVNTM_ENC)

    # Draw the cascode row, two fingers a device sharing the drain, centred on x = 0
    lc = nm(h.cascodes[0].l)
    uw = 3 * SD + 2 * lc
    x = -snap((len(h.cascodes) * (uw + DIFF_GAP) - DIFF_GAP) / 2)
    assert x - TAP_GAP >= xl + TAP_W, "the cascode row is wider than the array"
    strips, pads, cx = {}, [], x
    for device in h.cascodes:
        for i, piece in enumerate(parts(device)):
            for s in draw_piece(cv, x + i * (SD + lc), cy, False, piece):
                strips[s[1]] = s
            pads.append((x + i * (SD + lc) + SD, x + (i + 1) * (SD + lc)))
        # Tie a dummy's plate down to the ring
        if device.dummy:
            cv.box("met1", x, yb + TAP_W - 100, x + uw, cy + 40)
        x += uw + DIFF_GAP
    x2 = x - DIFF_GAP
    cv.box("psdm" if p else "nsdm", cx - IMPLANT_ENC, cy - IMPLANT_ENC, x2 + IMPLANT_ENC, cy + ch + IMPLANT_ENC)
    if not p:
        cv.box("hvntm", cx - HVNTM_ENC, cy - HVNTM_ENC, x2 + HVNTM_ENC, cy + ch + HVNTM_ENC)
    live = [s for s in strips.values() if s[0] != h.rail]
    push, output = f"{h.prefix.lower()}d0", f"{h.prefix.lower()}do"
    ty = run_tracks(cy, ch, live, ["X", "IOUT", push, output])
    labels["X"] = (spines["X"], sum(ty["X"]) // 2)
    labels["IOUT"] = (spines["IOUT"], sum(ty["IOUT"]) // 2)

    # Run the cascode gate bus over every head
    by1, by2 = cy + ch + HEAD_BUS[0], cy + ch + HEAD_BUS[1]
    cv.box("met2", pads[0][0], by1, pads[-1][1], by2)
    labels[h.bias] = (0, (by1 + by2) // 2)

    # Join each net's tracks with its met3 spine; X and IOUT run on to the centre line
    for net, x in spines.items():
        ys = [v for span in tracks[net] for v in span] + ([0] if net in ("X", "IOUT") else [])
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
    for h, sign in zip(plan().values(), (1, -1)):
        cv.sign = sign
        push, output = f"{h.prefix.lower()}d0", f"{h.prefix.lower()}do"
        spines = {output: -2 * SPINE_PITCH, push: -SPINE_PITCH, "X": 0, "IOUT": SPINE_PITCH,
                  h.gate: 2 * SPINE_PITCH}
        for net, (x, y) in draw_half(cv, h, spines).items():
            if net in PORTS and not (sign < 0 and net in ("X", "IOUT")):
                cv.label(net, x, y)

    # Cover every device whole with the thick-oxide marker
    cover_thick_oxide(cv, top)
    return layout


def main(argv):
    # Write the GDS where signoff/bazvi_mirror.toml reads it, unless told otherwise
    write_gds(argv, ROOT / "build/layout/bazvi_mirror.gds", build, sum(len(parts(d)) for d in devices()))


if __name__ == "__main__":
    main(sys.argv)
