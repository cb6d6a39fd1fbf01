"""Boxes in integer nanometres, contact arrays, and the drawn cell that the writers take."""

from __future__ import annotations

from dataclasses import dataclass, field

from louver import LouverError
from louver.tech import GRID, LAYERS, RULES


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self) -> None:
        for name in ("x0", "y0", "x1", "y1"):
            value = getattr(self, name)
            if not isinstance(value, int) or value % GRID:
                raise LouverError(f"{name}: {value!r} nm is off the {GRID} nm grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise LouverError(f"box: {self} is empty")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    @property
    def centre(self) -> tuple[int, int]:
        return (self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2

    def grow(self, dx: int, dy: int | None = None) -> Box:
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx: int, dy: int) -> Box:
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: Box) -> Box:
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))


def snap_down(value: int) -> int:
    return value - value % GRID


def snap_up(value: int) -> int:
    return value + (-value) % GRID


def cuts(lo: int, hi: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts of `size` as fit in [lo, hi], centred."""
    count = (hi - lo + space) // (size + space)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    start = snap_down(lo + (hi - lo - span) // 2)
    return [start + i * (size + space) for i in range(count)]


def cut_array(layer: str, area: Box, size: int, space: int) -> list[tuple[str, Box]]:
    """Square cuts filling `area` (which already allows for every enclosure)."""
    xs = cuts(area.x0, area.x1, size, space)
    ys = cuts(area.y0, area.y1, size, space)
    if not xs or not ys:
        raise LouverError(f"{layer}: no cut fits in {area}")
    return [(layer, Box(x, y, x + size, y + size)) for x in xs for y in ys]


@dataclass(frozen=True)
class Pin:
    """A port drawn on metal, labelled in the top cell."""

    name: str
    layer: str
    box: Box


@dataclass(frozen=True)
class Element:
    """One SPICE element of the subcircuit: a kit device or an instance of another cell."""

    name: str
    nets: tuple[str, ...]
    model: str
    params: tuple[tuple[str, float], ...] = ()


# orientations as (xx, xy, yx, yy); MX mirrors about the x axis
ORIENTATIONS: dict[str, tuple[int, int, int, int]] = {
    "R0": (1, 0, 0, 1),
    "MX": (1, 0, 0, -1),
    "MY": (-1, 0, 0, 1),
    "R180": (-1, 0, 0, -1),
}


@dataclass(frozen=True)
class Placement:
    """A child drawing placed in its parent: mirrored or turned first, then moved."""

    drawing: "Drawing"
    name: str
    x: int
    y: int
    orientation: str = "R0"

    def __post_init__(self) -> None:
        if self.orientation not in ORIENTATIONS:
            raise LouverError(f"orientation: {self.orientation!r} is not one of "
                              f"{', '.join(ORIENTATIONS)}")
        for name in ("x", "y"):
            value = getattr(self, name)
            if not isinstance(value, int) or value % GRID:
                raise LouverError(f"{name}: {value!r} nm is off the {GRID} nm grid")

    def box(self, box: Box) -> Box:
        """A box of the child in the parent's coordinates."""
        xx, xy, yx, yy = ORIENTATIONS[self.orientation]
        xs = (xx * box.x0 + xy * box.y0, xx * box.x1 + xy * box.y1)
        ys = (yx * box.x0 + yy * box.y0, yx * box.x1 + yy * box.y1)
        return Box(min(xs) + self.x, min(ys) + self.y, max(xs) + self.x, max(ys) + self.y)

    def pins(self, port: str) -> list[Box]:
        """Every pin box of one of the child's ports, in the parent's coordinates."""
        boxes = [self.box(p.box) for p in self.drawing.pins if p.name == port]
        if not boxes:
            raise LouverError(f"{self.name}: {self.drawing.name} has no pin {port}")
        return boxes

    def largest(self, port: str) -> Pin:
        """The largest pin of a port, in the parent's coordinates."""
        found = [Pin(p.name, p.layer, self.box(p.box)) for p in self.drawing.pins if p.name == port]
        if not found:
            raise LouverError(f"{self.name}: {self.drawing.name} has no pin {port}")
        return max(found, key=lambda pin: pin.box.width * pin.box.height)

    def pin(self, port: str) -> Box:
        return self.largest(port).box


@dataclass
class Drawing:
    """A cell's shapes, pins and netlist, as the writers take them."""

    name: str
    ports: tuple[str, ...]
    shapes: list[tuple[str, Box]] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    elements: list[Element] = field(default_factory=list)
    power: tuple[str, ...] = ()
    ground: tuple[str, ...] = ()
    placements: list[Placement] = field(default_factory=list)

    def add(self, layer: str, box: Box) -> Box:
        if layer not in LAYERS:
            raise LouverError(f"layer: {layer!r} is not a sky130A layer louver draws")
        self.shapes.append((layer, box))
        return box

    def extend(self, shapes: list[tuple[str, Box]]) -> None:
        for layer, box in shapes:
            self.add(layer, box)

    def pin(self, name: str, layer: str, box: Box) -> None:
        if name not in self.ports:
            raise LouverError(f"pin: {name!r} is not a port of {self.name}")
        self.add(layer, box)
        self.pins.append(Pin(name, layer, box))

    def place(self, drawing: Drawing, name: str, x: int, y: int,
              orientation: str = "R0") -> Placement:
        placement = Placement(drawing, name, x, y, orientation)
        self.placements.append(placement)
        return placement

    def flat_shapes(self) -> list[tuple[str, Box]]:
        """Own shapes and every child's, in this drawing's coordinates."""
        shapes = list(self.shapes)
        for placement in self.placements:
            shapes += [(layer, placement.box(box)) for layer, box in placement.drawing.flat_shapes()]
        return shapes

    def children(self) -> list[Drawing]:
        """Every drawing below this one, each once, the deepest first."""
        found: dict[str, Drawing] = {}
        for placement in self.placements:
            for child in placement.drawing.children() + [placement.drawing]:
                if child.name not in found:
                    found[child.name] = child
                elif found[child.name] != child:
                    raise LouverError(f"{self.name}: two different cells are named {child.name}")
        return list(found.values())

    def bbox(self) -> Box:
        shapes = self.flat_shapes()
        if not shapes:
            raise LouverError(f"{self.name}: nothing drawn")
        return Box(min(b.x0 for _, b in shapes), min(b.y0 for _, b in shapes),
                   max(b.x1 for _, b in shapes), max(b.y1 for _, b in shapes))

    def check_pins(self) -> None:
        missing = [port for port in self.ports if port not in {p.name for p in self.pins}]
        if missing:
            raise LouverError(f"{self.name}: ports without a pin: {' '.join(missing)}")

    def at_origin(self) -> Drawing:
        """The same drawing moved so that its lower left corner is at (0, 0)."""
        box = self.bbox()
        moved = Drawing(self.name, self.ports, power=self.power, ground=self.ground)
        moved.shapes = [(layer, b.moved(-box.x0, -box.y0)) for layer, b in self.shapes]
        moved.pins = [Pin(p.name, p.layer, p.box.moved(-box.x0, -box.y0)) for p in self.pins]
        moved.elements = list(self.elements)
        moved.placements = [Placement(p.drawing, p.name, p.x - box.x0, p.y - box.y0, p.orientation)
                            for p in self.placements]
        return moved
