"""Mirror layout tests"""

import sys
from collections import Counter

import pytest

import layouts
from layouts import netlist_devices


def load_layout():
    return layouts.load_layout("mirror")


def planned_devices(layout):
    """The layout's live units in the same form, and its dummies."""
    live, dummies = set(), []
    for u in layout.devices():
        model = "sky130_fd_pr__pfet_g5v0d10v5" if u.kind[0] == "p" else "sky130_fd_pr__nfet_g5v0d10v5"
        if u.dummy:
            dummies.append(u)
        else:
            live.add((u.name, u.drain, u.gate, u.source, u.bulk, model, float(u.w), float(u.l)))
    return live, dummies


def drawn_diffusions(layout):
    """Width x height in nm of every diffusion box that the script draws."""
    ly = layout.build()
    diff = ly.layer(*layout.LAYERS["diff"])
    return Counter((s.box.width(), s.box.height()) for s in ly.top_cell().shapes(diff).each())


def piece_size(layout, piece):
    return (round((piece.l + 2 * layout.DIFFUSION) * 1000), round(piece.w * 1000))


def test_plan_matches_the_generated_netlist():
    layout = load_layout()
    print("planning the mirror layout from the unit table of scripts/gen_mirror.py")
    live, dummies = planned_devices(layout)
    schematic = netlist_devices(sys.modules["gen_mirror"].netlist())
    print(f"{len(live)} live units planned, {len(schematic)} in the netlist, {len(dummies)} dummies")
    assert live == schematic
    for u in dummies:
        assert {u.drain, u.gate, u.source} == {u.bulk}, f"{u.name} is not shorted to its rail"


def test_push_pull_unit_sits_at_the_centre():
    layout = load_layout()
    for half, h in layout.plan().items():
        rows, cols = len(h.grid), len(h.grid[0])
        print(f"checking that M{h.prefix}0 is the centre of the {half} array ({rows} x {cols} with its ring)")
        assert rows % 2 and cols % 2
        assert h.grid[rows // 2][cols // 2].name == f"M{h.prefix}0"
        assert sum(u.name == f"M{h.prefix}0" for line in h.grid for u in line) == 1
        names = [u.name for u in h.cascodes]
        assert len(names) % 2 and names[len(names) // 2] == f"M{h.prefix}C0"
        assert [u.dummy for u in h.cascodes] == [u.dummy for u in reversed(h.cascodes)]


def test_dummy_ring_is_complete():
    layout = load_layout()
    for half, h in layout.plan().items():
        print(f"checking the {half} array's dummy ring and the cascode row's end dummies")
        last_row, last_col = len(h.grid) - 1, len(h.grid[0]) - 1
        for r, line in enumerate(h.grid):
            assert len(line) == last_col + 1
            for c, u in enumerate(line):
                assert u.dummy == (r in (0, last_row) or c in (0, last_col)), f"{u.name} at row {r}, column {c}"
        assert h.cascodes[0].dummy and h.cascodes[-1].dummy


def test_each_group_has_both_orientations():
    layout = load_layout()
    for half, h in layout.plan().items():
        groups = {}
        for u in [u for line in h.grid for u in line] + h.cascodes:
            if not u.dummy:
                for piece in layout.parts(u):
                    groups.setdefault((u.kind, u.drain), []).append(piece.flip)
        for (kind, drain), flips in groups.items():
            right, left = flips.count(False), flips.count(True)
            print(f"{half} {kind} into {drain}: {right} pieces drain right, {left} drain left")
            assert right == left > 0


def test_pieces_of_a_unit_are_identical():
    layout = load_layout()
    for u in layout.devices():
        pieces = layout.parts(u)
        assert len({(p.w, p.l) for p in pieces}) == 1
        assert sum(p.w for p in pieces) == pytest.approx(u.w)


@pytest.mark.parametrize("kind, w, l", [("pmos", 24, 12), ("ncas", 8, 1.5)])
def test_drawn_sizes_follow_the_unit_table(monkeypatch, kind, w, l):
    layout = load_layout()
    units = layout.UNITS
    print(f"redrawing with {kind} w={w} l={l} in place of w={units[kind]['w']} l={units[kind]['l']}")
    monkeypatch.setitem(units, kind, dict(units[kind], w=w, l=l))
    assert {(u.w, u.l) for u in layout.devices() if u.kind == kind and not u.dummy} == {(w, l)}

    # Match the drawn diffusions one for one with the planned pieces, dummies included
    planned = Counter(piece_size(layout, p) for u in layout.devices() for p in layout.parts(u))
    drawn = drawn_diffusions(layout)
    live = sum(len(layout.parts(u)) for u in layout.devices() if u.kind == kind and not u.dummy)
    size = piece_size(layout, layout.parts(next(u for u in layout.devices() if u.kind == kind and not u.dummy))[0])
    print(f"{drawn[size]} diffusions of {size[0] / 1000} x {size[1] / 1000} um drawn, {live} live pieces planned")
    assert drawn == planned
    assert drawn[size] >= live
