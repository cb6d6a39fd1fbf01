"""Assemblies and the hierarchical views they write."""

import shutil
import sys
from collections import Counter
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as kdb
import pytest

import designs
from louver import LouverError
from louver.assembly import TRACK, TRACK_PITCH, Assembly, Channels, Instance, Tap, Via, Wire
from louver.geometry import Box, Drawing, Pin, Placement
from louver.primitives.mos import Mos
from louver.tech import LAYERS, PINS, RULES
from louver.writers import gds, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import study  # noqa: E402
from shared import run  # noqa: E402

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
KIT_PREFIX = "sky130_fd_pr__"


def refused(build, *words):
    with pytest.raises(LouverError) as caught:
        build()
    message = str(caught.value)
    for word in words:
        assert word in message, message
    return message


# readers of our own, so that the writers are not checked against themselves

@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    elements: list[tuple[str, list[str], str]]


def read_subcircuits(text: str) -> list[Subcircuit]:
    found, current = [], None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Subcircuit(words[1], words[2:], [])
            found.append(current)
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            assert current is not None, line
            nodes = [word for word in words[1:] if "=" not in word]
            current.elements.append((words[0][1:], nodes[:-1], nodes[-1]))
    return found


def check_definition_order(text: str, top: str) -> None:
    """Every subcircuit defined once, each above its first use, and the top cell last."""
    blocks = read_subcircuits(text)
    names = [block.name for block in blocks]
    assert [name for name, count in Counter(names).items() if count > 1] == []
    assert names[-1] == top
    for index, block in enumerate(blocks):
        for _, nodes, model in block.elements:
            if model.startswith(KIT_PREFIX):
                continue
            assert model in names[:index], f"{block.name} uses {model} before it is defined"
            child = blocks[names.index(model)]
            assert len(nodes) == len(child.ports), f"{block.name} calls {model}"


def read_lef(text: str) -> tuple[dict[str, kdb.Region], dict[str, kdb.Region]]:
    """Pin and obstruction rectangles of one macro, by layer, in nm."""
    pins: dict[str, kdb.Region] = {}
    obstructions: dict[str, kdb.Region] = {}
    section, layer = None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            section = pins
        elif words[0] == "OBS":
            section = obstructions
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            x0, y0, x1, y1 = (round(float(word) * 1000) for word in words[1:5])
            section.setdefault(layer, kdb.Region()).insert(kdb.Box(x0, y0, x1, y1))
    return pins, obstructions


def flat(layout: kdb.Layout, cell: kdb.Cell, layer: str) -> kdb.Region:
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def read_gds(path: Path) -> kdb.Layout:
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def run_deck(deck: str, folder: Path, **values: str) -> dict[str, float]:
    """A deck of tests/cases at tt, 27 C and 1.5 V, with our own placeholders filled in."""
    text = (CASES / deck).read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", str(value))
    path = folder / deck
    path.write_text(text)
    return study.run(path, "tt", 27, 1.5)


# shared views

@pytest.fixture(scope="module")
def core():
    return designs.CELLS["rrg_core"].draw().at_origin()


@pytest.fixture(scope="module")
def merged(built, tmp_path_factory):
    out = Path(shutil.copytree(built, tmp_path_factory.mktemp("merged") / "build"))
    result = run("merge", "--out", str(out))
    assert result.returncode == 0, result.stderr
    return out



# small assembly of an nfet row and a flipped pfet row

NMOS = Mos("asm_n", NFET, w=0.42, l=0.15)
PMOS = Mos("asm_p", PFET, w=0.42, l=0.35)

# nets listed out of port order, so that the X lines must take the child's order
NETS = {
    "VSS": ("MN.S",),
    "SUB": ("MN.B",),
    "VDD": ("MP.B", "MP.S"),
    "IN": ("MP.G", "MN.G"),
    "OUT": ("MP.D", "MN.D"),
}
PINS_UM = {
    "IN": ("met2", 0, 0, 0.2, 0.5),
    "OUT": ("met2", 1, 0, 1.2, 0.5),
    "VDD": ("met2", 2, 0, 2.2, 0.5),
    "VSS": ("met2", 3, 0, 3.2, 0.5),
}
GOOD = Assembly(
    "asm_pair", ("IN", "OUT", "VDD", "VSS"),
    (Instance(NMOS, "MN", 0, 0), Instance(PMOS, "MP", 0, 12, "MX")),
    NETS,
    wires=(Wire("IN", "met2", ((1, 1), (1, 5), (2, 5)), 0.2),),
    vias=(Via("IN", "met1", "met2", (0.5, 0.5, 0.82, 0.76)),),
    pins=PINS_UM,
)


def with_nets(**changes):
    nets = {**NETS, **changes}
    return replace(GOOD, nets={net: members for net, members in nets.items() if members is not None})


