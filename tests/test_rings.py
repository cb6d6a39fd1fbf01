"""Tap rings, checked on their GDS in place of LVS, which cannot judge a ring without a device."""

from dataclasses import replace

import klayout.db as kdb
import pytest

import designs
from louver import LouverError
from louver.geometry import Box, Drawing, Pin
from louver.primitives.rings import Ring, loop
from louver.tech import RULES, to_nm
from louver.writers import gds

TAP = (65, 44)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
NWELL = (64, 20)
IMPLANT = {"ptap": (94, 20), "ntap": (93, 44)}
NWELL_SPARE = 180

KINDS = ["ptap", "ntap"]


def region(layout: kdb.Layout, cell: kdb.Cell, layer: tuple[int, int]) -> kdb.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def ring_faults(layout: kdb.Layout, name: str, kind: str) -> list[str]:
    """Everything that keeps the cell from being one closed, contacted, labelled tap ring."""
    cell = layout.cell(name)
    if cell is None:
        return [f"no cell {name}"]
    faults = []

    # one closed loop a layer
    loops = {}
    for label, layer in (("tap", TAP), ("li1", LI1), ("met1", MET1)):
        polygons = list(region(layout, cell, layer).each())
        if len(polygons) != 1:
            faults.append(f"{label}: {len(polygons)} polygons, not 1")
        elif polygons[0].holes() != 1:
            faults.append(f"{label}: {polygons[0].holes()} holes, not 1")
        loops[label] = kdb.Region()
        for polygon in polygons:
            loops[label].insert(polygon)

    # cuts
    for label, layer, between in (("licon", LICON, ("tap", "li1")), ("mcon", MCON, ("li1", "met1"))):
        cuts = region(layout, cell, layer)
        if cuts.is_empty():
            faults.append(f"{label}: no cuts")
        for other in between:
            if not (cuts - loops[other]).is_empty():
                faults.append(f"{label}: cuts outside the {other} loop")

    # implant and well
    tap = loops["tap"]
    if not (tap - region(layout, cell, IMPLANT[kind])).is_empty():
        faults.append(f"implant: does not cover the {kind}")
    if kind == "ntap" and not (tap.sized(NWELL_SPARE) - region(layout, cell, NWELL)).is_empty():
        faults.append(f"nwell: encloses the ntap by less than {NWELL_SPARE} nm")

    # port label
    index = layout.find_layer(*MET1_LABEL)
    texts = [] if index is None else [s.text for s in cell.shapes(index).each() if s.is_text()]
    if [t.string for t in texts] != ["B"]:
        faults.append(f"label: {[t.string for t in texts]} on met1, not ['B']")
    for text in texts:
        point = kdb.Point(text.x, text.y)
        if not any(polygon.inside(point) for polygon in loops["met1"].each()):
            faults.append(f"label: {text.string} at {text.x} {text.y} is off the met1 loop")
    return faults


def ring(kind: str) -> Ring:
    return Ring(f"ring_{kind}", kind, inner_w=4.0, inner_h=3.0)


def faults_of(drawing: Drawing, kind: str) -> list[str]:
    return ring_faults(gds.layout(drawing.at_origin()), drawing.name, kind)


def frame(cell: Ring) -> tuple[Box, int]:
    """The inside and width of the loop, as Ring.draw lays them out."""
    inner = Box(0, 0, to_nm(cell.inner_w, "inner_w"), to_nm(cell.inner_h, "inner_h"))
    return inner, to_nm(cell.width, "width")


def inside(box: Box, outer: Box) -> bool:
    return outer.x0 <= box.x0 and outer.y0 <= box.y0 and box.x1 <= outer.x1 and box.y1 <= outer.y1


def move_one(drawing: Drawing, layer: str, dx: int, dy: int) -> None:
    i = next(i for i, (name, _) in enumerate(drawing.shapes) if name == layer)
    drawing.shapes[i] = (layer, drawing.shapes[i][1].moved(dx, dy))


def label_at(drawing: Drawing, x: int, y: int) -> None:
    drawing.pins = [Pin("B", "met1", Box(x - 5, y - 5, x + 5, y + 5))]


# good rings
@pytest.mark.parametrize("kind", KINDS)
def test_ring_passes(kind):
    assert faults_of(ring(kind).draw(), kind) == []


@pytest.mark.parametrize("kind", KINDS)
def test_wide_ring_passes(kind):
    cell = replace(ring(kind), inner_w=7.5, inner_h=1.2, width=0.48)
    assert faults_of(cell.draw(), kind) == []


@pytest.mark.parametrize("name", [n for n, c in designs.CELLS.items()
                                  if isinstance(c, Ring) and c.kind in KINDS])
