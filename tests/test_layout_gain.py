"""Gain string layout tests"""

import sys

import pytest

import layouts
from layouts import netlist_devices


def load_layout():
    return layouts.load_layout("gain")


def planned_devices(layout):
    """The layout's live devices in the same form, and its dummies."""
    live, dummies = set(), []
    for d in layout.devices():
        model = layout.DEVICES[d.kind]["model"]
        nets = (d.start, d.end, d.bulk) if isinstance(d, layout.Strip) else (d.drain, d.gate, d.source, d.bulk)
        if d.dummy:
            dummies.append(d)
        else:
            live.add((d.name, *nets, model, float(d.w), float(d.l)))
    return live, dummies


def test_plan_matches_the_generated_netlist():
    layout = load_layout()
    print("planning the gain string layout from the device table of scripts/gen_gain.py")
    live, dummies = planned_devices(layout)
    schematic = netlist_devices(sys.modules["gen_gain"].netlist())
    print(f"{len(live)} live devices planned, {len(schematic)} in the netlist, {len(dummies)} dummies")
    assert live == schematic


def test_dummies_are_shorted_at_both_ends_of_each_array():
    layout = load_layout()
    units, bases, _ = layout.plan()
    for name, strips in (("unit", units), ("base", bases)):
        ends = [s.dummy for s in strips]
        print(f"{name} array: {ends.count(True)} dummies of {len(strips)} strips")
        assert ends[:layout.DUMMIES] == ends[-layout.DUMMIES:] == [True] * layout.DUMMIES
        assert not any(ends[layout.DUMMIES:-layout.DUMMIES])
        for s in strips:
            if s.dummy:
                assert {s.start, s.end} == {s.bulk}, f"{s.name} is not shorted to its substrate net"


def test_segments_are_interdigitated_about_the_centre():
    layout = load_layout()
    order = layout.unit_order()
    centre = (len(order) - 1) / 2
    for bit in range(layout.SEGMENT_BITS):
        places = [i for i, b in enumerate(order) if b == bit]
        print(f"segment {bit}: {len(places)} strips, mean place {sum(places) / len(places)} against {centre}")
        assert len(places) == 2 ** bit
        assert sum(places) / len(places) == centre


@pytest.mark.parametrize("kind, w, l", [("unit", 1.41, 5.5), ("switch", 8, 1.0)])
def test_drawn_sizes_follow_the_device_table(monkeypatch, kind, w, l):
    layout = load_layout()
    table = layout.DEVICES
    print(f"redrawing with {kind} w={w} l={l} in place of w={table[kind]['w']} l={table[kind]['l']}")
    monkeypatch.setitem(table, kind, dict(table[kind], w=w, l=l))
    assert {(d.w, d.l) for d in layout.devices() if d.kind == kind} == {(w, l)}

    # Count the bodies or diffusions drawn at the new size: one for each device of that kind
    ly = layout.build()
    top = ly.top_cell()
    if kind == "unit":
        shape, size = layout.LAYERS["poly.res"], (round(w * 1000), round(l * 1000))
    else:
        shape, size = layout.LAYERS["diff"], (round((l + 2 * layout.DIFFUSION) * 1000), round(w * 1000))
    drawn = sum(1 for s in top.shapes(ly.layer(*shape)).each() if (s.box.width(), s.box.height()) == size)
    planned = sum(1 for d in layout.devices() if d.kind == kind)
    print(f"{drawn} shapes of {size[0] / 1000} x {size[1] / 1000} um drawn, {planned} planned")
    assert drawn == planned