def with_wire(layer="met2", points=((1, 1), (1, 5)), width=0.2, net="IN"):
    return replace(GOOD, wires=(Wire(net, layer, points, width),))


def with_via(bottom="met1", top="met2", box=(0.5, 0.5, 0.82, 0.76)):
    return replace(GOOD, vias=(Via("IN", bottom, top, box),))


def test_good_assembly_draws_one_element_an_instance():
    drawing = GOOD.draw()
    lines = [line for line in spice.subcircuit(drawing).splitlines() if line.startswith("X")]
    assert lines == ["XMN OUT IN VSS SUB asm_n", "XMP OUT IN VDD VDD asm_p"]
    assert NMOS.ports == PMOS.ports == ("D", "G", "S", "B")

    placed = [(p.name, p.drawing.name, p.x, p.y, p.orientation) for p in drawing.placements]
    assert placed == [("MN", "asm_n", 0, 0, "R0"), ("MP", "asm_p", 0, 12000, "MX")]
    assert [child.name for child in drawing.children()] == ["asm_n", "asm_p"]

    # wire, via and pins in the top cell
    met2 = [box for layer, box in drawing.shapes if layer == "met2"]
    assert Box(900, 900, 1100, 5100) in met2
    assert Box(900, 4900, 2100, 5100) in met2
    assert Box(500, 500, 820, 760) in met2
    assert [box for layer, box in drawing.shapes if layer == "via"] == [Box(585, 555, 735, 705)]
    assert {pin.name: pin.box for pin in drawing.pins} == {
        "IN": Box(0, 0, 200, 500), "OUT": Box(1000, 0, 1200, 500),
        "VDD": Box(2000, 0, 2200, 500), "VSS": Box(3000, 0, 3200, 500)}


def test_one_cell_placed_twice_is_one_child():
    nets = {"D": ("A.D", "B.D"), "G": ("A.G", "B.G"), "S": ("A.S", "B.S", "A.B", "B.B")}
    drawing = Assembly("asm_twice", (), (Instance(NMOS, "A"), Instance(NMOS, "B", 5, 0, "MY")),
                       nets).draw()
    assert [child.name for child in drawing.children()] == ["asm_n"]
    assert drawing.placements[0].drawing is drawing.placements[1].drawing


def test_two_different_cells_of_one_name_are_refused():
    wide = Mos("asm_n", NFET, w=0.84, l=0.15)
    nets = {"D": ("A.D", "B.D"), "G": ("A.G", "B.G"), "S": ("A.S", "B.S", "A.B", "B.B")}
    assembly = Assembly("asm_clash", (), (Instance(NMOS, "A"), Instance(wide, "B", 5, 0)), nets)
    refused(assembly.draw, "asm_n")


# refusals on construction

@pytest.mark.parametrize("build, words", [
    (lambda: with_nets(SUB=None), ["MN.B", "on no net"]),
    (lambda: with_nets(VSS=("MN.S", "MN.B")), ["MN.B", "VSS", "SUB"]),
    (lambda: with_nets(IN=("MP.G", "MN.G", "MQ.G")), ["'MQ.G'", "no pin of an instance"]),
    (lambda: with_nets(IN=("MP.G", "MN.G", "MN.X")), ["'MN.X'", "no pin of an instance"]),
    (lambda: with_nets(IN=("MP.G", "MN.G", "MN")), ["'MN'", "no pin of an instance"]),
    (lambda: replace(GOOD, ports=GOOD.ports + ("EN",), pins={**PINS_UM, "EN": PINS_UM["IN"]}),
     ["ports: EN", "not a net"]),
    (lambda: replace(GOOD, pins={k: v for k, v in PINS_UM.items() if k != "OUT"}),
     ["port OUT", "no pin"]),
    (lambda: replace(GOOD, pins={**PINS_UM, "SUB": PINS_UM["IN"]}), ["pins: SUB", "not a port"]),
    (lambda: replace(GOOD, instances=GOOD.instances + (Instance(NMOS, "MN", 5, 0),)),
     ["MN", "more than once"]),
    (lambda: replace(GOOD, instances=(GOOD.instances[0], Instance(PMOS, "MP", 0, 12, "R90"))),
     ["orientation", "MP", "'R90'"]),
    (lambda: replace(GOOD, instances=(Instance(NMOS, "MN", 0.0012, 0), GOOD.instances[1])),
     ["x: 0.0012", "5 nm grid"]),
    (lambda: replace(GOOD, instances=(GOOD.instances[0], Instance(PMOS, "MP", 0, 12.0025, "MX"))),
     ["y: 12.0025", "5 nm grid"]),
    (lambda: with_wire(net="EN"), ["EN", "not a net"]),
    (lambda: replace(GOOD, instances=()), ["places nothing"]),
], ids=["pin_on_no_net", "pin_on_two_nets", "no_instance", "no_port", "no_dot", "port_no_net",
        "port_no_pin", "pin_no_port", "duplicate_instance", "orientation", "x_off_grid",
        "y_off_grid", "wire_no_net", "empty"])
