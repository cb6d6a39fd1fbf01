"""Placed instances of other cells, the nets between their pins and the wires that join them."""

from __future__ import annotations

from collections.abc import Mapping
from dataclasses import dataclass, field

from louver import LouverError
from louver.geometry import ORIENTATIONS, Box, Drawing, Element, Placement, cut_array, snap_down
from louver.primitives.rings import Ring
from louver.tech import RULES, check_name, to_nm

# cut layer between each metal and the one above: size, space, and the enclosure that
# both metals need on every side and on two opposite sides
CUTS = {
    "li1": ("mcon", RULES.mcon, RULES.mcon_space, RULES.met1_mcon_enclosure,
            RULES.met1_mcon_enclosure_end),
    "met1": ("via", RULES.via, RULES.via_space,
             max(RULES.met1_via_enclosure, RULES.met2_via_enclosure),
             max(RULES.met1_via_enclosure_end, RULES.met2_via_enclosure_end)),
    "met2": ("via2", RULES.via2, RULES.via2_space,
             max(RULES.met2_via2_enclosure, RULES.met3_via2_enclosure),
             max(RULES.met2_via2_enclosure_end, RULES.met3_via2_enclosure_end)),
    "met3": ("via3", RULES.via3, RULES.via3_space,
             max(RULES.met3_via3_enclosure, RULES.met4_via3_enclosure),
             max(RULES.met3_via3_enclosure_end, RULES.met4_via3_enclosure)),
}
WIDTHS = {"met1": 140, "met2": RULES.met2_width, "met3": RULES.met3_width,
          "met4": RULES.met4_width}
STACK = ("li1", "met1", "met2", "met3", "met4")


@dataclass(frozen=True)
class Instance:
    """One cell placed at (x, y) um after its orientation (R0, MX, MY, R180)."""

    cell: object
    name: str
    x: float = 0
    y: float = 0
    orientation: str = "R0"


@dataclass(frozen=True)
class Wire:
    """A path of Manhattan segments on one metal, `width` um wide, ends squared off."""

    net: str
    layer: str
    points: tuple[tuple[float, float], ...]
    width: float

    def __post_init__(self) -> None:
        self.boxes()

    def boxes(self) -> list[Box]:
        if self.layer not in WIDTHS:
            raise LouverError(f"wire {self.net}: layer {self.layer!r} is not one of "
                              f"{', '.join(WIDTHS)}")
        width = to_nm(self.width, "width")
        if width < WIDTHS[self.layer] or width % 10:
            raise LouverError(f"wire {self.net}: width {self.width!r} um is under "
                              f"{WIDTHS[self.layer] / 1000:g} um or not a whole 10 nm")
        points = [(to_nm(x, "x"), to_nm(y, "y")) for x, y in self.points]
        if len(points) < 2:
            raise LouverError(f"wire {self.net}: a path needs two points or more")
        half = width // 2
        boxes = []
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise LouverError(f"wire {self.net}: segment ({x0 / 1000:g}, {y0 / 1000:g}) to "
                                  f"({x1 / 1000:g}, {y1 / 1000:g}) is not Manhattan")
            boxes.append(Box(min(x0, x1) - half, min(y0, y1) - half,
                             max(x0, x1) + half, max(y0, y1) + half))
        return boxes


@dataclass(frozen=True)
class Via:
    """A stack of cut arrays from `bottom` to `top` filling a box of x0, y0, x1, y1 um."""

    net: str
    bottom: str
    top: str
    box: tuple[float, float, float, float]

    def __post_init__(self) -> None:
        self.shapes()

    def shapes(self) -> list[tuple[str, Box]]:
        if self.bottom not in CUTS or self.top not in STACK \
                or STACK.index(self.top) <= STACK.index(self.bottom):
            raise LouverError(f"via {self.net}: {self.bottom} to {self.top} is not a stack "
                              f"upwards through {', '.join(STACK)}")
        area = Box(*(to_nm(value, "box") for value in self.box))
        layers = STACK[STACK.index(self.bottom):STACK.index(self.top) + 1]
        shapes = [(layer, area) for layer in layers]
        for layer in layers[:-1]:
            cut, size, space, least, end = CUTS[layer]
            shapes += _cuts(cut, area, size, space, least, end)
        return shapes


