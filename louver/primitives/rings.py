"""Closed tap rings with their li1 and met1 straps."""

from __future__ import annotations

from dataclasses import dataclass

from louver import LouverError
from louver.geometry import Box, Drawing, Pin, cut_array, snap_down
from louver.tech import RULES, check_name, to_nm

KINDS = ("ptap", "ntap", "dnw")


def loop(inner: Box, width: int) -> list[Box]:
    """Four boxes of a closed loop: bottom and top span the whole width."""
    outer = inner.grow(width)
    return [Box(outer.x0, outer.y0, outer.x1, inner.y0),
            Box(outer.x0, inner.y1, outer.x1, outer.y1),
            Box(outer.x0, inner.y0, inner.x0, inner.y1),
            Box(inner.x1, inner.y0, outer.x1, inner.y1)]


def loop_cuts(layer: str, inner: Box, width: int, size: int, space: int) -> list[tuple[str, Box]]:
    """Cuts along the centre line of a loop. The corners stay empty, so every cut keeps
    its enclosure in both directions and the sides' cuts keep a space apart."""
    margin = snap_down((width - size) // 2)
    bottom, top, left, right = loop(inner, width)
    shapes = []
    for side in (bottom, top):
        shapes += cut_array(layer, Box(inner.x0, side.y0 + margin, inner.x1, side.y1 - margin),
                            size, space)
    for side in (left, right):
        area = Box(side.x0 + margin, inner.y0 + space, side.x1 - margin, inner.y1 - space)
        shapes += cut_array(layer, area, size, space)
    return shapes


def draw_loop(drawing: Drawing, kind: str, inner: Box, width: int, net: str,
              well: bool = True) -> Box:
    """Draw a tap loop around `inner`; returns its outer box. The bottom side carries the pin,
    and an n-tap loop gets an n-well over all it encloses unless `well` is false."""
    implant = "psdm" if kind == "ptap" else "nsdm"
    for side in loop(inner, width):
        drawing.add("tap", side)
        drawing.add("li1", side)
        drawing.add("met1", side)
    for side in loop(inner.grow(-RULES.implant_enclosure), width + 2 * RULES.implant_enclosure):
        drawing.add(implant, side)
    # licon and mcon stacked on one pitch; cuts that overlap only in part split in Magic
    space = max(RULES.licon_space, RULES.mcon_space)
    drawing.extend(loop_cuts("licon1", inner, width, RULES.licon, space))
    drawing.extend(loop_cuts("mcon", inner, width, RULES.mcon, space))
    outer = inner.grow(width)
    if kind == "ntap" and well:
        drawing.add("nwell", outer.grow(RULES.nwell_ntap_enclosure))
    drawing.pins.append(Pin(net, "met1", loop(inner, width)[0]))
    return outer


# deep n-well ring: from the p-tap loop out to the n-well ring, and that ring's width
DNW_GAP = 300
DNW_NWELL = max(RULES.nwell_dnwell_inside + RULES.nwell_dnwell_outside,
                2 * RULES.nwell_ntap_enclosure + RULES.tap_width, RULES.nwell_width)
assert DNW_GAP >= RULES.ptap_nwell_space


def draw_dnw(drawing: Drawing, inner: Box, width: int, well_net: str, tub_net: str) -> Box:
    """An isolated p-well: a p-tap loop around `inner` on `well_net`, inside an n-well ring
    over the deep n-well's edge, closed by an n-tap loop on `tub_net`. Returns the n-well's
    outer box."""
    ptap = draw_loop(drawing, "ptap", inner, width, well_net)
    hole = ptap.grow(DNW_GAP)
    nwell = hole.grow(DNW_NWELL)
    for side in loop(hole, DNW_NWELL):
        drawing.add("nwell", side)
    tap = nwell.grow(-RULES.nwell_ntap_enclosure)
    draw_loop(drawing, "ntap", tap.grow(-RULES.tap_width), RULES.tap_width, tub_net, well=False)
    drawing.add("dnwell", nwell.grow(-RULES.nwell_dnwell_outside))
    return nwell


@dataclass(frozen=True)
class Ring:
    """A tap ring on its own, around an empty inside of `inner_w` by `inner_h` um. A dnw
    ring is a p-tap loop (B) for the isolated p-well inside a deep n-well's n-tap loop (N)."""

    name: str
    kind: str
    inner_w: float
    inner_h: float
    width: float = RULES.tap_width / 1000

    def __post_init__(self) -> None:
        if self.kind not in KINDS:
            raise LouverError(f"kind: {self.kind!r} is not one of {', '.join(KINDS)}")
        width = to_nm(self.width, "width")
        if width < RULES.licon + 2 * RULES.licon_diff_enclosure_end:
            raise LouverError(f"width: {self.width!r} um is too narrow for a licon and its enclosure")
        check_name(self.name)
        # the implant loop's hole must still keep the implant spacing
        least = 2 * RULES.implant_enclosure + RULES.implant_width
        for field in ("inner_w", "inner_h"):
            if to_nm(getattr(self, field), field) < least:
                raise LouverError(f"{field}: {getattr(self, field)!r} um is under the least "
                                  f"inside of {least / 1000:g} um")

    @property
    def ports(self) -> tuple[str, ...]:
        return ("B", "N") if self.kind == "dnw" else ("B",)

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.ports)
        inner = Box(0, 0, to_nm(self.inner_w, "inner_w"), to_nm(self.inner_h, "inner_h"))
        if self.kind == "dnw":
            draw_dnw(drawing, inner, to_nm(self.width, "width"), "B", "N")
        else:
            draw_loop(drawing, self.kind, inner, to_nm(self.width, "width"), "B")
        return drawing