def test_assembly_refused(build, words):
    refused(build, *words)


# wires and vias, refused before anything is drawn

BAD_WIRES = [
    (lambda: with_wire(layer="met5"), ["'met5'", "not one of"]),
    (lambda: with_wire(layer="li1"), ["'li1'", "not one of"]),
    (lambda: with_wire(width=0.13), ["width 0.13 um", "0.14 um"]),
    (lambda: with_wire(layer="met3", width=0.29), ["width 0.29 um", "0.3 um"]),
    (lambda: with_wire(width=0.145), ["width 0.145 um", "10 nm"]),
    (lambda: with_wire(points=((1, 1), (1, 5), (2, 6))), ["(1, 5) to (2, 6)", "not Manhattan"]),
    (lambda: with_wire(points=((1, 1),)), ["two points"]),
    (lambda: with_via("met2", "met1"), ["met2 to met1", "upwards"]),
    (lambda: with_via("met1", "met1"), ["met1 to met1", "upwards"]),
    (lambda: with_via("met4", "met4"), ["met4 to met4", "upwards"]),
    (lambda: with_via(box=(0.5, 0.5, 0.815, 0.76)), ["via", "no cut fits"]),
    (lambda: with_via(box=(0.5, 0.5, 0.82, 0.755)), ["via", "no cut fits"]),
    (lambda: with_via("met2", "met3", box=(0.5, 0.5, 0.865, 0.765)), ["via2", "no cut fits"]),
    (lambda: with_via("li1", "met1", box=(0.5, 0.5, 0.785, 0.73)), ["mcon", "no cut fits"]),
]
BAD_WIRE_IDS = ["layer_met5", "layer_li1", "narrow_met2", "narrow_met3", "half_10nm", "diagonal",
                "one_point", "via_down", "via_flat", "via_above_met4", "via_short_x",
                "via_short_y", "via2_short", "mcon_short"]


@pytest.mark.parametrize("build, words", BAD_WIRES, ids=BAD_WIRE_IDS)
def test_wire_and_via_refused_on_construction(build, words):
    refused(build, *words)


@pytest.mark.parametrize("build", [
    lambda: with_wire(width=0.14),
    lambda: with_wire(layer="met3", width=0.3),
    lambda: with_wire(layer="met4", width=0.3, points=((1, 1), (1, 5), (3, 5), (3, 2))),
    lambda: with_via(box=(0.5, 0.5, 0.82, 0.76)),
    lambda: with_via(box=(0.5, 0.5, 0.76, 0.82)),
    lambda: with_via("met2", "met3", box=(0.5, 0.5, 0.87, 0.83)),
    lambda: with_via("met1", "met4", box=(0.5, 0.5, 0.88, 0.88)),
    lambda: with_via("li1", "met1", box=(0.5, 0.5, 0.79, 0.73)),
], ids=["met2_least", "met3_least", "met4_bends", "via_end_x", "via_end_y", "via2", "stack",
        "mcon"])
def test_wire_and_via_at_the_limit_draw(build):
    build().draw()


def test_via_from_li1_stacks_mcon_and_via():
    layers = [layer for layer, _ in Via("IN", "li1", "met2", (0.5, 0.5, 0.82, 0.76)).shapes()]
    assert {"li1", "mcon", "met1", "via", "met2"} == set(layers)


# placements

CHILD_BOX = Box(100, 200, 300, 700)


def child_drawing() -> Drawing:
    child = Drawing("child", ("A",))
    child.pin("A", "met1", CHILD_BOX)
    return child


@pytest.mark.parametrize("orientation, expected", [
    ("R0", Box(1100, 2200, 1300, 2700)),
    ("MX", Box(1100, 1300, 1300, 1800)),
    ("MY", Box(700, 2200, 900, 2700)),
    ("R180", Box(700, 1300, 900, 1800)),
])
def test_placement_box_by_hand(orientation, expected):
    placement = Placement(child_drawing(), "I", 1000, 2000, orientation)
    assert placement.box(CHILD_BOX) == expected
    assert placement.pins("A") == [expected]
    assert placement.pin("A") == expected


@pytest.mark.parametrize("kwargs, words", [
    (dict(orientation="R90"), ["orientation", "'R90'"]),
    (dict(x=1002), ["x: 1002"]),
    (dict(y=2.5), ["y: 2.5"]),
])
def test_placement_refused(kwargs, words):
    arguments = dict(drawing=child_drawing(), name="I", x=1000, y=2000) | kwargs
    refused(lambda: Placement(**arguments), *words)


