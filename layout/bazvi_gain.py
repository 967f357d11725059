#!/usr/bin/env python3
"""Gain string layout writer"""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "layout"))
from gen_gain import BASE_STRIPS, DEVICES, DIFFUSION, FINGERS, SEGMENT_BITS, segment_end  # noqa: E402
from parts import (DIFF_GAP, ENDCAP, GRID, HEAD_BUS, HVNTM_ENC, IMPLANT_ENC, LAYERS,  # noqa: E402
                   MCON, MCON_SPACE, TAP_GAP, TAP_W, VIA, VIA2, VIA2_ENC, VIA2_SPACE, VIA_ENC,
                   VIA_SPACE, Canvas, Unit, cover_thick_oxide, draw_mos, draw_ring, draw_tap, nm, snap,
                   via_stack, write_gds)

CELL = "bazvi_gain"
PORTS = "X REF GT0 GT1 GT2 GT3 GT4 VDD VSS".split()

# Gain string dimensions in nm
SD = round(DIFFUSION * 1000)   # contacted source or drain length
HEAD = 2080                    # poly head past the body: a 2.0 um contact slot and 0.08 of poly, as Magic's unit
SLOT = (190, 2000)             # head contact slot, licon.1b and 1c
SLOT_X = (260, 450)            # slot edges from the strip's centre line, as Magic's 1.41 um unit
STRIP_GAP = 480                # poly.9: strip to strip and to the ring's tap
TRACK_W, TRACK_PITCH = 500, 900  # met2 channel tracks beside the strips
CHANNEL_INSET = 200            # first track past the body, over the head
RING_CLEAR = 300               # last track's straps to the ring's met1
STRAP_W = 600                  # met1 from a head to its track
SWITCH_TRACK_W = 1500          # met2 tracks over a switch row, wide for Ron
SPINE_W = 800                  # met3 between the channel and the switch rows
SPINE_PITCH = 2000             # spine to spine over the first fingers
WELL_GAP = 800                 # n-tap to p-tap, diff/tap.20 0.76 for MV taps
DUMMIES = 1                    # dummy strips at each end of an array
LVTN = (125, 44)               # low-threshold implant, which with hvi makes the native 5 V NMOS

# Channel slots from the strips outwards; an s net takes its segment's slot, so its pieces share it
TOP_SLOTS = ["s4", "s3", "s2", "n1", "n2", "n3", "n4", "n5"]
BOTTOM_SLOTS = ["s4", "s3", "s2", "s1", "REF"]


@dataclass
class Strip:
    """One planned res_high_po strip, with its ends as the block's netlist names them."""
    name: str
    kind: str
    start: str
    end: str
    bulk: str
    w: float
    l: float
    start_on_top: bool = True
    dummy: bool = False

    @property
    def top(self):
        return self.start if self.start_on_top else self.end

    @property
    def bottom(self):
        return self.end if self.start_on_top else self.start


# Floor plan:
#
#     +--------------------------------------------+--------+----------------+
#     | switch rows, S4 at the top, S0 at the      | PMOS   | base array:    |
#     | bottom: 18 native fingers, then the NMOS   | driver | 10 strips and  |
#     | driver, between p-tap bands                | column | two dummies,   |
#     |                                            | (nwell)| X at B1's foot |
#     +--------------------------------------------+--------+----------------+
#     | unit array: top channel (n1 to n5 and the s nets), 31 interdigitated |
#     | strips between two dummies, bottom channel (s nets, REF)             |
#     +----------------------------------------------------------------------+
#
# Strips are vertical; met1 straps join their heads to met2 tracks in the channels, and
# met3 spines join the n nets' tracks to the switch rows above. REF rises on a spine at
# the left edge. The base string is a serpentine joined head to head in met1; n5 drops
# from its last strip into the top channel's outer track.


def trailing_zeros(n):
    """How many times 2 divides n."""
    return (n & -n).bit_length() - 1


def unit_order():
    """Segment of each place in the unit array: segment 4 at odd places, 3 at every fourth, and so on."""
    return [SEGMENT_BITS - 1 - trailing_zeros(p) for p in range(1, 2 ** SEGMENT_BITS)]


