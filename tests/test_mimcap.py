"""MIM arrays: netlist order, plate area against the GDS, refusals and LEF pins."""

import re

import klayout.db as kdb
import pytest

import designs
from louver import LouverError, ports
from louver.primitives.mimcap import MimArray
from louver.writers import gds, lef, spice
from shared import refused

CAPM = (89, 44)
TAP = (65, 44)

ARRAYS = [
    MimArray("mim_a", rows=2, columns=2, w=5.0, l=5.0),
    MimArray("mim_b", rows=1, columns=3, w=5.0, l=8.0),
    MimArray("mim_c", rows=3, columns=2, w=1.0, l=1.0, ring=False),
    MimArray("mim_d", rows=3, columns=3, w=9.0, l=9.0),
]
IDS = [cell.name for cell in ARRAYS]




def elements(cell):
    """(nets, w, l) of every element line of the written subcircuit."""
    found = []
    for line in spice.subcircuit(cell.draw().at_origin()).splitlines():
        words = line.split()
        if words[0].startswith("X"):
            params = dict(word.split("=") for word in words if "=" in word)
            found.append((words[1:3], words[3], float(params["w"]), float(params["l"])))
    return found


def plates(cell):
    """Width and height (um) of every capm polygon in the cell's GDS."""
    layout = gds.layout(cell.draw().at_origin())
    index = layout.find_layer(*CAPM)
    region = kdb.Region(layout.cell(cell.name).begin_shapes_rec(index)).merged()
    boxes = []
    for polygon in region.each():
        assert polygon.is_box(), polygon
        box = polygon.bbox()
        boxes.append((box.width() / 1000, box.height() / 1000))
    return boxes


# netlist

@pytest.mark.parametrize("cell", ARRAYS, ids=IDS)
def test_top_plate_first(cell):
    found = elements(cell)
    assert len(found) == cell.rows * cell.columns
    for nets, model, _, _ in found:
        assert nets == ["TOP", "BOT"]
        assert model == "sky130_fd_pr__cap_mim_m3_1"


def test_units_repeated_not_multiplied():
    text = spice.subcircuit(MimArray("m", rows=2, columns=3, w=5.0, l=5.0).draw())
    assert " m=" not in text and " mult=" not in text
    assert len(re.findall(r"^XC\d+ ", text, re.M)) == 6


# drawn plates against the netlist

@pytest.mark.parametrize("cell", ARRAYS, ids=IDS)
def test_plate_area_matches_netlist(cell):
    drawn = sum(width * height for width, height in plates(cell))
    netlist = sum(w * l for _, _, w, l in elements(cell))
    assert drawn == pytest.approx(netlist, abs=1e-6)


@pytest.mark.parametrize("cell", ARRAYS, ids=IDS)
def test_each_plate_is_one_element(cell):
    drawn = sorted((round(width, 3), round(height, 3)) for width, height in plates(cell))
    netlist = sorted((round(w, 3), round(l, 3)) for _, _, w, l in elements(cell))
    assert drawn == netlist


# ring

def test_ring_on_by_default():
    cell = MimArray("m", rows=1, columns=1, w=2.0, l=2.0)
    assert cell.ports == ("TOP", "BOT", "B")
    assert any(layer == "tap" for layer, _ in cell.draw().shapes)


def test_ring_off():
    cell = MimArray("m", rows=1, columns=1, w=2.0, l=2.0, ring=False)
    assert cell.ports == ("TOP", "BOT")
    drawing = cell.draw()
    assert not any(layer == "tap" for layer, _ in drawing.shapes)
    assert {pin.name for pin in drawing.pins} == {"TOP", "BOT"}


def test_library_cell():
    cell = designs.CELLS["mim_2x2_w5"]
    assert (cell.rows, cell.columns, cell.w, cell.l, cell.ring) == (2, 2, 5.0, 5.0, True)


# refusals just past each limit

