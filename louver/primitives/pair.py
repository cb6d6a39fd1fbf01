"""A source-coupled differential pair whose two sides share one row and one source bus."""

from __future__ import annotations

from dataclasses import dataclass

from louver import LouverError
from louver.geometry import Drawing
from louver.primitives.mirror import PATTERNS, balanced
from louver.primitives.mos import whole
from louver.primitives.row import draw_row
from louver.tech import KIT, check_name, check_size, device, to_nm


@dataclass(frozen=True)
class DiffPair:
    """Each unit is two fingers of `w` by `l` sharing their drain, and each side has `units`
    of them. A = the GA/DA side, B = the GB/DB side."""

    name: str
    model: str
    w: float
    l: float
    units: int = 2
    dummies: int = 1
    pattern: str = "common_centroid"
    order: str | None = None
    kit: str = KIT

    def __post_init__(self) -> None:
        check_name(self.name)
        device(self.model, self.kit)
        check_size(self.model, to_nm(self.l, "l"), to_nm(self.w, "w"))
        whole(self.units, "units", 1)
        whole(self.dummies, "dummies", 0)
        if self.pattern not in PATTERNS:
            raise LouverError(f"pattern: {self.pattern!r} is not one of {', '.join(PATTERNS)}")
        if self.order is not None and not isinstance(self.order, str):
            raise LouverError(f"order: {self.order!r} is not a string of A and B")
        # the positions of an odd count per side never add up alike, whatever the order
        if self.pattern == "common_centroid" and self.order is None and self.units % 2:
            raise LouverError(f"units: {self.units} per side cannot share one centroid in one "
                              "row, because an odd count of units on each side never balances; "
                              "use an even count or the interdigitated pattern")
        order = self.arrangement()
        if sorted(order) != sorted("A" * self.units + "B" * self.units):
            raise LouverError(f"order: {order!r} does not hold {self.units} A and "
                              f"{self.units} B units")
        if self.pattern == "common_centroid" and not balanced(order):
            raise LouverError(f"order: {order!r} does not balance as a common centroid")
        # drawn once here, so that a row the layout cannot hold is refused on construction
        self.draw()

    def arrangement(self) -> str:
        if self.order is not None:
            return self.order
        if self.pattern == "common_centroid":
            return "ABBA" * (self.units // 2)
        return "AB" * self.units

    @property
    def ports(self) -> tuple[str, ...]:
        return ("GA", "GB", "DA", "DB", "S", "B")

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.ports)
        gates = ["S"] * self.dummies
        regions = ["S"] * (self.dummies + 1)
        for letter in self.arrangement():
            gates += ["G" + letter] * 2
            regions += ["D" + letter, "S"]
        gates += ["S"] * self.dummies
        regions += ["S"] * self.dummies
        draw_row(drawing, self.model, to_nm(self.w, "w"), to_nm(self.l, "l"), gates, regions,
                 source="S", gate=("GA", "GB"), drain=("DA", "DB"), bulk="B")
        return drawing