def plan():
    """Every device that the layout draws, grouped as it places them."""
    unit, base = DEVICES["unit"], DEVICES["base"]

    # Chain each segment's strips in place order, turning at alternate heads
    order, units, seen = unit_order(), [], {}
    for bit in order:
        j = seen[bit] = seen.get(bit, 0) + 1
        count = 2 ** bit
        start = f"n{bit + 1}" if j == 1 else f"s{bit}_{j - 1}"
        end = segment_end(bit) if j == count else f"s{bit}_{j}"
        units.append(Strip(f"RS{bit}_{j}", "unit", start, end, "VSS", unit["w"], unit["l"], start_on_top=j % 2 == 1))
    dummy = [Strip(f"DU{i}", "unit", "VSS", "VSS", "VSS", unit["w"], unit["l"], dummy=True) for i in range(2 * DUMMIES)]
    units = dummy[:DUMMIES] + units + dummy[DUMMIES:]

    # Run the base serpentine from B1 at the right, X at its foot, to B10 at the left
    bases = []
    for k in range(1, BASE_STRIPS + 1):
        start = "X" if k == 1 else f"rb{k - 1}"
        end = f"n{SEGMENT_BITS}" if k == BASE_STRIPS else f"rb{k}"
        bases.append(Strip(f"RB{k}", "base", start, end, "VSS", base["w"], base["l"], start_on_top=k % 2 == 0))
    dummy = [Strip(f"DB{i}", "base", "VSS", "VSS", "VSS", base["w"], base["l"], dummy=True) for i in range(2 * DUMMIES)]
    bases = dummy[:DUMMIES] + bases[::-1] + dummy[DUMMIES:]

    # Give each segment a row of switch fingers and its inverter
    switch, dp, dn = DEVICES["switch"], DEVICES["driver_p"], DEVICES["driver_n"]
    rows = {}
    for bit in range(SEGMENT_BITS):
        fingers = [Unit(f"S{bit}_{f}", "switch", f"n{bit + 1}", f"g{bit}", segment_end(bit), "VSS",
                        switch["w"], switch["l"]) for f in range(1, FINGERS + 1)]
        driver_n = Unit(f"DN{bit}", "driver_n", f"g{bit}", f"GT{bit}", "VSS", "VSS", dn["w"], dn["l"], flip=True)
        driver_p = Unit(f"DP{bit}", "driver_p", f"g{bit}", f"GT{bit}", "VDD", "VDD", dp["w"], dp["l"], flip=True)
        rows[bit] = (fingers, driver_n, driver_p)
    return units, bases, rows


def devices():
    """Every planned device, dummies included."""
    units, bases, rows = plan()
    return units + bases + [u for fingers, dn, dp in rows.values() for u in fingers + [dn, dp]]


def draw_strip(cv, x0, y0, strip):
    """Draw one res_high_po strip, body from y0 up; return its bottom and top heads' met1 boxes."""
    w, l = nm(strip.w), nm(strip.l)
    cv.box("poly", x0, y0 - HEAD, x0 + w, y0 + l + HEAD)
    cv.box("poly.res", x0, y0, x0 + w, y0 + l)
    mid, heads = x0 + w // 2, []
    for inner, sign in ((y0, -1), (y0 + l, 1)):
        outer = inner + sign * HEAD

        # Contact the head with two slots, from the body's end out
        for a, b in ((mid - SLOT_X[1], mid - SLOT_X[0]), (mid + SLOT_X[0], mid + SLOT_X[1])):
            cv.box("licon", a, inner, b, inner + sign * SLOT[1])
        # Cover it with li and met1, 0.08 and 0.055 um onto the body, as Magic's unit does
        cv.box("li", x0, inner - sign * 80, x0 + w, outer)
        c1, c2 = sorted((inner + sign * 10, inner + sign * 1980))
        cv.cuts("mcon", x0 + 80, c1, x0 + w - 80, c2, MCON, MCON_SPACE)
        heads.append(cv.box("met1", x0 + 50, inner - sign * 55, x0 + w - 50, inner + sign * (HEAD - 30)))
    return heads