def test_nested_placements_flatten_and_move_to_origin():
    grand = Drawing("grand", ())
    grand.add("met2", Box(0, 0, 100, 50))
    middle = Drawing("middle", ())
    middle.place(grand, "G", 500, 0, "MY")
    top = Drawing("top", ())
    top.add("met1", Box(-200, -300, 0, 0))
    top.place(middle, "M", 0, 1000, "MX")

    # MY takes x to -x, then MX takes y to -y
    assert top.flat_shapes() == [("met1", Box(-200, -300, 0, 0)),
                                 ("met2", Box(400, 950, 500, 1000))]
    assert [child.name for child in top.children()] == ["grand", "middle"]
    assert top.bbox() == Box(-200, -300, 500, 1000)

    moved = top.at_origin()
    assert moved.bbox() == Box(0, 0, 700, 1300)
    assert moved.flat_shapes() == [(layer, box.moved(200, 300)) for layer, box in top.flat_shapes()]
    assert (moved.placements[0].x, moved.placements[0].y) == (200, 1300)


def test_two_drawings_of_one_name_refused():
    first, second = Drawing("leaf", ()), Drawing("leaf", ())
    first.add("met1", Box(0, 0, 100, 100))
    second.add("met1", Box(0, 0, 200, 100))
    top = Drawing("top", ())
    top.place(first, "A", 0, 0)
    top.place(second, "B", 1000, 0)
    refused(top.children, "two different cells", "leaf")


def test_placed_pins_match_the_written_gds(tmp_path):
    child = NMOS.draw().at_origin()
    host = Drawing("asm_host", ())
    placements = [host.place(child, "FLIPPED", 1000, 9000, "MX"),
                  host.place(child, "MIRRORED", 12000, 500, "MY")]
    path = tmp_path / "asm_host.gds"
    gds.write(host, path)
    layout = read_gds(path)
    top = layout.top_cell()
    assert top.name == "asm_host"
    assert sorted(cell.name for cell in layout.each_cell()) == ["asm_host", "asm_n"]

    # KLayout's own names for the two mirrors
    expected = {"FLIPPED": kdb.Trans(kdb.Trans.M0, 1000, 9000),
                "MIRRORED": kdb.Trans(kdb.Trans.M90, 12000, 500)}
    written = {str(inst.trans): inst.cell.name for inst in top.each_inst()}
    assert written == {str(trans): "asm_n" for trans in expected.values()}

    for placement in placements:
        trans = expected[placement.name]
        for layer in sorted({pin.layer for pin in child.pins}):
            read = kdb.Region()
            iterator = top.begin_shapes_rec(layout.find_layer(*PINS[layer]))
            while not iterator.at_end():
                if iterator.path()[0].inst().trans == trans:
                    read.insert(iterator.shape().polygon.transformed(iterator.trans()))
                iterator.next()
            drawn = kdb.Region()
            for pin in child.pins:
                if pin.layer == layer:
                    box = placement.box(pin.box)
                    drawn.insert(kdb.Box(box.x0, box.y0, box.x1, box.y1))
            assert not read.is_empty()
            assert (read ^ drawn).is_empty(), (placement.name, layer)

    # every drawn shape, flattened, against the file
    for layer in sorted({layer for layer, _ in host.flat_shapes()}):
        drawn = kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for name, b in host.flat_shapes()
                            if name == layer])
        assert (flat(layout, top, layer) ^ drawn).is_empty(), layer


# written views

@pytest.mark.parametrize("name", ["rrg_inv", "rrg_core"])
def test_spice_defines_each_subcircuit_once_before_use(built, name):
    text = (built / "spice" / f"{name}.spice").read_text()
    check_definition_order(text, name)

    # every child is used by a later block
    blocks = read_subcircuits(text)
    used = {model for block in blocks for _, _, model in block.elements}
    assert [block.name for block in blocks[:-1] if block.name not in used] == []


@pytest.mark.parametrize("name, deck, expected", [
    ("rrg_inv", "inverter_levels.sp", {"out_low_v": 1.5, "out_high_v": 0.0}),
    ("rrg_core", "core_held_in_reset.sp", {"ramp_v": 0.0, "pwm_v": 1.5}),
])
def test_ngspice_reads_the_written_spice(built, tmp_path, name, deck, expected):
    figures = run_deck(deck, tmp_path, spice=built / "spice" / f"{name}.spice")
    for figure, value in expected.items():
        assert figures[figure] == pytest.approx(value, abs=0.02), figure


