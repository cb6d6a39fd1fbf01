"""The ramp core of the modulator and the cells it is built from."""

from __future__ import annotations

from dataclasses import dataclass

from louver import LouverError
from louver.assembly import SLOT, TRACK, Assembly, Channels, Instance, Tap, Via, Wire
from louver.geometry import Box
from louver.primitives.inverter import ThresholdInverter
from louver.primitives.mimcap import MimArray
from louver.primitives.mirror import Mirror
from louver.primitives.mos import Mos
from louver.primitives.rings import DNW_GAP, DNW_NWELL, Ring
from louver.tech import RULES, check_name

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

THRESHOLD = ThresholdInverter("rrg_inv", nmos_w=1.5, nmos_l=1.0, nmos_fingers=2,
                              pmos_w=0.42, pmos_l=1.0, threshold=0.559)

# Floorplan, in nm. Cells next to each other keep nwell.2a between their n-wells, the
# cells keep nwell.2a from the tub's n-well ring, and the tub's left margin holds its two drops.
CELL_GAP = 1300
TUB_MARGIN = RULES.nwell_space - DNW_GAP - RULES.tap_width + 300
TUB_LEFT = 2000
TUB = RULES.tap_width + DNW_GAP + DNW_NWELL      # from the tub's inside to its n-well's edge
CHANNEL_GAP = 700
CAP_GAP = 2000                  # from the lowest track to the MIM plates (Magic's capm.11)
GUARD_GAP = 1000
EDGE = 300


