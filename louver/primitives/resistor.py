"""A string of res_xhigh_po segments with taps between them, in its own p-tap ring."""

from __future__ import annotations

from dataclasses import dataclass

from louver import LouverError
from louver.geometry import Box, Drawing, Element, snap_down, snap_up
from louver.primitives.mos import whole
from louver.primitives.rings import draw_loop
from louver.tech import KIT, RULES, check_name, spice_name, to_nm, um

# body width (nm), the kit's model for it, and the slots that each head must hold (rpm.1b to 1k)
MODELS = {
    350: ("res_xhigh_po_0p35", 1),
    690: ("res_xhigh_po_0p69", 1),
    1410: ("res_xhigh_po_1p41", 2),
    2850: ("res_xhigh_po_2p85", 4),
    5730: ("res_xhigh_po_5p73", 8),
}

# The model takes any l above its 0.0592 um length offset. Magic reads the body as POLYRES
# less 80 nm at each end and holds it to 0.35 um in both directions, so 0.51 um is the least
# length that its DRC passes (the kit's own generator offers 0.5 um and fails there). We stop
# at 1000 um, far past any divider we plan, so that a length typed in nm is caught.
LEAST = 510
GREATEST = 1_000_000

# contact slots of the heads
SLOT_WIDTH = 190               # licon.1b
SLOT_LENGTH = 2000             # licon.1c
SLOT_SPACE_LEAST = 510         # licon.2c
SLOT_SPACE = 520               # as Magic redraws them on extraction
SLOT_ENCLOSURE = 80            # poly and li1 around a slot (licon.8a, li.5)
HEAD = SLOT_LENGTH + SLOT_ENCLOSURE

# Neither Magic's deck nor KLayout's checks licon.2c between the slots of two segments
# (Magic only keeps the heads 0.21 um apart), so we space the segments for it ourselves.
SEGMENT_SPACE = SLOT_SPACE_LEAST - 2 * SLOT_ENCLOSURE

# markers and implants around the string
TAP_SPACE = 480                # poly.9, precision resistor to diffusion or tap
NPC_ENCLOSURE = 95             # rpm.5, and at most this much around a slot (npc.5)
URPM_ENCLOSURE = 200           # rpm.3
URPM_WIDTH = 1270              # urpm.1a


@dataclass(frozen=True)
class Resistor:
    """`segments` straight bodies of `width` by `length` um, side by side and joined head to
    head on li1, so that the string runs up the first segment, down the second and so on.
    A is the bottom of the first segment, Z the free end of the last, and T1, T2, ... the
    joints in order along the string."""

    name: str
    width: float
    length: float
    segments: int = 1
    kit: str = KIT

    def __post_init__(self) -> None:
        check_name(self.name)
        if self.kit != KIT:
            raise LouverError(f"kit: {self.kit!r} is not {KIT}, the only kit louver draws for")
        width = to_nm(self.width, "width")
        if width not in MODELS:
            raise LouverError(f"width: {um(width)} um is not a res_xhigh_po width of the kit "
                              f"({', '.join(um(size) for size in MODELS)} um)")
        length = to_nm(self.length, "length")
        if length < LEAST:
            raise LouverError(f"length: {um(length)} um is under the least body of {um(LEAST)} um")
        if length > GREATEST:
            raise LouverError(f"length: {um(length)} um is over the greatest body of "
                              f"{um(GREATEST)} um")
        whole(self.segments, "segments", 1)

    @property
    def model(self) -> str:
        return MODELS[to_nm(self.width, "width")][0]

    @property
    def taps(self) -> tuple[str, ...]:
        return tuple(f"T{index}" for index in range(1, self.segments))

    @property
    def ports(self) -> tuple[str, ...]:
        return ("A", "Z", *self.taps, "B")

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.ports)
        width, length = to_nm(self.width, "width"), to_nm(self.length, "length")
        pitch = width + SEGMENT_SPACE
        slots = MODELS[width][1]
        span = slots * SLOT_WIDTH + (slots - 1) * SLOT_SPACE
        offsets = [snap_down((width - span) // 2) + k * (SLOT_WIDTH + SLOT_SPACE)
                   for k in range(slots)]
        nets = ["A", *self.taps, "Z"]

        # bodies, with POLYRES from slot to slot, as Magic writes it back
        for index in range(self.segments):
            x = index * pitch
            drawing.add("poly", Box(x, -HEAD, x + width, length + HEAD))
            drawing.add("polyres", Box(x, 0, x + width, length))
            for y in (-SLOT_LENGTH, length):
                for offset in offsets:
                    drawing.add("licon1", Box(x + offset, y, x + offset + SLOT_WIDTH,
                                              y + SLOT_LENGTH))
            drawing.elements.append(Element(
                f"R{index}", (nets[index], nets[index + 1], "B"), spice_name(self.model),
                (("w", width / 1000), ("l", length / 1000))))

        # Heads on li1: joint k sits at the top for odd k and at the bottom for even k, and
        # each li1 piece is a pin of its own net.
        bottom, top = (-HEAD, SLOT_ENCLOSURE), (length - SLOT_ENCLOSURE, length + HEAD)
        for index, net in enumerate(nets):
            first, last = max(index - 1, 0), min(index, self.segments - 1)
            y0, y1 = top if index % 2 else bottom
            drawing.pin(net, "li1", Box(first * pitch, y0, last * pitch + width, y1))

        # implants and markers over the whole string
        string = Box(0, -HEAD, (self.segments - 1) * pitch + width, length + HEAD)
        drawing.add("npc", string.grow(NPC_ENCLOSURE))
        urpm = string.grow(URPM_ENCLOSURE)
        spare = snap_up(max(URPM_WIDTH - urpm.width, 0) // 2)
        urpm = drawing.add("urpm", urpm.grow(spare, 0))

        # ring, with psdm filling its hole (rpm.4) so that it merges with the loop's own
        inner = string.grow(TAP_SPACE).union(urpm)
        drawing.add("psdm", inner)
        draw_loop(drawing, "ptap", inner, RULES.tap_width, "B")
        return drawing

