"""The ramp core's duty model on its committed tables, against the limits, by hand and
against the extracted sweep."""

import math
import sys
from pathlib import Path

import pytest

from louver import LouverError, rrg

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import fits  # noqa: E402

THREE = ("tt", "ss", "ff")
PERIOD = 1 / 30e6


def test_table_says_it_is_generated_and_from_what():
    first = (ROOT / "louver" / "rrg_fits.py").read_text().splitlines()[0]
    assert first.startswith("# Written by tools/fits.py from "
                            "build/signoff/controller.sim.sweep/spec/sweep/tt/cells.spice")
    assert "Do not edit by hand" in first


def test_every_corner_has_its_table():
    for name in rrg.CORNERS:
        assert rrg.table(name)["corner"][0] == rrg.CORNERS[name].process


# Limits at the three corners

def test_duty_low_and_high_hold_at_three_corners():
    assert rrg.feasible(THREE) == []


@pytest.mark.parametrize("corner", THREE)
def test_low_just_under_the_prediction_fails(corner):
    predicted = rrg.duty(corner, 0.30)
    assert rrg.feasible((corner,), low=predicted + 0.001) == []
    found = rrg.feasible((corner,), low=predicted - 0.001)
    assert len(found) == 1 and found[0].startswith(f"{corner}: duty_low fails")


def test_high_just_above_the_prediction_fails_at_ff():
    # the top of the range gives a duty of 1, so the bound is tried lower down
    predicted = rrg.duty("ff", 0.70)
    assert predicted < 1
    assert rrg.feasible(("ff",), vea_hi=0.70, high=predicted - 0.001) == []
    found = rrg.feasible(("ff",), vea_hi=0.70, high=predicted + 0.001)
    assert len(found) == 1 and found[0].startswith("ff: duty_high fails")


def test_doubled_ratio_breaks_duty_high_nowhere():
    assert [rrg.duty(corner, 1.05, ratio=2.0) for corner in THREE] == [1.0, 1.0, 1.0]
    assert rrg.feasible(THREE, ratio=2.0) == []


# Duty against a hand calculation and the extracted sweep

def test_duty_matches_hand_calculation_at_tt():
    fit = rrg.table("tt")
    row = round((0.45 - rrg.VEA_BOTTOM) / rrg.VEA_STEP)
    currents = fit["charge"][row]

    # slope at the threshold, then the crossing and the lag along the square root of it
    column = math.floor(fit["vth"] / rrg.RAMP_STEP)
    speed = (currents[column] + currents[column + 1]) / 2 / fit["cap"]
    (fast, fast_level, fast_lag), (slow, slow_level, slow_lag) = fit["crossing"]
    share = (math.sqrt(speed) - math.sqrt(fast)) / (math.sqrt(slow) - math.sqrt(fast))
    level = fast_level + share * (slow_level - fast_level)
    lag = fast_lag + share * (slow_lag - fast_lag)

    # ramp at the current halfway up it
    middle = currents[round(level / 2 / rrg.RAMP_STEP)]
    by_hand = (2e-9 + lag + fit["cap"] * level / middle) / PERIOD
    assert rrg.duty("tt", 0.45) == pytest.approx(by_hand, rel=0.01)


# Signoff's sweep of the extracted core at tt, V_EA (V) and duty
EXTRACTED_TT = [(0.300, 0.1644), (0.375, 0.1726), (0.450, 0.1922), (0.525, 0.2376),
                (0.600, 0.3414), (0.675, 0.6002), (0.685, 0.6573), (0.695, 0.7262),
                (0.705, 0.8082), (0.715, 1.0)]


def test_model_follows_the_extracted_sweep_at_tt():
    assert rrg.model_error_pct(EXTRACTED_TT) < 8


# Capacitance and crossing terms

# MIM plates alone by setting (F), by hand from the kit's area and growth parameters
PLATES = {"nominal": 1.08045e-12, "high": 1.23604e-12, "low": 0.93690e-12}


def scaled(monkeypatch, **changes):
    """Serve the tt table with some of its terms changed."""
    fit = dict(rrg.table("tt"), **changes)
    monkeypatch.setattr(rrg, "table", lambda corner: fit)
    return fit


def test_capacitance_is_the_plates_and_a_little_more():
    for name, corner in rrg.CORNERS.items():
        # the inverter's gate, the drains on RAMP and the wiring add about 0.2 pF
        assert PLATES[corner.cap] < rrg.table(name)["cap"] < PLATES[corner.cap] + 0.25e-12, name


def test_doubled_capacitance_doubles_the_ramp(monkeypatch):
    fit = rrg.table("tt")
    lag = rrg.crossing(fit, rrg.slope(fit, 0.45))[1]
    ramp = rrg.duty("tt", 0.45) - (2e-9 + lag) / PERIOD
    scaled(monkeypatch, cap=2 * fit["cap"], crossing=tuple(
        (speed / 2, level, lag) for speed, level, lag in fit["crossing"]))
    assert rrg.duty("tt", 0.45) - (2e-9 + lag) / PERIOD == pytest.approx(2 * ramp)
    assert rrg.model_error_pct(EXTRACTED_TT) > 50


