"""DAC layout tests"""

import sys

import pytest

import layouts
from layouts import netlist_devices


def load_layout():
    return layouts.load_layout("dac")


def test_plan_matches_the_generated_netlist():
    layout = load_layout()
    print("planning the DAC layout from the device table of scripts/gen_dac.py")
    live = set()
    for u in layout.devices():
        if not u.dummy:
            model = "sky130_fd_pr__pfet_g5v0d10v5" if u.kind[0] == "p" else "sky130_fd_pr__nfet_g5v0d10v5"
            live.add((u.name, u.drain, u.gate, u.source, u.bulk, model, float(u.w), float(u.l)))
    schematic = netlist_devices(sys.modules["gen_dac"].netlist())
    print(f"{len(live)} live units planned, {len(schematic)} in the netlist")
    assert live == schematic


def test_dummies_are_shorted_to_their_rail():
    layout = load_layout()
    for region in layout.plan():
        rail = "VDD" if region.p else "VSS"
        dummies = [u for row in region.rows for _, units in row.groups for u in units if u.dummy]
        print(f"{len(dummies)} dummies on {rail}")
        assert dummies
        for u in dummies:
            assert {u.drain, u.gate, u.source, u.bulk} == {rail}, f"{u.name} is not shorted to {rail}"


@pytest.mark.parametrize("array, centre", [("sinks", "MS0_0"), ("mirror", None), ("reference", None)])
def test_arrays_share_their_centroid(array, centre):
    layout = load_layout()
    regions, _, _, _ = layout.floorplan()
    units = [(u, x + layout.unit_width(u) / 2, row.y + layout.nm(u.w) / 2)
             for region in regions for row in region.rows if row.array == array
             for u, x in zip(row.units, row.x)]
    xs, ys = [x for _, x, _ in units], [y for _, _, y in units]
    middle = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)

    # Group the live units by drain net, the nets that must match
    groups = {}
    for u, x, y in units:
        if not u.dummy:
            groups.setdefault(u.drain, []).append((x, y))
    for net, points in sorted(groups.items()):
        cx = sum(x for x, _ in points) / len(points)
        cy = sum(y for _, y in points) / len(points)
        print(f"{array}: {len(points)} units on {net}, centroid off the middle by "
              f"({(cx - middle[0]) / 1000:.3f}, {(cy - middle[1]) / 1000:.3f}) um")
        assert abs(cx - middle[0]) <= layout.GRID and abs(cy - middle[1]) <= layout.GRID
    if centre:
        (x, y), = [(x, y) for u, x, y in units if u.name == centre]
        assert abs(x - middle[0]) <= layout.GRID and abs(y - middle[1]) <= layout.GRID


def test_every_unit_is_drawn():
    layout = load_layout()
    ly = layout.build()
    top = ly.top_cell()
    diff = ly.layer(*layout.LAYERS["diff"])
    drawn = sorted((s.box.width(), s.box.height()) for s in top.shapes(diff).each())
    planned = sorted((layout.unit_width(u), layout.nm(u.w)) for u in layout.devices())
    print(f"{len(drawn)} diffusions drawn, {len(planned)} units planned")
    assert drawn == planned
