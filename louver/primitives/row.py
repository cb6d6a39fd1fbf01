"""One row of gate fingers on shared diffusion, with its straps and its ring."""

from __future__ import annotations

from louver import LouverError
from louver.geometry import Box, Drawing, Element, Pin, cuts, snap_down
from louver.primitives.rings import draw_loop
from louver.tech import RULES, device, spice_name

REGION = RULES.licon + 2 * max(RULES.licon_gate_space, RULES.licon_diff_enclosure_end)
RING_CLEARANCE = max(RULES.diff_space, RULES.li_space, RULES.met1_space,
                     2 * RULES.implant_enclosure)
BUS = RULES.mcon + 2 * RULES.met1_mcon_enclosure_end
ENDCAP = RULES.poly_endcap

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

# fingers keep poly.7 and, beside a dummy's gate contact, poly.2
assert REGION >= RULES.sd_extension
assert REGION - (RULES.licon // 2 + RULES.licon_poly_enclosure - RULES.poly_width // 2) \
    >= RULES.poly_space

# the gate contacts keep licon.14 to the diffusion and npc.4 to the gate
assert GATE_CUT[0] >= RULES.poly_licon_diff_space
assert GATE_CUT[0] - RULES.npc_licon_enclosure >= RULES.npc_gate_space
assert GATE_CUT[0] - (DRAIN_BUS[1] - RULES.met1_mcon_enclosure_end) >= RULES.li_space


def draw_row(drawing: Drawing, model: str, w: int, l: int, gates: list[str],
             regions: list[str], source: str, gate: str, drain: str | None,
             bulk: str) -> None:
    """Draw fingers whose gates carry `gates` (the gate net, or the source net for a dummy)
    and whose diffusion regions carry `regions`, then close the row in its ring.

    A region on the source net is strapped down to the source bus, one on the gate net
    up into the gate strip (a diode), and one on the drain net up to the drain bus.
    """
    dev = device(model)
    if len(regions) != len(gates) + 1:
        raise LouverError(f"{drawing.name}: {len(gates)} gates need {len(gates) + 1} regions")
    pitch = REGION + l
    length = len(gates) * pitch + REGION

    def region_x(i: int) -> int:
        return i * pitch + (REGION - RULES.licon) // 2

    def gate_x(i: int) -> int:
        return i * pitch + REGION

    def contact_x(i: int) -> int:
        return snap_down(gate_x(i) + l // 2 - RULES.licon // 2)

    # diffusion, implant and threshold adjust
    diff = drawing.add("diff", Box(0, 0, length, w))
    drawing.add(dev.implant, diff.grow(RULES.implant_enclosure))
    if dev.vt_layer:
        drawing.add(dev.vt_layer, diff.grow(RULES.lvtn_gate_enclosure))

    # gates
    real = [i for i, net in enumerate(gates) if net == gate]
    if not real:
        raise LouverError(f"{drawing.name}: no gate on net {gate}")
    for i, net in enumerate(gates):
        x0 = gate_x(i)
        if net == gate:
            drawing.add("poly", Box(x0, -ENDCAP, x0 + l, w + GATE_CUT[1] + RULES.licon_poly_enclosure_end))
        elif net == source:
            _dummy_gate(drawing, x0, contact_x(i), l, w)
        else:
            raise LouverError(f"{drawing.name}: gate {i} on {net}, neither {gate} nor {source}")

    # gate strip
    first, last = contact_x(real[0]), contact_x(real[-1])
    cut_y0, cut_y1 = w + GATE_CUT[0], w + GATE_CUT[1]
    strip_x0 = min(gate_x(real[0]), first - RULES.licon_poly_enclosure_end)
    strip_x1 = max(gate_x(real[-1]) + l, last + RULES.licon + RULES.licon_poly_enclosure_end)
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

    # source and drain columns
    ys = cuts(RULES.licon_diff_enclosure, w - RULES.licon_diff_enclosure, RULES.licon, RULES.licon_space)
    if not ys:
        raise LouverError(f"w: {w / 1000:g} um leaves no room for a contact")
    bottom = ys[0] - RULES.li_licon_enclosure_end
    top = ys[-1] + RULES.licon + RULES.li_licon_enclosure_end
    columns: dict[str, list[int]] = {}
    for i, net in enumerate(regions):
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
        columns.setdefault(net, []).append(x)

    # source strap
    xs = columns.get(source, [])
    if not xs:
        raise LouverError(f"{drawing.name}: no region on the source net {source}")
    dummies = [contact_x(i) for i, net in enumerate(gates) if net == source]
    left = min(xs + [x - RULES.li_licon_enclosure_end for x in dummies])
    right = max([x + RULES.licon for x in xs]
                + [x + RULES.licon + RULES.li_licon_enclosure_end for x in dummies])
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

    # netlist: one element per finger
    for i, net in enumerate(gates):
        left_net, right_net = regions[i], regions[i + 1]
        d, s = (left_net, right_net) if right_net == source else (right_net, left_net)
        drawing.elements.append(Element(f"M{i}", (d, net, s, bulk), spice_name(model),
                                        (("w", w / 1000), ("l", l / 1000))))


def _dummy_gate(drawing: Drawing, x0: int, cx: int, l: int, w: int) -> None:
    """A dummy finger whose gate turns down to a contact on the source strap."""
    cut = Box(cx, SOURCE_CUT[0], cx + RULES.licon, SOURCE_CUT[1])
    pad = Box(min(x0, cut.x0 - RULES.licon_poly_enclosure), cut.y0 - RULES.licon_poly_enclosure_end,
              max(x0 + l, cut.x1 + RULES.licon_poly_enclosure), cut.y1 + RULES.licon_poly_enclosure_end)
    drawing.add("poly", Box(x0, pad.y1 - 5, x0 + l, w + ENDCAP))
    drawing.add("poly", pad)
    drawing.add("licon1", cut)
    drawing.add("npc", cut.grow(RULES.npc_licon_enclosure))
