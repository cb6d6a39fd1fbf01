"""The guard-ring rule on drawn cells, on every built cell and through python -m louver."""

from pathlib import Path

import klayout.db as kdb
import pytest

import designs
from louver import ringcheck
from louver.geometry import Box
from louver.primitives.mos import Mos
from louver.primitives.rings import loop, loop_cuts
from louver.tech import LAYERS, RULES
from louver.writers import gds
from shared import rejected, run

ROOT = Path(__file__).parents[1]
WIDTH = RULES.tap_width
IMPLANT = {"ptap": "psdm", "ntap": "nsdm"}
POLYRES = (66, 13)
URPM = (79, 20)
ORDERS = ["first", "last"]


class Sketch:
    """A cell drawn straight in klayout.db, in nanometres, with optional child cells."""

    def __init__(self, name: str = "sketch"):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cell = self.top

    def child(self, name: str, x: int = 0, y: int = 0, rotation: int = 0,
              mirror: bool = False) -> "Sketch":
        """Draw from now on into a new child cell placed in the top cell."""
        self.cell = self.layout.create_cell(name)
        trans = kdb.Trans(rotation, mirror, x, y)
        self.top.insert(kdb.CellInstArray(self.cell.cell_index(), trans))
        return self

    def add(self, layer: str | tuple[int, int], box: Box) -> None:
        number, datatype = LAYERS[layer] if isinstance(layer, str) else layer
        shape = kdb.Box(box.x0, box.y0, box.x1, box.y1)
        self.cell.shapes(self.layout.layer(number, datatype)).insert(shape)

    def cut(self, layer: str, box: Box) -> None:
        """Clear `box` out of one layer of the current cell."""
        shapes = self.cell.shapes(self.layout.layer(*LAYERS[layer]))
        kept = kdb.Region(shapes) - kdb.Region(kdb.Box(box.x0, box.y0, box.x1, box.y1))
        shapes.clear()
        shapes.insert(kept)

    def ring(self, kind: str, inner: Box, implant: bool = True, nwell: bool = True,
             strap: bool = True, strap_inset: int = 0, skip: int | None = None) -> Box:
        """A tap loop as rings.draw_loop lays it out, less the met1, with side `skip` left
        off the tap and the strap; returns its outer box."""
        for index, side in enumerate(loop(inner, WIDTH)):
            if index != skip:
                self.add("tap", side)
        if implant:
            for side in loop(inner.grow(-RULES.implant_enclosure),
                             WIDTH + 2 * RULES.implant_enclosure):
                self.add(IMPLANT[kind], side)
        for _, cut in loop_cuts("licon1", inner, WIDTH, RULES.licon, RULES.licon_space):
            self.add("licon1", cut)
        if strap:
            for index, side in enumerate(loop(inner.grow(strap_inset), WIDTH - 2 * strap_inset)):
                if index != skip:
                    self.add("li1", side)
        outer = inner.grow(WIDTH)
        if kind == "ntap" and nwell:
            self.add("nwell", outer.grow(RULES.nwell_ntap_enclosure))
        return outer

    def fet(self, kind: str, x: int, y: int) -> None:
        diff = Box(x, y, x + 1000, y + 420)
        self.add("diff", diff)
        self.add("poly", Box(x + 425, y - 130, x + 575, y + 550))
        self.add("nsdm" if kind == "nfet" else "psdm", diff.grow(RULES.implant_enclosure))

    def mim(self, x: int, y: int) -> None:
        self.add("capm", Box(x, y, x + 2000, y + 2000))

    def resistor(self, x: int, y: int) -> None:
        body = Box(x, y, x + 350, y + 3000)
        self.add("poly", body.grow(0, 300))
        self.add(POLYRES, body)
        self.add(URPM, body.grow(200))
        self.add("npc", body.grow(100))

    def findings(self) -> list[str]:
        return ringcheck.check(self.top).findings

    def write(self, path: Path) -> Path:
        self.layout.write(str(path))
        return path


