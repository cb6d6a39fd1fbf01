"""The differential pair: refusals, the drawn netlist, the centroid and the drain straps."""

import pytest

from louver.primitives.pair import DiffPair
from louver.primitives.row import ENDCAP, REGION
from louver.tech import RULES
from tests.shared import refused

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

CELLS = [
    DiffPair("cc_pfet", PFET, w=4.0, l=0.35, units=4, dummies=1),
    DiffPair("id_nfet", NFET, w=2.0, l=0.5, units=2, dummies=2, pattern="interdigitated"),
    DiffPair("cc_lmin", NFET, w=0.42, l=0.15, units=2, dummies=2),
    DiffPair("id_odd", NFET, w=1.0, l=0.15, units=3, dummies=0, pattern="interdigitated"),
    DiffPair("cc_order", PFET, w=1.0, l=0.5, units=2, dummies=3, order="BAAB"),
]


def boxes(drawing, layer):
    return [box for name, box in drawing.shapes if name == layer]


def pin(drawing, name):
    return next(p.box for p in drawing.pins if p.name == name)


def covers(outer, inner):
    return (outer.x0 <= inner.x0 and outer.y0 <= inner.y0
            and inner.x1 <= outer.x1 and inner.y1 <= outer.y1)


def overlaps(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


# refusals just past each limit

@pytest.mark.parametrize("model, field, value", [
    (NFET, "l", 0.145),
    (PFET, "l", 0.345),
    (NFET, "w", 0.415),
    (PFET, "w", 0.415),
    (PFET, "w", 1010.005),
    (NFET, "units", 0),
    (PFET, "units", 3),
    (NFET, "dummies", -1),
    (NFET, "pattern", "mirrored"),
    (PFET, "order", "ABBB"),
    (NFET, "order", "ABBAB"),
    (PFET, "order", "AABB"),
])
def test_refused_past_each_limit(model, field, value):
    fields = dict(w=1.0, l=0.5, units=2, dummies=1) | {field: value}
    refused(lambda: DiffPair("p", model, **fields), field, str(value))


@pytest.mark.parametrize("model, w, l", [(NFET, 0.42, 0.15), (PFET, 0.42, 0.35)])
def test_limits_themselves_are_drawn(model, w, l):
    DiffPair("p", model, w=w, l=l, units=1, dummies=0, pattern="interdigitated")
    DiffPair("p", model, w=w, l=l, units=2, dummies=0)


def test_odd_centroid_names_its_reason():
    refused(lambda: DiffPair("p", PFET, w=4.0, l=0.35, units=3), "units", "never balances")


# drawn netlist

@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_netlist_sides_and_dummies(cell):
    elements = cell.draw().elements
    for side in "AB":
        fingers = [e for e in elements if e.nets[1] == "G" + side]
        assert len(fingers) == 2 * cell.units
        assert sum(dict(e.params)["w"] for e in fingers) == pytest.approx(2 * cell.units * cell.w)
        for element in fingers:
            assert element.nets[0] == "D" + side and element.nets[2] == "S", element
    held = [e for e in elements if e.nets[1] == "S"]
    assert len(held) == 2 * cell.dummies
    assert all(set(e.nets[:3]) == {"S"} for e in held), held
    assert len(elements) == 4 * cell.units + 2 * cell.dummies


def test_default_orders():
    assert CELLS[0].arrangement() == "ABBAABBA"
    assert CELLS[1].arrangement() == "ABAB"


# drawn gates: each finger is contacted under its own side's gate bus

def finger_sides(drawing):
    """Centre x of every active finger, by the gate bus its contact sits under."""
    fingers = [box for box in boxes(drawing, "poly") if box.y0 == -ENDCAP]
    sides = {}
    for side in "AB":
        bus = pin(drawing, "G" + side)
        contacts = [box for box in boxes(drawing, "licon1") if covers(bus, box)]
        sides[side] = sorted((f.x0 + f.x1) / 2 for f in fingers
                             if any(c.x0 < f.x1 and f.x0 < c.x1 for c in contacts))
    assert sorted(sides["A"] + sides["B"]) == sorted((f.x0 + f.x1) / 2 for f in fingers)
    return sides


@pytest.mark.parametrize("cell", [c for c in CELLS if c.pattern == "common_centroid"],
                         ids=lambda cell: cell.name)
def test_common_centroid_shares_the_centre(cell):
    sides = finger_sides(cell.draw())
    assert len(sides["A"]) == len(sides["B"]) == 2 * cell.units
    assert sum(sides["A"]) / len(sides["A"]) == pytest.approx(sum(sides["B"]) / len(sides["B"]))


def test_interdigitated_centroid_is_one_unit_apart():
    cell = CELLS[1]
    sides = finger_sides(cell.draw())
    shift = sum(sides["B"]) / len(sides["B"]) - sum(sides["A"]) / len(sides["A"])
    assert shift == 2 * (REGION + round(cell.l * 1000))


# source and drain columns

def columns(cell, drawing):
    """x of each contact column on the diffusion with its net, from the left."""
    diff = boxes(drawing, "diff")[0]
    xs = sorted({box.x0 for box in boxes(drawing, "licon1") if covers(diff, box)})
    nets = ["S"] * (cell.dummies + 1)
    for letter in cell.arrangement():
        nets += ["D" + letter, "S"]
    nets += ["S"] * cell.dummies
    assert len(xs) == len(nets)
    return list(zip(xs, nets))


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_every_column_carries_metal1(cell):
    drawing = cell.draw()
    w = round(cell.w * 1000)
    pitch = RULES.mcon + RULES.mcon_space
    for x, net in columns(cell, drawing):
        cuts = sorted(box.y0 for box in boxes(drawing, "mcon")
                      if box.x0 == x and 0 <= box.y0 and box.y1 <= w)
        assert cuts, f"column at {x} has no mcon over its diffusion"
        assert cuts[0] <= pitch and cuts[-1] + RULES.mcon >= w - pitch - 50, (x, cuts, w)
        span = (x, cuts[0], x + RULES.mcon, cuts[-1] + RULES.mcon)
        straps = [box for box in boxes(drawing, "met1")
                  if box.x0 <= span[0] and box.y0 <= span[1] and span[2] <= box.x1
                  and span[3] <= box.y1]
        assert straps, f"{net} column at {x} has no metal1 over its contacts"


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.name)
def test_drain_columns_reach_their_own_bus(cell):
    drawing = cell.draw()
    w = round(cell.w * 1000)
    buses = {p.box for p in drawing.pins}
    straps = [box for box in boxes(drawing, "met1") if box not in buses]
    for x, net in columns(cell, drawing):
        if net == "S":
            continue
        own, other = pin(drawing, net), pin(drawing, "DB" if net == "DA" else "DA")
        landing = [box for box in boxes(drawing, "mcon") if box.x0 == x and covers(own, box)]
        assert landing, (x, net)
        assert any(box.x0 == x and box.y0 < w and box.y1 >= landing[0].y1
                   for box in boxes(drawing, "li1")), (x, net)
        column = [box for box in straps if box.x0 <= x < box.x1 and box.y0 < own.y1]
        assert column and not any(overlaps(box, other) for box in column), (x, net)


# the two drains are drawn alike above the diffusion

@pytest.mark.xfail(strict=True, reason="louver:miss:pair_drain_asymmetry DB columns climb in "
                   "li1 under the DA bus and keep short metal1 straps, so the drains load "
                   "differently (extracted 7.57 fF on DA, 8.46 fF on DB in a 4-unit pfet pair)")
def test_drain_columns_are_drawn_alike():
    cell = CELLS[0]
    drawing = cell.draw()
    w = round(cell.w * 1000)
    shapes = {}
    for x, net in columns(cell, drawing):
        if net != "S":
            outline = sorted((layer, box.height) for layer, box in drawing.shapes
                             if layer in ("li1", "met1") and box.x0 <= x < box.x1
                             and box.y0 < w < box.y1 and box.width < 1000)
            shapes.setdefault(net, set()).add(tuple(outline))
    assert shapes["DA"] == shapes["DB"]
