"""The ramp core of the modulator and the cells it is built from."""

from __future__ import annotations

from dataclasses import dataclass

from louver import LouverError
from louver.assembly import (SLOT, TRACK, TRACK_PITCH, Assembly, Channels, Instance, Tap, Via, Wire,
                             guard_ring)
from louver.geometry import Box
from louver.primitives.inverter import ThresholdInverter
from louver.primitives.mimcap import MimArray
from louver.primitives.mirror import Mirror
from louver.primitives.mos import Mos
from louver.primitives.pair import DiffPair
from louver.primitives.resistor import Resistor
from louver.primitives.rings import DNW_GAP, DNW_NWELL, Ring
from louver.tech import RULES, check_name

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

THRESHOLD = ThresholdInverter("rrg_inv", nmos_w=1.5, nmos_l=1.0, nmos_fingers=4,
                              pmos_w=0.42, pmos_l=1.0, threshold=0.527)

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
    """A pfet pair compares VEA with V_R, and the current of its VEA side folds through an
    nfet mirror and a switch into the charging mirror, which charges C_R while PWM is high.
    The tail copies a V_GS/R reference and runs while EN is high. CLKP, or EN low, holds
    RAMP at ground. The threshold inverter and two buffer stages give PWM.

    While CLKP is high a pfet sets TH, so PWM rises within the reset from the same state
    whatever the previous crossing left on TH, and the ramp starts as CLKP falls.

    The switch opens when PWM falls and closes once PWM has risen again and CLKP has fallen.
    While it is open the fold's output draws its current from the V_R side of
    the pair, whose own diode takes the rest, and the charging mirror's gate is held at VDD.
    The fold's diode then carries the same current whether the switch is open or not, and a
    cascode keeps FOLDOUT's swing off the fold's output, so every ramp starts from the same
    state of the charging path whatever the previous low time of PWM was.

    READY rises a few microseconds after EN, timed to follow the tail's gate line, and until
    then the dead-time controller holds both switches off. A copy of P charges a MOS
    capacitor on RC from EN's rise, which has the form of the gate line's own slew and so
    follows it over the corners, and two inverters turn RC's crossing into READY."""

    name: str = "rrg_core"

    # transconductor
    pair: DiffPair = DiffPair("rrg_core_pair", PFET, w=8.0, l=0.35, units=8, dummies=1)
    tail: Mos = Mos("rrg_core_tail", PFET, w=8.0, l=1.0, fingers=28, dummies=1)
    tails: int = 2
    fold: Mirror = Mirror("rrg_core_fold", NFET, w=16.0, l=1.0, units=8, ratio=1, dummies=1)

    # FOLDOUT swings by 0.2 V to 0.5 V each time the switch opens or closes. On the fold's
    # output itself that swing kicked FOLD, and near a duty of 1, where the switch opens just
    # before the reset, FOLD had not recovered when the next ramp began. VCAS is a copy of P
    # into a long diode, with about 4 pF of nfet gate.
    cascode: Mos = Mos("rrg_core_cascode", NFET, w=16.0, l=0.5, fingers=8)
    cas_diode: Mos = Mos("rrg_core_cas_diode", NFET, w=0.42, l=2.0, dummies=1)
    cas_filter: Mos = Mos("rrg_core_cas_filter", NFET, w=8.0, l=4.0, fingers=16)

    # The dump diode takes the fold's current while the switch is open. It keeps the fold's
    # W/L on a quarter of its gate, so that it settles within the reset, and the next ramp
    # no longer starts sooner after a longer time with the switch open.
    dump: Mos = Mos("rrg_core_dump", NFET, w=16.0, l=0.5, fingers=8, dummies=1)
    gate: Mos = Mos("rrg_core_gate", NFET, w=4.0, l=0.15, fingers=2)
    charge: Mirror = Mirror("rrg_core_charge", PFET, w=4.0, l=1.0, units=4, ratio=1, dummies=1)

    # switch control: GON = PWM and not CLKP
    nor_n: Mos = Mos("rrg_core_nor_n", NFET, w=0.42, l=0.15, fingers=2)
    nor_p: Mos = Mos("rrg_core_nor_p", PFET, w=3.0, l=0.35, fingers=2)

    # CLKP's own nfet holds GON low through the reset against the lift of the clamp and the
    # switch as MIRROR rises. Two 0.42/0.15 um fingers, as on PWMB's side, left GON between
    # 0.2 V and 0.6 V there, lower in a reset in which PWM fell and PWMB's nfet helped, so the
    # clamp brought MIRROR nearer VDD after such a reset and the next ramp started later; near
    # a duty of 1 the duty then alternated from cycle to cycle.
    nor_clk: Mos = Mos("rrg_core_nor_clk", NFET, w=2.0, l=0.15, fingers=2)
    gate_inv: ThresholdInverter = ThresholdInverter(
        "rrg_core_gate_inv", nmos_w=0.42, nmos_l=0.15, pmos_w=0.84, pmos_l=0.35,
        nmos_fingers=2, pmos_fingers=2)

    # while the switch is open: FOLDOUT over to DUMP, MIRROR up to VDD
    steer: Mos = Mos("rrg_core_steer", NFET, w=4.0, l=0.15, fingers=2)
    clamp: Mos = Mos("rrg_core_clamp", PFET, w=4.0, l=0.35, fingers=2)

    # while CLKP is high: TH set to VDD through CLKB, from an inverter like GATEINV. Left to
    # rrg_inv's weak pfet, TH rose from wherever a crossing just before the reset had left it,
    # and near the top of the range the duty alternated from cycle to cycle at ss.
    th_set: Mos = Mos("rrg_core_th_set", PFET, w=1.0, l=0.35, fingers=2)

    # V_R: a divider of about 8 uA at 0.40 VDD with about 16 pF of gate on it, against the
    # kick of a VEA step through the pair's gates
    lower: Resistor = Resistor("rrg_core_vr_lower", width=0.35, length=10.5)
    upper: Resistor = Resistor("rrg_core_vr_upper", width=0.35, length=15.75)
    filter: Mos = Mos("rrg_core_vr_filter", PFET, w=16.0, l=4.0, fingers=30)

    # The tail's gate line holds about 16 pF of gate to VDD, so that the common source's jump
    # on a large VEA step moves it by a few mV through the tail's overlap only
    tail_filter: Mos = Mos("rrg_core_tail_filter", PFET, w=16.0, l=4.0, fingers=30)

    # V_GS/R reference: N1 holds its V_GS across R, N2 closes the loop, P and Q mirror it
    diode: Mos = Mos("rrg_core_ref_p", PFET, w=8.0, l=1.0, fingers=1, dummies=1)
    loop: Mos = Mos("rrg_core_ref_n", NFET, w=10.0, l=1.0, fingers=16)
    resistor: Resistor = Resistor("rrg_core_ref_r", width=0.35, length=16.0)

    # start-up: while the reference carries nothing, the stack holds START low and KICK
    # lifts Y; once it runs, SENSE (a copy of P) pulls START up
    pulldown: Mos = Mos("rrg_core_start_pull", NFET, w=0.42, l=16.0)
    kick: Mos = Mos("rrg_core_start_kick", PFET, w=0.42, l=1.0)

    # enable: EN low parks the tail's gate at VDD and holds RAMP at ground. PARK is long
    # because it leaks into BIAS through the pass gate while EN is high.
    logic: ThresholdInverter = ThresholdInverter(
        "rrg_core_logic_inv", nmos_w=0.42, nmos_l=0.15, nmos_fingers=2, pmos_w=0.42,
        pmos_l=0.35, pmos_fingers=2)
    pass_n: Mos = Mos("rrg_core_en_passn", NFET, w=1.0, l=0.15, fingers=2)
    pass_p: Mos = Mos("rrg_core_en_passp", PFET, w=1.0, l=0.35, fingers=2)
    park: Mos = Mos("rrg_core_en_park", PFET, w=0.42, l=4.0)
    hold: Mos = Mos("rrg_core_en_hold", NFET, w=1.0, l=0.15, fingers=2)

    # ready timer. The reset takes a dummy each side because a lone 0.42/0.15 um finger
    # leaves no room for its two drops. Twelve fingers of cap let READY rise 0.9 us before
    # the duty had settled at ss, -40 C and 1.35 V, where the reference is slowest against
    # the timer.
    timer_copy: Mos = Mos("rrg_core_timer_copy", PFET, w=1.0, l=1.0)
    timer_reset: Mos = Mos("rrg_core_timer_reset", NFET, w=0.42, l=0.15, dummies=1)
    timer_cap: Mos = Mos("rrg_core_timer_cap", NFET, w=8.0, l=4.0, fingers=20)

    # ramp, threshold and buffers
    reset: Mos = Mos("rrg_core_reset", NFET, w=2.5, l=0.15, fingers=4)
    threshold: ThresholdInverter = THRESHOLD
    buffer1: ThresholdInverter = ThresholdInverter(
        "rrg_core_buf1", nmos_w=1.0, nmos_l=0.15, nmos_fingers=2,
        pmos_w=2.0, pmos_l=0.35, pmos_fingers=2)
    buffer2: ThresholdInverter = ThresholdInverter(
        "rrg_core_buf2", nmos_w=2.0, nmos_l=0.15, nmos_fingers=2,
        pmos_w=2.0, pmos_l=0.35, pmos_fingers=4)
    capacitor: MimArray = MimArray("rrg_core_cap", rows=2, columns=4, w=7.2, l=7.2, ring=False)

    def __post_init__(self) -> None:
        check_name(self.name)
        for field, model in (("pair", PFET), ("tail", PFET), ("fold", NFET), ("gate", NFET),
                             ("charge", PFET), ("dump", NFET), ("nor_n", NFET), ("nor_clk", NFET),
                             ("nor_p", PFET),
                             ("steer", NFET), ("clamp", PFET), ("th_set", PFET),
                             ("cascode", NFET), ("cas_diode", NFET), ("cas_filter", NFET),
                             ("filter", PFET), ("tail_filter", PFET), ("diode", PFET),
                             ("loop", NFET),
                             ("pulldown", NFET), ("kick", PFET),
                             ("pass_n", NFET), ("pass_p", PFET), ("park", PFET),
                             ("hold", NFET), ("reset", NFET), ("timer_copy", PFET),
                             ("timer_reset", NFET), ("timer_cap", NFET)):
            if getattr(self, field).model != model:
                raise LouverError(f"{field}: {getattr(self, field).model} is not {model}")
        if (self.tail.w, self.tail.l) != (self.diode.w, self.diode.l):
            raise LouverError(f"tail: {self.tail.w}/{self.tail.l} um fingers do not copy the "
                              f"reference's {self.diode.w}/{self.diode.l} um")
        if isinstance(self.tails, bool) or not isinstance(self.tails, int) or self.tails < 1:
            raise LouverError(f"tails: {self.tails!r} is not a count of tail rows")
        if self.capacitor.ring:
            raise LouverError("capacitor: the core's guard ring encloses C_R, so its own "
                              "ring must be off")

    @property
    def ports(self) -> tuple[str, ...]:
        return ("VEA", "CLKP", "EN", "PWM", "RAMP", "READY", "VDD", "VSS")

    @property
    def tail_names(self) -> tuple[str, ...]:
        return tuple(f"TAIL{index}" for index in range(1, self.tails + 1))

    def nets(self) -> dict[str, tuple[str, ...]]:
        tails = self.tail_names
        return {
            "VEA": ("PAIR.GA",),
            "CLKP": ("RESET.G", "NORN1.G", "NORP1.G", "CLKINV.IN"),
            "CLKB": ("CLKINV.OUT", "THSET.G"),
            "EN": ("ENINV.IN", "PASSN.G", "PARK.G"),
            "PWM": ("BUF2.OUT",),
            "RAMP": ("CHARGE.OUT", "RESET.D", "HOLD.D", "INV.IN", "CAP.TOP"),
            "ENB": ("ENINV.OUT", "PASSP.G", "HOLD.G", "TIMERRESET.G"),
            "RC": ("TIMERCOPY.D", "TIMERRESET.D", "TIMERCAP.G", "TIMERINV1.IN"),
            "RDYB": ("TIMERINV1.OUT", "TIMERINV2.IN"),
            "READY": ("TIMERINV2.OUT",),
            "PWMB": ("BUF1.OUT", "BUF2.IN", "NORN2.G", "NORP2.G"),
            "NX": ("NORP1.D", "NORP2.S"),
            "GON": ("NORN1.D", "NORN2.D", "NORP2.D", "GATEINV.IN", "GATE.G", "CLAMP.G"),
            "GOFF": ("GATEINV.OUT", "STEER.G"),
            "TH": ("INV.OUT", "BUF1.IN", "THSET.D"),
            "VR": ("PAIR.GB", "LOWER.Z", "UPPER.A", "FILTER.G"),
            "CS": ("PAIR.S",) + tuple(f"{name}.D" for name in tails),
            "TG": tuple(f"{name}.G" for name in tails) + ("PASSN.D", "PASSP.D", "PARK.D",
                                                          "TAILFILTER.G"),
            "BIAS": ("P.D", "P.G", "Q.G", "N2.D", "PASSN.S", "PASSP.S", "SENSE.G", "PULL1.G",
                     "PULL2.G", "PULL3.G", "TIMERCOPY.G", "CASCOPY.G"),
            "Y": ("Q.D", "N1.D", "N2.G", "KICK.D"),
            "X": ("N1.G", "N2.S", "R.A"),
            "START": ("SENSE.D", "PULL1.D", "KICK.G"),
            "K1": ("PULL1.S", "PULL2.D"),
            "K2": ("PULL2.S", "PULL3.D"),
            "FOLD": ("PAIR.DA", "FOLD.IN"),
            "DUMP": ("PAIR.DB", "DUMP.D", "DUMP.G", "STEER.S"),
            "FCAS": ("FOLD.OUT", "CASCODE.S"),
            "VCAS": ("CASCODE.G", "CASCOPY.D", "CASDIODE.D", "CASDIODE.G", "CASFILTER.G"),
            "FOLDOUT": ("CASCODE.D", "GATE.S", "STEER.D"),
            "MIRROR": ("GATE.D", "CHARGE.IN", "CLAMP.D"),
            "VDD": ("PAIR.B",) + tuple(f"{name}.{port}" for name in tails for port in "SB")
                   + ("UPPER.Z", "FILTER.D", "FILTER.S", "FILTER.B", "TAILFILTER.D",
                      "TAILFILTER.S", "TAILFILTER.B", "P.S", "P.B", "Q.S", "Q.B", "SENSE.S", "SENSE.B", "KICK.S", "KICK.B", "PASSP.B", "PARK.S",
                      "PARK.B", "CHARGE.S", "CHARGE.B", "ENINV.VDD", "INV.VDD", "BUF1.VDD",
                      "BUF2.VDD", "NORP1.S", "NORP1.B", "NORP2.B", "CLAMP.S", "CLAMP.B",
                      "GATEINV.VDD", "CLKINV.VDD", "THSET.S", "THSET.B", "TIMERCOPY.S",
                      "TIMERCOPY.B", "TIMERINV1.VDD", "TIMERINV2.VDD", "CASCOPY.S", "CASCOPY.B",
                      "TUB.N"),
            "VSS": ("DUMP.S", "DUMP.B", "LOWER.A", "LOWER.B", "UPPER.B", "R.Z", "R.B", "N1.S",
                    "N1.B", "N2.B", "PULL1.B", "PULL2.B", "PULL3.S", "PULL3.B", "PASSN.B", "FOLD.S",
                    "FOLD.B", "GATE.B", "RESET.S", "RESET.B", "HOLD.S", "HOLD.B", "ENINV.VSS",
                    "INV.VSS", "BUF1.VSS", "BUF2.VSS", "NORN1.S", "NORN1.B", "NORN2.S",
                    "NORN2.B", "STEER.B", "GATEINV.VSS", "CLKINV.VSS", "TIMERRESET.S",
                    "TIMERRESET.B", "TIMERCAP.D", "TIMERCAP.S", "TIMERCAP.B", "TIMERINV1.VSS",
                    "TIMERINV2.VSS", "CASCODE.B", "CASDIODE.S", "CASDIODE.B", "CASFILTER.D",
                    "CASFILTER.S", "CASFILTER.B", "TUB.B", "CAP.BOT", "GUARD.B"),
        }

    def assembly(self) -> Assembly:
        tails = [(name, self.tail) for name in self.tail_names]
        half = (len(tails) + 1) // 2
        row = [("FILTER", self.filter), ("TAILFILTER", self.tail_filter), ("UPPER", self.upper),
               ("LOWER", self.lower), ("ENINV", self.logic), ("PARK", self.park),
               ("PASSP", self.pass_p), ("PASSN", self.pass_n),
               ("TIMERRESET", self.timer_reset), ("TIMERCOPY", self.timer_copy),
               ("TIMERCAP", self.timer_cap), ("TIMERINV1", self.logic),
               ("TIMERINV2", self.logic), ("KICK", self.kick),
               ("PULL1", self.pulldown),
               ("PULL2", self.pulldown), ("PULL3", self.pulldown), ("SENSE", self.diode),
               ("R", self.resistor), ("N1", self.loop), ("N2", self.loop), ("Q", self.diode),
               ("P", self.diode), *tails[:half], ("PAIR", self.pair), *tails[half:],
               ("DUMP", self.dump), ("FOLD", self.fold), ("CASCODE", self.cascode),
               ("CASFILTER", self.cas_filter), ("CASDIODE", self.cas_diode),
               ("CASCOPY", self.diode), ("STEER", self.steer), ("GATE", self.gate),
               ("CLAMP", self.clamp), ("NORN1", self.nor_clk), ("NORN2", self.nor_n),
               ("NORP1", self.nor_p), ("NORP2", self.nor_p), ("GATEINV", self.gate_inv),
               ("CHARGE", self.charge), ("HOLD", self.hold), ("RESET", self.reset),
               ("CLKINV", self.gate_inv), ("THSET", self.th_set), ("INV", self.threshold),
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

        # tracks above and below the tub, counted on the row alone
        upper = outer.y1 + CHANNEL_GAP
        lower = outer.y0 - CHANNEL_GAP
        order = ("PWMB", "TH", "X", "Y", "K1", "K2", "START", "BIAS", "TG", "CS", "DUMP", "FOLD",
                 "FCAS", "VCAS", "FOLDOUT", "MIRROR", "GON", "GOFF", "CLKB", "NX", "VR", "ENB",
                 "RC", "RDYB", "VEA", "CLKP", "EN", "PWM", "RAMP", "READY", "VDD", "VSS")
        nets = self.nets()
        fixed = {"TUB.B": inside.x0 + 400, "TUB.N": inside.x0 + 400 + SLOT}
        taps = [Tap(net, *member.split("."), x=fixed.get(member))
                for net, members in nets.items() for member in members
                if member.split(".")[0] not in ("CAP", "GUARD")]
        row_nets = {net: tuple(member for member in members
                               if member.split(".")[0] not in ("CAP", "GUARD"))
                    for net, members in nets.items()}
        probe = Assembly(self.name, (), tuple(instances), row_nets)
        placements = {p.name: p for p in probe.draw().placements}
        counted = Channels(placements, taps, upper=upper, lower=lower, order=order)
        counted.extra("RAMP", "upper", 0)
        counted.extra("VSS", "lower", 0)
        lowest = counted.bottom

        # C_R below the tracks
        cap_box = self.capacitor.draw().at_origin().bbox()
        cap_x, cap_y = outer.x0, lowest - CAP_GAP - cap_box.height
        instances.append(Instance(self.capacitor, "CAP", cap_x / 1000, cap_y / 1000))

        # guard ring round everything, and the port stubs beyond it
        right = outer.x1 + 1000
        stubs = right + 6 * SLOT
        guard_inside = Box(outer.x0 - GUARD_GAP - 2 * SLOT, cap_y - GUARD_GAP,
                           stubs + GUARD_GAP, counted.top + 2 * TRACK_PITCH)
        guard, ring_top, ring_bottom = guard_ring(self.name, guard_inside)
        instances.append(guard)
        top = ring_top + EDGE + 500
        bottom = ring_bottom - EDGE - 500

        probe = Assembly(self.name, (), tuple(instances), nets)
        placements = {p.name: p for p in probe.draw().placements}
        taps.append(Tap("VSS", "GUARD", "B", x=guard_inside.x0 + 400))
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

        pins = channels.route(gaps, {
            "VEA": (right, top), "CLKP": (right + SLOT, top), "EN": (right + 2 * SLOT, top),
            "PWM": (right + 3 * SLOT, top), "RAMP": (right + 4 * SLOT, top),
            "READY": (right + 5 * SLOT, top),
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
