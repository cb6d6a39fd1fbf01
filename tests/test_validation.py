"""Cell descriptions that no kit device or drawing can honour are refused on construction."""

from fractions import Fraction

import pytest

from louver import LouverError
from louver.primitives.mirror import Mirror
from louver.primitives.mos import Mos
from louver.primitives.rings import Ring
from louver.tech import check_size, limits, um
from shared import refused

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
NATIVE = "nfet_03v3_nvt"




# sizes against the bins

@pytest.mark.parametrize("model, w, l, field, value", [
    (NFET, 1.0, 0.145, "l", "0.145"),
    (PFET, 1.0, 0.345, "l", "0.345"),
    (NFET, 0.415, 0.5, "w", "0.415"),
    (PFET, 0.415, 0.5, "w", "0.415"),
    (NFET, 1.0, 20.205, "l", "20.205"),
    (PFET, 1.0, 20.205, "l", "20.205"),
    (NFET, 1010.005, 1.0, "w", "1010.005"),
    (PFET, 1010.005, 1.0, "w", "1010.005"),
    (NFET, 0.4225, 0.15, "w", "0.4225"),
    (NFET, 1.0, 0.1525, "l", "0.1525"),
    (PFET, 0.4225, 0.35, "w", "0.4225"),
    (PFET, 1.0, 0.3525, "l", "0.3525"),
])
def test_size_refused(model, w, l, field, value):
    refused(lambda: Mos("m", model, w=w, l=l), field, value)


@pytest.mark.parametrize("model, w, l", [
    (NFET, 1.0, 0.15),
    (PFET, 1.0, 0.35),
    (NFET, 0.42, 0.5),
    (PFET, 0.42, 0.5),
    (NFET, 1.0, 20.2),
    (PFET, 1.0, 20.2),
    (NFET, 1010.0, 1.0),
    (PFET, 1010.0, 1.0),
])
def test_size_at_the_edge_accepted(model, w, l):
    Mos("m", model, w=w, l=l)


def test_native_stops_at_0908():
    assert limits(NATIVE)[1] == 908
    check_size(NATIVE, 908, 1000)
    with pytest.raises(LouverError, match=r"\bl\b.*0\.91"):
        check_size(NATIVE, 910, 1000)


def test_refused_before_drawing():
    assert Mos("m", NFET, w=0.42, l=0.15).draw().shapes
    with pytest.raises(LouverError):
        Mos("m", NFET, w=0.42, l=0.145)


# kit and model

@pytest.mark.parametrize("cell", [Mos, Mirror])
def test_unknown_kit(cell):
    refused(lambda: cell("m", NFET, w=1.0, l=0.15, kit="nokit"), "kit", "nokit")


@pytest.mark.parametrize("cell", [Mos, Mirror])
@pytest.mark.parametrize("model", ["nfet_01v8_made_up", NATIVE])
def test_unknown_model(cell, model):
    refused(lambda: cell("m", model, w=1.0, l=0.5), "model", model)


# counts

@pytest.mark.parametrize("field, value", [
    ("fingers", 1.5), ("fingers", -1), ("fingers", 0), ("dummies", 0.5), ("dummies", -1),
])
def test_mos_counts(field, value):
    refused(lambda: Mos("m", NFET, w=1.0, l=0.15, **{field: value}), field, str(value))


@pytest.mark.parametrize("field, value", [
    ("units", 1.5), ("units", 0), ("dummies", 0.5), ("dummies", -1),
])
def test_mirror_counts(field, value):
    refused(lambda: Mirror("m", NFET, w=1.0, l=0.15, **{field: value}), field, str(value))


# bools are not numbers

@pytest.mark.parametrize("build, field", [
    (lambda: Mos("m", NFET, w=True, l=0.15), "w"),
    (lambda: Mos("m", NFET, w=1.0, l=True), "l"),
    (lambda: Mos("m", NFET, w=1.0, l=0.15, fingers=True), "fingers"),
    (lambda: Mos("m", NFET, w=1.0, l=0.15, dummies=True), "dummies"),
    (lambda: Mirror("m", NFET, w=1.0, l=0.15, units=True), "units"),
    (lambda: Mirror("m", NFET, w=1.0, l=0.15, units=2, ratio=True), "ratio"),
    (lambda: Ring("r", "ptap", inner_w=True, inner_h=3.0), "inner_w"),
], ids=["mos-w", "mos-l", "mos-fingers", "mos-dummies", "mirror-units", "mirror-ratio", "ring"])
def test_bool_refused(build, field):
    refused(build, field, "True")