def draw_array(cv, x0, y0, strips):
    """Draw a row of strips with their implants, leftmost poly at x0 and bodies from y0; return each one's heads."""
    w, l = nm(strips[0].w), nm(strips[0].l)
    pitch = w + STRIP_GAP
    heads = [draw_strip(cv, x0 + i * pitch, y0, s) for i, s in enumerate(strips)]

    # Cover the whole row with one precision implant and nitride cut, as Magic's array does
    x1, x2, y1, y2 = x0, x0 + len(strips) * pitch - STRIP_GAP, y0 - HEAD, y0 + l + HEAD
    cv.box("rpm", x1 - 200, y1 - 200, x2 + 200, y2 + 200)
    cv.box("npc", x1 - 95, y1 - 95, x2 + 95, y2 + 95)
    return heads


def join(cv, boxes):
    """One met1 box over neighbouring heads of a net, or over a dummy's head and the ring."""
    x1, y1, x2, y2 = zip(*boxes)
    cv.box("met1", min(x1), min(y1), max(x2), max(y2))


def strap(cv, head, x1, x2, y1, y2):
    """A met1 strap from a head to a track across x1..x2, with its vias on the track's y1..y2."""
    cv.box("met1", x1, min(y1, head[1]), x2, max(y2, head[3]))
    cv.cuts("via", x1 + VIA_ENC, y1 + VIA_ENC, x2 - VIA_ENC, y2 - VIA_ENC, VIA, VIA_SPACE)


def columns():
    """x of the switch block's parts, from its left edge at x = 0."""
    u = 2 * SD + nm(DEVICES["switch"]["l"])
    du = 2 * SD + nm(DEVICES["driver_n"]["l"])
    c = {"u": u, "du": du, "fingers": [TAP_W + TAP_GAP + i * (u + DIFF_GAP) for i in range(FINGERS)]}
    c["dn"] = c["fingers"][-1] + u + DIFF_GAP
    c["col"] = c["dn"] + du + TAP_GAP
    c["ring"] = c["col"] + TAP_W + WELL_GAP
    c["dp"] = c["ring"] + TAP_W + TAP_GAP
    c["right"] = c["dp"] + du + TAP_GAP + TAP_W
    c["base"] = c["right"] + WELL_GAP
    return c


def base_x(x1, index):
    """Left edge of the base array's strip at index, the array's ring at x1."""
    return x1 + TAP_W + STRIP_GAP + index * (nm(DEVICES["base"]["w"]) + STRIP_GAP)


