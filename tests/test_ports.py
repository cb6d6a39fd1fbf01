"""Port order of the subcircuit against the LEF pins."""

from pathlib import Path

import pytest

import designs
from louver import LouverError, cli, ports

CASES = Path(__file__).parent / "cases" / "ports"
SPICE = CASES / "demo_amp.spice"
ORDER = ("INP", "INN", "OUT", "VDD", "VSS")


@pytest.mark.parametrize("name", list(designs.CELLS))
def test_built_cell_passes(built, name):
    order = ports.check(name, built / "spice" / f"{name}.spice", built / "lef" / f"{name}.lef")
    assert order == designs.CELLS[name].ports


def test_merged_library_keeps_every_order(built):
    cli.merge(built, list(designs.CELLS))
    for name, cell in designs.CELLS.items():
        assert ports.check(name, built / "louver.spice", built / "louver.lef") == cell.ports


def test_case_with_continuations_passes():
    assert ports.check("demo_amp", SPICE, CASES / "demo_amp.lef") == ORDER


# mismatched orders
@pytest.mark.parametrize("lef, pins", [
    ("demo_amp_swapped.lef", "INN INP OUT VDD VSS"),
    ("demo_amp_short.lef", "INP INN OUT VDD"),
    ("demo_amp_extra.lef", "INP INN OUT VDD VSS BIAS"),
])
def test_mismatch_fails(lef, pins):
    with pytest.raises(LouverError) as error:
        ports.check("demo_amp", SPICE, CASES / lef)
    message = str(error.value)
    assert "demo_amp" in message
    assert "INP INN OUT VDD VSS" in message
    assert f"LEF has {pins}" in message


def test_swap_caught_from_the_subcircuit_side():
    with pytest.raises(LouverError, match="subcircuit has INN INP OUT VDD VSS, LEF has INP INN"):
        ports.check("demo_amp", CASES / "demo_amp_swapped.spice", CASES / "demo_amp.lef")


# missing inputs
def test_missing_spice_fails(tmp_path):
    with pytest.raises(LouverError, match="cannot be read"):
        ports.check("demo_amp", tmp_path / "demo_amp.spice", CASES / "demo_amp.lef")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LouverError, match="cannot be read"):
        ports.check("demo_amp", SPICE, tmp_path / "demo_amp.lef")


def test_other_cell_name_fails():
    with pytest.raises(LouverError, match="no .subckt demo_mixer"):
        ports.subckt_ports(SPICE, "demo_mixer")
    with pytest.raises(LouverError, match="no MACRO demo_mixer"):
        ports.lef_pins(CASES / "demo_amp.lef", "demo_mixer")


def test_prefix_of_a_name_is_not_the_name():
    with pytest.raises(LouverError, match="no .subckt demo_am"):
        ports.subckt_ports(SPICE, "demo_am")
    with pytest.raises(LouverError, match="no MACRO demo_am"):
        ports.lef_pins(CASES / "demo_amp.lef", "demo_am")


# garbled inputs
@pytest.mark.parametrize("lef, reason", [
    ("demo_amp_truncated.lef", "ends inside PIN OUT"),
    ("demo_amp_misclosed.lef", "PIN OUT closes with END OUTP"),
])
def test_garbled_lef_fails(lef, reason):
    with pytest.raises(LouverError, match=reason):
        ports.check("demo_amp", SPICE, CASES / lef)


@pytest.mark.parametrize("spice, reason", [
    ("demo_amp_open.spice", "has no .ends"),
    ("demo_amp_stray.spice", "continuation with no line before it"),
])
def test_garbled_spice_fails(spice, reason):
    with pytest.raises(LouverError, match=reason):
        ports.check("demo_amp", CASES / spice, CASES / "demo_amp.lef")


def test_gds_in_place_of_text_fails(built):
    gds = built / "gds" / "ring_ptap.gds"
    with pytest.raises(LouverError, match="not a text file"):
        ports.subckt_ports(gds, "ring_ptap")
    with pytest.raises(LouverError, match="not a text file"):
        ports.lef_pins(gds, "ring_ptap")


def test_empty_files_fail(tmp_path):
    empty = tmp_path / "empty"
    empty.write_text("")
    with pytest.raises(LouverError, match="no .subckt"):
        ports.subckt_ports(empty, "demo_amp")
    with pytest.raises(LouverError, match="no MACRO"):
        ports.lef_pins(empty, "demo_amp")


def test_subcircuit_without_ports_fails():
    with pytest.raises(LouverError, match="has no ports"):
        ports.subckt_ports(CASES / "demo_amp_bare.spice", "demo_amp")


def test_port_named_twice_fails():
    with pytest.raises(LouverError, match="INP more than once"):
        ports.subckt_ports(CASES / "demo_amp_twice.spice", "demo_amp")


def test_cell_defined_twice_fails(tmp_path):
    spice = tmp_path / "twice.spice"
    spice.write_text(SPICE.read_text() * 2)
    with pytest.raises(LouverError, match="defined 2 times"):
        ports.subckt_ports(spice, "demo_amp")
    lef = tmp_path / "twice.lef"
    lef.write_text((CASES / "demo_amp.lef").read_text() * 2)
    with pytest.raises(LouverError, match="defined 2 times"):
        ports.lef_pins(lef, "demo_amp")