def _cuts(cut: str, area: Box, size: int, space: int, least: int, end: int) -> list:
    """Cuts with the end enclosure along x, or failing that along y."""
    for dx, dy in ((end, least), (least, end)):
        if area.width - 2 * dx >= size and area.height - 2 * dy >= size:
            return cut_array(cut, Box(area.x0 + dx, area.y0 + dy, area.x1 - dx, area.y1 - dy),
                             size, space)
    raise LouverError(f"{cut}: no cut fits in {area}")


@dataclass(frozen=True)
class Assembly:
    """Instances of other cells joined by named nets. `nets` maps each net to the instance
    pins on it ("M1.G"), and `pins` gives each port a box (layer, x0, y0, x1, y1 um) in the
    top cell. The drawing keeps every instance as a cell of its own."""

    name: str
    ports: tuple[str, ...]
    instances: tuple[Instance, ...]
    nets: Mapping[str, tuple[str, ...]]
    wires: tuple[Wire, ...] = ()
    vias: tuple[Via, ...] = ()
    pins: Mapping[str, tuple[str, float, float, float, float]] = field(default_factory=dict)
    power: tuple[str, ...] = ()
    ground: tuple[str, ...] = ()

    def __post_init__(self) -> None:
        check_name(self.name)
        if not self.instances:
            raise LouverError(f"instances: {self.name} places nothing")
        names = [instance.name for instance in self.instances]
        for name in names:
            check_name(name)
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise LouverError(f"instances: {' '.join(twice)} placed more than once")
        for instance in self.instances:
            if instance.orientation not in ORIENTATIONS:
                raise LouverError(f"orientation: {instance.name} is {instance.orientation!r}, "
                                  f"not one of {', '.join(ORIENTATIONS)}")
            to_nm(instance.x, "x")
            to_nm(instance.y, "y")

        # every pin of every instance on exactly one net
        ports = {instance.name: tuple(instance.cell.ports) for instance in self.instances}
        seen: dict[str, str] = {}
        for net, members in self.nets.items():
            check_name(net)
            for member in members:
                instance, _, port = member.partition(".")
                if port not in ports.get(instance, ()):
                    raise LouverError(f"nets: {net} names {member!r}, which is no pin of an "
                                      "instance")
                if member in seen:
                    raise LouverError(f"nets: {member} is on {seen[member]} and on {net}")
                seen[member] = net
        loose = [f"{name}.{port}" for name, pins in ports.items() for port in pins
                 if f"{name}.{port}" not in seen]
        if loose:
            raise LouverError(f"nets: {' '.join(loose)} on no net")

        # ports, pins and wires name nets of the assembly
        for port in self.ports:
            if port not in self.nets:
                raise LouverError(f"ports: {port} is not a net of {self.name}")
            if port not in self.pins:
                raise LouverError(f"pins: port {port} has no pin")
        for item in list(self.wires) + list(self.vias):
            if item.net not in self.nets:
                raise LouverError(f"{type(item).__name__.lower()}: {item.net} is not a net "
                                  f"of {self.name}")
        for port in self.pins:
            if port not in self.ports:
                raise LouverError(f"pins: {port} is not a port of {self.name}")

    def net_of(self, member: str) -> str:
        return next(net for net, members in self.nets.items() if member in members)

    def draw(self) -> Drawing:
        drawing = Drawing(self.name, tuple(self.ports), power=self.power, ground=self.ground)
        drawn: dict[str, tuple[object, Drawing]] = {}
        for instance in self.instances:
            cell = instance.cell
            if cell.name not in drawn:
                drawn[cell.name] = (cell, cell.draw().at_origin())
            elif drawn[cell.name][0] != cell:
                raise LouverError(f"instances: {instance.name} is a cell {cell.name} that "
                                  "differs from another of that name")
            drawing.place(drawn[cell.name][1], instance.name, to_nm(instance.x, "x"),
                          to_nm(instance.y, "y"), instance.orientation)
            nets = tuple(self.net_of(f"{instance.name}.{port}") for port in cell.ports)
            drawing.elements.append(Element(instance.name, nets, cell.name))
        for wire in self.wires:
            for box in wire.boxes():
                drawing.add(wire.layer, box)
        for via in self.vias:
            drawing.extend(via.shapes())
        for port in self.ports:
            layer, *box = self.pins[port]
            drawing.pin(port, layer, Box(*(to_nm(value, "pins") for value in box)))
        # children of one name must be one cell further down too
        drawing.children()
        return drawing


