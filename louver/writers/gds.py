"""The GDS cell of one drawing, on the kit's layers, with its children as cells of their own."""

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from louver.geometry import Drawing, Placement
from louver.tech import DBU_UM, LABELS, LAYERS, PINS

# KLayout's rotation code and mirror flag of each orientation
TRANSFORMS = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}


def _draw(result: kdb.Layout, drawing: Drawing, cells: dict[str, kdb.Cell]) -> kdb.Cell:
    cell = result.create_cell(drawing.name)
    regions: dict[tuple[int, int], kdb.Region] = {}
    for layer, box in drawing.shapes:
        regions.setdefault(LAYERS[layer], kdb.Region()).insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
    bbox = drawing.bbox()
    regions[LAYERS["boundary"]] = kdb.Region(kdb.Box(bbox.x0, bbox.y0, bbox.x1, bbox.y1))
    for pin in drawing.pins:
        regions.setdefault(PINS[pin.layer], kdb.Region()).insert(
            kdb.Box(pin.box.x0, pin.box.y0, pin.box.x1, pin.box.y1))
    for (number, datatype), region in sorted(regions.items()):
        cell.shapes(result.layer(number, datatype)).insert(region.merged())
    for pin in drawing.pins:
        x, y = pin.box.centre
        cell.shapes(result.layer(*LABELS[pin.layer])).insert(kdb.Text(pin.name, x, y))
    for placement in drawing.placements:
        cell.insert(kdb.CellInstArray(cells[placement.drawing.name].cell_index(), _trans(placement)))
    return cell


def _trans(placement: Placement) -> kdb.Trans:
    rotation, mirror = TRANSFORMS[placement.orientation]
    return kdb.Trans(rotation, mirror, placement.x, placement.y)


def layout(drawing: Drawing) -> kdb.Layout:
    result = kdb.Layout()
    result.dbu = DBU_UM
    cells: dict[str, kdb.Cell] = {}
    for child in drawing.children():
        cells[child.name] = _draw(result, child, cells)
    _draw(result, drawing, cells)
    return result


def write(drawing: Drawing, path: Path) -> None:
    layout(drawing).write(str(path))
