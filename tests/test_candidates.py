"""Transconductor candidates on their committed tables: headroom, supply and ratio at their
bounds, and the worst point picked whatever the order."""

import math
from pathlib import Path

import pytest

from louver import LouverError, rrg

ROOT = Path(__file__).resolve().parents[1]
LEADING = rrg.Candidate("16/0.5x5 rail", "vgs/r", 119, rrg.REFERENCES[1])
COLD = ("tt", "sf_cold_1v35")
FCLK = 30e6


@pytest.fixture(scope="module")
def found():
    return rrg.figures(LEADING, COLD)


def test_table_says_it_is_generated_and_from_what():
    first = (ROOT / "louver" / "pair_fits.py").read_text().splitlines()[0]
    assert first.startswith("# Written by tools/candidates.py from DC runs")
    assert "Do not edit by hand" in first


def test_every_point_has_its_tables():
    fits = rrg.pair_tables()
    for name in rrg.CORNERS:
        assert set(fits.PAIR_NAMES) <= set(fits.PAIRS[name])
        assert set(fits.TAILS[name]) >= {"nominal", "high", "low", "corner"}


# Headroom

@pytest.mark.parametrize("rooms, worst", [
    ({"tt": 0.31, "sf_cold_1v35": 0.05}, ("sf_cold_1v35", 0.05)),
    ({"sf_cold_1v35": 0.31, "tt": 0.05}, ("tt", 0.05)),
])
def test_least_headroom_picks_the_worst_in_either_order(rooms, worst):
    value, point = rrg.least_headroom(rooms)
    assert (point, value) == worst


def test_headroom_just_past_its_bound(found):
    least, point = rrg.least_headroom(found["headroom"])
    assert point == "sf_cold_1v35"

    def room_lines(bound):
        return [line for line in rrg.feasibility(LEADING, COLD, headroom=bound)
                if "across the tail" in line]

    assert room_lines(least - 0.001) == []
    lines = room_lines(least + 0.001)
    assert len(lines) == 1 and lines[0].startswith("sf_cold_1v35:")


# Supply

def test_supply_sum_by_hand():
    # tail 200 uA on for 0.9 - 0.06 of the cycle, 10 pC of gate a cycle, C_R V_th of
    # 1 pC twice a cycle, 50 uA divider, 10 uA bias, 5 uA crowbar for the last 0.1, outputs
    by_hand = (50e-6 + 10e-6 + 200e-6 * 0.84 + 10e-12 * FCLK + 2 * 1e-12 * FCLK
               + 5e-6 * 0.1 + 0.2e-12 * 1.5 * FCLK)
    assert rrg.supply_at(0.9, 200e-6, 10e-12, 1e-12, 0.0, 50e-6, 10e-6, 5e-6, 1.5) == \
        pytest.approx(by_hand, rel=1e-9)
    # at a duty of 1 the tail and the mirror run all the time and nothing switches
    assert rrg.supply_at(1.0, 200e-6, 10e-12, 1e-12, 3e-6, 50e-6, 10e-6, 5e-6, 1.5) == \
        pytest.approx(50e-6 + 10e-6 + 200e-6 + 6e-6, rel=1e-9)


def test_supply_with_the_fold_gated_by_hand():
    # the tail runs all the cycle and its gate never switches; the fold's copy and the
    # charging mirror carry 30 uA each while PWM is high, the clock pulse included
    by_hand = (50e-6 + 10e-6 + 200e-6 + 2 * 30e-6 * 0.9 + 5e-6 * 0.1
               + 0.2e-12 * 1.5 * FCLK)
    assert rrg.supply_at(0.9, 200e-6, 10e-12, 1e-12, 30e-6, 50e-6, 10e-6, 5e-6, 1.5,
                         gating="fold") == pytest.approx(by_hand, rel=1e-9)
    with pytest.raises(LouverError, match="gating"):
        rrg.supply_at(0.9, 200e-6, 10e-12, 1e-12, 0.0, 50e-6, 10e-6, 5e-6, 1.5, gating="pair")


def test_supply_just_below_a_duty_of_one_can_pass_the_ends():
    terms = (350e-6, 0.0, 1.2e-12, 1e-9, 10e-6, 5e-6, 2e-6, 1.5)
    below = rrg.supply_at(0.99, *terms)
    assert below > rrg.supply_at(1.0, *terms)
    assert below > rrg.supply_at(0.85, *terms)


@pytest.mark.parametrize("sums, worst", [
    ({"tt": {0.3: 300e-6, 0.7: 310e-6}, "ff": {0.3: 420e-6, 0.7: 390e-6}},
     (420e-6, "ff", 0.3)),
    ({"ff": {0.3: 300e-6, 0.7: 310e-6}, "tt": {0.7: 390e-6, 0.3: 420e-6}},
     (420e-6, "tt", 0.3)),
])
def test_worst_supply_picks_the_worst_in_either_order(sums, worst):
    assert rrg.worst_supply(sums) == worst


