"""Mirror arrangements, ratio and dummies, read from the drawn netlist."""

import pytest

from louver.primitives.mirror import PATTERNS, Mirror, balanced

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"


def gate_width(elements, drain):
    """Summed W of the fingers driven by IN whose drain is on `drain`."""
    return sum(dict(e.params)["w"] for e in elements if e.nets[0] == drain and e.nets[1] == "IN")


@pytest.mark.parametrize("model, w, l", [(NFET, 1.0, 0.15), (PFET, 4.0, 0.5)])
def test_ratio_two_from_whole_units(model, w, l):
    mirror = Mirror("m", model, w=w, l=l, units=2, ratio=2, pattern="common_centroid")
    assert mirror.output_units == 4
    assert balanced(mirror.arrangement())

    elements = mirror.draw().elements
    assert gate_width(elements, "IN") > 0
    assert gate_width(elements, "OUT") == pytest.approx(2 * gate_width(elements, "IN"))


@pytest.mark.parametrize("pattern", PATTERNS)
@pytest.mark.parametrize("units, ratio", [
    (1, 2), (1, 4), (2, 1), (2, 0.5), (2, 1.5), (3, 2), (4, 3), (4, 0.25),
])
def test_arrangement_counts(pattern, units, ratio):
    mirror = Mirror("m", NFET, w=1.0, l=0.15, units=units, ratio=ratio, pattern=pattern)
    order = mirror.arrangement()
    assert order.count("A") == units
    assert order.count("B") == units * ratio
    assert len(order) == units + units * ratio
    if pattern == "common_centroid":
        assert balanced(order)


@pytest.mark.parametrize("order, expected", [
    ("ABBA", True), ("BAAB", True), ("AABB", False), ("BBAA", False),
    ("BAB", True), ("ABB", False), ("BBA", False),
    ("ABBBBA", True), ("AABBBB", False), ("BBBBAA", False),
    ("AAAA", False), ("", False),
])
def test_balanced(order, expected):
    assert balanced(order) is expected


@pytest.mark.parametrize("pattern", PATTERNS)
@pytest.mark.parametrize("dummies", [1, 2])
def test_dummies_tied_off(pattern, dummies):
    mirror = Mirror("m", NFET, w=1.0, l=0.15, units=2, ratio=1.5, dummies=dummies,
                    pattern=pattern)
    tied = [e for e in mirror.draw().elements if e.nets[1] == "S"]
    assert tied
    for element in tied:
        assert element.nets[0] == "S" and element.nets[2] == "S", element
