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
                            "build/fits/rrg_core_extracted.spice")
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

    # slope at the threshold, then the crossing along the square root of it, between the
    # fast point and the balance point below V_R
    column = math.floor(fit["vth"] / rrg.RAMP_STEP)
    speed = (currents[column] + currents[column + 1]) / 2 / fit["cap"]
    (fast, fast_level), (below, below_level) = fit["crossing"][:2]
    assert below < speed < fast
    share = (math.sqrt(speed) - math.sqrt(fast)) / (math.sqrt(below) - math.sqrt(fast))
    level = fast_level + share * (below_level - fast_level)

    # the lag between the same two points, straight in 1/I, and the ramp at the current
    # halfway up it
    (fast_current, fast_lag), (below_current, below_lag) = fit["lags"][:2]
    current = speed * fit["cap"]
    share = (1 / current - 1 / fast_current) / (1 / below_current - 1 / fast_current)
    lag = fast_lag + share * (below_lag - fast_lag)
    middle = currents[round(level / 2 / rrg.RAMP_STEP)]
    by_hand = (2e-9 + lag + fit["cap"] * level / middle) / PERIOD
    assert rrg.duty("tt", 0.45) == pytest.approx(by_hand, rel=0.01)


# Signoff's sweep of the extracted core at tt, V_EA (V) and duty, from signoff sim
# signoff/controller.toml sweep on the core with the cascode on the fold's output
EXTRACTED_TT = [(0.300, 0.1735), (0.375, 0.1779), (0.450, 0.1898), (0.525, 0.2238),
                (0.600, 0.4066), (0.675, 0.6333), (0.685, 0.6821), (0.695, 0.7392),
                (0.705, 0.8048), (0.715, 0.8804), (0.725, 0.9697), (0.735, 1.0),
                (0.750, 1.0)]


def test_model_follows_the_extracted_sweep_at_tt():
    assert rrg.model_error_pct(EXTRACTED_TT) < 15


# Capacitance and crossing terms

# MIM plates alone by setting (F), by hand from the kit's area and growth parameters
# for the eight 7.2 by 7.2 um plates of C_R
PLATES = {"nominal": 0.86436e-12, "high": 0.98883e-12, "low": 0.74952e-12}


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
    fixed = (2e-9 + rrg.lag(fit, 0.45)) / PERIOD
    ramp = rrg.duty("tt", 0.45) - fixed
    scaled(monkeypatch, cap=2 * fit["cap"], crossing=tuple(
        (speed / 2, level) for speed, level in fit["crossing"]))
    assert rrg.duty("tt", 0.45) - fixed == pytest.approx(2 * ramp)
    scaled(monkeypatch, cap=2 * fit["cap"])
    assert rrg.model_error_pct(EXTRACTED_TT) > 50


def test_crossing_is_a_gate_delay_past_the_threshold():
    for name in rrg.CORNERS:
        fit = rrg.table(name)
        speeds = [speed for speed, _ in fit["crossing"]]
        assert speeds == sorted(speeds, reverse=True), name
        for speed, level in fit["crossing"]:
            assert fit["vth"] < level < fit["vth"] + 0.45, name
            assert 0.5e-9 < (level - fit["vth"]) / speed < 12e-9, name
        # the lag holds the switch's closing and the charging mirror's turn-on
        assert all(abs(lag) < 8e-9 for _, lag in fit["lags"]), name


def test_lags_are_the_transients_at_every_corner():
    for name in rrg.CORNERS:
        fit = rrg.table(name)
        assert len(fit["lags"]) == len(fit["transients"]) in (2, 3, 4, 5), name
        for (current, lag), (speed, _, measured, low) in zip(fit["lags"], fit["transients"]):
            assert 0 < low < PERIOD, name
            assert current == pytest.approx(speed * fit["cap"], rel=1e-4), name
            assert lag == pytest.approx(measured, rel=1e-4), name


def test_halved_crossing_misses_the_extracted_sweep(monkeypatch):
    fit = rrg.table("tt")
    scaled(monkeypatch, crossing=tuple((speed, level / 2) for speed, level in fit["crossing"]))
    assert rrg.model_error_pct(EXTRACTED_TT) > 30


def test_duty_rises_with_vea_and_stops_at_one():
    duties = [rrg.duty("tt", 0.30 + 0.025 * index) for index in range(31)]
    assert all(later >= earlier for earlier, later in zip(duties, duties[1:]))
    assert duties[-1] == 1.0


def test_gain_is_the_slope_of_the_duty():
    slope = (rrg.duty("ss", 0.61) - rrg.duty("ss", 0.59)) / 0.02
    assert rrg.gain("ss", 0.60, step=0.01) == pytest.approx(slope, rel=1e-9)
    assert rrg.gain("ss", 0.60) == pytest.approx(slope, rel=0.03)


