"""The LEF macro of one drawing: its size, its pins and every other metal as obstruction."""

from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from louver.geometry import Drawing
from louver.tech import METALS


def _um(value: int) -> str:
    return f"{value / 1000:.3f}"


def _rects(region: kdb.Region) -> list[kdb.Box]:
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.right, b.top))


def use(drawing: Drawing, port: str) -> str:
    if port in drawing.power:
        return "POWER"
    if port in drawing.ground:
        return "GROUND"
    return "SIGNAL"


def macro(drawing: Drawing) -> str:
    bbox = drawing.bbox()
    lines = [f"MACRO {drawing.name}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {_um(-bbox.x0)} {_um(-bbox.y0)} ;",
             f"  FOREIGN {drawing.name} {_um(bbox.x0)} {_um(bbox.y0)} ;",
             f"  SIZE {_um(bbox.width)} BY {_um(bbox.height)} ;"]
    pinned: dict[str, kdb.Region] = {}
    for port in drawing.ports:
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {use(drawing, port)} ;",
                  "    PORT"]
        for pin in [p for p in drawing.pins if p.name == port]:
            box = pin.box
            lines.append(f"      LAYER {pin.layer} ;")
            lines.append(f"        RECT {_um(box.x0)} {_um(box.y0)} {_um(box.x1)} {_um(box.y1)} ;")
            pinned.setdefault(pin.layer, kdb.Region()).insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
        lines += ["    END", f"  END {port}"]
    obstruction = []
    for metal in METALS:
        region = kdb.Region()
        for layer, box in drawing.flat_shapes():
            if layer == metal:
                region.insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
        region -= pinned.get(metal, kdb.Region())
        rects = _rects(region)
        if rects:
            obstruction.append(f"    LAYER {metal} ;")
            obstruction += [f"      RECT {_um(r.left)} {_um(r.bottom)} {_um(r.right)} {_um(r.top)} ;"
                            for r in rects]
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines.append(f"END {drawing.name}")
    return "\n".join(lines) + "\n"


def library(macros: list[str]) -> str:
    return ("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            + "\n".join(macros) + "\nEND LIBRARY\n")


def write(drawing: Drawing, path: Path) -> None:
    path.write_text(library([macro(drawing)]))
