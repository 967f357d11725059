"""Shared layout parts

Layers, design dimensions and the pieces that every drawn Bazvi block uses: a 5 V
transistor with its contacts, a tap band with its cuts, and a via stack. Sizes are in nm.
"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Layers from sky130A.lyp
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20),
    "hvntm": (125, 20), "poly.res": (66, 13), "rpm": (86, 20),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}

# Dimensions in nm; the contact and gate head ones copy Magic's 5 V unit
GRID = 5
LICON, LICON_SPACE = 170, 170
MCON, MCON_SPACE = 170, 190
VIA, VIA_SPACE, VIA_ENC = 150, 170, 85
VIA2, VIA2_SPACE, VIA2_ENC = 200, 200, 85
CONTACT_INSET = 60             # licon to diffusion edge and to gate
HEAD_CONTACT = 235             # diffusion edge to the gate contact
HEAD_POLY = 485                # diffusion edge to the end of the gate head
HEAD_PAD = (205, 705)          # gate pad met1, from the diffusion edge
HEAD_BUS = (205, 1005)         # gate bus met2, from the diffusion edge
ENDCAP = 200                   # poly past the diffusion at the foot
DIFF_GAP = 600                 # between unit diffusions in a row
TAP_W = 500                    # guard ring band
TAP_GAP = 700                  # ring to the nearest device shape
NWELL_ENC = 400                # nwell past the n-tap ring
IMPLANT_ENC = 125              # nsdm and psdm past diffusion or tap
HVNTM_ENC = 185                # hvntm past NMOS diffusion
HVI_ENC = 185                  # hvi past everything else
LU_REACH = 13500               # diffusion to the nearest tap, under LU.2 and LU.3's 15 um


@dataclass
class Unit:
    """One planned transistor, with its nets as the block's netlist names them."""
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    dummy: bool = False
    flip: bool = False         # drain on the left