# The lag and Eq. 4

def flat(monkeypatch, ramp_ns, lags=None):
    """A table whose charging current is 20 uA everywhere on 1 pF, so the ramp to a 0.6 V
    crossing takes 30 ns, with a fixed lag making the ramp `ramp_ns` in all, or `lags`."""
    columns = round(rrg.RAMP_TOP / rrg.RAMP_STEP) + 1
    lag = (ramp_ns - 30) * 1e-9
    fit = {"charge": tuple((20e-6,) * columns for _ in range(5)), "cap": 1e-12, "vth": 0.5,
           "crossing": ((4e7, 0.6), (1e7, 0.6)),
           "lags": lags or ((40e-6, lag), (20e-6, lag), (10e-6, lag))}
    monkeypatch.setattr(rrg, "table", lambda corner: fit)
    return fit


@pytest.mark.parametrize("current, expected", [
    (40e-6, 1e-9), (20e-6, 2e-9), (10e-6, 6e-9),
    # halfway in 1/I between the points, not in I
    (1 / (0.5 / 40e-6 + 0.5 / 20e-6), 1.5e-9), (1 / (0.5 / 20e-6 + 0.5 / 10e-6), 4e-9),
    # straight beyond the outer points
    (80e-6, 0.5e-9), (5e-6, 14e-9)])
def test_lag_is_straight_in_one_over_the_current(monkeypatch, current, expected):
    fit = flat(monkeypatch, 30, ((40e-6, 1e-9), (20e-6, 2e-9), (10e-6, 6e-9)))
    fit["charge"] = tuple((current,) * len(row) for row in fit["charge"])
    assert rrg.lag(fit, 0.25) == pytest.approx(expected)


def test_duty_is_eq4_with_the_lag(monkeypatch):
    flat(monkeypatch, 20)
    assert rrg.duty("tt", 0.25) == pytest.approx(22e-9 / PERIOD)
    # a doubled mirror halves the ramp but not the fold's current that sets the lag
    assert rrg.duty("tt", 0.25, ratio=2.0) == pytest.approx(7e-9 / PERIOD)


@pytest.mark.parametrize("ramp_ns, expected", [(31.0, 33e-9 / PERIOD), (32.0, 1.0),
                                               (40.0, 1.0)])
def test_duty_stops_at_one(monkeypatch, ramp_ns, expected):
    flat(monkeypatch, ramp_ns)
    assert rrg.duty("tt", 0.25) == pytest.approx(expected)


def test_fits_keep_the_transients_lags_fastest_first():
    points = [(1.4e8, 0.8, -1e-9, 27e-9), (3e7, 0.6, 2.5e-9, 7e-9), (2e7, 0.6, 3e-9, 2e-9)]
    found = fits.lags(points, 1e-12, "test")
    expected = [(1.4e-4, -1e-9), (3e-5, 2.5e-9), (2e-5, 3e-9)]
    assert [pair for pair in found] == [pytest.approx(pair) for pair in expected]


def test_fits_refuse_one_point_or_currents_out_of_order():
    points = [(1.4e8, 0.8, -1e-9, 27e-9), (3e7, 0.6, 2.5e-9, 7e-9), (2e7, 0.6, 3e-9, 2e-9)]
    with pytest.raises(SystemExit, match="1 transient points"):
        fits.lags(points[:1], 1e-12, "test")
    assert len(fits.lags(points[:2], 1e-12, "test")) == 2
    with pytest.raises(SystemExit, match="do not fall"):
        fits.lags([points[0], points[2], points[1]], 1e-12, "test")
    with pytest.raises(SystemExit, match="do not fall"):
        fits.lags([points[0], points[1], points[1]], 1e-12, "test")


def test_fits_take_up_to_five_points():
    points = [(float(speed), 0.7, 0.0, 1e-9) for speed in (6e8, 5e8, 4e8, 3e8, 2e8, 1e8)]
    assert len(fits.lags(points[:5], 1e-12, "test")) == 5
    with pytest.raises(SystemExit, match="6 transient points, not 2 to 5"):
        fits.lags(points, 1e-12, "test")


def run_points(monkeypatch, lower, upper):
    """V_EA of the points that transient_points keeps, with a fast point at 150 mV/ns, the
    slow point at 30 and the top at 20, and the balance points at `lower` and `upper`
    (None: PWM stays high through the period there)."""
    slopes = {"fast": 1.5e8, "balance -0.05": lower, "balance +0.025": upper,
              "slow 0.5": 3e7, "top 0.95": 2e7}
    monkeypatch.setattr(fits, "slow_vea", lambda name, fit, duty: 0.7)
    monkeypatch.setattr(fits, "vea_at", lambda name, fit, target: 0.72)
    monkeypatch.setattr(fits, "transient", lambda name, netlist, fit, vea, label: (
        None if slopes[label] is None else (slopes[label], 0.7, vea, 1e-9)))
    return [point[2] for point in fits.transient_points("tt", Path("none"), {})]


