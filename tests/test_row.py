"""The finger row: exact netlist sizes, metal1 columns, dummies and the latch-up reach."""

import pytest

from louver import LouverError
from louver.geometry import Drawing
from louver.primitives.mirror import Mirror
from louver.primitives.mos import Mos
from louver.primitives.row import SOURCE_BUS, SOURCE_CUT, STRAP, draw_row
from louver.tech import RULES
from louver.writers.spice import number, subcircuit
from tests.shared import refused

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"


def boxes(drawing, layer):
    return [box for name, box in drawing.shapes if name == layer]


def covers(outer, inner):
    return (outer.x0 <= inner.x0 and outer.y0 <= inner.y0
            and inner.x1 <= outer.x1 and inner.y1 <= outer.y1)


# netlist sizes

@pytest.mark.parametrize("value, text", [
    (1000.005, "1000.005"), (1009.995, "1009.995"), (4.0, "4"), (0.155, "0.155"), (20.2, "20.2"),
])
def test_number_keeps_every_digit(value, text):
    assert number(value) == text


def test_netlist_states_the_drawn_width():
    cell = Mos("wide", NFET, w=1000.005, l=0.155, fingers=1)
    line = subcircuit(cell.draw()).splitlines()[1]
    assert line.endswith(" w=1000.005 l=0.155"), line


# metal1 over every source and drain column

@pytest.mark.parametrize("cell", [
    Mos("even", NFET, w=4.0, l=0.15, fingers=4, dummies=1),
    Mos("odd", PFET, w=0.42, l=0.35, fingers=3, dummies=2),
    Mos("tall", NFET, w=7.0, l=0.5, fingers=2),
    Mirror("diodes", PFET, w=0.42, l=0.35, units=2, ratio=2, dummies=1),
], ids=lambda cell: cell.name)
def test_every_column_carries_metal1(cell):
    drawing = cell.draw()
    w = round(cell.w * 1000)
    diff = boxes(drawing, "diff")[0]
    columns = {box.x0 for box in boxes(drawing, "licon1") if covers(diff, box)}
    assert len(columns) == len(drawing.elements) + 1

    for x in sorted(columns):
        cuts = sorted(box.y0 for box in boxes(drawing, "mcon")
                      if box.x0 == x and 0 <= box.y0 and box.y1 <= w)
        assert cuts, f"column at {x} has no mcon over its diffusion"
        # the cuts reach within one pitch of both ends of the diffusion
        pitch = RULES.mcon + RULES.mcon_space
        assert cuts[0] <= pitch and cuts[-1] + RULES.mcon >= w - pitch - 50, (x, cuts, w)
        span = (x, cuts[0], x + RULES.mcon, cuts[-1] + RULES.mcon)
        straps = [box for box in boxes(drawing, "met1")
                  if box.x0 <= span[0] and box.y0 <= span[1] and span[2] <= box.x1
                  and span[3] <= box.y1]
        assert straps, f"column at {x} has no metal1 over its contacts"


def test_source_and_drain_straps_join_their_buses():
    drawing = Mos("m", NFET, w=4.0, l=0.5, fingers=2).draw()
    source_bus = next(p.box for p in drawing.pins if p.name == "S")
    drain_bus = next(p.box for p in drawing.pins if p.name == "D")
    columns = [box for box in boxes(drawing, "met1") if box.width == STRAP]
    assert len(columns) == 3
    assert sum(box.y0 == SOURCE_BUS[0] for box in columns) == 2
    assert sum(box.y1 == drain_bus.y1 for box in columns) == 1
    assert source_bus.y0 == SOURCE_BUS[0]


# dummies

@pytest.mark.parametrize("fingers", [1, 2, 3, 4, 5])
@pytest.mark.parametrize("dummies", [0, 1, 2, 3])
def test_no_dummy_beside_a_drain(fingers, dummies):
    elements = Mos("m", NFET, w=1.0, l=0.15, fingers=fingers, dummies=dummies).draw().elements
    held = [e for e in elements if e.nets[1] == "S"]
    assert all(e.nets[0] == "S" and e.nets[2] == "S" for e in held), held
    assert len(elements) - len(held) == fingers
    assert len(held) == (2 * dummies if fingers % 2 == 0 else dummies)


def test_odd_row_ends_on_field_dummies():
    drawing = Mos("m", NFET, w=1.0, l=0.15, fingers=3, dummies=2).draw()
    diff = boxes(drawing, "diff")[0]
    field = [box for box in boxes(drawing, "poly")
             if box.x0 >= diff.x1 and box.y1 == 1000 + RULES.poly_endcap]
    assert len(field) == 2
    assert min(box.x0 for box in field) - diff.x1 == RULES.poly_diff_space


@pytest.mark.parametrize("cell", [
    Mos("c1", NFET, w=3.0, l=0.15, fingers=2, dummies=2),
    Mos("c2", NFET, w=1.0, l=0.25, fingers=24, dummies=3),
    Mirror("c3", NFET, w=3.0, l=0.155, units=4, ratio=3, dummies=2, pattern="interdigitated"),
], ids=lambda cell: cell.name)
def test_neighbouring_dummies_share_one_npc_opening(cell):
    drawing = cell.draw()
    openings = [box for box in boxes(drawing, "npc") if box.y1 < 0]
    assert len(openings) == 2
    cuts = [box for box in boxes(drawing, "licon1") if box.y0 == SOURCE_CUT[0]]
    assert len(cuts) == 2 * cell.dummies
    assert all(any(covers(npc, cut) for npc in openings) for cut in cuts)


# latch-up reach from the ring

@pytest.mark.parametrize("model, rule", [(PFET, "LU.3"), (NFET, "LU.2")])
def test_tall_long_row_is_refused_with_its_rule(model, rule):
    refused(lambda: Mos("c4", model, w=1010.0, l=20.2, fingers=3, dummies=3), "w", rule)


@pytest.mark.parametrize("model, rule", [(PFET, "LU.3"), (NFET, "LU.2")])
def test_latchup_limit_is_exact(model, rule):
    Mos("edge", model, w=27.755, l=20.2, fingers=3, dummies=3)
    refused(lambda: Mos("past", model, w=27.76, l=20.2, fingers=3, dummies=3), "w", rule)


def test_narrow_row_takes_the_widest_bin():
    Mos("widest", NFET, w=1009.995, l=0.15, fingers=1)
    refused(lambda: Mos("past", NFET, w=1010.005, l=0.15, fingers=1), "w", "1010.005")


# regions that no row can draw

@pytest.mark.parametrize("gates, regions, words", [
    (["G", "G"], ["S", None, "S"], "one run"),
    (["G"], [None, "S"], "one run"),
    (["G", "G"], [None, "S", "D"], "no diffusion beside it"),
    (["G", "G"], ["S", "D", "S", "D"], "need 3 regions"),
])
def test_row_refuses_regions_it_cannot_draw(gates, regions, words):
    with pytest.raises(LouverError, match=words):
        draw_row(Drawing("r", ("D", "G", "S", "B")), NFET, 1000, 150, gates, regions,
                 source="S", gate="G", drain="D", bulk="B")