def test_crossing_is_a_gate_delay_past_the_threshold():
    for name in rrg.CORNERS:
        fit = rrg.table(name)
        for speed, level, lag in fit["crossing"]:
            assert fit["vth"] < level < fit["vth"] + 0.45, name
            assert 0.5e-9 < (level - fit["vth"]) / speed < 8e-9, name
            # the lag also holds PWM's late rise after the clock pulse, up to 4.6 ns
            assert abs(lag) < 5e-9, name


def test_halved_crossing_misses_the_extracted_sweep(monkeypatch):
    fit = rrg.table("tt")
    scaled(monkeypatch, crossing=tuple((speed, level / 2, lag)
                                       for speed, level, lag in fit["crossing"]))
    assert rrg.model_error_pct(EXTRACTED_TT) > 30


def test_duty_rises_with_vea_and_stops_at_one():
    duties = [rrg.duty("tt", 0.30 + 0.025 * index) for index in range(31)]
    assert all(later >= earlier for earlier, later in zip(duties, duties[1:]))
    assert duties[-1] == 1.0


def test_gain_is_the_slope_of_the_duty():
    slope = (rrg.duty("ss", 0.61) - rrg.duty("ss", 0.59)) / 0.02
    assert rrg.gain("ss", 0.60) == pytest.approx(slope, rel=0.01)


# Refusals

@pytest.mark.parametrize("corner, vea", [("tt", 0.19), ("tt", 1.51), ("ss", 1.40),
                                         ("tt", math.nan)])
def test_vea_outside_the_table_refused(corner, vea):
    with pytest.raises(LouverError, match="vea"):
        rrg.duty(corner, vea)


def test_gain_at_the_table_edge_refused():
    with pytest.raises(LouverError, match="vea"):
        rrg.gain("tt", 0.2)


def test_unknown_corner_refused():
    with pytest.raises(LouverError, match="corner"):
        rrg.duty("hh", 0.5)


# Model error against simulated points

def off_by(vea, error):
    """A simulated duty that the model misses by exactly `error`."""
    return (vea, rrg.duty("tt", vea) / (1 + error))


def test_model_error_takes_the_largest_in_either_order():
    points = [off_by(0.30, 0.02), off_by(0.60, 0.07)]
    assert rrg.model_error_pct(points) == pytest.approx(7.0)
    assert rrg.model_error_pct(points[::-1]) == pytest.approx(7.0)
    swapped = [off_by(0.30, 0.07), off_by(0.60, 0.02)]
    assert rrg.model_error_pct(swapped) == pytest.approx(7.0)


def test_model_error_skips_points_at_one():
    assert rrg.model_error_pct([off_by(0.45, 0.03), (0.30, 1.0)]) == pytest.approx(3.0)


@pytest.mark.parametrize("points", [[], [(0.30, 1.0), (1.05, 1.0)], [(0.30, math.nan)],
                                    [(math.nan, 0.2)]])
def test_model_error_refused(points):
    with pytest.raises(LouverError, match="points"):
        rrg.model_error_pct(points)


# Readers of tools/fits.py

def test_fits_refuses_an_unparsed_line():
    with pytest.raises(SystemExit, match="unparsed line"):
        fits.columns("v-sweep i(Vramp)\n0.1 2e-6\n0.2 nan\n", 2, "test")


def test_fits_refuses_a_netlist_without_the_core(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt rrg_core_cap TOP BOT\n.ends rrg_core_cap\n")
    with pytest.raises(SystemExit, match="does not define the subcircuit rrg_core"):
        fits.main(["--netlist", str(netlist), "--out", str(tmp_path / "fits.py")])


def test_fits_refuses_an_output_that_never_crosses():
    with pytest.raises(SystemExit, match="never crosses"):
        fits.crossing([0.0, 0.5, 1.0], [1.5, 1.4, 1.3], 0.75, "test")


def test_fits_refuses_no_workers(tmp_path):
    with pytest.raises(SystemExit, match="--workers 0"):
        fits.main(["--workers", "0", "--out", str(tmp_path / "fits.py")])


def test_fits_holds_leakage_at_its_floor():
    held = fits.hold_leakage([[2e-4, 1e-4], [3e-6, -4e-12], [0.0, 5e-13]], "test")
    assert held == [[2e-4, 1e-4], [3e-6, fits.LEAK], [fits.LEAK, fits.LEAK]]


@pytest.mark.parametrize("bottom", [[2e-4, 0.0], [-1e-9, 2e-4]])
def test_fits_refuses_a_bottom_row_that_does_not_charge(bottom):
    with pytest.raises(SystemExit, match="no charging current at V_EA"):
        fits.hold_leakage([bottom, [1e-6, 1e-6]], "test")
