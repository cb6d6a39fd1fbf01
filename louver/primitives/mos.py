"""A row of MOS fingers on shared diffusion, in its own tap ring."""

from __future__ import annotations

from dataclasses import dataclass

from louver import LouverError
from louver.geometry import Drawing
from louver.primitives.row import draw_row
from louver.tech import KIT, check_name, check_size, device, to_nm


def whole(value: object, field: str, least: int) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise LouverError(f"{field}: {value!r} is not a whole number of at least {least}")
    return value


@dataclass(frozen=True)
class Mos:
    """Fingers alternate source and drain from the left. With an odd finger count the row
    ends on a drain, so the diffusion stops there and the right dummies stand on field
    oxide, where they neither load nor leak into D."""

    name: str
    model: str
    w: float
    l: float
    fingers: int = 1
    dummies: int = 0
    kit: str = KIT

    def __post_init__(self) -> None:
        check_name(self.name)
        device(self.model, self.kit)
        check_size(self.model, to_nm(self.l, "l"), to_nm(self.w, "w"))
        whole(self.fingers, "fingers", 1)
        whole(self.dummies, "dummies", 0)
        # drawn once here, so that a row the layout cannot hold is refused on construction
        self.draw()

    @property
    def ports(self) -> tuple[str, ...]:
        return ("D", "G", "S", "B")

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.ports)
        gates = ["S"] * self.dummies + ["G"] * self.fingers + ["S"] * self.dummies
        regions = ["S"] * (self.dummies + 1)
        regions += ["D" if i % 2 == 0 else "S" for i in range(self.fingers)]
        regions += ["S" if self.fingers % 2 == 0 else None] * self.dummies
        draw_row(drawing, self.model, to_nm(self.w, "w"), to_nm(self.l, "l"), gates, regions,
                 source="S", gate="G", drain="D", bulk="B")
        return drawing
