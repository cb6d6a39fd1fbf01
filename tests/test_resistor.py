"""res_xhigh_po strings: refusals, netlist, drawn bodies against it, and one extracted resistance."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from louver import ports, ringcheck
from louver.primitives.resistor import Resistor
from louver.writers import gds, lef, spice
from shared import refused

POLYRES = (66, 13)
POLY = (66, 20)
LICON = (66, 44)

STRINGS = [
    Resistor("res_a", width=0.35, length=0.705, segments=5),
    Resistor("res_b", width=1.41, length=10.0),
    Resistor("res_c", width=0.69, length=3.0, segments=4),
    Resistor("res_d", width=2.85, length=0.51, segments=2),
    Resistor("res_e", width=5.73, length=1.0, segments=3),
]
IDS = [cell.name for cell in STRINGS]

# slots a head must hold (rpm.1g to rpm.1k)
SLOTS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}


def elements(cell):
    """(name, nets, model, params) of every element line of the written subcircuit."""
    found = []
    for line in spice.subcircuit(cell.draw().at_origin()).splitlines():
        words = line.split()
        if words[0].startswith("X"):
            params = dict(word.split("=") for word in words if "=" in word)
            found.append((words[0], words[1:4], words[4], params))
    return found


def layer(cell, number):
    layout = gds.layout(cell.draw().at_origin())
    index = layout.find_layer(*number)
    return kdb.Region(layout.cell(cell.name).begin_shapes_rec(index)).merged()


# refusals just past each limit

@pytest.mark.parametrize("changes, field, value", [
    ({"width": 0.36}, "width", "0.36"),
    ({"width": 0.345}, "width", "0.345"),
    ({"width": 5.735}, "width", "5.735"),
    ({"width": 0.3501}, "width", "0.3501"),
    ({"length": 0.505}, "length", "0.505"),
    ({"length": 1000.005}, "length", "1000.005"),
    ({"length": 0.7025}, "length", "0.7025"),
    ({"segments": 0}, "segments", "0"),
    ({"segments": 2.0}, "segments", "2.0"),
    ({"segments": True}, "segments", "True"),
    ({"kit": "sky130B"}, "kit", "sky130B"),
])
def test_past_the_limit_refused(changes, field, value):
    fields = {"width": 0.35, "length": 1.0, "segments": 2} | changes
    refused(lambda: Resistor("r", **fields), field, value)


@pytest.mark.parametrize("width", SLOTS)
@pytest.mark.parametrize("length", [0.51, 1000.0])
def test_at_the_edge_accepted(width, length):
    assert len(Resistor("r", width=width, length=length).draw().elements) == 1


# netlist

@pytest.mark.parametrize("cell", STRINGS, ids=IDS)
def test_string_in_order(cell):
    taps = [f"T{index}" for index in range(1, cell.segments)]
    assert cell.ports == ("A", "Z", *taps, "B")
    chain = ["A", *taps, "Z"]
    found = elements(cell)
    assert len(found) == cell.segments
    for index, (name, nets, model, params) in enumerate(found):
        assert name == f"XR{index}"
        assert nets == [chain[index], chain[index + 1], "B"]
        assert model == f"sky130_fd_pr__res_xhigh_po_{cell.width:.2f}".replace(".", "p")
        assert list(params) == ["w", "l"]
        assert (float(params["w"]), float(params["l"])) == (cell.width, cell.length)


def test_element_line():
    text = spice.subcircuit(STRINGS[0].draw())
    assert "\nXR0 A T1 B sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=0.705\n" in text
    assert text.startswith(".subckt res_a A Z T1 T2 T3 T4 B\n")


# drawing against the netlist

@pytest.mark.parametrize("cell", STRINGS, ids=IDS)
def test_bodies_match_netlist(cell):
    bodies = list(layer(cell, POLYRES).each())
    assert len(bodies) == cell.segments
    for polygon in bodies:
        assert polygon.is_box(), polygon
        box = polygon.bbox()
        assert (box.width() / 1000, box.height() / 1000) == (cell.width, cell.length)
    assert (layer(cell, POLYRES) - layer(cell, POLY)).is_empty()


@pytest.mark.parametrize("cell", STRINGS, ids=IDS)
def test_head_slots(cell):
    # Neither deck checks licon.2c between slots, so we do it here.
    slots = [polygon.bbox() for polygon in layer(cell, LICON).interacting(layer(cell, POLY)).each()]
    assert len(slots) == 2 * cell.segments * SLOTS[cell.width]
    assert {(box.width(), box.height()) for box in slots} == {(190, 2000)}
    region = kdb.Region()
    for box in slots:
        region.insert(box)
    assert region.space_check(510).is_empty()


@pytest.mark.parametrize("cell", STRINGS, ids=IDS)
def test_in_ring(cell):
    layout = gds.layout(cell.draw().at_origin())
    result = ringcheck.check(layout.cell(cell.name))
    assert not result.findings, result.findings
    assert result.devices == cell.segments


@pytest.mark.parametrize("cell", STRINGS, ids=IDS)
def test_lef_pins_follow_ports(cell, tmp_path):
    drawing = cell.draw()
    drawing.check_pins()
    drawing = drawing.at_origin()
    spice.write(drawing, tmp_path / "cell.spice")
    lef.write(drawing, tmp_path / "cell.lef")
    assert ports.check(cell.name, tmp_path / "cell.spice", tmp_path / "cell.lef") == cell.ports
    assert {pin.name: pin.layer for pin in drawing.pins}["B"] == "met1"
    assert {pin.layer for pin in drawing.pins if pin.name != "B"} == {"li1"}


# extracted resistance against 2000 ohm/sq

def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not installed, and the extraction check needs it")
    return found


def test_extracted_resistance(tmp_path):
    cell = STRINGS[1]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    gds.write(cell.draw().at_origin(), tmp_path / f"{cell.name}.gds")

    # Magic
    (tmp_path / "extract.tcl").write_text(
        f"gds read {cell.name}.gds\nload {cell.name}\nextract all\next2spice lvs\n"
        f"ext2spice -o extracted.spice\nquit -noprompt\n")
    subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile",
                    str(kit / "libs.tech/magic/sky130A.magicrc"), "extract.tcl"],
                   cwd=tmp_path, capture_output=True, text=True, timeout=120)
    netlist = tmp_path / "extracted.spice"
    assert netlist.is_file(), "Magic wrote no netlist"
    text = netlist.read_text()
    devices = re.findall(r"^X\S+ .*res_xhigh_po_1p41 l=(\S+)", text, re.M)
    assert devices, f"Magic extracted no resistor:\n{text}"
    assert [float(l) for l in devices] == [cell.length]
    order = re.search(rf"^\.subckt {cell.name} (.*)$", text, re.M).group(1).split()

    # ngspice at tt, 10 uA from A to Z
    nodes = {"A": "a", "Z": "0", "B": "0"}
    (tmp_path / "deck.sp").write_text(
        f"* extracted {cell.name} at tt\n"
        f".lib {kit / 'libs.tech/combined/sky130.lib.spice'} tt\n"
        f".include extracted.spice\n"
        f"X1 {' '.join(nodes[port] for port in order)} {cell.name}\n"
        "I1 0 a 10u\n"
        ".control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n")
    shutil.copy(kit / "libs.tech/combined/spinit", tmp_path / ".spiceinit")
    result = subprocess.run([tool("ngspice"), "-b", "deck.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    found = re.search(r"^v\(a\) = (\S+)", result.stdout, re.M)
    assert found, result.stdout + result.stderr
    resistance = float(found.group(1)) / 10e-6

    squares = cell.length / cell.width
    assert resistance == pytest.approx(2000 * squares, rel=0.10)