@dataclass(frozen=True)
class RampCore:
    """M1 turns VEA into a current that the fold and the charging mirror copy into C_R while
    PWM is high. CLKP holds RAMP at ground. The threshold inverter and two buffer stages
    give PWM, and PWMB switches the M1 branch off once the ramp has crossed."""

    name: str = "rrg_core"
    switch: Mos = Mos("rrg_core_switch", PFET, w=4.0, l=0.35, fingers=4)
    m1: Mos = Mos("rrg_core_m1", PFET, w=2.4, l=0.5, fingers=4)
    fold: Mirror = Mirror("rrg_core_fold", NFET, w=4.0, l=1.0, units=2, ratio=1, dummies=1)
    charge: Mirror = Mirror("rrg_core_charge", PFET, w=4.0, l=1.0, units=2, ratio=1, dummies=1)
    reset: Mos = Mos("rrg_core_reset", NFET, w=2.5, l=0.15, fingers=4)
    threshold: ThresholdInverter = THRESHOLD
    buffer1: ThresholdInverter = ThresholdInverter(
        "rrg_core_buf1", nmos_w=1.0, nmos_l=0.15, nmos_fingers=2,
        pmos_w=2.0, pmos_l=0.35, pmos_fingers=2)
    buffer2: ThresholdInverter = ThresholdInverter(
        "rrg_core_buf2", nmos_w=2.0, nmos_l=0.15, nmos_fingers=2,
        pmos_w=2.0, pmos_l=0.35, pmos_fingers=4)
    capacitor: MimArray = MimArray("rrg_core_cap", rows=2, columns=7, w=7.2, l=7.2, ring=False)

    def __post_init__(self) -> None:
        check_name(self.name)
        for field, model in (("switch", PFET), ("m1", PFET), ("fold", NFET),
                             ("charge", PFET), ("reset", NFET)):
            if getattr(self, field).model != model:
                raise LouverError(f"{field}: {getattr(self, field).model} is not {model}")
        if self.capacitor.ring:
            raise LouverError("capacitor: the core's guard ring encloses C_R, so its own "
                              "ring must be off")

    @property
    def ports(self) -> tuple[str, ...]:
        return ("VEA", "CLKP", "PWM", "RAMP", "VDD", "VSS")

    def nets(self) -> dict[str, tuple[str, ...]]:
        return {
            "VEA": ("M1.G",),
            "CLKP": ("RESET.G",),
            "PWM": ("BUF2.OUT",),
            "RAMP": ("CHARGE.OUT", "RESET.D", "INV.IN", "CAP.TOP"),
            "PWMB": ("SWITCH.G", "BUF1.OUT", "BUF2.IN"),
            "TH": ("INV.OUT", "BUF1.IN"),
            "X": ("SWITCH.D", "M1.S"),
            "FOLD": ("M1.D", "FOLD.IN"),
            "MIRROR": ("FOLD.OUT", "CHARGE.IN"),
            "VDD": ("SWITCH.S", "SWITCH.B", "M1.B", "CHARGE.S", "CHARGE.B", "INV.VDD",
                    "BUF1.VDD", "BUF2.VDD", "TUB.N"),
            "VSS": ("FOLD.S", "FOLD.B", "RESET.S", "RESET.B", "INV.VSS", "BUF1.VSS",
                    "BUF2.VSS", "TUB.B", "CAP.BOT", "GUARD.B"),
        }

    def assembly(self) -> Assembly:
        row = [("SWITCH", self.switch), ("M1", self.m1), ("FOLD", self.fold),
               ("CHARGE", self.charge), ("RESET", self.reset), ("INV", self.threshold),
               ("BUF1", self.buffer1), ("BUF2", self.buffer2)]
        boxes = {name: cell.draw().at_origin().bbox() for name, cell in row}

        # the row inside the tub, bottoms aligned
        instances, x, gaps = [], TUB_LEFT, []
        for name, cell in row:
            instances.append(Instance(cell, name, x / 1000, 0))
            x += boxes[name].width + CELL_GAP
            gaps.append(x - CELL_GAP // 2)
        height = max(box.height for box in boxes.values())
        inside = Box(0, -TUB_MARGIN, x - CELL_GAP + TUB_MARGIN, height + TUB_MARGIN)
        tub = Ring(f"{self.name}_tub", "dnw", inside.width / 1000, inside.height / 1000)
        outer = inside.grow(TUB)
        instances.append(Instance(tub, "TUB", outer.x0 / 1000, outer.y0 / 1000))

        # tracks above and below the tub
        upper = outer.y1 + CHANNEL_GAP
        lower = outer.y0 - CHANNEL_GAP
        order = ("PWMB", "TH", "X", "FOLD", "MIRROR", "VEA", "CLKP", "PWM", "RAMP",
                 "X", "VDD", "VSS")
        lowest = lower - 2 * (TRACK + RULES.met3_space) - TRACK // 2

        # C_R below the tracks
        cap_box = self.capacitor.draw().at_origin().bbox()
        cap_x, cap_y = outer.x0, lowest - CAP_GAP - cap_box.height
        instances.append(Instance(self.capacitor, "CAP", cap_x / 1000, cap_y / 1000))

        # guard ring round everything, and the port stubs beyond it
        right = outer.x1 + 1000
        stubs = right + 5 * SLOT
        guard_inside = Box(outer.x0 - GUARD_GAP - 2 * SLOT, cap_y - GUARD_GAP,
                           stubs + GUARD_GAP, upper + 9 * (TRACK + RULES.met3_space))
        guard = Ring(f"{self.name}_guard", "ptap", guard_inside.width / 1000,
                     guard_inside.height / 1000)
        instances.append(Instance(guard, "GUARD", (guard_inside.x0 - RULES.tap_width) / 1000,
                                  (guard_inside.y0 - RULES.tap_width) / 1000))
        top = guard_inside.y1 + RULES.tap_width + EDGE + 500
        bottom = guard_inside.y0 - RULES.tap_width - EDGE - 500

        nets = self.nets()
        probe = Assembly(self.name, (), tuple(instances), nets)
        placements = {p.name: p for p in probe.draw().placements}
        fixed = {"TUB.B": inside.x0 + 400, "TUB.N": inside.x0 + 400 + SLOT,
                 "GUARD.B": guard_inside.x0 + 400}
        taps = [Tap(net, *member.split("."), x=fixed.get(member))
                for net, members in nets.items() for member in members
                if not member.startswith("CAP.")]
        channels = Channels(placements, taps, upper=upper, lower=lower, order=order)
        if channels.top > guard_inside.y1 - 500:
            raise LouverError(f"{self.name}: the tracks run into the guard ring")

        # C_R: top plate on met4 up to the RAMP track, bottom plate on met3 up to VSS
        cap = placements["CAP"]
        sheet = cap.pin("TOP")
        plate = cap.pin("BOT")
        ramp_x = right - 2 * SLOT
        ramp_y = channels.track("RAMP", "upper")
        wires = [Wire("RAMP", "met4", ((ramp_x / 1000, (sheet.y1 - 500) / 1000),
                                       (ramp_x / 1000, ramp_y / 1000)), 1.0)]
        if not sheet.x0 + 500 <= ramp_x <= sheet.x1 - 500:
            wires.append(Wire("RAMP", "met4", (((sheet.x1 - 500) / 1000, (sheet.y1 - 500) / 1000),
                                               (ramp_x / 1000, (sheet.y1 - 500) / 1000)), 1.0))
        # wide enough for met3's least area
        vias = [Via("RAMP", "met1", "met4", ((ramp_x - 350) / 1000, (ramp_y - TRACK // 2) / 1000,
                                             (ramp_x + 350) / 1000, (ramp_y + TRACK // 2) / 1000))]
        channels.extra("RAMP", "upper", ramp_x)
        vss_y = channels.track("VSS", "lower")
        vss_x = plate.centre[0] // 5 * 5
        # the wire's squared end must stop inside the track, short of VDD above it
        wires.append(Wire("VSS", "met3", ((vss_x / 1000, (plate.y1 - 500) / 1000),
                                          (vss_x / 1000, (vss_y + TRACK // 2 - 500) / 1000)), 1.0))
        channels.extra("VSS", "lower", vss_x)

        pins = channels.route(gaps[:1], {
            "VEA": (right, top), "CLKP": (right + SLOT, top), "PWM": (right + 2 * SLOT, top),
            "RAMP": (right + 3 * SLOT, top),
            "VDD": (right, bottom), "VSS": (right + SLOT, bottom),
        })
        return Assembly(self.name, self.ports, tuple(instances), nets,
                        tuple(channels.wires + wires), tuple(channels.vias + vias), pins,
                        power=("VDD",), ground=("VSS",))

    def draw(self):
        return self.assembly().draw()


_cells = [
    THRESHOLD,
    Ring("ring_dnw", "dnw", inner_w=4.0, inner_h=3.0),
    RampCore(),
]

CELLS = {cell.name: cell for cell in _cells}
