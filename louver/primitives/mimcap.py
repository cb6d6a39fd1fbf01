"""MIM capacitor units on one common bottom plate, in their own tap ring."""

from __future__ import annotations

from dataclasses import dataclass

from louver import LouverError
from louver.geometry import Box, Drawing, Element, cut_array
from louver.primitives.mos import whole
from louver.primitives.rings import draw_loop
from louver.tech import KIT, RULES, check_name, spice_name, to_nm, um

MODEL = "cap_mim_m3_1"

# least plate: capm.1, and one via3 inside capm.4
LEAST = max(RULES.capm_width, RULES.via3 + 2 * RULES.capm_via3_enclosure)

# The model is one area term with no bins, so nothing in it bounds a plate. We stop at
# 30 um, the largest side that the kit's own Magic generator for this device accepts
# (wmax and lmax in sky130A.tcl), and build anything larger from more units.
GREATEST = 30000


@dataclass(frozen=True)
class MimArray:
    """`rows` by `columns` units of `w` (along x) by `l` (along y) um."""

    name: str
    rows: int
    columns: int
    w: float
    l: float
    ring: bool = True
    kit: str = KIT

    def __post_init__(self) -> None:
        check_name(self.name)
        if self.kit != KIT:
            raise LouverError(f"kit: {self.kit!r} is not {KIT}, the only kit louver draws for")
        whole(self.rows, "rows", 1)
        whole(self.columns, "columns", 1)
        for field in ("w", "l"):
            size = to_nm(getattr(self, field), field)
            if size < LEAST:
                raise LouverError(f"{field}: {um(size)} um is under the least plate of "
                                  f"{um(LEAST)} um (capm.1, and one via3 inside capm.4)")
            if size > GREATEST:
                raise LouverError(f"{field}: {um(size)} um is over the greatest plate of "
                                  f"{um(GREATEST)} um")
        if not isinstance(self.ring, bool):
            raise LouverError(f"ring: {self.ring!r} is not True or False")

    @property
    def ports(self) -> tuple[str, ...]:
        return ("TOP", "BOT", "B") if self.ring else ("TOP", "BOT")

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.ports)
        w, l = to_nm(self.w, "w"), to_nm(self.l, "l")
        pitch_x, pitch_y = w + RULES.capm_space, l + RULES.capm_space

        # units, each its own element with the top plate first
        for row in range(self.rows):
            for column in range(self.columns):
                x, y = column * pitch_x, row * pitch_y
                plate = drawing.add("capm", Box(x, y, x + w, y + l))
                drawing.extend(cut_array("via3", plate.grow(-RULES.capm_via3_enclosure),
                                         RULES.via3, RULES.via3_space))
                drawing.elements.append(Element(
                    f"C{len(drawing.elements)}", ("TOP", "BOT"), spice_name(MODEL),
                    (("w", w / 1000), ("l", l / 1000))))
        array = Box(0, 0, (self.columns - 1) * pitch_x + w, (self.rows - 1) * pitch_y + l)

        # One met4 sheet over every via3 joins the top plates. Narrow straps between wide
        # pads broke Magic's met4.5a when we tried them, and extracted no less TOP to BOT.
        vias = [box for layer, box in drawing.shapes if layer == "via3"]
        sheet = Box(min(b.x0 for b in vias), min(b.y0 for b in vias),
                    max(b.x1 for b in vias), max(b.y1 for b in vias))
        drawing.pin("TOP", "met4", sheet.grow(RULES.met4_via3_enclosure))

        # common bottom plate
        bottom = array.grow(RULES.met3_capm_enclosure)
        drawing.pin("BOT", "met3", bottom)

        # the ring draws nothing above met1, so it can close right at the plate's edge
        if self.ring:
            draw_loop(drawing, "ptap", bottom, RULES.tap_width, "B")
        return drawing