class Canvas:
    """Boxes in nm in a local frame; sign = -1 mirrors it about y = 0."""

    def __init__(self, layout, cell):
        self.layout, self.cell, self.sign = layout, cell, 1
        self.index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        y1, y2 = self.sign * y1, self.sign * y2
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        assert all(v % GRID == 0 for v in (x1, y1, x2, y2)), (layer, x1, y1, x2, y2)
        assert x2 > x1 and y2 > y1, (layer, x1, y1, x2, y2)
        self.cell.shapes(self.index[layer]).insert(db.Box(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, text, x, y, layer="met2.label"):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(x, self.sign * y)))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Fill a rectangle with a centred array of square cuts."""
        def line(a, b):
            n = (b - a + space) // (size + space)
            assert n >= 1, f"no room for {layer} in {a}..{b}"
            offset = (b - a - n * size - (n - 1) * space) // 2 // GRID * GRID
            return [a + offset + i * (size + space) for i in range(n)]
        for x in line(x1, x2):
            for y in line(y1, y2):
                self.box(layer, x, y, x + size, y + size)


def snap(value):
    return int(round(value / GRID)) * GRID


def nm(um):
    return snap(um * 1000)


def draw_mos(cv, x0, y0, w, l, sd, unit):
    """Draw one 5 V transistor, gate head up; return its two strips as (net, x1, x2) and its gate pad.

    w and l are the drawn width and length and sd the contacted source or drain length, all in nm.
    """
    x1, x2 = x0, x0 + 2 * sd + l
    cv.box("diff", x1, y0, x2, y0 + w)

    # Draw the gate with its contact head at the top
    g1, g2 = x1 + sd, x2 - sd
    cv.box("poly", g1, y0 - ENDCAP, g2, y0 + w + HEAD_POLY)
    hy1, hy2 = y0 + w + HEAD_CONTACT, y0 + w + HEAD_CONTACT + LICON
    cv.box("npc", g1 - 5, hy1 - 100, g2 + 5, hy2 + 100)
    cv.cuts("licon", g1 + 80, hy1, g2 - 80, hy2, LICON, LICON_SPACE)
    cv.box("li", g1, hy1, g2, hy2)
    cv.cuts("mcon", g1 + 80, hy1, g2 - 80, hy2, MCON, MCON_SPACE)
    pad = (g1 + 20, y0 + w + HEAD_PAD[0], g2 - 20, y0 + w + HEAD_PAD[1])
    cv.box("met1", *pad)

    # Contact the source and drain strips
    strips = []
    nets = (unit.drain, unit.source) if unit.flip else (unit.source, unit.drain)
    for net, sx in zip(nets, (x1, x2 - sd)):
        cx1, cx2 = sx + CONTACT_INSET, sx + CONTACT_INSET + LICON
        cv.cuts("licon", cx1, y0 + 120, cx2, y0 + w - 120, LICON, LICON_SPACE)
        cv.box("li", cx1, y0 + 40, cx2, y0 + w - 40)
        cv.cuts("mcon", cx1, y0 + 100, cx2, y0 + w - 100, MCON, MCON_SPACE)
        cv.box("met1", sx, y0 + 40, sx + sd, y0 + w - 40)
        strips.append((net, sx, sx + sd))

    # Short a dummy's gate, source and drain with one met1 plate
    if unit.dummy:
        cv.box("met1", x1, y0 + 40, x2, pad[3])
        strips = [(unit.source, x1, x2)]
    return strips, pad


def draw_tap(cv, a, b, c, d, p, inset=0):
    """Draw a band of tap with li1 and met1 over it; inset keeps its cuts off the bands it meets."""
    for layer in ("tap", "li", "met1"):
        cv.box(layer, a, b, c, d)
    cv.box("nsdm" if p else "psdm", a - IMPLANT_ENC, b - IMPLANT_ENC, c + IMPLANT_ENC, d + IMPLANT_ENC)
    m = (TAP_W - LICON) // 2
    vertical = d - b > c - a
    da, db_ = (0, inset) if vertical else (inset, 0)
    cv.cuts("licon", a + m + da, b + m + db_, c - m - da, d - m - db_, LICON, LICON_SPACE)
    cv.cuts("mcon", a + m + da, b + m + db_, c - m - da, d - m - db_, MCON, MCON_SPACE)


def draw_ring(cv, x1, y1, x2, y2, p):
    """Draw a closed tap ring whose outer edge is the box; an n-tap ring gets its nwell too."""
    draw_tap(cv, x1, y1, x2, y1 + TAP_W, p)
    draw_tap(cv, x1, y2 - TAP_W, x2, y2, p)
    draw_tap(cv, x1, y1 + TAP_W, x1 + TAP_W, y2 - TAP_W, p, inset=300)
    draw_tap(cv, x2 - TAP_W, y1 + TAP_W, x2, y2 - TAP_W, p, inset=300)
    if p:
        cv.box("nwell", x1 - NWELL_ENC, y1 - NWELL_ENC, x2 + NWELL_ENC, y2 + NWELL_ENC)


def via_stack(cv, x1, y1, x2, y2, bottom, top):
    """Join met1, met2 or met3 plates over one rectangle, from bottom up to top, with their cuts."""
    metals = ["met1", "met2", "met3"]
    cut = {"met1": ("via", VIA, VIA_SPACE, VIA_ENC), "met2": ("via2", VIA2, VIA2_SPACE, VIA2_ENC)}
    start, end = metals.index(bottom), metals.index(top)
    for metal in metals[start:end + 1]:
        cv.box(metal, x1, y1, x2, y2)
    for metal in metals[start:end]:
        layer, size, space, enc = cut[metal]
        cv.cuts(layer, x1 + enc, y1 + enc, x2 - enc, y2 - enc, size, space)


def cover_thick_oxide(cv, cell):
    """Cover every device whole with the thick-oxide marker, past the n-wells too."""
    cv.sign = 1
    bbox = cell.bbox()
    nwell = db.Region(cell.begin_shapes_rec(cv.index["nwell"])).bbox()
    hvi = bbox.enlarged(HVI_ENC, HVI_ENC) + nwell
    cv.box("hvi", hvi.left, hvi.bottom, hvi.right, hvi.top)


def write_gds(argv, default, build, count):
    """Write the block that build() draws to argv[1], or to default, and say its size."""
    out = Path(argv[1]) if len(argv) > 1 else default
    out.parent.mkdir(parents=True, exist_ok=True)
    layout = build()
    layout.write(str(out))
    box = layout.top_cell().dbbox()
    print(f"wrote {out}: {box.width():.2f} x {box.height():.2f} um, {count} devices")
