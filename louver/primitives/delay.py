"""An asymmetric delay: a chain of long-channel inverters, each loaded by a MOS capacitor."""

from __future__ import annotations

from dataclasses import dataclass

from louver import LouverError
from louver.assembly import SLOT, Assembly, Channels, Instance, Tap, landing
from louver.primitives.mos import Mos, whole
from louver.tech import KIT, check_name, check_size, device, to_nm

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

# Two pfet rows may stand side by side, so every gap keeps nwell.2a between their n-wells.
CELL_GAP = 1300
CHANNEL_GAP = 500
EDGE = 300


def row(name: str, model: str, w: float, l: float, fingers: int) -> Mos:
    """A row whose gate and drain drops fit side by side over its pins. A single short
    finger leaves too little metal for both, so it gets a dummy on each side, which
    lengthens the pins and ties the dummies' gates to the source."""
    cell = Mos(name, model, w=w, l=l, fingers=fingers)
    pins = [pin for pin in cell.draw().pins if pin.name in ("G", "D")]
    span = min(pin.box.x1 for pin in pins) - max(pin.box.x0 for pin in pins)
    if span - max(landing(pin.layer) for pin in pins) < SLOT:
        cell = Mos(name, model, w=w, l=l, fingers=fingers, dummies=1)
    return cell


