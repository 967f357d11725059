#!/usr/bin/env python3
"""Zero-trim DAC layout writer"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "layout"))
from gen_dac import BITS, DIFFUSION, PORTS, UNITS, devices as netlist_devices  # noqa: E402
from parts import (DIFF_GAP, ENDCAP, GRID, HEAD_PAD, HEAD_POLY, HVNTM_ENC, IMPLANT_ENC,  # noqa: E402
                   LAYERS, NWELL_ENC, TAP_GAP, TAP_W, VIA, VIA2, VIA_ENC, Canvas, Unit, draw_mos, draw_tap,
                   cover_thick_oxide, nm, snap, write_gds)

CELL = "bazvi_dac"

# DAC dimensions in nm
SD = round(DIFFUSION * 1000)   # contacted source or drain length
TRACK_W = 320                  # met2 track: a via and its 85 nm enclosure
TRACK_PITCH = 500
TRACK_GAP = 500                # between two tracks that share a track row
TRACK_END = 250                # track past its last via
SPINE_W = 500                  # met3 spine
SPINE_PITCH = 1000
SPINE_END = 150                # spine past its last track, over m3.4's 65 nm
SD_TOP = 150                   # diffusion foot to the top of the first source and drain track
GATE_FOOT = 295                # diffusion top to the first gate track: over the gate pad
TAP_CLEAR = 300                # met1 of another net to a tap band, over m1.3b's 280 nm by a dummy
REGION_GAP = 3000              # NMOS ring to PMOS ring, as in the mirror

# Floor plan, bottom to top; each half in a tap ring, with a tap band between its rows:
#
#     PMOS ring (n-tap in nwell, VDD)
#       reference, 3 rows:  main main  upper x4  main main        self-cascoded IB units
#       mirror, 4 rows:     dummy  unit unit  dummy                xpm and xpo in common centroid
#       bias and logic:     MPMC MPOC MPP1 MPP2 | MLSP, A B E of each bit and side
#     NMOS ring (p-tap, VSS)
#       steering:           MCX0..3 MCM0..3                      under MPOC, so X stays short
#       bias and logic:     MNPC MNRC | MLSN, C D F of each bit and side
#       sinks, 7 rows:      dummy  unit unit unit  dummy           sinks, nb and xnp in common centroid
#
# Each row has a channel of met2 tracks under it for its sources and drains and one over its
# gate heads for its gates. Strips run down in met1 to their track, or on down to the tap band
# when they are on the rail; gate pads run up in met1 to theirs. A met3 spine joins a net's
# tracks in different channels.

# Sink array by drain net, row by row from the bottom; point-symmetric about MS0_0
SINKS = ["s3 nb s2", "s1 s3 s3", "s2 nb xnp", "s3 s0 s3", "xnp nb s2", "s3 s3 s1", "s2 nb s3"]
# PMOS mirror array by drain net; point-symmetric
MIRROR = ["xpm xpo", "xpo xpm", "xpm xpo", "xpo xpm"]
# Reference main units by drain net; point-symmetric, each row's upper units in its middle
REFERENCE = ["xpr xpf xpr xpr", "xpr xpf xpf xpr", "xpr xpr xpf xpr"]
DUMMIES = 1                    # per end of each sink and mirror row


@dataclass
class Row:
    """One row of units: groups of (start x or None, units), and what placing it fills in."""
    groups: list
    array: str = ""            # rows of one array share their channel heights
    units: list = field(default_factory=list)
    x: list = field(default_factory=list)
    y: int = 0                 # diffusion foot
    band: int = 0              # foot of the tap band under the row
    sd: dict = field(default_factory=dict)     # source and drain track net: (y1, y2)
    gate: dict = field(default_factory=dict)   # gate track net: (y1, y2)


@dataclass
class Region:
    p: bool
    rows: list
    y: int = 0                 # ring foot
    top: int = 0               # ring top


def unit(dev):
    size = UNITS[dev.kind]
    return Unit(dev.name, dev.kind, dev.drain, dev.gate, dev.source, dev.bulk, size["w"], size["l"])


def dummy(name, kind, rail):
    size = UNITS[kind]
    return Unit(name, kind, rail, rail, rail, rail, size["w"], size["l"], dummy=True)


def plan():
    """Both regions, NMOS then PMOS, with every device the layout draws."""
    table = {d.name: unit(d) for d in netlist_devices()}
    pool = list(table.values())

    def take(kind, drain=None, source=None):
        # Take the first unit of a kind not yet placed, by its drain or source net
        u = next(u for u in pool if u.kind == kind and drain in (None, u.drain) and source in (None, u.source))
        pool.remove(u)
        return u

    def named(*names):
        for name in names:
            pool.remove(table[name])
        return [table[name] for name in names]

    # Draw the sink array with a dummy at each end of each row
    nrows = []
    for r, line in enumerate(SINKS):
        live = [take("nunit", drain=net) for net in line.split()]
        ends = [[dummy(f"DN{r}{side}{i}", "nunit", "VSS") for i in range(DUMMIES)] for side in "LR"]
        nrows.append(Row([(None, ends[0] + live + ends[1])], array="sinks"))

    # Line the logic up under its PMOS half, one slot per unit
    bits = range(BITS)
    nlogic = named("MLSN") + [u for b in bits for s in "xm" for u in named(f"MLC{s}{b}", f"MLD{s}{b}", f"MLF{s}{b}")]
    plogic = named("MLSP") + [u for b in bits for s in "xm" for u in named(f"MLA{s}{b}", f"MLB{s}{b}", f"MLE{s}{b}")]
    pbias = named("MPMC", "MPOC", "MPP1", "MPP2")
    logic_x = TAP_W + TAP_GAP + sum(unit_width(u) + DIFF_GAP for u in pbias)
    nrows.append(Row([(None, named("MNPC", "MNRC")), (logic_x, nlogic)]))
    nrows.append(Row([(None, named(*[f"MCX{b}" for b in bits], *[f"MCM{b}" for b in bits]))]))

    # Draw the PMOS bias and logic row, the mirror array and the reference
    prows = [Row([(None, pbias), (logic_x, plogic)])]
    for r, line in enumerate(MIRROR):
        live = [take("pmir", drain=net) for net in line.split()]
        ends = [[dummy(f"DP{r}{side}{i}", "pmir", "VDD") for i in range(DUMMIES)] for side in "LR"]
        prows.append(Row([(None, ends[0] + live + ends[1])], array="mirror"))
    for line in REFERENCE:
        mains = [take("pref", drain=net) for net in line.split()]
        uppers = [take("pupper", source=net) for net in line.split()]
        half = len(mains) // 2
        prows.append(Row([(None, mains[:half] + uppers + mains[half:])], array="reference"))
    assert not pool, f"devices left unplaced: {[u.name for u in pool]}"
    return [Region(False, nrows), Region(True, prows)]


def devices(regions=None):
    """Every planned device, dummies included."""
    return [u for region in (regions or plan()) for row in region.rows for _, units in row.groups for u in units]


def unit_width(u):
    return 2 * SD + nm(u.l)


def middle(x1, x2):
    return (x1 + x2) // 2 // GRID * GRID


def connections(row, rail):
    """The row's source and drain strips and gate pads off the rail, as {net: [x]} each."""
    sd, gate = {}, {}
    for x0, u in zip(row.x, row.units):
        if u.dummy:
            continue
        left, right = (u.drain, u.source) if u.flip else (u.source, u.drain)
        for net, sx in ((left, x0), (right, x0 + unit_width(u) - SD)):
            if net != rail:
                sd.setdefault(net, []).append(middle(sx, sx + SD))
        gate.setdefault(u.gate, []).append(middle(x0, x0 + unit_width(u)))
    return sd, gate


