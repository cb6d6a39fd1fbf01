"""One row of gate fingers on shared diffusion, with its straps and its ring."""

from __future__ import annotations

import klayout.db as kdb

from louver import LouverError
from louver.geometry import Box, Drawing, Element, Pin, cuts, snap_down
from louver.primitives.rings import draw_loop
from louver.tech import RULES, device, spice_name, um

REGION = RULES.licon + 2 * max(RULES.licon_gate_space, RULES.licon_diff_enclosure_end)
RING_CLEARANCE = max(RULES.diff_space, RULES.li_space, RULES.met1_space,
                     2 * RULES.implant_enclosure)
BUS = RULES.mcon + 2 * RULES.met1_mcon_enclosure_end
ENDCAP = RULES.poly_endcap
STRAP = RULES.mcon + 2 * RULES.met1_mcon_enclosure

# Heights above the top of the diffusion: the drain bus, then the gate strip
DRAIN_BUS = (150, 150 + BUS)
GATE_BUS = (DRAIN_BUS[1] + RULES.met1_space, DRAIN_BUS[1] + RULES.met1_space + BUS)
GATE_CUT = (GATE_BUS[0] + RULES.met1_mcon_enclosure_end,
            GATE_BUS[1] - RULES.met1_mcon_enclosure_end)

# Heights below the bottom of the diffusion: the source strap and the dummies' gate
# contacts, which keep licon.9 to a p-implant and li.3 to the drain columns
_source_top = -max(RULES.implant_enclosure + RULES.poly_licon_implant_space,
                   RULES.li_licon_enclosure_end - RULES.licon_diff_enclosure + RULES.li_space)
SOURCE_CUT = (_source_top - RULES.licon, _source_top)
SOURCE_BUS = (SOURCE_CUT[0] - RULES.met1_mcon_enclosure_end,
              SOURCE_CUT[1] + RULES.met1_mcon_enclosure_end)

# metal1 over a column keeps m1.2 to the buses it does not join
STRAP_LOW = SOURCE_BUS[1] + RULES.met1_space
STRAP_HIGH = DRAIN_BUS[0] - RULES.met1_space