def has(findings: list[str], start: str, end: str = "") -> bool:
    return any(line.startswith(start) and line.endswith(end) for line in findings)


def ordered(items: list, order: str) -> list:
    return items if order == "first" else items[::-1]




INNER = Box(0, 0, 4000, 3000)


# clean cells
def test_inverter_rows_pass():
    # an NMOS row in its p-tap loop beside a PMOS row in its n-well, as two child cells
    nmos = Mos("inv_n", "nfet_01v8_lvt", w=1.0, l=0.15, fingers=2).draw().at_origin()
    pmos = Mos("inv_p", "pfet_01v8_lvt", w=2.0, l=0.35, fingers=2).draw().at_origin()
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("inv")
    x = 0
    for drawing in (nmos, pmos):
        source = gds.layout(drawing)
        child = layout.create_cell(drawing.name)
        child.copy_tree(source.top_cell())
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(x, 0)))
        x += drawing.bbox().width + 2000
    result = ringcheck.check(top)
    assert result.findings == []
    assert (result.loops, result.devices) == (2, 4)
    assert result.lines() == ["ring ok: inv: 2 loops, 4 device regions"]


@pytest.mark.parametrize("order", ORDERS)
def test_touching_ptap_and_ntap_loops_pass_as_two(order):
    sketch = Sketch("pair")
    p_inner = INNER
    n_inner = INNER.moved(INNER.width + 2 * WIDTH, 0)
    edge = p_inner.x1 + WIDTH
    for kind, inner in ordered([("ptap", p_inner), ("ntap", n_inner)], order):
        # the straps stay 120 nm apart, so only the taps touch
        sketch.ring(kind, inner, strap_inset=60)
        sketch.fet("nfet" if kind == "ptap" else "pfet", inner.x0 + 1000, inner.y0 + 1000)

    # implants and n-well meet on the shared edge
    sketch.cut("psdm", Box(edge, -1000, edge + 500, 5000))
    sketch.cut("nsdm", Box(edge - 500, -1000, edge, 5000))
    sketch.cut("nwell", Box(edge - 500, -1000, edge, 5000))
    tap = kdb.Region(sketch.top.shapes(sketch.layout.layer(*LAYERS["tap"]))).merged()
    assert tap.count() == 1
    result = ringcheck.check(sketch.top)
    assert result.findings == []
    assert (result.loops, result.devices) == (2, 2)


def test_ring_in_a_turned_and_mirrored_child_passes():
    sketch = Sketch("turned").child("core", 10000, 5000, rotation=1, mirror=True)
    sketch.ring("ptap", INNER)
    sketch.fet("nfet", 300, 1000)
    sketch.mim(1700, 500)
    assert sketch.findings() == []


# open loops
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("side", [0, 1, 2, 3])
def test_side_missing_fails(kind, side):
    sketch = Sketch("c_shape")
    sketch.ring(kind, INNER, skip=side)
    findings = sketch.findings()
    name = "p-tap" if kind == "ptap" else "n-tap"
    assert has(findings, f"ring open: c_shape: {name} loop at (", "is not closed on tap")


def test_side_missing_in_a_turned_child_fails():
    sketch = Sketch("turned").child("core", 10000, 5000, rotation=1, mirror=True)
    sketch.ring("ptap", INNER, skip=3)
    sketch.fet("nfet", 300, 1000)
    assert has(sketch.findings(), "ring open: turned: p-tap loop at (", "is not closed on tap")


def test_tap_gap_of_one_grid_step_fails():
    sketch = Sketch("gap")
    sketch.ring("ptap", INNER)
    right = loop(INNER, WIDTH)[3]
    sketch.cut("tap", Box(right.x0, 1500, right.x1, 1505))
    assert sketch.findings() == ["ring open: gap: p-tap loop at (-0.29, -0.29) is not closed on tap"]


