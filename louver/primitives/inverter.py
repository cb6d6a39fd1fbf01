"""An inverter sized for its switching threshold: an nfet row beside a pfet row, each in its ring."""

from __future__ import annotations

import math
from dataclasses import dataclass

from louver import LouverError
from louver.assembly import SLOT, Assembly, Channels, Instance, Tap
from louver.primitives.mos import Mos, whole
from louver.tech import KIT, check_name, check_size, device, to_nm

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

# between the two rows, from the rows to the tracks, and from the last track to the edge
ROW_GAP = 500
CHANNEL_GAP = 500
EDGE = 300


@dataclass(frozen=True)
class ThresholdInverter:
    """`threshold` is the switching threshold in volts that the sizes give on the schematic
    at tt, 1.5 V and 27 C (input equal to output), or None where no figure is claimed."""

    name: str
    nmos_w: float
    nmos_l: float
    pmos_w: float
    pmos_l: float
    nmos_fingers: int = 1
    pmos_fingers: int = 1
    threshold: float | None = None
    kit: str = KIT

    def __post_init__(self) -> None:
        check_name(self.name)
        device(NFET, self.kit)
        check_size(NFET, to_nm(self.nmos_l, "nmos_l"), to_nm(self.nmos_w, "nmos_w"),
                   "nmos_l", "nmos_w")
        check_size(PFET, to_nm(self.pmos_l, "pmos_l"), to_nm(self.pmos_w, "pmos_w"),
                   "pmos_l", "pmos_w")
        whole(self.nmos_fingers, "nmos_fingers", 1)
        whole(self.pmos_fingers, "pmos_fingers", 1)
        if self.threshold is not None:
            if isinstance(self.threshold, bool) or not isinstance(self.threshold, (int, float)) \
                    or not math.isfinite(self.threshold) or not 0 < self.threshold < 1.5:
                raise LouverError(f"threshold: {self.threshold!r} is not a voltage between "
                                  "0 V and the 1.5 V rail")

    @property
    def ports(self) -> tuple[str, ...]:
        return ("IN", "OUT", "VDD", "VSS")

    def rows(self) -> tuple[Mos, Mos]:
        return (Mos(f"{self.name}_n", NFET, w=self.nmos_w, l=self.nmos_l,
                    fingers=self.nmos_fingers),
                Mos(f"{self.name}_p", PFET, w=self.pmos_w, l=self.pmos_l,
                    fingers=self.pmos_fingers))

    def assembly(self) -> Assembly:
        nmos, pmos = self.rows()
        n_box = nmos.draw().at_origin().bbox()
        p_box = pmos.draw().at_origin().bbox()
        instances = (Instance(nmos, "N", 0, 0), Instance(pmos, "P", (n_box.x1 + ROW_GAP) / 1000, 0))
        nets = {"IN": ("N.G", "P.G"), "OUT": ("N.D", "P.D"),
                "VDD": ("P.S", "P.B"), "VSS": ("N.S", "N.B")}
        taps = [Tap(net, *member.split(".")) for net, members in nets.items() for member in members]

        # drops from both rows to tracks above (IN, OUT) and below (VSS, VDD)
        probe = Assembly(self.name, (), instances, nets)
        placements = {p.name: p for p in probe.draw().placements}
        top = max(n_box.y1, p_box.y1)
        channels = Channels(placements, taps, upper=top + CHANNEL_GAP,
                            lower=-CHANNEL_GAP, order=("IN", "OUT", "VSS", "VDD"))
        right = placements["P"].box(p_box).x1 + CHANNEL_GAP
        pins = channels.route([], {
            "IN": (right, channels.top + EDGE),
            "OUT": (right + SLOT, channels.top + EDGE),
            "VSS": (right, channels.bottom - EDGE),
            "VDD": (right + SLOT, channels.bottom - EDGE),
        })
        return Assembly(self.name, self.ports, instances, nets, tuple(channels.wires),
                        tuple(channels.vias), pins, power=("VDD",), ground=("VSS",))

    def draw(self):
        return self.assembly().draw()