def draw_units(cv, units, reach):
    """Draw the unit array in its p-tap ring from (0, 0); return its top and its tracks.

    reach gives the x that a net's track must reach besides its straps: a spine or the base drop.
    """
    w, l = nm(DEVICES["unit"]["w"]), nm(DEVICES["unit"]["l"])
    pitch = w + STRIP_GAP
    x0 = TAP_W + STRIP_GAP

    # Stack ring, bottom channel, strips, top channel and ring from y = 0
    gap = TRACK_PITCH - TRACK_W
    body = TAP_W + RING_CLEAR + len(BOTTOM_SLOTS) * TRACK_PITCH - gap + CHANNEL_INSET
    top = body + l
    y2 = top + CHANNEL_INSET + len(TOP_SLOTS) * TRACK_PITCH - gap + RING_CLEAR + TAP_W
    x2 = x0 + len(units) * pitch + TAP_W
    assert body - HEAD - TAP_W >= STRIP_GAP, "head too close to the ring"
    slot_y = {}
    for i, net in enumerate(TOP_SLOTS):
        y = top + CHANNEL_INSET + i * TRACK_PITCH
        slot_y[("top", net)] = (y, y + TRACK_W)
    for i, net in enumerate(BOTTOM_SLOTS):
        y = body - CHANNEL_INSET - i * TRACK_PITCH
        slot_y[("bottom", net)] = (y - TRACK_W, y)

    draw_ring(cv, 0, 0, x2, y2, False)
    cv.box("psdm", -IMPLANT_ENC, -IMPLANT_ENC, x2 + IMPLANT_ENC, y2 + IMPLANT_ENC)
    heads = draw_array(cv, x0, body, units)

    # Strap each live head to its net's track; tie the dummies to the ring
    spans = {}
    for i, (strip, (foot, head)) in enumerate(zip(units, heads)):
        if strip.dummy:
            side = (0, TAP_W) if i < len(units) // 2 else (x2 - TAP_W, x2)
            for box in (foot, head):
                join(cv, [box, (side[0], box[1], side[1], box[3])])
            continue
        mid = x0 + i * pitch + w // 2
        sx1, sx2 = mid - STRAP_W // 2, mid + STRAP_W // 2
        for side, net, box in (("bottom", strip.bottom, foot), ("top", strip.top, head)):
            slot = net if net == "REF" or net.startswith("n") else net.split("_")[0]
            ty1, ty2 = slot_y[(side, slot)]
            strap(cv, box, sx1, sx2, ty1, ty2)
            spans.setdefault((side, slot, net), []).extend([sx1, sx2])

    # Reach each n net's spine and drop, and REF's spine at the left edge
    for net, xs in reach.items():
        spans[("bottom" if net == "REF" else "top", net, net)] += xs

    # Run the tracks; pieces that share a slot must not meet
    tracks, used = {}, {}
    for (side, slot, net), xs in spans.items():
        ty1, ty2 = slot_y[(side, slot)]
        a, b = min(xs), max(xs)
        others = used.setdefault((side, slot), [])
        assert all(b + 400 <= c or d + 400 <= a for c, d in others), f"{net} meets its slot's other tracks"
        others.append((a, b))
        cv.box("met2", a, ty1, b, ty2)
        tracks[net] = (a, ty1, b, ty2)
    return y2, tracks