def test_written_gds_of_designs_passes(name, tmp_path):
    cell = designs.CELLS[name]
    path = tmp_path / f"{name}.gds"
    gds.write(cell.draw().at_origin(), path)
    layout = kdb.Layout()
    layout.read(str(path))
    assert ring_faults(layout, name, cell.kind) == []


# widths of an odd number of 5 nm steps
@pytest.mark.parametrize("kind", KINDS)
def test_width_of_an_odd_grid_count_draws_or_is_refused(kind):
    try:
        cell = replace(ring(kind), width=0.295)
    except LouverError as error:
        assert str(error).startswith("width:")
        return
    assert faults_of(cell.draw(), kind) == []


# broken loops
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("side", [0, 1, 2, 3])
def test_side_removed_fails(kind, side):
    cell = ring(kind)
    drawing = cell.draw()
    gone = loop(*frame(cell))[side]
    drawing.shapes = [(layer, box) for layer, box in drawing.shapes if not inside(box, gone)]
    faults = faults_of(drawing, kind)
    for layer in ("tap", "li1", "met1"):
        assert f"{layer}: 0 holes, not 1" in faults


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("layer", ["tap", "li1", "met1"])
def test_gap_of_one_grid_step_fails(kind, layer):
    cell = ring(kind)
    drawing = cell.draw()
    right = loop(*frame(cell))[3]
    cut = (right.y0 + right.y1) // 2
    drawing.shapes.remove((layer, right))
    drawing.add(layer, Box(right.x0, right.y0, right.x1, cut))
    drawing.add(layer, Box(right.x0, cut + 5, right.x1, right.y1))
    faults = faults_of(drawing, kind)
    assert f"{layer}: 0 holes, not 1" in faults


@pytest.mark.parametrize("kind", KINDS)
def test_second_hole_fails(kind):
    cell = ring(kind)
    drawing = cell.draw()
    inner, width = frame(cell)
    drawing.add("met1", Box(inner.x0, 1000, inner.x1, 1000 + width))
    assert "met1: 2 holes, not 1" in faults_of(drawing, kind)


@pytest.mark.parametrize("kind", KINDS)
def test_stray_island_fails(kind):
    drawing = ring(kind).draw()
    drawing.add("li1", Box(1000, 1000, 1170, 1170))
    assert "li1: 2 polygons, not 1" in faults_of(drawing, kind)


# cuts
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("layer, faults", [
    ("licon1", ["licon: cuts outside the tap loop", "licon: cuts outside the li1 loop"]),
    ("mcon", ["mcon: cuts outside the li1 loop", "mcon: cuts outside the met1 loop"]),
])
def test_cut_past_the_loop_fails(kind, layer, faults):
    drawing = ring(kind).draw()
    margin = (to_nm(ring(kind).width, "width") - RULES.licon) // 2
    # the first cut sits on the bottom side, `margin` above its lower edge
    move_one(drawing, layer, 0, -(margin + 5))
    assert set(faults) <= set(faults_of(drawing, kind))


@pytest.mark.parametrize("kind", KINDS)
def test_no_cuts_fails(kind):
    drawing = ring(kind).draw()
    drawing.shapes = [(layer, box) for layer, box in drawing.shapes if layer != "mcon"]
    assert "mcon: no cuts" in faults_of(drawing, kind)


# implant and well
@pytest.mark.parametrize("kind", KINDS)
def test_implant_short_by_one_grid_step_fails(kind):
    cell = ring(kind)
    drawing = cell.draw()
    implant = "psdm" if kind == "ptap" else "nsdm"
    inner, width = frame(cell)
    drawing.shapes = [(layer, box) for layer, box in drawing.shapes if layer != implant]
    for side in loop(inner.grow(5), width - 5):
        drawing.add(implant, side)
    assert f"implant: does not cover the {kind}" in faults_of(drawing, kind)


def test_wrong_implant_fails():
    drawing = ring("ptap").draw()
    drawing.shapes = [("nsdm" if layer == "psdm" else layer, box) for layer, box in drawing.shapes]
    assert "implant: does not cover the ptap" in faults_of(drawing, "ptap")


def test_nwell_short_by_one_grid_step_fails():
    drawing = ring("ntap").draw()
    drawing.shapes = [(layer, box.grow(-5) if layer == "nwell" else box)
                      for layer, box in drawing.shapes]
    assert "nwell: encloses the ntap by less than 180 nm" in faults_of(drawing, "ntap")


def test_nwell_missing_fails():
    drawing = ring("ntap").draw()
    drawing.shapes = [(layer, box) for layer, box in drawing.shapes if layer != "nwell"]
    assert "nwell: encloses the ntap by less than 180 nm" in faults_of(drawing, "ntap")


# port label
@pytest.mark.parametrize("kind", KINDS)
def test_label_inside_the_ring_fails(kind):
    cell = ring(kind)
    drawing = cell.draw()
    label_at(drawing, *frame(cell)[0].centre)
    assert any("off the met1 loop" in fault for fault in faults_of(drawing, kind))