def test_strap_gap_on_a_closed_tap_fails():
    sketch = Sketch("strap")
    sketch.ring("ptap", INNER)
    right = loop(INNER, WIDTH)[3]
    sketch.cut("li1", Box(right.x0, 1500, right.x1, 1505))
    sketch.fet("nfet", 1000, 1000)
    assert sketch.findings() == [
        "ring open: strap: li1 strap of the p-tap loop at (-0.29, -0.29) is not closed"]


def test_strap_missing_fails():
    sketch = Sketch("bare")
    sketch.ring("ntap", INNER, strap=False)
    assert sketch.findings() == [
        "ring open: bare: n-tap loop at (-0.29, -0.29) has no li1 strap joined through licon1"]


def test_strap_in_two_pieces_fails():
    sketch = Sketch("halves")
    sketch.ring("ptap", INNER, strap=False)
    bottom, top, left, right = loop(INNER, WIDTH)
    sketch.add("li1", bottom)
    sketch.add("li1", top)
    assert has(sketch.findings(), "ring open: halves: li1 strap of the p-tap loop at",
               "is in 2 pieces")


def test_second_hole_fails():
    sketch = Sketch("ladder")
    sketch.ring("ptap", INNER)
    sketch.add("tap", Box(INNER.x0, 1500, INNER.x1, 1790))
    sketch.add("psdm", Box(INNER.x0, 1375, INNER.x1, 1915))
    assert has(sketch.findings(), "ring open: ladder: p-tap loop at (", "has 2 holes on tap, not 1")


def test_tap_without_implant_fails():
    sketch = Sketch("bare_tap")
    sketch.ring("ptap", INNER)
    sketch.add("tap", Box(6000, 0, 6290, 290))
    assert "tap implant: bare_tap: tap at (6, 0) is under neither psdm nor nsdm" \
        in sketch.findings()


# devices and loops
def test_device_outside_its_loop_fails():
    sketch = Sketch("stray")
    sketch.ring("ptap", INNER)
    sketch.fet("nfet", 1000, 1000)
    sketch.fet("nfet", 6000, 1000)
    assert sketch.findings() == [
        "device outside ring: stray: nfet at (6.425, 1) is in no p-tap loop"]


def test_devices_without_any_loop_fail():
    sketch = Sketch("open_field")
    sketch.fet("nfet", 0, 0)
    sketch.fet("pfet", 3000, 0)
    sketch.mim(6000, 0)
    assert sketch.findings() == [
        "device outside ring: open_field: nfet at (0.425, 0) is in no p-tap loop",
        "device outside ring: open_field: pfet at (3.425, 0) is in no n-tap loop",
        "device outside ring: open_field: MIM plate at (6, 0) is in no tap loop"]


@pytest.mark.parametrize("kind, loop_kind", [("nfet", "ntap"), ("pfet", "ptap")])
def test_device_in_a_loop_of_the_wrong_kind_fails(kind, loop_kind):
    sketch = Sketch("swapped")
    sketch.ring(loop_kind, INNER)
    sketch.fet(kind, 1000, 1000)
    if kind == "nfet":
        # outside the n-well, so the gate still reads as an nfet
        sketch.top.shapes(sketch.layout.layer(*LAYERS["nwell"])).clear()
    wanted = "p-tap" if kind == "nfet" else "n-tap"
    assert sketch.findings() == [
        f"device outside ring: swapped: {kind} at (1.425, 1) is in no {wanted} loop"]


def test_pfet_in_an_ntap_loop_without_nwell_fails():
    sketch = Sketch("no_well")
    sketch.ring("ntap", INNER, nwell=False)
    sketch.fet("pfet", 1000, 1000)
    assert sketch.findings() == [
        "device outside ring: no_well: pfet at (1.425, 1) is in an n-tap loop that no n-well covers"]


def test_pfet_with_nwell_over_the_hole_only_fails():
    sketch = Sketch("short_well")
    sketch.ring("ntap", INNER, nwell=False)
    sketch.add("nwell", INNER)
    sketch.fet("pfet", 1000, 1000)
    assert has(sketch.findings(), "device outside ring: short_well: pfet at",
               "that no n-well covers")