# Channel routing

DROP = 200                          # met2 drop from a pin to its track
SLOT = 520                          # between two drops of one cell
TRACK = 400                         # track width
TRACK_PITCH = TRACK + RULES.met3_space


def landing(layer: str) -> int:
    """Width across a drop of the via pad between `layer` and met2."""
    low, high = sorted((STACK.index(layer), STACK.index("met2")))
    return max(CUTS[cut][1] + 2 * CUTS[cut][4] for cut in STACK[low:max(high, low + 1)])


@dataclass(frozen=True)
class Tap:
    """One instance pin to be joined to its net's track; x (nm) is chosen unless given."""

    net: str
    instance: str
    port: str
    x: int | None = None


@dataclass
class Channels:
    """Tracks above and below a row of placed cells, joined to the cells' pins by met2 drops.

    A pin above the middle of its cell drops to a track above the row, one below drops to a
    track below. The upper tracks are met1 and the lower met3, where the supplies run. A net
    with pins on both sides is joined through a gap between two cells."""

    placements: dict[str, Placement]
    taps: list[Tap]
    upper: int                      # centre of the lowest upper track
    lower: int                      # centre of the highest lower track
    upper_layer: str = "met1"
    lower_layer: str = "met3"
    order: tuple[str, ...] = ()     # nets in this order first, from the row outwards
    wires: list[Wire] = field(default_factory=list)
    vias: list[Via] = field(default_factory=list)
    extras: dict[tuple[str, str], list[int]] = field(default_factory=dict)

    def extra(self, net: str, side: str, x: int) -> None:
        """Carry a track on to x, where the caller lands a wire of its own."""
        self.extras.setdefault((net, side), []).append(x)

    def side(self, tap: Tap) -> str:
        placement = self.placements[tap.instance]
        pin = placement.pin(tap.port)
        middle = placement.box(placement.drawing.bbox()).centre[1]
        return "upper" if pin.centre[1] >= middle else "lower"

    def nets(self, side: str) -> list[str]:
        found = [tap.net for tap in self.taps if self.side(tap) == side]
        found += [net for net, extra_side in self.extras if extra_side == side]
        ordered = [net for net in dict.fromkeys(self.order) if net in found]
        return ordered + sorted(set(found) - set(ordered))

    def track(self, net: str, side: str) -> int:
        index = self.nets(side).index(net)
        return self.upper + index * TRACK_PITCH if side == "upper" \
            else self.lower - index * TRACK_PITCH

    @property
    def top(self) -> int:
        return self.upper + (len(self.nets("upper")) - 1) * TRACK_PITCH + TRACK // 2

    @property
    def bottom(self) -> int:
        return self.lower - (len(self.nets("lower")) - 1) * TRACK_PITCH - TRACK // 2

    def route(self, gaps: list[int], pins: dict[str, tuple[int, int]]) -> dict:
        """Draw every drop, track and feedthrough; `gaps` are x (nm) free for feedthroughs
        and `pins` gives each port an x and the y of the cell edge its stub runs to.
        Returns the port pins as Assembly takes them."""
        reach = {key: list(xs) for key, xs in self.extras.items()}
        for instance, group in self._groups().items():
            for (side, taps) in group.items():
                for tap, x in zip(taps, self._slots(instance, taps)):
                    self._drop(tap, x, side)
                    reach.setdefault((tap.net, side), []).append(x)

        # nets on both sides meet through a gap
        free = sorted(gaps)
        for net in self.nets("upper"):
            if net in self.nets("lower"):
                if not free:
                    raise LouverError(f"route: no gap left to take {net} across the row")
                x = free.pop(0)
                self._vertical(net, x, self.track(net, "lower"), self.track(net, "upper"))
                self._land(net, x, "upper")
                self._land(net, x, "lower")
                reach[(net, "upper")].append(x)
                reach[(net, "lower")].append(x)

        # port stubs from the track on the edge's side, squared off at the edge itself
        found = {}
        for net, (x, edge) in pins.items():
            side = "upper" if edge > self.upper else "lower"
            if (net, side) not in reach:
                raise LouverError(f"route: port {net} has no track on the {side} side "
                                  "to run a stub from")
            inward = -1 if side == "upper" else 1
            self._vertical(net, x, self.track(net, side), edge + inward * DROP // 2)
            self._land(net, x, side)
            reach[(net, side)].append(x)
            y0, y1 = sorted((edge, edge + inward * 500))
            found[net] = ("met2", (x - DROP // 2) / 1000, y0 / 1000, (x + DROP // 2) / 1000, y1 / 1000)

        # tracks
        for (net, side), xs in reach.items():
            y = self.track(net, side)
            layer = self.upper_layer if side == "upper" else self.lower_layer
            # the track reaches past its outermost landings
            reach_x = landing(layer) // 2 - TRACK // 2
            ends = (min(xs) - max(reach_x, 0), max(xs) + max(reach_x, 0))
            self.wires.append(Wire(net, layer, ((ends[0] / 1000, y / 1000),
                                                (ends[1] / 1000, y / 1000)), TRACK / 1000))
        return found

    def _groups(self) -> dict[str, dict[str, list[Tap]]]:
        groups: dict[str, dict[str, list[Tap]]] = {}
        for tap in self.taps:
            groups.setdefault(tap.instance, {}).setdefault(self.side(tap), []).append(tap)
        return groups

    def _slots(self, instance: str, taps: list[Tap]) -> list[int]:
        """Drops spread from the left of the pins' common span, or where a tap says."""
        pins = [self.placements[instance].largest(tap.port) for tap in taps]
        half = max(landing(pin.layer) for pin in pins) // 2
        left = max(pin.box.x0 for pin in pins) + half
        right = min(pin.box.x1 for pin in pins) - half
        chosen = [tap.x for tap in taps if tap.x is not None]
        free = [tap for tap, pin in zip(taps, pins) if tap.x is None and pin.layer != "met2"]
        # pins that share too little span each take a slot within their own
        alone = right - left < (len(free) - 1) * SLOT
        xs, x = [], left
        for tap, pin in zip(taps, pins):
            if tap.x is not None:
                xs.append(tap.x)
                continue
            # a met2 pin is already a drop, so the wire carries straight on
            if pin.layer == "met2":
                xs.append(snap_down(pin.box.centre[0]))
                chosen.append(xs[-1])
                continue
            if alone:
                x, right = pin.box.x0 + half, pin.box.x1 - half
            while any(abs(x - other) < SLOT for other in chosen):
                x += SLOT
            if x > right:
                raise LouverError(f"route: {instance} has no room for a drop from {tap.port} "
                                  f"({len(taps)} drops in {(right - left + 2 * half) / 1000:g} um)")
            xs.append(x)
            chosen.append(x)
        return xs

    def _drop(self, tap: Tap, x: int, side: str) -> None:
        pin = self.placements[tap.instance].largest(tap.port)
        box = pin.box
        self._vertical(tap.net, x, snap_down(box.centre[1]), self.track(tap.net, side))
        self._land(tap.net, x, side)
        if pin.layer != "met2":
            half = landing(pin.layer) // 2
            bottom, top = sorted((pin.layer, "met2"), key=STACK.index)
            self.vias.append(Via(tap.net, bottom, top,
                                 ((x - half) / 1000, box.y0 / 1000, (x + half) / 1000, box.y1 / 1000)))

    def _vertical(self, net: str, x: int, y0: int, y1: int) -> None:
        self.wires.append(Wire(net, "met2", ((x / 1000, y0 / 1000), (x / 1000, y1 / 1000)),
                               DROP / 1000))

    def _land(self, net: str, x: int, side: str) -> None:
        y = self.track(net, side)
        layer = self.upper_layer if side == "upper" else self.lower_layer
        if layer == "met2":
            return
        half = landing(layer) // 2
        box = (x - half, y - TRACK // 2, x + half, y + TRACK // 2)
        bottom, top = sorted((layer, "met2"), key=STACK.index)
        self.vias.append(Via(net, bottom, top, tuple(v / 1000 for v in box)))


def guard_ring(name: str, inside: Box) -> tuple[Instance, int, int]:
    """A p-tap ring named GUARD whose inner edge is `inside` (nm), with the y of its outer
    top and bottom edges."""
    ring = Ring(f"{name}_guard", "ptap", inside.width / 1000, inside.height / 1000)
    instance = Instance(ring, "GUARD", (inside.x0 - RULES.tap_width) / 1000,
                        (inside.y0 - RULES.tap_width) / 1000)
    return instance, inside.y1 + RULES.tap_width, inside.y0 - RULES.tap_width