def test_worst_supply_of_no_steps_fails():
    with pytest.raises(LouverError, match="no steps"):
        rrg.worst_supply({"tt": {}})


def test_supply_just_past_its_bound(found):
    peak, point, _ = rrg.worst_supply(found["supply"])

    def supply_lines(limit):
        return [line for line in rrg.feasibility(LEADING, COLD, supply_limit=limit)
                if "supply" in line]

    assert supply_lines(peak * 1.001) == []
    lines = supply_lines(peak * 0.999)
    assert len(lines) == 1 and lines[0].startswith(f"{point}:")


def test_supply_is_summed_over_the_whole_staircase(found):
    for sums in found["supply"].values():
        assert set(rrg.STAIRCASE) <= set(sums)
        assert min(sums) == 0.30 and max(sums) == 1.05


# Ratio of the ramp rates

@pytest.mark.parametrize("lows, highs, worst", [
    ({"tt": 9e7, "ss": 6e7}, {"tt": 1e7, "ff": 2e7}, (3.0, "ss", "ff")),
    ({"ss": 9e7, "tt": 6e7}, {"ff": 1e7, "tt": 2e7}, (3.0, "tt", "tt")),
])
def test_ratio_picks_the_worst_in_either_order(lows, highs, worst):
    value, low, high = rrg.rate_ratio(lows, highs)
    assert value == pytest.approx(worst[0]) and (low, high) == worst[1:]


def test_ratio_floor_is_the_architectures():
    assert rrg.RATIO_FLOOR == pytest.approx((0.85 - 0.06) / (0.30 - 0.06))


def test_ratio_just_past_its_bound(found):
    ratio, _, _ = rrg.rate_ratio(found["lows"], found["highs"])

    def ratio_lines(floor):
        return [line for line in rrg.feasibility(LEADING, COLD, ratio_floor=floor)
                if line.startswith("ratio")]

    assert ratio_lines(ratio * 0.999) == []
    assert len(ratio_lines(ratio * 1.001)) == 1


def test_duty_is_eq4_with_the_reset_time():
    rate = 1 / (0.24 / FCLK)
    assert rrg.duty_of(rate) == pytest.approx(0.30)
    assert rrg.duty_of(rate / 100) == 1.0


# V_R's noise

@pytest.mark.parametrize("sensitivity", [9, 10])
def test_vr_noise_matches_the_architectures_divider(sensitivity):
    # a 36 kohm divider alone gives 24 ps to 29 ps at a pair sensitivity of about 10 per volt
    window = (0.85 - 0.06) / FCLK
    jitter = window * sensitivity * rrg.vr_noise(36e3, 0.0, window, 27)
    assert 24e-12 <= jitter <= 29e-12


def test_vr_noise_of_a_slow_filter_is_kt_over_c():
    window = (0.85 - 0.06) / FCLK
    slow = rrg.vr_noise(1e9, 2.6e-12, window, 27)
    assert slow == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 2.6e-12), rel=0.01)
    assert rrg.vr_noise(36e3, 2.6e-12, window, 27) < rrg.vr_noise(36e3, 0.0, window, 27)


# The doubled-ratio fault and refusals

def test_doubled_ratio_lists_locked_corners_that_still_cross():
    assert rrg.doubled_ratio_breaks({"doubled": {"tt": 1.0, "ss": 1.0, "ff": 0.7,
                                                 "fs_hot_1v65": 0.5}}) == ["ff"]
    assert rrg.doubled_ratio_breaks({"doubled": {"tt": 1.0, "ff": 1.0}}) == []


@pytest.mark.parametrize("candidate, says", [
    (rrg.Candidate("9/9x9", "vgs/r", 10, rrg.REFERENCES[0]), "pair"),
    (rrg.Candidate("16/0.5x5", "zener", 10, rrg.REFERENCES[0]), "generator"),
    (rrg.Candidate("16/0.5x5", "vgs/r", 0, rrg.REFERENCES[0]), "units"),
    (rrg.Candidate("16/0.5x5", "vgs/r", 10, rrg.Reference("half", fraction=0.5)), "fraction"),
    (rrg.Candidate("16/0.5x5", "vgs/r", 10, rrg.REFERENCES[0], fold="3x9/9"), "fold"),
    (rrg.Candidate("16/0.5x5", "vgs/r", 10, rrg.REFERENCES[0], gating="pair"), "gating"),
])
def test_refusals(candidate, says):
    with pytest.raises(LouverError, match=says):
        rrg.figures(candidate, ("tt",))


@pytest.mark.xfail(strict=True, reason="louver:miss:transconductor_tail the review's pair with "
                   "the V_GS/R tail misses the tail's headroom at the cold 1.35 V crossings, "
                   "the ratio and the supply at fs, 125 C and 1.65 V")