def test_gate_without_implant_outside_loops_fails():
    sketch = Sketch("plain_gate")
    sketch.ring("ptap", INNER)
    sketch.add("diff", Box(6000, 0, 7000, 420))
    sketch.add("poly", Box(6425, -130, 6575, 550))
    assert sketch.findings() == [
        "device outside ring: plain_gate: gate at (6.425, 0) is in no tap loop"]


def test_mim_plate_outside_every_loop_fails():
    sketch = Sketch("mim")
    sketch.ring("ptap", INNER)
    sketch.ring("ntap", INNER.moved(8000, 0))
    sketch.mim(1000, 500)
    sketch.mim(5000, 500)
    assert sketch.findings() == ["device outside ring: mim: MIM plate at (5, 0.5) is in no tap loop"]


def test_resistor_body_outside_every_loop_fails():
    sketch = Sketch("divider")
    sketch.ring("ptap", Box(0, 0, 3000, 5000))
    sketch.resistor(1000, 1000)
    sketch.resistor(5000, 1000)
    assert sketch.findings() == [
        "device outside ring: divider: poly resistor at (5, 1) is in no tap loop"]


def test_poly_without_resistor_mark_is_no_device():
    sketch = Sketch("wire")
    sketch.ring("ptap", INNER)
    sketch.add("poly", Box(6000, 0, 6350, 3000))
    result = ringcheck.check(sketch.top)
    assert result.findings == [] and result.devices == 0


# which loop holds a device
@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("target", ["small", "large"])
def test_nfet_in_either_of_two_unequal_loops_passes(order, target):
    sketch = Sketch("siblings")
    loops = {"small": Box(0, 0, 2000, 1500), "large": Box(4000, 0, 12000, 8000)}
    for name in ordered(list(loops), order):
        sketch.ring("ptap", loops[name])
    inner = loops[target]
    sketch.fet("nfet", inner.x0 + 400, inner.y0 + 500)
    assert sketch.findings() == []


@pytest.mark.parametrize("order", ORDERS)
def test_nfet_between_two_unequal_loops_fails(order):
    sketch = Sketch("between")
    for inner in ordered([Box(0, 0, 2000, 1500), Box(6000, 0, 14000, 8000)], order):
        sketch.ring("ptap", inner)
    sketch.fet("nfet", 3000, 500)
    assert sketch.findings() == ["device outside ring: between: nfet at (3.425, 0.5) is in no p-tap loop"]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("target, passes", [("covered", True), ("bare", False)])
def test_pfet_needs_the_loop_under_nwell(order, target, passes):
    sketch = Sketch("wells")
    loops = {"covered": Box(0, 0, 3000, 2000), "bare": Box(6000, 0, 12000, 6000)}
    for name in ordered(list(loops), order):
        sketch.ring("ntap", loops[name], nwell=name == "covered")
    inner = loops[target]
    sketch.fet("pfet", inner.x0 + 500, inner.y0 + 500)
    findings = sketch.findings()
    assert (findings == []) == passes, findings
    if not passes:
        assert findings == ["device outside ring: wells: pfet at (6.925, 0.5) is in an n-tap "
                            "loop that no n-well covers"]


@pytest.mark.parametrize("order", ORDERS)
def test_pfet_in_nested_ntap_loops_with_nwell_on_the_inner_passes(order):
    sketch = Sketch("nested_wells")
    outer, inner = Box(0, 0, 12000, 10000), Box(1000, 1000, 5000, 5000)
    for box in ordered([outer, inner], order):
        sketch.ring("ntap", box, nwell=box == inner)
    sketch.fet("pfet", 2000, 2000)
    assert sketch.findings() == []


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("where, passes", [("inner", True), ("between", True), ("outside", False)])
def test_mim_in_nested_loops(order, where, passes):
    sketch = Sketch("nested")
    outer, inner = Box(0, 0, 12000, 10000), Box(1000, 1000, 5000, 5000)
    for box in ordered([outer, inner], order):
        sketch.ring("ptap", box)
    corner = {"inner": (2000, 2000), "between": (7000, 6000), "outside": (14000, 0)}[where]
    sketch.mim(*corner)
    assert (sketch.findings() == []) == passes