@dataclass(frozen=True)
class DelayCell:
    """`stages` inverters in a chain, each with one slow device (long channel) that drives the
    delayed edge and one fast device that drives the other. Every stage output carries a MOS
    capacitor of the slow device's type, which stays in inversion over the slow transition.
    With `delays` = "rise" the first stage has the slow nfet, so IN rising reaches OUT only
    after the whole delay while IN falling passes at once, and a high pulse shorter than the
    delay never reaches OUT. "fall" swaps every stage. The cell has no guard ring of its own,
    because every row stands in its own tap ring as in ThresholdInverter.

    Sizes are in um. The slow size is used by both the nfets and the pfets, and
    `load_fingers` = 0 leaves the outputs unloaded."""

    name: str
    stages: int
    delays: str
    slow_w: float
    slow_l: float
    nfast_w: float
    nfast_l: float
    pfast_w: float
    pfast_l: float
    load_w: float
    load_l: float
    load_fingers: int
    kit: str = KIT

    def __post_init__(self) -> None:
        check_name(self.name)
        device(NFET, self.kit)
        if isinstance(self.stages, bool) or not isinstance(self.stages, int) \
                or self.stages < 2 or self.stages % 2:
            raise LouverError(f"stages: {self.stages!r} is not an even count of at least 2")
        if self.delays not in ("rise", "fall"):
            raise LouverError(f"delays: {self.delays!r} is not 'rise' or 'fall'")

        # the slow and load sizes are drawn as both nfets and pfets
        slow = (to_nm(self.slow_l, "slow_l"), to_nm(self.slow_w, "slow_w"))
        load = (to_nm(self.load_l, "load_l"), to_nm(self.load_w, "load_w"))
        for model in (NFET, PFET):
            check_size(model, *slow, "slow_l", "slow_w")
            check_size(model, *load, "load_l", "load_w")
        check_size(NFET, to_nm(self.nfast_l, "nfast_l"), to_nm(self.nfast_w, "nfast_w"),
                   "nfast_l", "nfast_w")
        check_size(PFET, to_nm(self.pfast_l, "pfast_l"), to_nm(self.pfast_w, "pfast_w"),
                   "pfast_l", "pfast_w")
        whole(self.load_fingers, "load_fingers", 0)

        self.cells()

    @property
    def ports(self) -> tuple[str, ...]:
        return ("IN", "OUT", "VDD", "VSS")

    def slow_nfet(self, stage: int) -> bool:
        """Whether stage 1, 2, ... pulls down slowly."""
        return (stage % 2 == 1) == (self.delays == "rise")

    def cells(self) -> dict[str, Mos]:
        """The distinct rows, keyed by role. Each Mos draws itself on construction, so a
        row the layout cannot hold is refused here under the width that sizes it."""
        sizes = {
            "nslow": (NFET, self.slow_w, self.slow_l, 1, "slow_w"),
            "pslow": (PFET, self.slow_w, self.slow_l, 1, "slow_w"),
            "nfast": (NFET, self.nfast_w, self.nfast_l, 1, "nfast_w"),
            "pfast": (PFET, self.pfast_w, self.pfast_l, 1, "pfast_w"),
        }
        if self.load_fingers:
            sizes["nload"] = (NFET, self.load_w, self.load_l, self.load_fingers, "load_w")
            sizes["pload"] = (PFET, self.load_w, self.load_l, self.load_fingers, "load_w")
        cells = {}
        for role, (model, w, l, fingers, field) in sizes.items():
            try:
                cells[role] = row(f"{self.name}_{role}", model, w, l, fingers)
            except LouverError as error:
                raise LouverError(f"{field}: {w!r} um gives a row {self.name}_{role} that "
                                  f"cannot be drawn ({error})") from error
        return cells

    def stage_rows(self) -> list[tuple[str, Mos]]:
        cells = self.cells()
        rows = []
        for stage in range(1, self.stages + 1):
            n, p = ("nslow", "pfast") if self.slow_nfet(stage) else ("nfast", "pslow")
            rows += [(f"N{stage}", cells[n]), (f"P{stage}", cells[p])]
            if self.load_fingers:
                load = "nload" if self.slow_nfet(stage) else "pload"
                rows.append((f"LOAD{stage}", cells[load]))
        return rows

    def nets(self) -> dict[str, tuple[str, ...]]:
        outputs = [f"X{stage}" for stage in range(1, self.stages)] + ["OUT"]
        inputs = ["IN"] + outputs[:-1]
        nets: dict[str, list[str]] = {net: [] for net in ["IN", *outputs, "VDD", "VSS"]}
        for stage, (net_in, net_out) in enumerate(zip(inputs, outputs), start=1):
            nets[net_in] += [f"N{stage}.G", f"P{stage}.G"]
            nets[net_out] += [f"N{stage}.D", f"P{stage}.D"]
            nets["VSS"] += [f"N{stage}.S", f"N{stage}.B"]
            nets["VDD"] += [f"P{stage}.S", f"P{stage}.B"]
            if self.load_fingers:
                rail = "VSS" if self.slow_nfet(stage) else "VDD"
                nets[net_out].append(f"LOAD{stage}.G")
                nets[rail] += [f"LOAD{stage}.D", f"LOAD{stage}.S", f"LOAD{stage}.B"]
        return {net: tuple(members) for net, members in nets.items()}

    def assembly(self) -> Assembly:
        rows = self.stage_rows()
        boxes = {name: cell.draw().at_origin().bbox() for name, cell in rows}

        # one row, bottoms aligned
        instances, x, gaps = [], 0, []
        for name, cell in rows:
            instances.append(Instance(cell, name, x / 1000, 0))
            x += boxes[name].width + CELL_GAP
            gaps.append(x - CELL_GAP // 2)
        gaps.pop()
        right = x - CELL_GAP + CHANNEL_GAP

        # The capacitors' drains sit above the middle of their rows, so VSS and VDD also
        # run above the row and cross down to their own tracks through a gap.
        nets = self.nets()
        taps = [Tap(net, *member.split(".")) for net, members in nets.items()
                for member in members]
        probe = Assembly(self.name, (), tuple(instances), nets)
        placements = {p.name: p for p in probe.draw().placements}
        top = max(box.height for box in boxes.values())
        order = ("IN", *(net for net in nets if net.startswith("X")), "OUT", "VSS", "VDD")
        channels = Channels(placements, taps, upper=top + CHANNEL_GAP, lower=-CHANNEL_GAP,
                            order=order)
        pins = channels.route(gaps, {
            "IN": (right, channels.top + EDGE),
            "OUT": (right + SLOT, channels.top + EDGE),
            "VSS": (right, channels.bottom - EDGE),
            "VDD": (right + SLOT, channels.bottom - EDGE),
        })
        return Assembly(self.name, self.ports, tuple(instances), nets, tuple(channels.wires),
                        tuple(channels.vias), pins, power=("VDD",), ground=("VSS",))

    def draw(self):
        return self.assembly().draw()