# fingers keep poly.7 and, beside a dummy's gate contact, poly.2
assert REGION >= RULES.sd_extension
assert REGION - (RULES.licon // 2 + RULES.licon_poly_enclosure - RULES.poly_width // 2) \
    >= RULES.poly_space

# the gate contacts keep licon.14 to the diffusion and npc.4 to the gate
assert GATE_CUT[0] >= RULES.poly_licon_diff_space
assert GATE_CUT[0] - RULES.npc_licon_enclosure >= RULES.npc_gate_space
assert GATE_CUT[0] - (DRAIN_BUS[1] - RULES.met1_mcon_enclosure_end) >= RULES.li_space

# a column strap widened to the region keeps m1.6 with one contact
assert REGION * (RULES.mcon + 2 * RULES.met1_mcon_enclosure_end) >= RULES.met1_area
assert REGION + RULES.poly_width - (REGION + STRAP) // 2 >= RULES.met1_space

# A row with two drain nets stacks a second drain bus one pitch above the first, and a row
# with two gate nets puts a gate bus per net above the drain buses. The gate levels sit
# further apart than the bus pitch, so that the contact pads of neighbouring fingers on
# different levels keep poly.2 even where a pad is wider than its finger (L < 0.27 um).
DRAIN_PITCH = BUS + RULES.met1_space
GATE_PITCH = max(BUS + RULES.met1_space,
                 RULES.licon + 2 * RULES.licon_poly_enclosure_end + RULES.poly_space)

# stacked levels keep m1.2 between buses, li.3 and ct.2 between contact rows, and poly.2
# between the pads of two levels
assert DRAIN_PITCH - BUS >= RULES.met1_space
assert GATE_PITCH - BUS >= RULES.met1_space
assert GATE_PITCH - RULES.licon >= max(RULES.li_space, RULES.mcon_space)
assert GATE_PITCH - (RULES.licon + 2 * RULES.licon_poly_enclosure_end) >= RULES.poly_space

# Gates are contacted at the top end only. The poly of one finger, taken from one end, adds
# about 48 ohm/sq times w/(3 l): 270 ohm for the ramp core's reset switch (2.5/0.15 um),
# under a picosecond with its gate capacitance, which no block clocked at 30 MHz can see.


def draw_row(drawing: Drawing, model: str, w: int, l: int, gates: list[str],
             regions: list[str | None], source: str, gate: str | tuple[str, ...],
             drain: str | tuple[str, ...] | None, bulk: str) -> None:
    """Draw fingers whose gates carry `gates` (a gate net, or the source net for a dummy)
    and whose regions carry `regions`, then close the row in its ring.

    A region on the source net is strapped down to the source bus, one on the gate net
    up into the gate strip (a diode), and one on a drain net up to its drain bus. A region
    of None has no diffusion, so the dummies around it stand on field oxide. A tuple of
    gate or drain nets stacks a bus per net, the first net lowest.
    """
    dev = device(model)
    gate_nets = (gate,) if isinstance(gate, str) else tuple(gate)
    drain_nets = () if drain is None else (drain,) if isinstance(drain, str) else tuple(drain)
    if len(regions) != len(gates) + 1:
        raise LouverError(f"{drawing.name}: {len(gates)} gates need {len(gates) + 1} regions")
    drawn = [i for i, net in enumerate(regions) if net is not None]
    if len(drawn) < 2 or drawn != list(range(drawn[0], drawn[-1] + 1)):
        raise LouverError(f"{drawing.name}: the diffusion must be one run of at least two regions")

    # left edges of the regions and the gates; poly.4 apart where the diffusion stops
    region_x0: list[int] = []
    gate_x0: list[int] = []
    x = 0
    for i, net in enumerate(regions):
        region_x0.append(x)
        x += REGION
        if i == len(gates):
            break
        edge = (net is None) != (regions[i + 1] is None)
        if edge and net is not None:
            x += RULES.poly_diff_space
        gate_x0.append(x)
        x += l
        if edge and net is None:
            x += RULES.poly_diff_space

    def region_x(i: int) -> int:
        return region_x0[i] + (REGION - RULES.licon) // 2

    def contact_x(i: int) -> int:
        return snap_down(gate_x0[i] + l // 2 - RULES.licon // 2)

    def on_diffusion(i: int) -> bool:
        return regions[i] is not None and regions[i + 1] is not None

    # bus heights above the diffusion, one level per drain net and then per gate net
    def drain_level(net: str) -> tuple[int, int]:
        shift = drain_nets.index(net) * DRAIN_PITCH
        return w + DRAIN_BUS[0] + shift, w + DRAIN_BUS[1] + shift

    def gate_level(net: str) -> tuple[int, int]:
        shift = max(len(drain_nets) - 1, 0) * DRAIN_PITCH + gate_nets.index(net) * GATE_PITCH
        return w + GATE_CUT[0] + shift, w + GATE_CUT[1] + shift

    # diffusion, implant and threshold adjust
    diff = drawing.add("diff", Box(region_x0[drawn[0]], 0, region_x0[drawn[-1]] + REGION, w))
    drawing.add(dev.implant, diff.grow(RULES.implant_enclosure))
    if dev.vt_layer:
        drawing.add(dev.vt_layer, diff.grow(RULES.lvtn_gate_enclosure))

    # gates
    real = [i for i, net in enumerate(gates) if net in gate_nets]
    for net in gate_nets:
        if net not in gates:
            raise LouverError(f"{drawing.name}: no gate on net {net}")
    for i, net in enumerate(gates):
        x0 = gate_x0[i]
        if net in gate_nets:
            if not on_diffusion(i):
                raise LouverError(f"{drawing.name}: gate {i} on {net} has no diffusion beside it")
            top = gate_level(net)[1] + RULES.licon_poly_enclosure_end
            drawing.add("poly", Box(x0, -ENDCAP, x0 + l, top))
        elif net != source:
            raise LouverError(f"{drawing.name}: gate {i} on {net}, neither "
                              f"{' nor '.join(gate_nets)} nor {source}")
    dummies = [i for i, net in enumerate(gates) if net == source]
    for group in _runs(dummies):
        _dummy_gates(drawing, [gate_x0[i] for i in group], [contact_x(i) for i in group], l, w)

    # gate strip, or a pad per run of fingers on one net when there are several
    if len(gate_nets) == 1:
        first, last = contact_x(real[0]), contact_x(real[-1])
        cut_y0, cut_y1 = gate_level(gate_nets[0])
        strip_x0 = min(gate_x0[real[0]], first - RULES.licon_poly_enclosure_end)
        strip_x1 = max(gate_x0[real[-1]] + l, last + RULES.licon + RULES.licon_poly_enclosure_end)
        drawing.add("poly", Box(strip_x0, cut_y0 - RULES.licon_poly_enclosure_end,
                                strip_x1, cut_y1 + RULES.licon_poly_enclosure_end))
        drawing.add("li1", Box(first - RULES.li_licon_enclosure_end, cut_y0,
                               last + RULES.licon + RULES.li_licon_enclosure_end, cut_y1))
        drawing.add("npc", Box(first - RULES.npc_licon_enclosure, cut_y0 - RULES.npc_licon_enclosure,
                               last + RULES.licon + RULES.npc_licon_enclosure,
                               cut_y1 + RULES.npc_licon_enclosure))
        for i in real:
            x = contact_x(i)
            drawing.add("licon1", Box(x, cut_y0, x + RULES.licon, cut_y1))
            drawing.add("mcon", Box(x, cut_y0, x + RULES.mcon, cut_y1))
    else:
        for net in gate_nets:
            _gate_pads(drawing, [i for i in real if gates[i] == net], gate_x0,
                       [contact_x(i) for i in range(len(gates))], l, gate_level(net))
        # One npc opening covers every gate level, because openings per level would be
        # 0.17 um apart (npc.2). It lies far above the diffusion, so npc.4 still holds.
        xs = [contact_x(i) for i in real]
        drawing.add("npc", Box(min(xs), gate_level(gate_nets[0])[0], max(xs) + RULES.licon,
                               gate_level(gate_nets[-1])[1]).grow(RULES.npc_licon_enclosure))
    # every bus runs the whole row, so that a wire can land anywhere along it
    span = (region_x(0) - RULES.met1_mcon_enclosure_end,
            region_x(len(regions) - 1) + RULES.mcon + RULES.met1_mcon_enclosure_end)
    for net in gate_nets:
        cut_y0, cut_y1 = gate_level(net)
        gate_bus = Box(span[0], cut_y0 - RULES.met1_mcon_enclosure_end,
                       span[1], cut_y1 + RULES.met1_mcon_enclosure_end)
        drawing.add("met1", gate_bus)
        drawing.pins.append(Pin(net, "met1", gate_bus))

    # source and drain columns, each on li1 and metal1
    ys = cuts(RULES.licon_diff_enclosure, w - RULES.licon_diff_enclosure, RULES.licon, RULES.licon_space)
    if not ys:
        raise LouverError(f"w: {um(w)} um leaves no room for a contact")
    bottom = ys[0] - RULES.li_licon_enclosure_end
    top = ys[-1] + RULES.licon + RULES.li_licon_enclosure_end
    columns: dict[str, list[int]] = {}
    for i in drawn:
        net = regions[i]
        x = region_x(i)
        for y in ys:
            drawing.add("licon1", Box(x, y, x + RULES.licon, y + RULES.licon))
        if net == source:
            column = Box(x, SOURCE_CUT[0], x + RULES.licon, top)
        elif net in gate_nets and len(gate_nets) == 1:
            column = Box(x, bottom, x + RULES.licon, gate_level(net)[1])
        elif net in drain_nets:
            column = Box(x, bottom, x + RULES.licon, drain_level(net)[1] - RULES.met1_mcon_enclosure_end)
        elif net in gate_nets:
            raise LouverError(f"{drawing.name}: region {i} on gate net {net}, but a row of "
                              "several gate nets draws no diode")
        else:
            raise LouverError(f"{drawing.name}: region {i} on {net}, not a net of the row")
        drawing.add("li1", column)
        # A drain strap joins its bus only where no other drain bus lies between, that
        # is on the lowest drain net. The columns of a higher drain net keep their
        # metal1 over the diffusion and reach their bus through the li1 below the others.
        joins = drain_level(net)[1] if drain_nets and net == drain_nets[0] else None
        _column_strap(drawing, x, ys, w, net == source, joins)
        columns.setdefault(net, []).append(x)

    # source strap
    xs = columns.get(source, [])
    if not xs:
        raise LouverError(f"{drawing.name}: no region on the source net {source}")
    cuts_x = [contact_x(i) for i in dummies]
    left = min(xs + [x - RULES.li_licon_enclosure_end for x in cuts_x])
    right = max([x + RULES.licon for x in xs]
                + [x + RULES.licon + RULES.li_licon_enclosure_end for x in cuts_x])
    drawing.add("li1", Box(left, SOURCE_CUT[0], right, SOURCE_CUT[1]))
    for x in xs:
        drawing.add("mcon", Box(x, SOURCE_CUT[0], x + RULES.mcon, SOURCE_CUT[1]))
    source_bus = Box(span[0], SOURCE_BUS[0], span[1], SOURCE_BUS[1])
    drawing.add("met1", source_bus)
    drawing.pins.append(Pin(source, "met1", source_bus))

    # drain straps
    for net in drain_nets:
        xs = columns.get(net, [])
        if not xs:
            raise LouverError(f"{drawing.name}: no region on the drain net {net}")
        bus_y0, bus_y1 = drain_level(net)
        y0 = bus_y0 + RULES.met1_mcon_enclosure_end
        y1 = bus_y1 - RULES.met1_mcon_enclosure_end
        for x in xs:
            drawing.add("mcon", Box(x, y0, x + RULES.mcon, y1))
        drain_bus = Box(span[0], bus_y0, span[1], bus_y1)
        drawing.add("met1", drain_bus)
        drawing.pins.append(Pin(net, "met1", drain_bus))

    # ring around everything drawn so far, bar the implants
    core = [box for layer, box in drawing.shapes if layer in ("diff", "poly", "npc", "li1", "met1")]
    inner = Box(min(b.x0 for b in core), min(b.y0 for b in core),
                max(b.x1 for b in core), max(b.y1 for b in core)).grow(RING_CLEARANCE)
    draw_loop(drawing, "ptap" if dev.kind == "nmos" else "ntap", inner, RULES.tap_width, bulk)
    _check_latchup(drawing, diff, [Box(gate_x0[i], 0, gate_x0[i] + l, w)
                                   for i in range(len(gates)) if on_diffusion(i)], dev.kind)

    # netlist: one element per finger on diffusion
    for i, net in enumerate(gates):
        if not on_diffusion(i):
            continue
        left_net, right_net = regions[i], regions[i + 1]
        d, s = (left_net, right_net) if right_net == source else (right_net, left_net)
        drawing.elements.append(Element(f"M{i}", (d, net, s, bulk), spice_name(model),
                                        (("w", w / 1000), ("l", l / 1000))))


def _runs(indices: list[int]) -> list[list[int]]:
    """Consecutive indices grouped."""
    groups: list[list[int]] = []
    for i in indices:
        if groups and groups[-1][-1] == i - 1:
            groups[-1].append(i)
        else:
            groups.append([i])
    return groups


def _dummy_gates(drawing: Drawing, gates_x0: list[int], cuts_x: list[int], l: int, w: int) -> None:
    """Neighbouring dummies turn down into one poly pad under one npc opening, with a
    contact each on the source strap. Separate pads would break npc.2 below L = 0.35 um."""
    y0, y1 = SOURCE_CUT
    pad = Box(min(gates_x0[0], cuts_x[0] - RULES.licon_poly_enclosure),
              y0 - RULES.licon_poly_enclosure_end,
              max(gates_x0[-1] + l, cuts_x[-1] + RULES.licon + RULES.licon_poly_enclosure),
              y1 + RULES.licon_poly_enclosure_end)
    drawing.add("poly", pad)
    for x0, cx in zip(gates_x0, cuts_x):
        drawing.add("poly", Box(x0, pad.y1 - 5, x0 + l, w + ENDCAP))
        drawing.add("licon1", Box(cx, y0, cx + RULES.licon, y1))
    drawing.add("npc", Box(cuts_x[0], y0, cuts_x[-1] + RULES.licon, y1).grow(RULES.npc_licon_enclosure))


def _gate_pads(drawing: Drawing, fingers: list[int], gates_x0: list[int], cuts_x: list[int],
               l: int, level: tuple[int, int]) -> None:
    """Neighbouring fingers of one gate net share a poly pad and a li1 strip at their
    level, with a contact each. The pad keeps licon.8 at its sides, not licon.8a, so that
    a finger of the other net passing beside it keeps poly.2."""
    y0, y1 = level
    for run in _runs(fingers):
        first, last = cuts_x[run[0]], cuts_x[run[-1]]
        drawing.add("poly", Box(min(gates_x0[run[0]], first - RULES.licon_poly_enclosure),
                                y0 - RULES.licon_poly_enclosure_end,
                                max(gates_x0[run[-1]] + l, last + RULES.licon + RULES.licon_poly_enclosure),
                                y1 + RULES.licon_poly_enclosure_end))
        drawing.add("li1", Box(first - RULES.li_licon_enclosure_end, y0,
                               last + RULES.licon + RULES.li_licon_enclosure_end, y1))
        for i in run:
            drawing.add("licon1", Box(cuts_x[i], y0, cuts_x[i] + RULES.licon, y1))
            drawing.add("mcon", Box(cuts_x[i], y0, cuts_x[i] + RULES.mcon, y1))


def _column_strap(drawing: Drawing, x: int, ys: list[int], w: int, to_source: bool,
                  bus_top: int | None) -> None:
    """Metal1 over the contacts of one column. A source column joins the source bus below
    and a drain column the drain bus above that ends at `bus_top`; any other column (a
    diode, or a drain under another drain bus) stays over its diffusion."""
    low = SOURCE_BUS[1] if to_source else STRAP_LOW
    high = w + STRAP_HIGH if bus_top is None else bus_top
    lo = max(ys[0], low + RULES.met1_mcon_enclosure_end)
    hi = min(ys[-1] + RULES.licon, high - RULES.met1_mcon_enclosure_end)
    spots = cuts(lo, hi, RULES.mcon, RULES.mcon_space)
    if not spots:
        raise LouverError(f"w: {um(w)} um leaves no room for a metal1 contact")
    for y in spots:
        drawing.add("mcon", Box(x, y, x + RULES.mcon, y + RULES.mcon))
    y0 = SOURCE_BUS[0] if to_source else spots[0] - RULES.met1_mcon_enclosure_end
    y1 = bus_top if bus_top is not None else spots[-1] + RULES.mcon + \
        RULES.met1_mcon_enclosure_end
    width = STRAP
    if not to_source and bus_top is None and width * (y1 - y0) < RULES.met1_area:
        width = REGION
    x0 = x + RULES.mcon // 2 - width // 2
    drawing.add("met1", Box(snap_down(x0), y0, snap_down(x0) + width, y1))


def _check_latchup(drawing: Drawing, diff: Box, channels: list[Box], kind: str) -> None:
    """Refuse a row whose source or drain lies beyond LU.2 or LU.3 of the ring's contacts.
    The ring rule allows each tap loop one hole, so a row carries no tap strap inside it."""
    taps = kdb.Region([_kbox(b) for layer, b in drawing.shapes if layer == "tap"])
    contacts = kdb.Region([_kbox(b) for layer, b in drawing.shapes if layer == "licon1"])
    reach = kdb.Region([polygon.bbox().enlarged(RULES.latchup_reach, RULES.latchup_reach)
                        for polygon in contacts.inside(taps).each()])
    regions = kdb.Region(_kbox(diff)) - kdb.Region([_kbox(b) for b in channels])
    missing = regions - reach
    if not missing.is_empty():
        box = missing.bbox()
        rule = "LU.2" if kind == "nmos" else "LU.3"
        raise LouverError(f"w: diffusion at ({um(box.left)}, {um(box.bottom)}) um of "
                          f"{drawing.name} is more than {um(RULES.latchup_reach)} um from "
                          f"every tap contact of its ring ({rule}); a row has no tap inside "
                          "its ring, so use a smaller w or fewer fingers")


def _kbox(box: Box) -> kdb.Box:
    return kdb.Box(box.x0, box.y0, box.x1, box.y1)