# deep n-well
WELL = Box(0, 0, 20000, 15000)


def deep_well(sketch: Sketch, well: Box, ptap_inner: Box | None = None,
              ntap: bool = True) -> None:
    """A deep n-well under an n-well ring that carries the n-tap loop, with a p-tap loop
    in the isolated p-well."""
    sketch.add("dnwell", well)
    band = RULES.nwell_dnwell_inside + RULES.nwell_dnwell_outside
    for side in loop(well.grow(-RULES.nwell_dnwell_inside), band):
        sketch.add("nwell", side)
    if ntap:
        sketch.ring("ntap", well.grow(-700), nwell=False)
    inner = ptap_inner or well.grow(-1790)
    sketch.ring("ptap", inner)
    sketch.fet("nfet", inner.x0 + 1000, inner.y0 + 1000)


def test_deep_nwell_passes():
    sketch = Sketch("isolated")
    deep_well(sketch, WELL)
    result = ringcheck.check(sketch.top)
    assert result.findings == []
    assert (result.loops, result.devices) == (2, 1)


def test_deep_nwell_ptap_loop_crossing_its_ntap_loop_fails():
    sketch = Sketch("rrg_core")
    crossing = Box(WELL.x0 + 1790, WELL.y0 + 1790, WELL.x1 + 1000, WELL.y1 - 1790)
    deep_well(sketch, WELL, crossing)
    # the p-tap loop takes in the n-tap under its psdm, so it starts 125 nm lower
    assert "ring open: rrg_core: p-tap loop at (1.5, 1.375) is not inside the n-tap loop " \
           "of its deep n-well" in sketch.findings()


def test_deep_nwell_without_ntap_loop_fails():
    sketch = Sketch("no_ntap")
    deep_well(sketch, WELL, ntap=False)
    assert sketch.findings() == ["ring open: no_ntap: p-tap loop at (1.5, 1.5) is over a deep "
                                 "n-well that has no n-tap loop"]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("decoy", ["inside", "on_edge"])
@pytest.mark.parametrize("crossing", [False, True])
def test_deep_nwell_with_a_second_ntap_loop(order, decoy, crossing):
    # a second n-tap loop over the well must neither pass nor fail the p-tap loop; the one
    # in the p-well comes before the ring in KLayout's order, the one on the edge after it
    sketch = Sketch("two_ntaps")
    ptap = WELL.grow(-1790)
    if crossing:
        ptap = Box(ptap.x0, ptap.y0, WELL.x1 + 1000, ptap.y1)
    second = {"inside": Box(WELL.x0 + 3000, WELL.y0 + 5000, WELL.x0 + 5000, WELL.y0 + 7000),
              "on_edge": Box(WELL.x0 + 3000, WELL.y1 - 10, WELL.x0 + 6000, WELL.y1 + 2000)}[decoy]
    parts = [lambda: deep_well(sketch, WELL, ptap), lambda: sketch.ring("ntap", second)]
    for draw in ordered(parts, order):
        draw()
    findings = sketch.findings()
    assert has(findings, "ring open: two_ntaps: p-tap loop at (1.5, ", "is not inside the n-tap "
               "loop of its deep n-well") == crossing, findings
    if not crossing:
        assert findings == []


def test_ntap_loop_off_the_deep_nwell_does_not_count():
    sketch = Sketch("far_ring")
    deep_well(sketch, WELL, ntap=False)
    sketch.ring("ntap", WELL.grow(2000), nwell=False)
    assert sketch.findings() == ["ring open: far_ring: p-tap loop at (1.5, 1.5) is over a deep "
                                 "n-well that has no n-tap loop"]