def pack(spans):
    """Track rows for {net: (x1, x2)}, nets with overlapping spans on different rows (left edge first)."""
    rows, ends = {}, []
    for net, (x1, x2) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        k = next((i for i, end in enumerate(ends) if end + TRACK_GAP <= x1), len(ends))
        if k == len(ends):
            ends.append(x2)
        ends[k] = x2
        rows[net] = k
    return rows


def floorplan():
    """Place every unit, track and spine; return the regions, spines, tracks and block width."""
    regions = plan()

    # Place each row's units left to right from its group starts
    width = 0
    for region in regions:
        for row in region.rows:
            x = TAP_W + TAP_GAP
            for start, units in row.groups:
                x = max(x, start or 0)
                for u in units:
                    row.units.append(u)
                    row.x.append(x)
                    x += unit_width(u) + DIFF_GAP
            width = max(width, x - DIFF_GAP + TAP_GAP + TAP_W)

    # List each channel's connections, bottom to top
    channels = []
    for region in regions:
        rail = "VDD" if region.p else "VSS"
        for row in region.rows:
            sd, gate = connections(row, rail)
            channels += [(row, "sd", sd), (row, "gate", gate)]

    # Give a spine to every net in more than one channel, at the free column nearest its pins
    reach = {}
    for index, (_, _, nets) in enumerate(channels):
        for net, xs in nets.items():
            lo, hi, pins = reach.get(net, (index, index, []))
            reach[net] = (min(lo, index), max(hi, index), pins + xs)
    columns = list(range(SPINE_PITCH, width - SPINE_PITCH + 1, SPINE_PITCH))
    taken = {x: [] for x in columns}
    spines = {}
    # Place the longest spines first, each over the median of its pins
    for net, (lo, hi, pins) in sorted(reach.items(), key=lambda item: (item[1][0] - item[1][1], item[0])):
        if lo == hi:
            continue
        want = sorted(pins)[len(pins) // 2]
        for x in sorted(columns, key=lambda c: (abs(c - want), c)):
            if all(hi < a or lo > b for a, b in taken[x]):
                taken[x].append((lo, hi))
                spines[net] = [x, 0, 0]
                break
        else:
            raise AssertionError(f"no spine column for {net}")

    # Pack each channel's tracks into track rows
    packed = []
    for row, side, nets in channels:
        spans = {}
        for net, xs in nets.items():
            xs = xs + ([spines[net][0]] if net in spines else [])
            spans[net] = (min(xs) - TRACK_END, max(xs) + TRACK_END)
        packed.append((row, side, spans, pack(spans)))

    # Match the channel heights of an array's rows, so that its rows sit at one pitch
    depth = {}
    for row, side, _, rows in packed:
        key = (row.array or id(row), side)
        depth[key] = max(depth.get(key, 0), max(rows.values(), default=-1) + 1)

    # Stack the rows of each region from its ring foot
    y = 0
    tracks = []
    for region in regions:
        region.y = y
        band = y
        for row in region.rows:
            (_, _, sd_spans, sd_rows), (_, _, g_spans, g_rows) = [p for p in packed if p[0] is row]
            n_sd, n_g = depth[(row.array or id(row), "sd")], depth[(row.array or id(row), "gate")]
            wmax = max(nm(u.w) for u in row.units)
            row.band = band
            row.y = band + TAP_W + max(TAP_GAP + ENDCAP, TAP_CLEAR + TRACK_W + SD_TOP + (n_sd - 1) * TRACK_PITCH)
            for net, k in sd_rows.items():
                top = row.y - SD_TOP - k * TRACK_PITCH
                row.sd[net] = (top - TRACK_W, top)
                tracks.append((net, sd_spans[net], row.sd[net]))
            for net, k in g_rows.items():
                foot = row.y + wmax + GATE_FOOT + k * TRACK_PITCH
                row.gate[net] = (foot, foot + TRACK_W)
                tracks.append((net, g_spans[net], row.gate[net]))
            gate_top = row.y + wmax + GATE_FOOT + (n_g - 1) * TRACK_PITCH + TRACK_W
            band = max(row.y + wmax + HEAD_POLY + TAP_GAP, gate_top + TAP_CLEAR,
                       row.y + wmax + HEAD_PAD[1] + TAP_CLEAR)
        region.top = band + TAP_W
        y = region.top + REGION_GAP

    # Run each spine from its lowest track to its highest
    for net, spine in spines.items():
        ys = [y for n, _, span in tracks if n == net for y in span]
        spine[1], spine[2] = min(ys) - SPINE_END, max(ys) + SPINE_END
    return regions, spines, tracks, width


def draw_row(cv, row, rail, p):
    """Draw one row's units with their strips run to the tracks or the band, and its implants."""
    for x0, u in zip(row.x, row.units):
        w, l = nm(u.w), nm(u.l)
        strips, pad = draw_mos(cv, x0, row.y, w, l, SD, u)

        # Run each strip down to its track, or to the band under the row when it is on the rail
        for net, sx1, sx2 in strips:
            foot = row.band + TAP_W if net == rail else row.sd[net][0]
            cv.box("met1", sx1, foot, sx2, row.y + 40)
            if net != rail:
                mid, ty1 = middle(sx1, sx2), row.sd[net][0]
                cv.box("via", mid - VIA // 2, ty1 + VIA_ENC, mid + VIA // 2, ty1 + VIA_ENC + VIA)

        # Run each live gate pad up to its track
        if not u.dummy:
            ty1, ty2 = row.gate[u.gate]
            cv.box("met1", pad[0], pad[1], pad[2], max(pad[3], ty2))
            mid = middle(pad[0], pad[2])
            cv.box("via", mid - VIA // 2, ty1 + VIA_ENC, mid + VIA // 2, ty1 + VIA_ENC + VIA)

    # Cover the row's diffusions with one implant
    x1, x2 = row.x[0], row.x[-1] + unit_width(row.units[-1])
    y2 = row.y + max(nm(u.w) for u in row.units)
    cv.box("psdm" if p else "nsdm", x1 - IMPLANT_ENC, row.y - IMPLANT_ENC, x2 + IMPLANT_ENC, y2 + IMPLANT_ENC)
    if not p:
        cv.box("hvntm", x1 - HVNTM_ENC, row.y - HVNTM_ENC, x2 + HVNTM_ENC, y2 + HVNTM_ENC)


def build():
    """The whole cell, in a new layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    cv = Canvas(layout, top)
    regions, spines, tracks, width = floorplan()

    for region in regions:
        rail, p = ("VDD", True) if region.p else ("VSS", False)

        # Draw the ring, with a tap band over every row
        draw_tap(cv, 0, region.y, width, region.y + TAP_W, p)
        draw_tap(cv, 0, region.top - TAP_W, width, region.top, p)
        for x in (0, width - TAP_W):
            draw_tap(cv, x, region.y + TAP_W, x + TAP_W, region.top - TAP_W, p, inset=300)
        for row in region.rows[1:]:
            draw_tap(cv, TAP_W, row.band, width - TAP_W, row.band + TAP_W, p)
        if p:
            cv.box("nwell", -NWELL_ENC, region.y - NWELL_ENC, width + NWELL_ENC, region.top + NWELL_ENC)
        for row in region.rows:
            draw_row(cv, row, rail, p)
        cv.label(rail, width // 2, region.y + TAP_W // 2, "met1.label")

    # Draw the tracks and the spines, with a via2 where a spine meets its net's track
    for net, (x1, x2), (y1, y2) in tracks:
        cv.box("met2", snap(x1), y1, snap(x2), y2)
        if net in spines:
            x = spines[net][0]
            cv.box("via2", x - VIA2 // 2, middle(y1, y2) - VIA2 // 2, x + VIA2 // 2, middle(y1, y2) + VIA2 // 2)
    for net, (x, y1, y2) in spines.items():
        cv.box("met3", x - SPINE_W // 2, y1, x + SPINE_W // 2, y2)

    # Label the ports on their spines, or on their one track
    for net in PORTS:
        if net in spines:
            x, y1, y2 = spines[net]
            cv.label(net, x, (y1 + y2) // 2, "met3.label")
        elif net not in ("VDD", "VSS"):
            _, (x1, x2), (y1, y2) = next(t for t in tracks if t[0] == net)
            cv.label(net, snap((x1 + x2) / 2), (y1 + y2) // 2, "met2.label")

    # Cover every device whole with the thick-oxide marker
    cover_thick_oxide(cv, top)
    return layout


def main(argv):
    # Write the GDS where signoff/bazvi_dac.toml reads it, unless told otherwise
    write_gds(argv, ROOT / "build/layout/bazvi_dac.gds", build, len(devices()))


if __name__ == "__main__":
    main(sys.argv)
