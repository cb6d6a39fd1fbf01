"""python -m louver refuses missing and garbled inputs with one line and a non-zero exit."""

import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

import designs
from shared import rejected, run

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
CELL = "ring_ptap"
OTHER = "ring_ntap"




@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("built")
    for name in designs.CELLS:
        result = run("build", name, "--out", str(out))
        assert result.returncode == 0, result.stderr
    return out


@pytest.fixture
def out(built, tmp_path):
    return Path(shutil.copytree(built, tmp_path / "build"))


# good runs
def test_list_names_every_cell():
    result = run("list")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == list(designs.CELLS)


def test_merge_and_ports_pass_on_a_good_build(out):
    result = run("merge", "--out", str(out))
    assert result.returncode == 0, result.stderr
    for view in ("spice", "gds", "lef"):
        assert (out / f"louver.{view}").stat().st_size > 0

    result = run("ports", "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        f"{name}: {' '.join(cell.ports)}" for name, cell in designs.CELLS.items()]


# build
def test_build_unknown_cell(tmp_path):
    rejected(run("build", "nfet_w9_l015_f1", "--out", str(tmp_path)), "nfet_w9_l015_f1",
            "not in designs")
    assert not list(tmp_path.iterdir())


def test_build_into_a_file(tmp_path):
    blocker = tmp_path / "build"
    blocker.write_text("")
    rejected(run("build", CELL, "--out", str(blocker)))


# merge
@pytest.mark.parametrize("view", ["spice", "gds", "lef"])
def test_merge_with_a_view_missing(out, view):
    (out / view / f"{OTHER}.{view}").unlink()
    rejected(run("merge", "--out", str(out)), "views missing for", OTHER)
    assert not (out / "louver.gds").exists()


def test_merge_with_text_in_place_of_gds(out):
    (out / "gds" / f"{CELL}.gds").write_text("not a stream\n")
    rejected(run("merge", "--out", str(out)), f"{CELL}.gds", "not a GDSII stream")
    assert not (out / "louver.gds").exists()


def test_merge_with_oasis_in_place_of_gds(out):
    # KLayout reads this as the same cell, whatever the file is called
    path = out / "gds" / f"{CELL}.gds"
    layout = kdb.Layout()
    layout.read(str(path))
    options = kdb.SaveLayoutOptions()
    options.format = "OASIS"
    layout.write(str(path), options)
    rejected(run("merge", "--out", str(out)), "not a GDSII stream")


def test_merge_with_truncated_gds(out):
    path = out / "gds" / f"{CELL}.gds"
    path.write_bytes(path.read_bytes()[:300])
    rejected(run("merge", "--out", str(out)), f"{CELL}.gds", "unreadable GDS")
    assert not (out / "louver.gds").exists()


def test_merge_with_another_cells_gds(out):
    shutil.copy(out / "gds" / f"{OTHER}.gds", out / "gds" / f"{CELL}.gds")
    rejected(run("merge", "--out", str(out)), f"top cells are {OTHER}, not {CELL}")


def test_merge_with_empty_spice(out):
    (out / "spice" / f"{CELL}.spice").write_text("")
    rejected(run("merge", "--out", str(out)), f"no .subckt {CELL}")
    assert not (out / "louver.spice").exists()


def test_merge_with_truncated_lef(out):
    path = out / "lef" / f"{CELL}.lef"
    path.write_text(path.read_text()[:200])
    rejected(run("merge", "--out", str(out)), f"MACRO {CELL} ends inside")
    assert not (out / "louver.lef").exists()


def test_merge_with_swapped_pins(out):
    shutil.copy(CASES / "ports" / "demo_amp_swapped.lef", out / "lef" / f"{CELL}.lef")
    rejected(run("merge", "--out", str(out)), f"no MACRO {CELL}")


# ports
def test_ports_with_lef_missing(out):
    (out / "lef" / f"{OTHER}.lef").unlink()
    rejected(run("ports", "--out", str(out)), f"{OTHER}.lef", "cannot be read")


def test_ports_with_nothing_built(tmp_path):
    rejected(run("ports", "--out", str(tmp_path / "build")), "cannot be read")


def test_ports_with_lef_in_place_of_spice(out):
    shutil.copy(out / "lef" / f"{CELL}.lef", out / "spice" / f"{CELL}.spice")
    rejected(run("ports", "--out", str(out)), f"no .subckt {CELL}")


def test_ports_with_gds_in_place_of_lef(out):
    shutil.copy(out / "gds" / f"{CELL}.gds", out / "lef" / f"{CELL}.lef")
    rejected(run("ports", "--out", str(out)), "not a text file")


def test_ports_with_pins_reordered(out):
    path = out / "lef" / "rrg_mirror.lef"
    text = path.read_text()
    pin_in = text[text.index("  PIN IN\n"):text.index("  END IN\n") + len("  END IN\n")]
    pin_out = text[text.index("  PIN OUT\n"):text.index("  END OUT\n") + len("  END OUT\n")]
    path.write_text(text.replace(pin_in, "@").replace(pin_out, pin_in).replace("@", pin_out))
    rejected(run("ports", "--out", str(out)), "rrg_mirror", "subcircuit has IN OUT S B",
            "LEF has OUT IN S B")


# a designs package that cannot give its cells
@pytest.fixture(params=["raises", "garbled", "missing_module", "no_cells"])
def broken_root(request, tmp_path):
    root = tmp_path / "copy"
    ignore = shutil.ignore_patterns("__pycache__")
    shutil.copytree(ROOT / "louver", root / "louver", ignore=ignore)
    shutil.copytree(ROOT / "designs", root / "designs", ignore=ignore)
    shutil.copy(CASES / "designs" / f"{request.param}.py", root / "designs" / "__init__.py")
    return root


@pytest.mark.parametrize("command", [["list"], ["build", CELL], ["merge"], ["ports"]])
def test_broken_designs(broken_root, command):
    result = run(*command, root=broken_root)
    rejected(result, "designs:")
    assert not result.stdout.strip()
    assert not (broken_root / "build").exists()