@pytest.mark.parametrize("changes, field, value", [
    ({"w": 0.995}, "w", "0.995"),
    ({"l": 0.995}, "l", "0.995"),
    ({"w": 30.005}, "w", "30.005"),
    ({"l": 30.005}, "l", "30.005"),
    ({"w": 5.0025}, "w", "5.0025"),
    ({"l": 5.001}, "l", "5.001"),
    ({"rows": 0}, "rows", "0"),
    ({"columns": 0}, "columns", "0"),
    ({"rows": -1}, "rows", "-1"),
    ({"rows": 1.5}, "rows", "1.5"),
    ({"columns": 2.0}, "columns", "2.0"),
])
def test_past_the_limit_refused(changes, field, value):
    fields = {"rows": 2, "columns": 2, "w": 5.0, "l": 5.0} | changes
    refused(lambda: MimArray("m", **fields), field, value)


@pytest.mark.parametrize("changes", [
    {"w": 1.0}, {"l": 1.0}, {"w": 1.0, "l": 1.0}, {"w": 30.0}, {"l": 30.0},
    {"rows": 1, "columns": 1}, {"w": 1.005, "l": 29.995},
])
def test_at_the_edge_accepted(changes):
    fields = {"rows": 2, "columns": 2, "w": 5.0, "l": 5.0} | changes
    drawing = MimArray("m", **fields).draw()
    assert sum(layer == "capm" for layer, _ in drawing.shapes) == fields["rows"] * fields["columns"]


# missing and garbled values

@pytest.mark.parametrize("field, value, shown", [
    ("w", float("nan"), "nan"),
    ("l", float("inf"), "inf"),
    ("w", None, "None"),
    ("l", "5", "'5'"),
    ("w", "5um", "'5um'"),
    ("w", True, "True"),
    ("rows", None, "None"),
    ("rows", True, "True"),
    ("columns", "2", "'2'"),
    ("ring", "yes", "'yes'"),
    ("ring", 1, "1"),
    ("ring", None, "None"),
])
def test_garbled_value_refused(field, value, shown):
    fields = {"rows": 2, "columns": 2, "w": 5.0, "l": 5.0, field: value}
    refused(lambda: MimArray("m", **fields), field, shown)


@pytest.mark.parametrize("name", ["", "a b", "1x", "m-1", None])
def test_bad_name_refused(name):
    refused(lambda: MimArray(name, rows=1, columns=1, w=5.0, l=5.0), "name", repr(name))


def test_unknown_kit():
    refused(lambda: MimArray("m", rows=1, columns=1, w=5.0, l=5.0, kit="nokit"), "kit", "nokit")


def test_refused_before_drawing():
    with pytest.raises(LouverError):
        MimArray("m", rows=1, columns=1, w=0.995, l=5.0)
    assert MimArray("m", rows=1, columns=1, w=1.0, l=5.0).draw().shapes


# LEF pins against the subcircuit

def write_views(cell, out):
    drawing = cell.draw()
    drawing.check_pins()
    drawing = drawing.at_origin()
    spice.write(drawing, out / f"{cell.name}.spice")
    lef.write(drawing, out / f"{cell.name}.lef")
    return out / f"{cell.name}.spice", out / f"{cell.name}.lef"


@pytest.mark.parametrize("cell", ARRAYS, ids=IDS)
def test_lef_pins_follow_ports(cell, tmp_path):
    assert ports.check(cell.name, *write_views(cell, tmp_path)) == cell.ports


def test_pins_on_their_layers():
    layers = {pin.name: pin.layer for pin in MimArray("m", rows=2, columns=2, w=5.0, l=5.0).draw().pins}
    assert layers == {"TOP": "met4", "BOT": "met3", "B": "met1"}


def test_missing_view_fails(tmp_path):
    cell = ARRAYS[0]
    spice_path, lef_path = write_views(cell, tmp_path)
    lef_path.unlink()
    with pytest.raises(LouverError, match="cannot be read"):
        ports.check(cell.name, spice_path, lef_path)


def test_garbled_view_fails(tmp_path):
    cell = ARRAYS[0]
    spice_path, lef_path = write_views(cell, tmp_path)
    text = lef_path.read_text()
    lef_path.write_text(text[:text.index("END BOT")])
    with pytest.raises(LouverError, match="ends inside PIN BOT"):
        ports.check(cell.name, spice_path, lef_path)
    spice_path.write_text(spice_path.read_text().replace(".ends", "* .ends"))
    with pytest.raises(LouverError, match="has no .ends"):
        ports.subckt_ports(spice_path, cell.name)