# sizes that are not finite

@pytest.mark.parametrize("build, field, value", [
    pytest.param(lambda: Mos("m", NFET, w=float("nan"), l=0.15), "w", "nan"),
    pytest.param(lambda: Mos("m", NFET, w=1.0, l=float("inf")), "l", "inf"),
    pytest.param(lambda: Mirror("m", NFET, w=1.0, l=0.15, units=2, ratio=float("nan")),
                 "ratio", "nan"),
    pytest.param(lambda: Mirror("m", NFET, w=1.0, l=0.15, units=2, ratio=float("inf")),
                 "ratio", "inf"),
    pytest.param(lambda: Ring("r", "ptap", inner_w=float("nan"), inner_h=3.0),
                 "inner_w", "nan"),
], ids=["mos-w", "mos-l", "mirror-ratio-nan", "mirror-ratio-inf", "ring"])
def test_non_finite_refused(build, field, value):
    refused(build, field, value)


# mirror ratio and arrangement

def test_ratio_needs_whole_output_units():
    refused(lambda: Mirror("m", NFET, w=1.0, l=0.15, units=1, ratio=1.5), "ratio", "1.5")
    assert Mirror("m", NFET, w=1.0, l=0.15, units=2, ratio=1.5).output_units == 3


def test_fraction_ratio_refused():
    refused(lambda: Mirror("m", NFET, w=1.0, l=0.15, units=1, ratio=Fraction(3, 2)),
            "ratio", "3/2")


def test_unbalanced_centroid_refused():
    refused(lambda: Mirror("m", NFET, w=1.0, l=0.15, units=1, ratio=1), "pattern",
            "common_centroid")
    refused(lambda: Mirror("m", NFET, w=1.0, l=0.15, units=2, ratio=1, order="AABB"),
            "order", "AABB")
    assert Mirror("m", NFET, w=1.0, l=0.15, units=2, ratio=1, order="ABBA").arrangement() == "ABBA"


# rings

def test_ring_kind():
    refused(lambda: Ring("r", "xtap", inner_w=4.0, inner_h=3.0), "kind", "xtap")


@pytest.mark.parametrize("field, inner_w, inner_h, value", [
    ("inner_w", 4.0025, 3.0, "4.0025"),
    ("inner_h", 4.0, 3.0025, "3.0025"),
])
def test_ring_inside_off_grid(field, inner_w, inner_h, value):
    refused(lambda: Ring("r", "ptap", inner_w=inner_w, inner_h=inner_h), field, value)


def test_ring_inside_too_small_for_its_implant():
    refused(lambda: Ring("r", "ptap", inner_w=0.25, inner_h=3.0), "inner_w", "0.25")


# cell names

@pytest.mark.parametrize("name", ["", "a b", "1x", "m-1"])
def test_cell_name_refused(name):
    refused(lambda: Mos(name, NFET, w=1.0, l=0.15), "name", repr(name))
    refused(lambda: Ring(name, "ptap", inner_w=4.0, inner_h=3.0), "name", repr(name))


def test_cell_name_passes():
    assert Mos("nfet_a1", NFET, w=1.0, l=0.15).name == "nfet_a1"


@pytest.mark.parametrize("nm, text", [
    (0, "0"), (150, "0.15"), (1000, "1"), (10000, "10"), (20200, "20.2"),
    (1010005, "1010.005"), (1010000, "1010"), (-500, "-0.5"),
])
def test_um_keeps_every_digit(nm, text):
    assert um(nm) == text


def test_whole_tens_of_micrometres_named_in_full():
    refused(lambda: Mos("m", NFET, w=1010.005, l=1.0), "w", "0.42 um to 1010 um")
