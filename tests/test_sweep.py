"""The sweep bench's staircase, its 10 mV refinement and its refusals."""

import sys

import pytest

from louver import LouverError

from tests.shared import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import sweep  # noqa: E402


def test_short_staircase_ends_on_both_limits():
    steps = sweep.staircase(0.30, 1.05, 0.075)
    assert len(steps) == 11
    assert steps[0] == 0.30 and steps[-1] == 1.05
    assert sweep.staircase(0.30, 1.05, 0.05)[1] == 0.35


def test_staircase_refuses_a_partial_step():
    with pytest.raises(SystemExit, match="whole number"):
        sweep.staircase(0.30, 1.05, 0.07)


@pytest.mark.parametrize("duties, fine", [
    ((0.79, 1.0), 7),               # into the band from below
    ((1.0, 0.79), 7),               # the same interval with the duty falling
    ((0.80, 0.85), 7),              # on the band's lower edge
    ((0.5, 0.7999), 0),             # below the band
    ((1.0, 1.0), 0),                # both at 1
    ((1 - 1e-12, 1.0), 0),          # 1 within rounding
    ((0.95, 1 - 1e-12), 7),
])
def test_refinement_fills_intervals_that_reach_the_band(duties, fine):
    points = [(0.825, duties[0], 0.0), (0.9, duties[1], 0.0)]
    found = sweep.refine(points)
    assert len(found) == fine
    if fine:
        assert found[0] == 0.835 and found[-1] == 0.895


def test_refinement_keeps_to_its_own_intervals():
    points = [(0.3, 0.2, 0.0), (0.375, 0.5, 0.0), (0.45, 0.9, 0.0), (0.525, 1.0, 0.0)]
    assert sweep.refine(points) == pytest.approx([0.385 + 0.01 * i for i in range(7)]
                                                 + [0.46 + 0.01 * i for i in range(7)])


@pytest.mark.parametrize("name, value, says", [
    ("VDD", None, "SIGNOFF_VDD is not set"),
    ("VDD", "1.5V", "not a number"),
])
def test_settings_missing_or_garbled(monkeypatch, name, value, says):
    monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    if value is not None:
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(SystemExit, match=says):
        sweep.number(name)


def test_unknown_form_is_refused(monkeypatch):
    with pytest.raises(SystemExit, match="form"):
        sweep.main(["--cell", "rrg_core", "--form", "long"])


# the deck's nodes in the cell's own port order

def write_netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_ports_follow_the_subcircuit_and_hold_en_high(tmp_path):
    netlist = write_netlist(tmp_path, ".subckt other A B\n.ends\n"
                            ".subckt rrg_core VEA CLKP EN PWM\n+ RAMP READY VDD VSS\n.ends\n")
    assert sweep.port_nodes(netlist, "rrg_core") == "vea clkp vdd pwm ramp ready vdd 0"


def test_ports_in_another_order_and_without_en(tmp_path):
    netlist = write_netlist(tmp_path, ".SUBCKT rrg_core vss vdd ready ramp pwm clkp vea\n.ENDS\n")
    assert sweep.port_nodes(netlist, "rrg_core") == "0 vdd ready ramp pwm clkp vea"


@pytest.mark.parametrize("text, says", [
    (".subckt rrg_core VEA CLKP PWM RAMP VDD VSS SW_T\n.ends\n", "does not drive: SW_T"),
    (".subckt rrg_core VEA CLKP PWM READY VDD VSS\n.ends\n", "lacks the ports RAMP"),
    (".subckt rrg_core_cap TOP BOT\n.ends\n", "no .subckt rrg_core"),
])
def test_ports_refused(tmp_path, text, says):
    with pytest.raises(SystemExit, match=says):
        sweep.port_nodes(write_netlist(tmp_path, text), "rrg_core")


def test_ports_of_a_missing_netlist(tmp_path):
    with pytest.raises(SystemExit, match="cannot read the netlist"):
        sweep.port_nodes(tmp_path / "none.spice", "rrg_core")


# the merged copy the decks include

FINGERS = "".join(f"XM{n} d g s b sky130_fd_pr__pfet_01v8_lvt w=8 l=1\n" for n in range(3))


def test_decks_include_a_merged_copy(monkeypatch, tmp_path, capsys):
    source = write_netlist(tmp_path, ".subckt rrg_core VEA CLKP EN PWM RAMP READY VDD VSS\n"
                           + FINGERS + ".ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(source))
    folder = tmp_path / "run"
    folder.mkdir()
    merged = sweep.netlist(folder)
    assert merged.parent == folder and merged != source
    text = merged.read_text()
    assert "XM0 d g s b sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=3 mult=3" in text
    assert "XM1" not in text
    assert "3 transistors as 1 instances" in capsys.readouterr().out
    assert sweep.port_nodes(merged, "rrg_core") == "vea clkp vdd pwm ramp ready vdd 0"


def test_a_missing_or_garbled_netlist_stops_the_bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(SystemExit, match="cannot read the netlist"):
        sweep.netlist(tmp_path)
    garbled = write_netlist(tmp_path, ".subckt rrg_core A B\nXM0 d g s sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(garbled))
    with pytest.raises(LouverError, match="netlist line 2"):
        sweep.netlist(tmp_path)


# the capacitance on RAMP for the duty model

def test_capacitances_read_one_value_a_bias():
    output = "".join(f"cap_f = {1.2e-12 + index * 1e-15:.6e}\n" for index in range(9))
    assert sweep.capacitances(output) == pytest.approx([1.2e-12 + i * 1e-15 for i in range(9)], abs=0)


@pytest.mark.parametrize("output", ["", "cap_f = 1.2e-12\n" * 8, "cap_f = 1.2e-12\n" * 10])
def test_capacitances_missing_or_extra_fail(output):
    with pytest.raises(SystemExit, match="printed"):
        sweep.capacitances(output)


# the simulator settings

@pytest.mark.parametrize("max_step, reltol", [(0.0, 1e-4), (1e-9, 0.0), (1e-9, 1.0)])
def test_settings_refused(max_step, reltol, tmp_path):
    with pytest.raises(SystemExit, match="are not settings"):
        sweep.run_deck([0.3], "coarse", "rrg_core", 1, 1, tmp_path, max_step, reltol)