def test_leading_candidate_holds_at_every_point():
    assert rrg.feasibility(LEADING) == []


@pytest.mark.xfail(strict=True, reason="louver:miss:transconductor_tail_sized the sized V_GS/R "
                   "tail spreads only 2.05 times, but the pair needs about 300 uA at fs, 125 C "
                   "and 1.35 V, so 426 units of 8/2 um miss the cold headroom and draw about "
                   "800 uA with their gate charge")
def test_sized_candidate_holds_at_every_point():
    sized = rrg.Candidate("16/0.5x5 rail", "vgs/r 8/2", 426, rrg.REFERENCES[1])
    assert rrg.feasibility(sized) == []


# The core as drawn

DRAWN_POINTS = ("fs_hot_1v35", "fs_cold_1v65", "tt")


@pytest.fixture(scope="module")
def drawn():
    return rrg.figures(rrg.DRAWN, DRAWN_POINTS)


def test_drawn_candidate_is_the_drawn_core():
    from designs.rrg import RampCore

    core = RampCore()
    w, l, units, rail = rrg.pair_tables().PAIR_SIZES[rrg.DRAWN.pair]
    assert (core.pair.w * 2, core.pair.l, core.pair.units, rail) == (w, l, units, "rail")
    assert core.tail.fingers * core.tails == rrg.DRAWN.units
    assert (core.tail.w, core.tail.l, core.diode.fingers) == (8.0, 1.0, 1)
    fold_w, fold_l, fold_units, charge = rrg.pair_tables().FOLDS[rrg.DRAWN.fold]
    assert (core.fold.w, core.fold.l, 2 * core.fold.units) == (fold_w, fold_l, fold_units)
    assert (core.charge.w, core.charge.l, 2 * core.charge.units) == (4.0, 1.0, charge)
    # eight 7.2 by 7.2 um plates give 0.86436 pF at nominal (tests/test_rrg_model.py)
    assert (core.capacitor.rows * core.capacitor.columns, core.capacitor.w,
            core.capacitor.l) == (8, 7.2, 7.2)
    assert rrg.DRAWN.capacitor == pytest.approx(0.86436e-12, rel=1e-3, abs=0)
    assert rrg.DRAWN.gating == "fold"
    # V_R's filter at the 2.6 pF that eight 10/4 um fingers gave
    gate = core.filter.w * core.filter.l * core.filter.fingers
    assert rrg.DRAWN.reference.filter == pytest.approx(gate * 2.6e-12 / 320, rel=0.01)


@pytest.mark.parametrize("name, apart, expected", [
    ("tt", True, ("nominal", "high", "low")),
    ("ss", True, ("high", "low")),
    ("ff", True, ("low", "high")),
    ("fs_hot_1v35", False, ("nominal",)),
])
def test_passives_apart_take_resistors_and_capacitors_together(name, apart, expected):
    assert rrg.settings(name, apart) == expected


def test_high_passives_slow_the_ramp():
    fits = rrg.pair_tables()
    nominal = rrg.Point(fits, rrg.DRAWN, "fs_hot_1v35", "nominal")
    high = rrg.Point(fits, rrg.DRAWN, "fs_hot_1v35", "high")
    assert high.cap == pytest.approx(nominal.cap * 1.1457, rel=1e-9, abs=0)
    assert high.floor() < nominal.floor()


def test_pair_room_just_past_its_bound(drawn):
    least, point = rrg.least_headroom(drawn["pair_room"])
    assert point == "fs_hot_1v35"

    def room_lines(bound):
        return [line for line in rrg.feasibility(rrg.DRAWN, DRAWN_POINTS, pair_room=bound,
                                                 found=drawn)
                if "across the pair" in line]

    assert room_lines(least - 0.001) == []
    lines = room_lines(least + 0.001)
    assert len(lines) == 1 and lines[0].startswith("fs_hot_1v35:")


def test_drawn_fold_keeps_the_pair_saturated_where_the_first_fold_did_not(drawn):
    assert min(drawn["pair_room"].values()) >= rrg.PAIR_ROOM
    narrow = rrg.Candidate(rrg.DRAWN.pair, rrg.DRAWN.generator, rrg.DRAWN.units,
                           rrg.DRAWN.reference, fold="8x4/1", gating="fold",
                           capacitor=rrg.DRAWN.capacitor)
    room = rrg.figures(narrow, ("fs_hot_1v35",))["pair_room"]["fs_hot_1v35"]
    assert room < rrg.PAIR_ROOM


def test_drawn_supply_peaks_at_vea_lo(drawn):
    # the tail runs all the time, so the fold and the mirror add to it most where I_A is
    # largest (finding T3)
    for name, sums in drawn["supply"].items():
        assert rrg.worst_supply({name: sums})[2] == rrg.VEA_LO, name
