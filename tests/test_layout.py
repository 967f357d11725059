"""Mirror layout tests"""

import sys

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
    for half, (main, cas, rail, prefix) in layout.plan().items():
        print(f"checking the {half} rows are symmetric about M{prefix}0")
        for row in (main, cas):
            names = [u.name for u in row.units]
            centre = len(names) // 2
            assert len(names) % 2 == 1 and names[centre] in (f"M{prefix}0", f"M{prefix}C0")
            assert [u.dummy for u in row.units] == [u.dummy for u in reversed(row.units)]


@pytest.mark.parametrize("kind, w, l", [("pmos", 24, 12), ("ncas", 8, 1.5)])
def test_drawn_sizes_follow_the_unit_table(monkeypatch, kind, w, l):
    layout = load_layout()
    units = layout.UNITS
    print(f"redrawing with {kind} w={w} l={l} in place of w={units[kind]['w']} l={units[kind]['l']}")
    monkeypatch.setitem(units, kind, dict(units[kind], w=w, l=l))
    assert {(u.w, u.l) for u in layout.devices() if u.kind == kind} == {(w, l)}

    # Count the diffusions drawn at the new size: one for each unit of that kind
    ly = layout.build()
    top = ly.top_cell()
    diff = ly.layer(*layout.LAYERS["diff"])
    size = (round((l + 2 * layout.DIFFUSION) * 1000), round(w * 1000))
    drawn = sum(1 for s in top.shapes(diff).each() if (s.box.width(), s.box.height()) == size)
    planned = sum(1 for u in layout.devices() if u.kind == kind)
    print(f"{drawn} diffusions of {size[0] / 1000} x {size[1] / 1000} um drawn, {planned} planned")
    assert drawn == planned