def test_core_gds_is_one_top_cell_with_its_children(built, core):
    layout = read_gds(built / "gds" / "rrg_core.gds")
    assert [cell.name for cell in layout.top_cells()] == ["rrg_core"]
    names = [cell.name for cell in layout.each_cell()]
    assert sorted(names) == sorted(["rrg_core"] + [child.name for child in core.children()])

    # each instance where its placement says, at every level
    for drawing in [core] + core.children():
        cell = layout.cell(drawing.name)
        written = sorted((inst.cell.name, str(inst.trans)) for inst in cell.each_inst())
        assert written == sorted((p.drawing.name, str(kdb.Trans(p.x, p.y)))
                                 for p in drawing.placements), drawing.name
        assert {p.orientation for p in drawing.placements} <= {"R0"}


@pytest.mark.parametrize("name", ["rrg_inv", "rrg_core"])
@pytest.mark.parametrize("metal", ["li1", "met1", "met2", "met3", "met4"])
def test_lef_obstructions_cover_unpinned_metal(built, name, metal):
    text = (built / "lef" / f"{name}.lef").read_text()
    assert "ORIGIN 0.000 0.000 ;" in text
    pins, obstructions = read_lef(text)
    layout = read_gds(built / "gds" / f"{name}.gds")
    drawn = flat(layout, layout.top_cell(), metal)
    if metal == "met1":
        assert not drawn.is_empty()
    bare = drawn - pins.get(metal, kdb.Region()) - obstructions.get(metal, kdb.Region())
    assert bare.is_empty(), f"{metal} not covered: {list(bare.each())[:3]}"


@pytest.mark.parametrize("name", ["rrg_inv", "rrg_core"])
def test_lef_pins_reach_the_macro_edge(built, name):
    text = (built / "lef" / f"{name}.lef").read_text()
    width, height = (round(float(word) * 1000) for word in text.split("SIZE")[1].split()[0:3:2])
    pins, _ = read_lef(text)
    for layer, region in pins.items():
        for polygon in region.each():
            box = polygon.bbox()
            assert 0 in (box.left, box.bottom) or box.right == width or box.top == height, \
                (layer, box)


# merge

def test_merged_spice_holds_a_shared_child_once(built, merged):
    assert "XINV RAMP TH VDD VSS rrg_inv" in (built / "spice" / "rrg_core.spice").read_text()
    for name in ("rrg_inv", "rrg_core"):
        names = [b.name for b in read_subcircuits((built / "spice" / f"{name}.spice").read_text())]
        assert names.count("rrg_inv") == 1

    text = (merged / "louver.spice").read_text()
    names = [block.name for block in read_subcircuits(text)]
    assert names.count("rrg_inv") == 1
    check_definition_order(text, names[-1])
    assert set(designs.CELLS) <= set(names)


def test_merged_gds_holds_a_shared_child_once(built, merged):
    layout = read_gds(merged / "louver.gds")
    names = [cell.name for cell in layout.each_cell()]
    assert names.count("rrg_inv") == 1
    assert [name for name in names if "$" in name] == []
    tops = {cell.name for cell in layout.top_cells()}
    assert "rrg_core" in tops and "rrg_inv" not in tops and tops <= set(designs.CELLS)
    instances = [inst.cell.name for inst in layout.cell("rrg_core").each_inst()]
    assert instances.count("rrg_inv") == 1

    # the merged core is still the core that was built
    alone = read_gds(built / "gds" / "rrg_core.gds")
    for layer in LAYERS:
        together = flat(layout, layout.cell("rrg_core"), layer)
        assert (together ^ flat(alone, alone.top_cell(), layer)).is_empty(), layer


@pytest.mark.parametrize("altered, old, new, block", [
    ("rrg_core", "XP OUT IN VDD VDD rrg_inv_p", "XP OUT IN VDD VSS rrg_inv_p", "rrg_inv"),
    ("rrg_inv", "XP OUT IN VDD VDD rrg_inv_p", "XP OUT IN VDD VSS rrg_inv_p", "rrg_inv"),
    ("rrg_core", "sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1",
     "sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1", "rrg_inv_p"),
], ids=["in_core", "in_inverter", "grandchild"])
def test_merge_refuses_a_different_subcircuit_of_one_name(built, tmp_path, altered, old, new,
                                                          block):
    out = Path(shutil.copytree(built, tmp_path / "build"))
    path = out / "spice" / f"{altered}.spice"
    text = path.read_text()
    # the line is changed inside the block that holds it, which other blocks may repeat
    start = text.index(f".subckt {block} ")
    assert text.count(old, start, text.index(".ends", start)) == 1
    at = text.index(old, start)
    path.write_text(text[:at] + new + text[at + len(old):])

    result = run("merge", "--out", str(out))
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("louver: "), result.stderr
    assert f".subckt {block} " in lines[0] and "differs" in lines[0]
    assert "rrg_core.spice" in lines[0]
    for view in ("spice", "gds", "lef"):
        assert not (out / f"louver.{view}").exists()