@pytest.mark.parametrize("kind", KINDS)
def test_label_one_grid_step_off_the_metal_fails(kind):
    cell = ring(kind)
    drawing = cell.draw()
    inner, width = frame(cell)
    label_at(drawing, inner.centre[0], inner.y0 - width - 5)
    assert any("off the met1 loop" in fault for fault in faults_of(drawing, kind))


@pytest.mark.parametrize("kind", KINDS)
def test_label_on_the_edge_of_the_metal_passes(kind):
    cell = ring(kind)
    drawing = cell.draw()
    inner, width = frame(cell)
    label_at(drawing, inner.centre[0], inner.y0 - width)
    assert faults_of(drawing, kind) == []


@pytest.mark.parametrize("kind", KINDS)
def test_label_missing_fails(kind):
    drawing = ring(kind).draw()
    drawing.pins = []
    assert "label: [] on met1, not ['B']" in faults_of(drawing, kind)


@pytest.mark.parametrize("kind", KINDS)
def test_label_of_another_net_fails(kind):
    drawing = ring(kind).draw()
    drawing.pins = [replace(pin, name="VSS") for pin in drawing.pins]
    assert "label: ['VSS'] on met1, not ['B']" in faults_of(drawing, kind)


# missing input
@pytest.mark.parametrize("kind", KINDS)
def test_missing_cell_fails(kind):
    layout = gds.layout(ring(kind).draw().at_origin())
    assert ring_faults(layout, "ring_other", kind) == ["no cell ring_other"]


def test_empty_layout_fails():
    faults = ring_faults(kdb.Layout(), "ring_ptap", "ptap")
    assert faults == ["no cell ring_ptap"]


@pytest.mark.parametrize("kind", KINDS)
def test_layers_missing_fails(kind):
    layout = kdb.Layout()
    layout.create_cell(f"ring_{kind}")
    faults = ring_faults(layout, f"ring_{kind}", kind)
    for layer in ("tap", "li1", "met1"):
        assert f"{layer}: 0 polygons, not 1" in faults
    assert "licon: no cuts" in faults and "mcon: no cuts" in faults
    assert "label: [] on met1, not ['B']" in faults


# deep n-well ring
DNWELL = (64, 18)
MET1_LABELS = {"B": "ptap", "N": "ntap"}


def loops_by_implant(layout: kdb.Layout, cell: kdb.Cell) -> dict[str, list[kdb.Polygon]]:
    tap = region(layout, cell, TAP)
    return {kind: list((tap & region(layout, cell, layer)).merged().each())
            for kind, layer in IMPLANT.items()}


def test_dnw_ring_geometry():
    drawing = Ring("ring_dnw", "dnw", inner_w=4.0, inner_h=3.0).draw().at_origin()
    layout = gds.layout(drawing)
    cell = layout.cell("ring_dnw")

    # a p-tap loop inside an n-tap loop, each closed on tap, li1 and met1
    loops = loops_by_implant(layout, cell)
    assert [len(loops["ptap"]), len(loops["ntap"])] == [1, 1]
    ptap, ntap = loops["ptap"][0], loops["ntap"][0]
    assert ptap.holes() == 1 and ntap.holes() == 1
    assert (kdb.Region(ptap) - kdb.Region(kdb.Polygon(list(ntap.each_point_hole(0))))).is_empty()
    for layer in (LI1, MET1):
        polygons = list(region(layout, cell, layer).each())
        assert len(polygons) == 2 and all(p.holes() == 1 for p in polygons)

    # n-well ring over the deep n-well's edge: 0.4 um outside, 1.03 um inside
    dnwell = region(layout, cell, DNWELL)
    nwell = region(layout, cell, NWELL)
    assert len(list(nwell.each())) == 1 and next(nwell.each()).holes() == 1
    assert (dnwell.sized(400) - nwell.hulls()).is_empty()
    hole = kdb.Region(kdb.Polygon(list(next(nwell.each()).each_point_hole(0))))
    assert (hole.sized(1030) - dnwell).is_empty()
    assert (region(layout, cell, TAP) & region(layout, cell, IMPLANT["ntap"]) - nwell.sized(-180)).is_empty()

    # B on the p-tap loop, N on the n-tap loop
    index = layout.find_layer(*MET1_LABEL)
    texts = {s.text.string: kdb.Point(s.text.x, s.text.y) for s in cell.shapes(index).each()}
    assert set(texts) == {"B", "N"}
    for name, kind in MET1_LABELS.items():
        polygon = loops[kind][0]
        met1 = [p for p in region(layout, cell, MET1).each() if p.inside(texts[name])]
        assert len(met1) == 1
        assert not (kdb.Region(met1[0]) & kdb.Region(polygon)).is_empty()