def draw_base(cv, x1, y1, bases, n5_track):
    """Draw the base array in its p-tap ring from (x1, y1); return X's head."""
    w, l = nm(DEVICES["base"]["w"]), nm(DEVICES["base"]["l"])
    x0 = base_x(x1, 0)
    body = y1 + TAP_W + STRIP_GAP + HEAD
    x2 = base_x(x1, len(bases)) + TAP_W
    y2 = body + l + HEAD + STRIP_GAP + TAP_W

    draw_ring(cv, x1, y1, x2, y2, False)
    cv.box("psdm", x1 - IMPLANT_ENC, y1 - IMPLANT_ENC, x2 + IMPLANT_ENC, y2 + IMPLANT_ENC)
    heads = draw_array(cv, x0, body, bases)

    # Join neighbours head to head in met1; tie the dummies to the ring
    ends = {}
    for i, (strip, (foot, head)) in enumerate(zip(bases, heads)):
        if strip.dummy:
            side = (x1, x1 + TAP_W) if i == 0 else (x2 - TAP_W, x2)
            for box in (foot, head):
                join(cv, [box, (side[0], box[1], side[1], box[3])])
            continue
        ends.setdefault(strip.bottom, []).append(foot)
        ends.setdefault(strip.top, []).append(head)
    for net, boxes in ends.items():
        join(cv, boxes)

    # Lift X to a met2 pad on its head, and drop n5 in met2 onto the unit array's outer track
    xh, nh = ends["X"][0], ends[f"n{SEGMENT_BITS}"][0]
    via_stack(cv, xh[0], xh[1] + 200, xh[2], xh[3] - 200, "met1", "met2")
    mid = (nh[0] + nh[2]) // 2
    cv.box("met2", mid - STRAP_W // 2, n5_track[1], mid + STRAP_W // 2, nh[3] - 200)
    cv.cuts("via", mid - STRAP_W // 2 + VIA_ENC, nh[1] + 200, mid + STRAP_W // 2 - VIA_ENC, nh[3] - 200 - VIA_ENC,
            VIA, VIA_SPACE)
    return xh


def draw_driver(cv, x0, top, unit):
    """Draw a driver with its gate head down and its diffusion's top at y = top; return its strips and gate pad."""
    cv.sign = -1
    strips, pad = draw_mos(cv, x0, -top, nm(unit.w), nm(unit.l), SD, unit)
    cv.sign = 1
    return strips, (pad[0], -pad[3], pad[2], -pad[1])


def draw_switches(cv, y0, rows, spines, reach):
    """Draw the switch rows and drivers above y0, the top of the shared p-tap band; return the top and the labels.

    Adds each row's tracks to reach, for the spines.
    """
    w, l = nm(DEVICES["switch"]["w"]), nm(DEVICES["switch"]["l"])
    dw = nm(DEVICES["driver_n"]["w"])
    c = columns()
    u, du, col, right = c["u"], c["du"], c["col"], c["right"]
    pitch = ENDCAP + w + HEAD_BUS[1] + TAP_GAP + TAP_W + TAP_GAP
    top = y0 + TAP_GAP + ENDCAP + (SEGMENT_BITS - 1) * pitch + w + HEAD_BUS[1] + TAP_GAP + TAP_W

    # Draw the side columns and the PMOS column's n-tap ring
    draw_tap(cv, 0, y0, TAP_W, top, False, inset=300)
    draw_tap(cv, col, y0, col + TAP_W, top, False, inset=300)
    draw_ring(cv, c["ring"], y0 + WELL_GAP, right, top, True)
    labels = {"VDD": ((c["ring"] + right) // 2, top - TAP_W // 2, "met1.label")}

    for bit, (fingers, dn, dp) in rows.items():
        y = y0 + TAP_GAP + ENDCAP + bit * pitch
        band = y + w + HEAD_BUS[1] + TAP_GAP
        draw_tap(cv, TAP_W, band, col, band + TAP_W, False)

        # Share the diffusion's height between the row's two tracks, source below
        nets = [fingers[0].source, fingers[0].drain]
        lo, hi = y + 40 + VIA_ENC, y + w - 40 - VIA_ENC
        track_y = {}
        for i, net in enumerate(nets):
            t1 = snap(lo + (hi - lo) * (2 * i + 1) / (2 * len(nets)) - SWITCH_TRACK_W / 2)
            track_y[net] = (t1, t1 + SWITCH_TRACK_W)

        # Draw the fingers, each strip on its track and each gate on the bus
        pads, spans = [], {net: [] for net in nets}
        for x0, unit in zip(c["fingers"], fingers):
            strips, pad = draw_mos(cv, x0, y, w, l, SD, unit)
            pads.append(pad)
            for net, sx1, sx2 in strips:
                ty1, ty2 = track_y[net]
                m = (sx1 + sx2) // 2 // GRID * GRID
                cv.cuts("via", m - VIA // 2 - 20, ty1 + VIA_ENC, m + VIA // 2 + 20, ty2 - VIA_ENC, VIA, VIA_SPACE)
                spans[net] += [sx1, sx2]
            cv.cuts("via", pad[0] + VIA_ENC, pad[1] + 235, pad[2] - VIA_ENC, pad[3] - VIA_ENC, VIA, VIA_SPACE)

        # Implant the fingers with the NMOS driver, and mark only the fingers' gates native
        fx1, fx2, dnx = c["fingers"][0], c["fingers"][-1] + u, c["dn"]
        for layer, enc in (("nsdm", IMPLANT_ENC), ("hvntm", HVNTM_ENC)):
            cv.box(layer, fx1 - enc, y - enc, dnx + du + enc, y + w + enc)
            cv.box(layer, dnx - enc, y + w - enc, dnx + du + enc, y + w + dw + enc)
        cv.box("lvtn", fx1, y - 180, fx2, y + w + 180)

        # Draw the drivers beside the row, gate heads down: drains up to the bus, sources out to the rails
        n_strips, n_pad = draw_driver(cv, dnx, y + w + dw, dn)
        p_strips, p_pad = draw_driver(cv, c["dp"], y + w + dw, dp)
        cv.box("psdm", c["dp"] - IMPLANT_ENC, y + w - IMPLANT_ENC, c["dp"] + du + IMPLANT_ENC, y + w + dw + IMPLANT_ENC)
        by1, by2 = y + w + HEAD_BUS[0], y + w + HEAD_BUS[1]
        for strips, rail in ((n_strips, col + TAP_W // 2), (p_strips, right - TAP_W // 2)):
            for net, sx1, sx2 in strips:
                if net == dn.drain:
                    cv.cuts("via", sx1 + 70, by1 + VIA_ENC, sx2 - 70, y + w + dw - 40 - VIA_ENC, VIA, VIA_SPACE)
                    bus_end = sx2
                else:
                    cv.box("met1", sx1, y + w + 40, rail, y + w + dw - 40)
        cv.box("met2", pads[0][0], by1, bus_end, by2)

        # Join both driver gates with a met2 bar, the GT port
        cv.box("met2", n_pad[0], n_pad[1], p_pad[2], n_pad[3])
        for pad in (n_pad, p_pad):
            cv.cuts("via", pad[0] + VIA_ENC, pad[1] + VIA_ENC, pad[2] - VIA_ENC, pad[3] - VIA_ENC, VIA, VIA_SPACE)
        labels[dn.gate] = ((col + c["ring"]) // 2, (n_pad[1] + n_pad[3]) // 2, "met2.label")

        # Run the row's tracks from the first finger, or the spine left of it, to the last
        for net in nets:
            xs = spans[net] + ([spines[net] - SPINE_W // 2, spines[net] + SPINE_W // 2] if net in spines else [])
            ty1, ty2 = track_y[net]
            cv.box("met2", min(xs), ty1, max(xs), ty2)
            reach.setdefault(net, []).append((ty1, ty2))
            if net == "REF":
                labels["REF"] = (min(xs) + SPINE_W // 2, (ty1 + ty2) // 2, "met2.label")
    return top, labels


def build():
    """The whole cell, in a new layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    top_cell = layout.create_cell(CELL)
    cv = Canvas(layout, top_cell)
    cv.index["lvtn"] = layout.layer(*LVTN)
    units, bases, rows = plan()
    c = columns()

    # Put REF's spine at the left edge and the n nets' spines over the first fingers
    spines = {"REF": SPINE_W // 2}
    spines |= {f"n{k}": TAP_W + TAP_GAP + SPINE_PITCH * k for k in range(1, SEGMENT_BITS + 1)}
    reach = {net: [x - SPINE_W // 2, x + SPINE_W // 2] for net, x in spines.items()}

    # Bring n5's track under the last base strip, where the base string drops onto it
    drop = base_x(c["base"], DUMMIES) + nm(DEVICES["base"]["w"]) // 2
    reach[f"n{SEGMENT_BITS}"] += [drop - STRAP_W // 2, drop + STRAP_W // 2]

    # Draw the unit array, then the switch rows and the base array on its top band
    uy2, tracks = draw_units(cv, units, reach)
    spans = {net: [(t[1], t[3])] for net, t in tracks.items() if net in spines}
    top, labels = draw_switches(cv, uy2, rows, spines, spans)
    xh = draw_base(cv, c["base"], uy2, bases, tracks[f"n{SEGMENT_BITS}"])

    # Join each spine's tracks in met3
    for net, x in spines.items():
        ys = [y for span in spans[net] for y in span]
        cv.box("met3", x - SPINE_W // 2, min(ys), x + SPINE_W // 2, max(ys))
        for ty1, ty2 in spans[net]:
            cv.cuts("via2", x - SPINE_W // 2 + VIA2_ENC, ty1 + VIA2_ENC, x + SPINE_W // 2 - VIA2_ENC, ty2 - VIA2_ENC,
                    VIA2, VIA2_SPACE)

    # Label every port on metal
    labels["X"] = ((xh[0] + xh[2]) // 2, (xh[1] + xh[3]) // 2, "met2.label")
    labels["VSS"] = (TAP_W // 2, uy2 - TAP_W // 2, "met1.label")
    for net in PORTS:
        x, y, layer = labels[net]
        cv.label(net, x, y, layer)

    # Cover every device whole with the thick-oxide marker
    cover_thick_oxide(cv, top_cell)
    return layout


def main(argv):
    # Write the GDS where signoff/bazvi_gain.toml reads it, unless told otherwise
    write_gds(argv, ROOT / "build/layout/bazvi_gain.gds", build, len(devices()))


if __name__ == "__main__":
    main(sys.argv)