# channel router

def slab(name: str, width: int, pins: dict[str, tuple[int, int]]) -> Drawing:
    """A 4 um high cell whose met1 pins run its whole width at the given heights."""
    drawing = Drawing(name, tuple(pins))
    drawing.add("met1", Box(0, 0, width, 4000))
    for port, (y0, y1) in pins.items():
        drawing.pins.append(Pin(port, "met1", Box(0, y0, width, y1)))
    return drawing


ABOVE = (3600, 3900)
BELOW = (100, 400)
UPPER = 5000
LOWER = -1000


def boxes(channels: Channels, net: str, layer: str) -> list[Box]:
    return [box for wire in channels.wires if wire.net == net and wire.layer == layer
            for box in wire.boxes()]


def vias_at(channels: Channels, net: str, x: int) -> list[tuple[str, str]]:
    found = []
    for via in channels.vias:
        x0, _, x1, _ = via.box
        if via.net == net and round((x0 + x1) * 500) == x:
            found.append((via.bottom, via.top))
    return sorted(found)


def two_cells(taps, left="A", right="B", **kwargs) -> Channels:
    cell = slab("slab", 4000, {"T": ABOVE, "U": BELOW})
    placements = {left: Placement(cell, left, 0, 0), right: Placement(cell, right, 6000, 0)}
    return Channels(placements, taps, upper=UPPER, lower=LOWER, **kwargs)


