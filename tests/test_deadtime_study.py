"""The dead-time study's stimulus, port order, sample header and verdicts."""

import sys
from pathlib import Path

import pytest

from tests.shared import ROOT

sys.path.insert(0, str(ROOT / "tools"))

import deadtime  # noqa: E402

NS = 1e-9
KIT = Path("/opt/pdk/sky130A")


def test_pulses_rise_each_period_and_last_their_high_time():
    words = deadtime.pwm_corners(1.5, (1.5, 31.8)).split()
    points = [(float(time), float(volts)) for time, volts in zip(words[::2], words[1::2])]
    assert points[0] == (0.0, 0.0)
    rises = [time for (time, volts), (_, before) in zip(points[1:], points) if volts > before]
    falls = [time for (time, volts), (_, before) in zip(points[1:], points) if volts < before]
    assert rises == pytest.approx([deadtime.PERIOD + deadtime.EDGE, 2 * deadtime.PERIOD + deadtime.EDGE],
                                  abs=1e-15)
    widths = [fall - rise for rise, fall in zip(rises, falls)]
    assert widths == pytest.approx([1.5 * NS, 31.8 * NS], abs=1e-15)


@pytest.mark.parametrize("high", [0.0, 33.2, -1.0])
def test_a_pulse_that_does_not_fit_fails(high):
    with pytest.raises(SystemExit, match="does not fit"):
        deadtime.pwm_corners(1.5, (high,))


def test_ports_follow_the_subcircuit():
    text = ".subckt rrg_deadtime VSS VDD SW_B SW_T READY EN PWM\n.ends\n"
    assert deadtime.ports(text) == "0 vdd sw_b sw_t ready en pwm"


@pytest.mark.parametrize("text, says", [
    (".subckt rrg_deadtime PWM EN SW_T SW_B VDD VSS\n.ends\n", "has the ports"),
    (".subckt rrg_deadtime PWM EN READY SW_T SW_B VDD VSS CLKP\n.ends\n", "has the ports"),
    (".subckt rrg_core VEA CLKP EN PWM RAMP VDD VSS\n.ends\n", "no .subckt rrg_deadtime"),
])
def test_ports_refused(text, says):
    with pytest.raises(SystemExit, match=says):
        deadtime.ports(text)


def test_a_sample_turns_mismatch_on_with_its_own_seed():
    point = deadtime.CORNERS[0]
    nominal = deadtime.header(point, KIT, None)
    sample = deadtime.header(point, KIT, 7)
    assert ".param MC_MM_SWITCH=0" in nominal and ".option seed=1" in nominal
    assert ".param MC_MM_SWITCH=1" in sample and ".option seed=7" in sample
    assert "MC_MM_SWITCH=0" not in sample


def found(rise, fall, overlap):
    return {"dead_rise": rise * NS, "dead_fall": fall * NS, "overlap": overlap * NS}


@pytest.mark.parametrize("figures, expected", [
    (found(0.999, 2.0, 0.0), ["dead_rise"]),
    (found(2.0, 4.001, 0.0), ["dead_fall"]),
    (found(1.001, 3.999, 0.0), []),
    (found(2.0, 2.0, 0.001), ["overlap"]),
    (found(4.001, 0.999, 0.001), ["dead_rise", "dead_fall", "overlap"]),
])
def test_misses_just_past_each_bound(figures, expected):
    assert deadtime.misses(figures) == expected


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        deadtime.main([str(tmp_path / "none.spice")])
