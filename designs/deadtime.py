"""The dead-time controller that drives the power stage's two switches."""

from __future__ import annotations

from dataclasses import dataclass

from louver import LouverError
from louver.assembly import SLOT, TRACK_PITCH, Assembly, Channels, Instance, Tap, guard_ring
from louver.geometry import Box
from louver.primitives.delay import DelayCell, row
from louver.primitives.inverter import ThresholdInverter
from louver.primitives.mos import Mos
from louver.tech import check_name

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

# Once extracted, each stage output carries about 25 fF of wiring and gate, more than twice
# what the schematic gives it, so the cell has no capacitor of its own and its slow devices
# are short enough to centre the dead times near 2 ns on the layout.
DELAY = DelayCell("rrg_delay", stages=2, delays="fall", slow_w=0.42, slow_l=0.65,
                  nfast_w=1.0, nfast_l=0.15, pfast_w=2.0, pfast_l=0.35,
                  load_w=1.0, load_l=1.0, load_fingers=0)

# Floorplan, in nm. Pfet rows stand side by side, so every gap keeps nwell.2a.
CELL_GAP = 1300
CHANNEL_GAP = 700
GUARD_GAP = 1000
EDGE = 300


@dataclass(frozen=True)
class DeadTime:
    """Two NOR3 gates drive SW_T (high with PWM) and SW_B (high while PWM is low) through
    two inverters each. Each gate waits for the other gate's output to have fallen, at once
    through its own input and again through a DelayCell, which passes the other side's rise
    at once and delays its fall, so even a short pulse of one switch holds the other off for
    the whole delay. PWM and its inverse reach the gates through NAND3 gates with EN and
    READY (the core's bias-ready timer), so EN low or READY low holds both outputs low.

    A gate fed only by the other side's delay let a turn-on already under way when PWM
    turned round slip past it: at ss, -40 C and 1.35 V with PWM high for 3 ns, SW_T rose
    just after PWM fell and SW_B rose 0.15 ns after SW_T's short pulse, overlapping it.
    The direct input closes that gap."""

    name: str = "rrg_deadtime"

    pwm_inv: ThresholdInverter = ThresholdInverter(
        "rrg_deadtime_pwm_inv", nmos_w=0.42, nmos_l=0.15, nmos_fingers=2,
        pmos_w=1.68, pmos_l=0.35)

    # PWMBH = NAND(PWM, EN, READY) and PWMH = NAND(PWMB, EN, READY)
    gate_n: Mos = Mos("rrg_deadtime_gate_n", NFET, w=0.63, l=0.15, fingers=2)
    gate_p: Mos = row("rrg_deadtime_gate_p", PFET, w=0.84, l=0.35, fingers=1)

    # the two NOR3 gates
    nor_n: Mos = Mos("rrg_deadtime_nor_n", NFET, w=0.42, l=0.15, fingers=2)
    nor_p: Mos = row("rrg_deadtime_nor_p", PFET, w=3.0, l=0.35, fingers=1)

    # buffers, the second stage for 100 fF on each output
    buffer1: ThresholdInverter = ThresholdInverter(
        "rrg_deadtime_buf1", nmos_w=0.5, nmos_l=0.15, nmos_fingers=2,
        pmos_w=2.0, pmos_l=0.35)
    buffer2: ThresholdInverter = ThresholdInverter(
        "rrg_deadtime_buf2", nmos_w=1.5, nmos_l=0.15, nmos_fingers=2,
        pmos_w=3.0, pmos_l=0.35, pmos_fingers=2)

    delay: DelayCell = DELAY

    def __post_init__(self) -> None:
        check_name(self.name)
        for field, model in (("gate_n", NFET), ("gate_p", PFET), ("nor_n", NFET),
                             ("nor_p", PFET)):
            if getattr(self, field).model != model:
                raise LouverError(f"{field}: {getattr(self, field).model} is not {model}")
        if self.delay.delays != "fall":
            raise LouverError(f"delay: {self.delay.name} delays its {self.delay.delays}, but "
                              "each output must wait for the other's fall")

    @property
    def ports(self) -> tuple[str, ...]:
        return ("PWM", "EN", "READY", "SW_T", "SW_B", "VDD", "VSS")

    def rows(self) -> list[tuple[str, object]]:
        """The instances from left to right. Each side starts with its NAND3 and the other
        side's delay, whose output pins are on its right, so DT and DB run equally short to
        the devices they drive and both dead times see the same wiring."""
        found = [("PWMINV", self.pwm_inv)]
        for side, other in (("T", "B"), ("B", "T")):
            found += [(f"G{side}P{index}", self.gate_p) for index in (1, 2, 3)]
            found += [(f"G{side}N{index}", self.gate_n) for index in (1, 2, 3)]
            found += [(f"DELAY{other}", self.delay), (f"N{side}3", self.nor_n)]
            found += [(f"P{side}{index}", self.nor_p) for index in (3, 2, 1)]
            found += [(f"N{side}{index}", self.nor_n) for index in (2, 1)]
            found += [(f"BUF{side}1", self.buffer1), (f"BUF{side}2", self.buffer2)]
        return found

    def nets(self) -> dict[str, tuple[str, ...]]:
        nets = {
            "PWM": ("PWMINV.IN", "GTN1.G", "GTP1.G"),
            "PWMB": ("PWMINV.OUT", "GBN1.G", "GBP1.G"),
            "EN": ("GTN2.G", "GTP2.G", "GBN2.G", "GBP2.G"),
            "READY": ("GTN3.G", "GTP3.G", "GBN3.G", "GBP3.G"),
            "SW_T": ("BUFT2.OUT",),
            "SW_B": ("BUFB2.OUT",),
            "DT": ("DELAYT.OUT", "NB3.G", "PB3.G"),
            "DB": ("DELAYB.OUT", "NT3.G", "PT3.G"),
        }
        vdd = ["PWMINV.VDD"]
        vss = ["PWMINV.VSS"]
        for side, other, command in (("T", "B", "PWMBH"), ("B", "T", "PWMH")):
            raw, first, second = f"{side}RAW", f"X{side}1", f"X{side}2"
            nets[command] = (f"G{side}N1.D", *(f"G{side}P{index}.D" for index in (1, 2, 3)),
                             f"N{side}1.G", f"P{side}1.G")
            nets[f"G{side}X1"] = (f"G{side}N1.S", f"G{side}N2.D")
            nets[f"G{side}X2"] = (f"G{side}N2.S", f"G{side}N3.D")
            nets[raw] = (f"N{side}1.D", f"N{side}2.D", f"N{side}3.D", f"P{side}3.D",
                         f"BUF{side}1.IN", f"DELAY{side}.IN", f"N{other}2.G", f"P{other}2.G")
            nets[first] = (f"P{side}1.D", f"P{side}2.S")
            nets[second] = (f"P{side}2.D", f"P{side}3.S")
            nets[f"{side}1"] = (f"BUF{side}1.OUT", f"BUF{side}2.IN")
            vdd += [*(f"G{side}P{index}.{port}" for index in (1, 2, 3) for port in "SB"),
                    f"P{side}1.S", *(f"P{side}{index}.B" for index in (1, 2, 3)),
                    f"BUF{side}1.VDD", f"BUF{side}2.VDD", f"DELAY{side}.VDD"]
            vss += [f"G{side}N3.S", *(f"G{side}N{index}.B" for index in (1, 2, 3)),
                    *(f"N{side}{index}.{port}" for index in (1, 2, 3) for port in "SB"),
                    f"BUF{side}1.VSS", f"BUF{side}2.VSS", f"DELAY{side}.VSS"]
        nets["VDD"] = tuple(vdd)
        nets["VSS"] = (*vss, "GUARD.B")
        return nets

    def assembly(self) -> Assembly:
        row_cells = self.rows()
        boxes = {name: cell.draw().at_origin().bbox() for name, cell in row_cells}

        # one row, bottoms aligned
        instances, x, gaps = [], 0, {}
        for name, cell in row_cells:
            instances.append(Instance(cell, name, x / 1000, 0))
            x += boxes[name].width + CELL_GAP
            gaps[name] = x - CELL_GAP // 2
        right = x - CELL_GAP + 1000
        height = max(box.height for box in boxes.values())

        # Each series node crosses the row in the gap right of the named device. Channels
        # hands out the gaps from the left in the order of the upper tracks, so the
        # crossings lead that order sorted by x.
        after = {"GTX1": "GTN1", "GTX2": "GTN2", "GBX1": "GBN1", "GBX2": "GBN2",
                 "XT2": "PT3", "XT1": "PT2", "XB2": "PB3", "XB1": "PB2"}
        crossings = sorted(after, key=lambda net: gaps[after[net]])
        feed = [gaps[after[net]] for net in crossings]
        order = (*crossings, "PWMB", "PWMBH", "PWMH", "DB", "TRAW", "T1", "DT", "BRAW", "B1",
                 "PWM", "EN", "READY", "SW_T", "SW_B", "VDD", "VSS")

        nets = self.nets()
        row_nets = {net: tuple(member for member in members if not member.startswith("GUARD."))
                    for net, members in nets.items()}
        taps = [Tap(net, *member.split(".")) for net, members in row_nets.items()
                for member in members]
        upper, lower = height + CHANNEL_GAP, -CHANNEL_GAP
        probe = Assembly(self.name, (), tuple(instances), row_nets)
        placements = {p.name: p for p in probe.draw().placements}
        counted = Channels(placements, taps, upper=upper, lower=lower, order=order)

        # guard ring round everything, and the port stubs beyond it
        stubs = right + 4 * SLOT
        guard_inside = Box(-GUARD_GAP - 2 * SLOT, counted.bottom - GUARD_GAP,
                           stubs + GUARD_GAP, counted.top + 2 * TRACK_PITCH)
        guard, ring_top, ring_bottom = guard_ring(self.name, guard_inside)
        instances.append(guard)
        top = ring_top + EDGE + 500
        bottom = ring_bottom - EDGE - 500

        probe = Assembly(self.name, (), tuple(instances), nets)
        placements = {p.name: p for p in probe.draw().placements}
        taps.append(Tap("VSS", "GUARD", "B", x=guard_inside.x0 + 400))
        channels = Channels(placements, taps, upper=upper, lower=lower, order=order)
        pins = channels.route(feed, {
            "PWM": (right, top), "EN": (right + SLOT, top), "READY": (right + 2 * SLOT, top),
            "SW_T": (right + 3 * SLOT, top), "SW_B": (right + 4 * SLOT, top),
            "VDD": (right, bottom), "VSS": (right + SLOT, bottom),
        })
        return Assembly(self.name, self.ports, tuple(instances), nets, tuple(channels.wires),
                        tuple(channels.vias), pins, power=("VDD",), ground=("VSS",))

    def draw(self):
        return self.assembly().draw()


CELLS = {cell.name: cell for cell in [DELAY, DeadTime()]}
