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

# Gates are contacted at the top end only. The poly of one finger, taken from one end, adds
# about 48 ohm/sq times w/(3 l): 270 ohm for the ramp core's reset switch (2.5/0.15 um),
# under a picosecond with its gate capacitance, which no block clocked at 30 MHz can see.


def draw_row(drawing: Drawing, model: str, w: int, l: int, gates: list[str],
             regions: list[str | None], source: str, gate: str, drain: str | None,
             bulk: str) -> None:
    """Draw fingers whose gates carry `gates` (the gate net, or the source net for a dummy)
    and whose regions carry `regions`, then close the row in its ring.

    A region on the source net is strapped down to the source bus, one on the gate net
    up into the gate strip (a diode), and one on the drain net up to the drain bus. A region
    of None has no diffusion, so the dummies around it stand on field oxide.
    """
    dev = device(model)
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

    # diffusion, implant and threshold adjust
    diff = drawing.add("diff", Box(region_x0[drawn[0]], 0, region_x0[drawn[-1]] + REGION, w))
    drawing.add(dev.implant, diff.grow(RULES.implant_enclosure))
    if dev.vt_layer:
        drawing.add(dev.vt_layer, diff.grow(RULES.lvtn_gate_enclosure))

    # gates
    real = [i for i, net in enumerate(gates) if net == gate]
    if not real:
        raise LouverError(f"{drawing.name}: no gate on net {gate}")
    for i, net in enumerate(gates):
        x0 = gate_x0[i]
        if net == gate:
            if not on_diffusion(i):
                raise LouverError(f"{drawing.name}: gate {i} on {gate} has no diffusion beside it")
            drawing.add("poly", Box(x0, -ENDCAP, x0 + l, w + GATE_CUT[1] + RULES.licon_poly_enclosure_end))
        elif net != source:
            raise LouverError(f"{drawing.name}: gate {i} on {net}, neither {gate} nor {source}")
    dummies = [i for i, net in enumerate(gates) if net == source]
    for group in _runs(dummies):
        _dummy_gates(drawing, [gate_x0[i] for i in group], [contact_x(i) for i in group], l, w)

    # gate strip
    first, last = contact_x(real[0]), contact_x(real[-1])
    cut_y0, cut_y1 = w + GATE_CUT[0], w + GATE_CUT[1]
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
    # every bus runs the whole row, so that a wire can land anywhere along it
    span = (region_x(0) - RULES.met1_mcon_enclosure_end,
            region_x(len(regions) - 1) + RULES.mcon + RULES.met1_mcon_enclosure_end)
    gate_bus = Box(span[0], w + GATE_BUS[0], span[1], w + GATE_BUS[1])
    drawing.add("met1", gate_bus)
    drawing.pins.append(Pin(gate, "met1", gate_bus))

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
        elif net == gate:
            column = Box(x, bottom, x + RULES.licon, cut_y1)
        elif net == drain:
            column = Box(x, bottom, x + RULES.licon, w + DRAIN_BUS[1] - RULES.met1_mcon_enclosure_end)
        else:
            raise LouverError(f"{drawing.name}: region {i} on {net}, not a net of the row")
        drawing.add("li1", column)
        _column_strap(drawing, net, x, ys, w, source, gate)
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

    # drain strap
    if drain is not None:
        xs = columns.get(drain, [])
        if not xs:
            raise LouverError(f"{drawing.name}: no region on the drain net {drain}")
        y0 = w + DRAIN_BUS[0] + RULES.met1_mcon_enclosure_end
        y1 = w + DRAIN_BUS[1] - RULES.met1_mcon_enclosure_end
        for x in xs:
            drawing.add("mcon", Box(x, y0, x + RULES.mcon, y1))
        drain_bus = Box(span[0], w + DRAIN_BUS[0], span[1], w + DRAIN_BUS[1])
        drawing.add("met1", drain_bus)
        drawing.pins.append(Pin(drain, "met1", drain_bus))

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


def _column_strap(drawing: Drawing, net: str, x: int, ys: list[int], w: int,
                  source: str, gate: str) -> None:
    """Metal1 over the contacts of one column. A source column joins the source bus below
    and a drain column the drain bus above; a diode column stays over its diffusion."""
    low = STRAP_LOW if net != source else SOURCE_BUS[1]
    high = w + STRAP_HIGH if net == source or net == gate else w + DRAIN_BUS[1]
    lo = max(ys[0], low + RULES.met1_mcon_enclosure_end)
    hi = min(ys[-1] + RULES.licon, high - RULES.met1_mcon_enclosure_end)
    spots = cuts(lo, hi, RULES.mcon, RULES.mcon_space)
    if not spots:
        raise LouverError(f"w: {um(w)} um leaves no room for a metal1 contact")
    for y in spots:
        drawing.add("mcon", Box(x, y, x + RULES.mcon, y + RULES.mcon))
    y0 = SOURCE_BUS[0] if net == source else spots[0] - RULES.met1_mcon_enclosure_end
    y1 = w + DRAIN_BUS[1] if net not in (source, gate) else spots[-1] + RULES.mcon + \
        RULES.met1_mcon_enclosure_end
    width = STRAP
    if net == gate and width * (y1 - y0) < RULES.met1_area:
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
