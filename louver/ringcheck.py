"""The guard-ring rule, run on a built GDS because extraction still connects a ring with a gap."""

from __future__ import annotations

from dataclasses import dataclass, field
from decimal import Decimal

import klayout.db as kdb

from louver.tech import LAYERS, um

# Magic reads a res_xhigh_po body as poly under POLYRES (66/13) and URPM (79/20). We take
# any poly under POLYRES, so that the other poly resistors count as devices too.
POLYRES = (66, 13)

IMPLANT = {"p-tap": "psdm", "n-tap": "nsdm"}


@dataclass
class Loop:
    kind: str
    tap: kdb.Polygon
    filled: kdb.Region
    hole: kdb.Region


@dataclass
class Result:
    cell: str
    loops: int = 0
    devices: int = 0
    findings: list[str] = field(default_factory=list)

    def lines(self) -> list[str]:
        if self.findings:
            return self.findings
        return [f"ring ok: {self.cell}: {count(self.loops, 'loop')}, "
                f"{count(self.devices, 'device region')}"]


def count(number: int, noun: str) -> str:
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def flat(cell: kdb.Cell, layer: tuple[int, int]) -> kdb.Region:
    """Every shape of one GDS layer and datatype, from the cell and all below it."""
    layout = cell.layout()
    region = kdb.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == layer:
            region += kdb.Region(cell.begin_shapes_rec(index))
    return region.merged()


def pieces(region: kdb.Region) -> list[kdb.Polygon]:
    return list(region.each())


def inside(inner: kdb.Region, outer: kdb.Region) -> bool:
    return (inner - outer).is_empty()


def make_loop(kind: str, tap: kdb.Polygon) -> Loop:
    filled = kdb.Region(kdb.Polygon(list(tap.each_point_hull())))
    return Loop(kind, tap, filled, filled - kdb.Region(tap))


def check(cell: kdb.Cell) -> Result:
    name = cell.name
    result = Result(name)
    nm = Decimal(repr(cell.layout().dbu)) * 1000

    def at(polygon: kdb.Polygon) -> str:
        box = polygon.bbox()
        return f"({um(int(box.left * nm))}, {um(int(box.bottom * nm))})"

    def report(finding: str, text: str) -> None:
        result.findings.append(f"{finding}: {name}: {text}")

    layers = {layer: flat(cell, LAYERS[layer]) for layer in (
        "tap", "diff", "poly", "licon1", "li1", "psdm", "nsdm", "nwell", "dnwell", "capm")}
    tap, psdm, nsdm, nwell = (layers[layer] for layer in ("tap", "psdm", "nsdm", "nwell"))

    # tap implant
    for polygon in pieces(tap - psdm - nsdm):
        report("tap implant", f"tap at {at(polygon)} is under neither psdm nor nsdm")
    for polygon in pieces(tap & psdm & nsdm):
        report("tap implant", f"tap at {at(polygon)} is under both psdm and nsdm")

    # loops on tap and li1; a tap under both implants stays in both loops, so that two
    # loops drawn across each other keep their shapes and fail on where they lie
    loops = [make_loop(kind, polygon) for kind, implant in IMPLANT.items()
             for polygon in pieces((tap & layers[implant]).merged())]
    result.loops = len(loops)
    for loop in loops:
        where = f"{loop.kind} loop at {at(loop.tap)}"
        holes = loop.tap.holes()
        if holes == 0:
            report("ring open", f"{where} is not closed on tap")
        elif holes > 1:
            report("ring open", f"{where} has {holes} holes on tap, not 1")

        cuts = layers["licon1"].overlapping(kdb.Region(loop.tap))
        strap = pieces(layers["li1"].overlapping(cuts))
        if not strap:
            report("ring open", f"{where} has no li1 strap joined through licon1")
        elif len(strap) > 1:
            report("ring open", f"li1 strap of the {where} is in {len(strap)} pieces")
        elif strap[0].holes() == 0:
            report("ring open", f"li1 strap of the {where} is not closed")
        elif strap[0].holes() > 1:
            report("ring open", f"li1 strap of the {where} has {strap[0].holes()} holes, not 1")

    # deep n-well isolation
    for well in pieces(layers["dnwell"]):
        over = [loop for loop in loops if not (kdb.Region(loop.tap) & kdb.Region(well)).is_empty()]
        outer = [loop for loop in over if loop.kind == "n-tap"]
        for loop in over:
            if loop.kind != "p-tap":
                continue
            if not outer:
                report("ring open", f"p-tap loop at {at(loop.tap)} is over a deep n-well "
                                    "that has no n-tap loop")
            elif not any(inside(loop.filled, ring.hole) for ring in outer):
                report("ring open", f"p-tap loop at {at(loop.tap)} is not inside the n-tap "
                                    "loop of its deep n-well")

    # transistors
    gates = layers["diff"] & layers["poly"]
    pfets = gates.overlapping(psdm)
    nfets = gates.overlapping(nsdm).not_overlapping(nwell)
    for polygon in pieces(nfets):
        if not any(loop.kind == "p-tap" and inside(kdb.Region(polygon), loop.hole)
                   for loop in loops):
            report("device outside ring", f"nfet at {at(polygon)} is in no p-tap loop")
    for polygon in pieces(pfets):
        holders = [loop for loop in loops
                   if loop.kind == "n-tap" and inside(kdb.Region(polygon), loop.hole)]
        if not holders:
            report("device outside ring", f"pfet at {at(polygon)} is in no n-tap loop")
        elif not any(inside(loop.filled, nwell) for loop in holders):
            report("device outside ring", f"pfet at {at(polygon)} is in an n-tap loop "
                                          "that no n-well covers")

    # every other device region
    others = [("gate", pieces(gates - pfets - nfets)),
              ("MIM plate", pieces(layers["capm"])),
              ("poly resistor", pieces(layers["poly"] & flat(cell, POLYRES)))]
    result.devices = len(pieces(gates)) + sum(len(found) for _, found in others[1:])
    for label, found in others:
        for polygon in found:
            if not any(inside(kdb.Region(polygon), loop.hole) for loop in loops):
                report("device outside ring", f"{label} at {at(polygon)} is in no tap loop")
    return result