@pytest.mark.parametrize("order", ORDERS)
def test_two_deep_nwells_are_judged_apart(order):
    sketch = Sketch("two_wells")
    wells = [WELL, WELL.moved(30000, 0)]
    ptaps = [None, Box(31790, 1790, 51000, 13210)]
    for well, ptap in ordered(list(zip(wells, ptaps)), order):
        deep_well(sketch, well, ptap)
    findings = [line for line in sketch.findings() if "deep n-well" in line]
    assert findings == ["ring open: two_wells: p-tap loop at (31.5, 1.375) is not inside the n-tap "
                        "loop of its deep n-well"]


# built cells
def test_every_built_cell_passes(built):
    paths = [str(built / "gds" / f"{name}.gds") for name in designs.CELLS]
    result = run("ringcheck", *paths)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(":")[1].strip() for line in lines] == list(designs.CELLS)
    assert all(line.startswith("ring ok: ") for line in lines)


@pytest.mark.parametrize("name", list(designs.CELLS))
def test_built_cell_with_a_ring_segment_deleted_fails(built, tmp_path, name):
    layout = kdb.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    cell = layout.top_cell()
    cell.flatten(True)
    shapes = cell.shapes(layout.layer(*LAYERS["tap"]))
    tap = kdb.Region(shapes).merged()

    # cut the right side of the first loop half way up
    first = kdb.Region(next(tap.each()))
    box = first.bbox()
    middle = (box.bottom + box.top) // 2
    tap -= first & kdb.Region(kdb.Box(box.center().x, middle, box.right, middle + 500))
    shapes.clear()
    shapes.insert(tap)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))

    result = run("ringcheck", str(path))
    assert result.returncode == 1, result.stdout + result.stderr
    assert has(result.stdout.splitlines(), f"ring open: {name}: ", "is not closed on tap")


# command line
def test_cli_prints_findings_and_fails(tmp_path):
    good = Sketch("good")
    good.ring("ptap", INNER)
    good.fet("nfet", 1000, 1000)
    bad = Sketch("bad")
    bad.fet("nfet", 0, 0)
    result = run("ringcheck", str(good.write(tmp_path / "good.gds")),
                 str(bad.write(tmp_path / "bad.gds")))
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "ring ok: good: 1 loop, 1 device region",
        "device outside ring: bad: nfet at (0.425, 0) is in no p-tap loop"]


def test_cli_reads_a_hierarchical_cell(tmp_path):
    sketch = Sketch("parent").child("row", 2000, 3000)
    sketch.ring("ntap", INNER)
    sketch.fet("pfet", 1000, 1000)
    result = run("ringcheck", str(sketch.write(tmp_path / "parent.gds")))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == "ring ok: parent: 1 loop, 1 device region\n"


def test_cli_missing_file(tmp_path):
    rejected(run("ringcheck", str(tmp_path / "absent.gds")), "absent.gds")


def test_cli_text_in_place_of_gds(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a stream\n")
    rejected(run("ringcheck", str(path)), "text.gds", "not a GDSII stream")


def test_cli_garbled_gds(tmp_path):
    sketch = Sketch("garbled")
    sketch.ring("ptap", INNER)
    path = sketch.write(tmp_path / "garbled.gds")
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    rejected(run("ringcheck", str(path)), "garbled.gds", "unreadable GDS")


def test_cli_gds_without_cells(tmp_path):
    layout = kdb.Layout()
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    rejected(run("ringcheck", str(path)), "top cells are none, not exactly one")


def test_cli_gds_with_two_top_cells(tmp_path):
    sketch = Sketch("first")
    sketch.ring("ptap", INNER)
    sketch.layout.create_cell("second")
    rejected(run("ringcheck", str(sketch.write(tmp_path / "two.gds"))),
            "top cells are", "first", "second", "not exactly one")


def test_cli_bad_file_after_a_good_one_gives_no_verdict(tmp_path):
    sketch = Sketch("good")
    sketch.ring("ptap", INNER)
    good = sketch.write(tmp_path / "good.gds")
    rejected(run("ringcheck", str(good), str(tmp_path / "absent.gds")), "absent.gds")