def test_balance_points_sit_either_side_of_v_r_between_fast_and_slow(monkeypatch):
    found = run_points(monkeypatch, 1e8, 7e7)
    assert found == pytest.approx([0.30, 0.55, 0.625, 0.70, 0.72])


@pytest.mark.parametrize("lower, upper, kept", [(1.6e8, 7e7, [0.625]), (1e8, 2.9e7, [0.55]),
                                                (None, 7e7, [0.625]), (1e8, None, [0.55])])
def test_balance_points_outside_fast_and_slow_are_dropped(monkeypatch, lower, upper, kept):
    found = run_points(monkeypatch, lower, upper)
    assert found == pytest.approx([0.30] + kept + [0.70, 0.72])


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


# The capacitance on RAMP of the netlist under test

def test_ramp_capacitance_drops_the_biases_near_the_threshold():
    caps = [1.0e-12] * 9
    caps[4] = 5e-12          # 0.5 V, within 0.1 V of a 0.52 V threshold
    assert rrg.ramp_capacitance(caps, 0.52) == pytest.approx(1.0e-12, abs=0)
    caps[5] = 5e-12          # 0.6 V lies 0.08 V away, and is dropped too
    assert rrg.ramp_capacitance(caps, 0.52) == pytest.approx(1.0e-12, abs=0)
    assert rrg.ramp_capacitance([1e-12] * 8 + [2e-12], 0.52) == pytest.approx(8 / 7 * 1e-12, abs=0)


@pytest.mark.parametrize("caps, says", [([1e-12] * 8, "8 capacitance runs"),
                                        ([1e-12] * 8 + [-1e-13], "gave"),
                                        ([1e-12] * 8 + [math.nan], "gave")])
def test_ramp_capacitance_refusals(caps, says):
    with pytest.raises(LouverError, match=says):
        rrg.ramp_capacitance(caps, 0.52)


def test_duty_with_another_capacitance_is_the_table_with_it(monkeypatch):
    fit = rrg.table("tt")
    # the schematic's RAMP carries less than the extracted netlist of the tables
    smaller = 0.85 * fit["cap"]
    given = rrg.duty("tt", 0.6, cap=smaller)
    scaled(monkeypatch, cap=smaller)
    assert given == rrg.duty("tt", 0.6)
    assert given < rrg.duty("tt", 0.6, cap=fit["cap"])


@pytest.mark.parametrize("cap", [0.0, -1e-12, math.inf])
def test_duty_refuses_a_bad_capacitance(cap):
    with pytest.raises(LouverError, match="cap"):
        rrg.duty("tt", 0.6, cap=cap)


# The fits' check of the tables against the points between them

def half_grid(value=20e-6):
    """A flat charging current on the decks' grid of half the tables' steps, and its table."""
    vea = [rrg.VEA_BOTTOM + index * rrg.VEA_STEP / 2 for index in range(9)]
    ramp = [index * rrg.RAMP_STEP / 2 for index in range(5)]
    charge = [[value] * len(ramp) for _ in vea]
    return vea, ramp, charge, {"charge": [row[::2] for row in charge[::2]]}


@pytest.mark.parametrize("share, caught", [(0.0099, False), (0.0101, True)])
def test_interpolation_error_just_past_its_limit(share, caught):
    vea, ramp, charge, table = half_grid()
    charge[3][1] = 20e-6 / (1 + share)
    worst, where = fits.interpolation_error(table, vea, ramp, charge)
    assert (worst > fits.MATCH_LIMIT) == caught
    assert where == (pytest.approx(vea[3]), pytest.approx(ramp[1]))


def test_interpolation_error_takes_the_worst_in_either_order():
    vea, ramp, charge, table = half_grid()
    charge[1][1], charge[5][3] = 20e-6 / 1.02, 20e-6 / 1.03
    assert fits.interpolation_error(table, vea, ramp, charge)[1] == (
        pytest.approx(vea[5]), pytest.approx(ramp[3]))
    charge[1][1], charge[5][3] = 20e-6 / 1.03, 20e-6 / 1.02
    assert fits.interpolation_error(table, vea, ramp, charge)[1] == (
        pytest.approx(vea[1]), pytest.approx(ramp[1]))


def test_interpolation_error_leaves_currents_under_the_floor():
    vea, ramp, charge, table = half_grid(0.9 * fits.MATCH_FLOOR)
    charge[3][1] = 0.9 * fits.MATCH_FLOOR / 1.05
    assert fits.interpolation_error(table, vea, ramp, charge)[0] == 0.0