def test_net_on_both_sides_crosses_through_a_gap():
    channels = two_cells([Tap("N", "A", "T"), Tap("N", "B", "U")])
    channels.route([5000], {})
    assert channels.nets("upper") == channels.nets("lower") == ["N"]
    assert Box(4900, LOWER - 100, 5100, UPPER + 100) in boxes(channels, "N", "met2")
    assert vias_at(channels, "N", 5000) == [("met1", "met2"), ("met2", "met3")]

    # each track reaches from its drop to the gap, with the landing inside it
    (upper,) = boxes(channels, "N", "met1")
    (lower,) = boxes(channels, "N", "met3")
    assert (upper.x0, upper.x1, upper.centre[1]) == (160 - TRACK // 2, 5000 + TRACK // 2, UPPER)
    assert (lower.x0, lower.x1, lower.centre[1]) == (5000 - TRACK // 2, 6160 + TRACK // 2, LOWER)


def test_net_on_both_sides_with_no_gap_refused():
    channels = two_cells([Tap("N", "A", "T"), Tap("N", "B", "U")])
    refused(lambda: channels.route([], {}), "no gap left", "N")


@pytest.mark.parametrize("order", [("N", "M"), ("M", "N")])
@pytest.mark.parametrize("gaps", [[5000, 9000], [9000, 5000]])
def test_gaps_taken_from_the_left_in_track_order(order, gaps):
    taps = [Tap("N", "A", "T"), Tap("N", "B", "U"), Tap("M", "B", "T"), Tap("M", "A", "U")]
    channels = two_cells(taps, order=order)
    channels.route(gaps, {})
    first, second = order
    assert vias_at(channels, first, 5000) == [("met1", "met2"), ("met2", "met3")]
    assert vias_at(channels, second, 9000) == [("met1", "met2"), ("met2", "met3")]

    channels = two_cells(taps, order=order)
    refused(lambda: channels.route(gaps[:1], {}), f"take {second} across")


@pytest.mark.parametrize("narrow", ["CELLA", "CELLB"])
@pytest.mark.parametrize("width, fits", [(840, True), (835, False)])
def test_drops_need_room_in_their_cell(narrow, width, fits):
    wide = slab("wide", 4000, {"T1": ABOVE, "T2": (3000, 3300)})
    tight = slab("tight", width, {"T1": ABOVE, "T2": (3000, 3300)})
    cells = {"CELLA": (wide, 0), "CELLB": (wide, 6000)}
    cells[narrow] = (tight, cells[narrow][1])
    placements = {name: Placement(cell, name, x, 0) for name, (cell, x) in cells.items()}
    taps = [Tap(net, name, port) for name in cells for net, port in (("P", "T1"), ("Q", "T2"))]
    channels = Channels(placements, taps, upper=UPPER, lower=LOWER)
    if fits:
        channels.route([], {})
        x = placements[narrow].x
        assert sorted(box.centre[0] for box in boxes(channels, "P", "met2")
                      + boxes(channels, "Q", "met2") if x <= box.centre[0] < x + 4000) \
            == [x + 160, x + 680]
    else:
        message = refused(lambda: channels.route([], {}), f"{narrow} has no room")
        assert ({"CELLA", "CELLB"} - {narrow}).pop() not in message


@pytest.mark.parametrize("gap, alone", [(120, True), (115, False), (0, False), (-400, False)])
def test_pins_side_by_side_take_a_drop_within_each(gap, alone):
    # two 400 nm pins whose common span holds one drop at most, as at a resistor's heads
    cell = Drawing("heads", ("A", "Z"))
    cell.add("met1", Box(0, 0, 1200 + gap, 4000))
    cell.pins.append(Pin("A", "met1", Box(0, 3600, 400, 3900)))
    cell.pins.append(Pin("Z", "met1", Box(400 + gap, 3600, 800 + gap, 3900)))
    placements = {"R": Placement(cell, "R", 0, 0)}
    channels = Channels(placements, [Tap("A", "R", "A"), Tap("Z", "R", "Z")], upper=UPPER,
                        lower=LOWER)
    if alone:
        channels.route([], {})
        assert [box.centre[0] for box in boxes(channels, "A", "met2")] == [160]
        assert [box.centre[0] for box in boxes(channels, "Z", "met2")] == [400 + gap + 160]
    else:
        # the drops would come closer than a slot, or the pins share one span
        refused(lambda: channels.route([], {}), "R has no room")


@pytest.mark.parametrize("order, upper, lower", [
    ((), ["P", "Q"], ["R", "S"]),
    (("Q", "P", "S", "R"), ["Q", "P"], ["S", "R"]),
    (("S", "Q"), ["Q", "P"], ["S", "R"]),
])
def test_tracks_keep_the_order_given(order, upper, lower):
    taps = [Tap("Q", "B", "T"), Tap("P", "A", "T"), Tap("S", "B", "U"), Tap("R", "A", "U")]
    channels = two_cells(taps, order=order)
    channels.route([], {})
    assert channels.nets("upper") == upper and channels.nets("lower") == lower

    # from the row outwards, one pitch apart, clear of each other
    heights = [boxes(channels, net, "met1")[0].centre[1] for net in upper]
    assert heights == [UPPER, UPPER + TRACK_PITCH]
    heights = [boxes(channels, net, "met3")[0].centre[1] for net in lower]
    assert heights == [LOWER, LOWER - TRACK_PITCH]
    assert TRACK_PITCH - TRACK >= max(RULES.met1_space, RULES.met3_space)


@pytest.mark.parametrize("left", ["A", "B"])
def test_track_spans_its_drops_whichever_cell_is_left(left):
    right = "B" if left == "A" else "A"
    channels = two_cells([Tap("N", "A", "T"), Tap("N", "B", "T")], left=left, right=right)
    channels.route([], {})
    (track,) = boxes(channels, "N", "met1")
    assert (track.x0, track.x1) == (160 - TRACK // 2, 6160 + TRACK // 2)


@pytest.mark.parametrize("orientation, side", [("R0", "upper"), ("MX", "lower")])
def test_pin_side_follows_the_orientation(orientation, side):
    cell = slab("slab", 4000, {"T": ABOVE})
    placement = Placement(cell, "A", 0, 4000 if orientation == "MX" else 0, orientation)
    channels = Channels({"A": placement}, [Tap("N", "A", "T")], upper=UPPER, lower=LOWER)
    channels.route([], {})
    assert channels.nets(side) == ["N"]
    (drop,) = boxes(channels, "N", "met2")
    middle = placement.pin("T").centre[1]
    track = UPPER if side == "upper" else LOWER
    assert (drop.y0, drop.y1) == (min(middle, track) - 100, max(middle, track) + 100)


@pytest.mark.parametrize("edge", [8000, -4000], ids=["top", "bottom"])
def test_port_pin_ends_at_the_edge(edge):
    port = "N" if edge > 0 else "M"
    channels = two_cells([Tap("N", "A", "T"), Tap("M", "B", "U")])
    found = channels.route([], {port: (12000, edge)})
    layer, x0, y0, x1, y1 = found[port]
    assert layer == "met2" and (x0, x1) == (11.9, 12.1)
    assert (y1 if edge > 0 else y0) == edge / 1000
    assert abs(y1 - y0) == 0.5
    track = UPPER if edge > 0 else LOWER
    assert vias_at(channels, port, 12000) == [("met1", "met2") if edge > 0 else ("met2", "met3")]
    assert any(box.y0 <= track <= box.y1 for box in boxes(channels, port, "met2")
               if box.centre[0] == 12000)


@pytest.mark.parametrize("edge", [8000, -4000], ids=["top", "bottom"])
def test_port_stub_metal_stops_at_the_edge(edge):
    port = "N" if edge > 0 else "M"
    channels = two_cells([Tap("N", "A", "T"), Tap("M", "B", "U")])
    channels.route([], {port: (12000, edge)})
    stub = [box for box in boxes(channels, port, "met2") if box.centre[0] == 12000]
    if edge > 0:
        assert max(box.y1 for box in stub) == edge
    else:
        assert min(box.y0 for box in stub) == edge


@pytest.mark.parametrize("edge", [8000, -4000], ids=["top", "bottom"])
def test_port_stub_leaves_from_the_nearer_track(edge):
    channels = two_cells([Tap("N", "A", "T"), Tap("N", "B", "U")])
    channels.route([5000], {"N": (12000, edge)})
    stub = [box for box in boxes(channels, "N", "met2") if box.centre[0] == 12000]
    if edge > 0:
        assert min(box.y0 for box in stub) >= LOWER + TRACK // 2
    else:
        assert max(box.y1 for box in stub) <= LOWER + TRACK // 2


# the ramp core

def core_connections(text: str, name: str) -> dict[str, list[str]]:
    blocks = {block.name: block for block in read_subcircuits(text)}
    found: dict[str, list[str]] = {}
    for instance, nodes, model in blocks[name].elements:
        for port, net in zip(blocks[model].ports, nodes, strict=True):
            found.setdefault(net, []).append(f"{instance}.{port}")
    return {net: sorted(members) for net, members in found.items()}


def test_core_connects_exactly_its_nets(built):
    text = (built / "spice" / "rrg_core.spice").read_text()
    expected = {net: sorted(members) for net, members in designs.CELLS["rrg_core"].nets().items()}
    assert core_connections(text, "rrg_core") == expected


def test_core_capacitor_top_plate_on_ramp_in_netlist(built):
    blocks = {b.name: b for b in read_subcircuits((built / "spice" / "rrg_core.spice").read_text())}
    (cap,) = [nodes for instance, nodes, _ in blocks["rrg_core"].elements if instance == "CAP"]
    assert dict(zip(blocks["rrg_core_cap"].ports, cap)) == {"TOP": "RAMP", "BOT": "VSS"}
    for _, nodes, model in blocks["rrg_core_cap"].elements:
        assert (model, nodes) == ("sky130_fd_pr__cap_mim_m3_1", ["TOP", "BOT"])


def test_core_capacitor_top_plate_reaches_ramp_on_metal(built, core):
    layout = read_gds(built / "gds" / "rrg_core.gds")
    top = layout.top_cell()
    regions = {layer: flat(layout, top, layer)
               for layer in ("met1", "via", "met2", "via2", "met3", "via3", "met4", "capm")}
    # via3 over a plate joins it to met4 and must not join the bottom plate on met3
    regions["via3"] -= regions["capm"]
    chain = ["met1", "via", "met2", "via2", "met3", "via3", "met4"]

    plate = core.placements[[p.name for p in core.placements].index("CAP")].pin("TOP")
    seed = kdb.Region(kdb.Box(plate.x0, plate.y0, plate.x1, plate.y1))
    reached = {layer: kdb.Region() for layer in chain}
    reached["met4"] = regions["met4"].interacting(seed)
    grown = True
    while grown:
        grown = False
        for index, layer in enumerate(chain):
            touching = kdb.Region()
            for other in (index - 1, index + 1):
                if 0 <= other < len(chain):
                    touching += reached[chain[other]]
            bigger = regions[layer].interacting(touching) + reached[layer]
            bigger.merge()
            if bigger.area() > reached[layer].area():
                reached[layer], grown = bigger, True

    pins = {pin.name: kdb.Region(kdb.Box(pin.box.x0, pin.box.y0, pin.box.x1, pin.box.y1))
            for pin in core.pins}
    assert {pin.layer for pin in core.pins} == {"met2"}
    joined = sorted(name for name, box in pins.items()
                    if not reached["met2"].interacting(box).is_empty())
    assert joined == ["RAMP"]


def test_core_refuses_a_ringed_capacitor_an_nfet_pair_or_a_tail_unlike_its_reference():
    default = designs.CELLS["rrg_core"]
    refused(lambda: replace(default, capacitor=replace(default.capacitor, ring=True)),
            "capacitor", "ring")
    refused(lambda: replace(default, pair=replace(default.pair, model=NFET)),
            "pair", "nfet_01v8_lvt", "pfet_01v8_lvt")
    refused(lambda: replace(default, reset=replace(default.reset, model=PFET, l=0.35)),
            "reset", "pfet_01v8_lvt", "nfet_01v8_lvt")
    refused(lambda: replace(default, tail=replace(default.tail, l=2.0)),
            "tail", "8.0/2.0", "8.0/1.0")
    refused(lambda: replace(default, tails=0), "tails", "0")