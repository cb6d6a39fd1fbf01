"""A current mirror whose reference and output units share one row and one gate line."""

from __future__ import annotations

import math
from dataclasses import dataclass
from fractions import Fraction

from louver import LouverError
from louver.geometry import Drawing
from louver.primitives.mos import whole
from louver.primitives.row import draw_row
from louver.tech import KIT, check_name, check_size, device, to_nm

PATTERNS = ("interdigitated", "common_centroid")


def interdigitated(reference: int, output: int) -> str:
    """Spread the two kinds of unit as evenly as the counts allow."""
    order = []
    placed = {"A": 0, "B": 0}
    total = reference + output
    for i in range(total):
        want_a = (i + 1) * reference / total - placed["A"]
        want_b = (i + 1) * output / total - placed["B"]
        letter = "A" if want_a >= want_b and placed["A"] < reference else "B"
        if placed["B"] >= output:
            letter = "A"
        placed[letter] += 1
        order.append(letter)
    return "".join(order)


def common_centroid(reference: int, output: int) -> str:
    """A palindrome, so both devices share their centroid; an odd count takes the middle."""
    if reference % 2 and output % 2:
        raise LouverError(f"pattern: common_centroid of {reference} reference and {output} "
                          "output units in one row does not balance")
    middle = "A" if reference % 2 else "B" if output % 2 else ""
    half = interdigitated(reference // 2, output // 2) if reference + output > 1 else ""
    return half + middle + half[::-1]


def balanced(order: str) -> bool:
    a = [i for i, letter in enumerate(order) if letter == "A"]
    b = [i for i, letter in enumerate(order) if letter == "B"]
    return bool(a) and bool(b) and sum(a) * len(b) == sum(b) * len(a)


@dataclass(frozen=True)
class Mirror:
    """Each unit is two fingers of `w` by `l` sharing their drain; the output has `ratio`
    times the reference's `units`. A = reference (diode), B = output."""

    name: str
    model: str
    w: float
    l: float
    units: int = 1
    ratio: float = 1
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
        if isinstance(self.ratio, bool) or not isinstance(self.ratio, (int, float, Fraction)) \
                or not math.isfinite(self.ratio) or self.ratio <= 0:
            raise LouverError(f"ratio: {self.ratio!r} is not a positive number")
        output = Fraction(self.ratio).limit_denominator(1000) * self.units
        if output.denominator != 1 or abs(float(output) - self.ratio * self.units) > 1e-9:
            raise LouverError(f"ratio: {self.ratio} of {self.units} units is not a whole "
                              "number of output units")
        if self.pattern not in PATTERNS:
            raise LouverError(f"pattern: {self.pattern!r} is not one of {', '.join(PATTERNS)}")
        order = self.arrangement()
        if sorted(order) != sorted("A" * self.units + "B" * self.output_units):
            raise LouverError(f"order: {order!r} does not hold {self.units} A and "
                              f"{self.output_units} B units")
        if self.pattern == "common_centroid" and not balanced(order):
            raise LouverError(f"order: {order!r} does not balance as a common centroid")
        # drawn once here, so that a row the layout cannot hold is refused on construction
        self.draw()

    @property
    def output_units(self) -> int:
        return round(self.ratio * self.units)

    def arrangement(self) -> str:
        if self.order is not None:
            return self.order
        if self.pattern == "common_centroid":
            return common_centroid(self.units, self.output_units)
        return interdigitated(self.units, self.output_units)

    @property
    def ports(self) -> tuple[str, ...]:
        return ("IN", "OUT", "S", "B")

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, self.ports)
        gates = ["S"] * self.dummies
        regions = ["S"] * (self.dummies + 1)
        for letter in self.arrangement():
            gates += ["IN", "IN"]
            regions += ["IN" if letter == "A" else "OUT", "S"]
        gates += ["S"] * self.dummies
        regions += ["S"] * self.dummies
        draw_row(drawing, self.model, to_nm(self.w, "w"), to_nm(self.l, "l"), gates, regions,
                 source="S", gate="IN", drain="OUT", bulk="B")
        return drawing
