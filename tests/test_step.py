"""The step bench: settling count, its points from DC and Eq. 4, the chain and its refusals."""

import math
import re
import sys

import pytest

from louver import waveform
from louver.waveform import WaveformError
from tests.shared import ROOT

sys.path.insert(0, str(ROOT / "benches"))

import step  # noqa: E402

CASES = ROOT / "tests" / "cases"


# settle_cycles

def hold(*head, final=0.5, length=12):
    return list(head) + [final] * (length - len(head))


@pytest.mark.parametrize("duties, cycles", [
    (hold(0.62, 0.55), 2),
    (hold(0.70, 0.61, 0.53), 3),
    (hold(0.30, 0.20, 0.45, 0.505), 3),     # the fourth is already inside
    (hold(), 0),
    (hold(0.51), 0),                        # exactly `within` off counts as settled
    (hold(0.49), 0),
    (hold(0.5101), 1),
    (hold(0.4899), 1),
    (hold(0.9, 0.5, 0.5, 0.7), 4),          # back inside, then out once more
])
def test_settle_cycles(duties, cycles):
    assert waveform.settle_cycles(duties) == cycles


def test_settle_cycles_within_and_final_are_used():
    duties = hold(0.6, 0.53)
    assert waveform.settle_cycles(duties, within=0.05) == 1
    assert waveform.settle_cycles(duties, within=0.1) == 0
    assert waveform.settle_cycles([0.5, 0.7, 0.5, 0.5], final=2) == 2


@pytest.mark.parametrize("duties", [
    hold(0.2, 0.3) + [0.90, 0.92, 0.94, 0.96],      # still creeping at the end
    hold(length=8) + [0.5, 0.5, 0.5, 0.53],         # one late cycle off
    hold(length=8) + [1.0, 1.0, 1.0, 0.9],
])
def test_hold_without_a_final_duty_fails(duties):
    with pytest.raises(WaveformError, match="last 4 cycles"):
        waveform.settle_cycles(duties)


@pytest.mark.parametrize("rise, creeps", [(0.0026, True), (0.0024, False)])
def test_a_slow_creep_has_no_final_duty(rise, creeps):
    # the last four cycles stay within 0.01 of their mean, but climb by `rise` a cycle
    duties = [0.5] * 8 + [0.5 + rise * index for index in range(4)]
    if creeps:
        with pytest.raises(WaveformError, match="creep"):
            waveform.settle_cycles(duties)
    else:
        assert waveform.settle_cycles(duties) <= 8


def test_a_creep_from_the_tt_run_of_the_core_as_drawn_has_no_final_duty():
    # the last four cycles of the p40 -> p85 hold at tt on the core of 4b58ba9, which the
    # spread alone let by, after one cycle of the same hold's start put in front
    duties = [0.70, 0.7636, 0.7693, 0.7737, 0.7770]
    with pytest.raises(WaveformError, match="creep"):
        waveform.settle_cycles(duties)


@pytest.mark.parametrize("duties, within, final, says", [
    ([0.5] * 4, 0.01, 4, "fewer than 5"),
    ([], 0.01, 4, "fewer than 5"),
    (hold(math.nan), 0.01, 4, "nan"),
    (hold(final=math.inf), 0.01, 4, "inf"),
    (hold(), 0.0, 4, "within"),
    (hold(), -0.01, 4, "within"),
    (hold(), math.nan, 4, "within"),
    (hold(), 0.01, 0, "final"),
    (hold(), 0.01, 1.5, "final"),
    (hold(), 0.01, True, "final"),
])
def test_settle_cycles_refusals(duties, within, final, says):
    with pytest.raises(WaveformError, match=says):
        waveform.settle_cycles(duties, within=within, final=final)


def test_shortest_hold_is_accepted():
    assert waveform.settle_cycles([0.7, 0.5, 0.5, 0.5, 0.5]) == 1


@pytest.mark.parametrize("figures", [[2, 3], [3, 2], [0, 3, 1]])
def test_worst_step(figures):
    assert waveform.settle_worst(figures) == 3


def test_worst_of_no_step_fails():
    with pytest.raises(WaveformError, match="settle_worst"):
        waveform.settle_worst([])


# the hand count of one real step

def test_hand_count():
    text = (CASES / "step_hand_count.txt").read_text()
    cycles = re.search(r"cycles ((?:[0-9.]+ ?)+),", text).group(1).split()
    counted = int(re.search(r"^hand count: (\d+)$", text, re.M).group(1))
    assert len(cycles) == step.HOLD
    assert counted > 0
    assert waveform.settle_cycles([float(duty) for duty in cycles]) == counted


# the clock driver

def test_clock_cell_is_found_in_the_kit():
    path = step.clock_library()
    assert f".subckt {step.CLOCK_CELL} A VGND VNB VPB VPWR Y" in path.read_text()


def test_clock_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SystemExit, match="not found, so CLKP has no driver"):
        step.clock_library()


def test_clock_library_without_the_cell_fails(tmp_path, monkeypatch):
    library = tmp_path / "nokit" / step.CLOCK_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(".subckt sky130_fd_sc_hd__clkinv_2 A VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SystemExit, match=f"no .subckt {step.CLOCK_CELL}"):
        step.clock_library()


def test_both_decks_hold_the_same_instances():
    # ngspice draws each device's mismatch according to the instances that the deck holds
    def instances(name):
        return sorted((line.split()[0], line.split()[-1])
                      for line in (ROOT / "benches" / name).read_text().splitlines()
                      if line.startswith("X"))
    assert instances("step.sp") == instances("step_dc.sp")
    assert ("Xclock", "{clock_cell}") in instances("step.sp")


def test_step_deck_keeps_no_placeholder(tmp_path):
    values = {key: "x" for key in ("header", "netlist", "clock_cells", "clock_cell", "vdd",
                                   "edge", "width", "period", "steps", "ports", "cell", "cload",
                                   "reltol", "tmax", "tstop", "raw")}
    deck = step.fill("step.sp", values, tmp_path, "step.sp").read_text()
    assert "Xclock clkb 0 0 vdd vdd clkp x" in deck
    with pytest.raises(SystemExit, match="keeps a placeholder"):
        step.fill("step.sp", {k: v for k, v in values.items() if k != "clock_cell"}, tmp_path,
                  "step.sp")


# raw files

def test_missing_raw_fails(tmp_path):
    with pytest.raises(SystemExit, match="step: .*cannot be read"):
        step.read(tmp_path / "step_chain.raw")


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "step_chain.raw"
    path.write_bytes(b"no raw here\n")
    with pytest.raises(SystemExit, match="step: "):
        step.read(path)


# points from DC and Eq. 4

VEAS = [0.5, 0.6, 0.7]
CURRENTS = [40e-6, 20e-6, 10e-6]


def test_equation_4_with_the_reset():
    duties = step.dc_duties(CURRENTS, 1e-12, 0.5, 3e7, 2e-9)
    assert duties == pytest.approx([0.435, 0.81, 1.56])


def test_vea_at_a_duty_between_grid_points():
    duties = step.dc_duties(CURRENTS, 1e-12, 0.5, 3e7, 2e-9)
    # 0.6 lies 0.165 / 0.375 of the way from 0.435 to 0.81
    assert step.vea_at(VEAS, duties, 0.6) == pytest.approx(0.544)
    assert step.vea_at(VEAS, duties, 0.435) == pytest.approx(0.5)


@pytest.mark.parametrize("target", [0.43, 1.57])
def test_vea_at_a_duty_off_the_grid_fails(target):
    duties = step.dc_duties(CURRENTS, 1e-12, 0.5, 3e7, 2e-9)
    with pytest.raises(SystemExit, match="outside what the DC grid gives"):
        step.vea_at(VEAS, duties, target)


def test_vea_at_next_to_no_current_fails():
    duties = step.dc_duties([40e-6, 0.0, -1e-9], 1e-12, 0.5, 3e7, 2e-9)
    assert math.isinf(duties[1])
    with pytest.raises(SystemExit, match="no charging current at V_EA = 0.600"):
        step.vea_at(VEAS, duties, 0.6)


# the check

def level(name, duty, vea, tail=None):
    return step.Level(name, duty, vea, [duty] * 2 + [tail or duty] * 2)


def checked(p40=0.4, p85=0.85, tops=(0.9, 0.95, 0.97)):
    duties = [0.3, p40, 0.5, 0.75, p85, *tops]
    return [level("lo", 0.13, 0.3)] + [level(f"ladder {index}", duty, 0.6 + 0.01 * index)
                                       for index, duty in enumerate(duties)]


def test_points_are_the_levels_measured_nearest():
    chosen = step.pick(checked(p40=0.43, p85=0.83))
    assert chosen["p40"].duty == 0.43 and chosen["p85"].duty == 0.83


def test_top_is_the_highest_duty_that_falls():
    assert step.pick(checked())["top"].duty == pytest.approx(0.97)
    assert step.pick(checked(tops=(0.9, 0.95, 1.0)))["top"].duty == pytest.approx(0.95)
    assert step.pick(checked(tops=(0.95, 0.9, 1.0)))["top"].duty == pytest.approx(0.95)


@pytest.mark.parametrize("values, says", [
    ({"p40": 0.2999}, "p40 point"),
    ({"p40": 0.5001}, "p40 point"),
    ({"p85": 0.7499, "tops": (1.0, 1.0, 1.0)}, "p85 point"),
    ({"p85": 0.9501, "tops": (1.0, 1.0, 1.0)}, "p85 point"),
    ({"tops": (1.0, 1.0, 1.0)}, "no level holds"),
    ({"tops": (0.84, 0.80, 1.0)}, "no level holds"),
])
def test_check_refusals(values, says):
    levels = checked(**values)
    if "p40" in values:
        # nothing else near 0.4
        levels[1].cycles[:] = [0.2] * 4
        levels[3].cycles[:] = [0.6] * 4
    if "p85" in values:
        levels[4].cycles[:] = [0.6] * 4
    with pytest.raises(SystemExit, match=says):
        step.pick(levels)


def test_check_bands_are_inclusive():
    levels = checked(p40=0.3, p85=0.95, tops=(0.96, 1.0, 1.0))
    levels[1].cycles[:] = [0.2] * 4
    levels[3].cycles[:] = [0.6] * 4
    chosen = step.pick(levels)
    assert chosen["p40"].duty == pytest.approx(0.3) and chosen["top"].duty == pytest.approx(0.96)


def test_level_that_reaches_one_in_an_early_cycle_is_refused():
    levels = checked()
    levels[-1].cycles[0] = 1.0
    assert step.pick(levels)["top"].duty == pytest.approx(0.95)


@pytest.mark.parametrize("swing, holds", [(0.0099, True), (0.0101, False)])
def test_level_that_alternates_does_not_hold(swing, holds):
    levels = checked()
    levels[-1].cycles[:] = [0.97, 0.97 - swing, 0.97, 0.97 - swing]
    assert levels[-1].holds is holds
    assert (step.pick(levels)["top"] is levels[-1]) is holds


def test_check_without_a_ladder_fails():
    with pytest.raises(SystemExit, match="no level"):
        step.pick([level("lo", 0.13, 0.3)])


# the knee

def test_bounds_are_the_least_level_that_reaches_it_and_the_greatest_under_it():
    levels = {0.70: 0.95, 0.71: 0.99, 0.72: 0.996, 0.73: 1.0}
    assert step.bounds(levels, 1.05, step.KNEE) == (0.71, 0.72)


@pytest.mark.parametrize("levels", [
    {0.70: 0.95, 0.71: 0.997, 0.72: 0.99, 0.73: 1.0},
    {0.73: 1.0, 0.72: 0.99, 0.71: 0.997, 0.70: 0.95},
])
def test_bounds_in_both_orders(levels):
    # a level that dips back under the knee above the least that reaches it is not a bound
    assert step.bounds(levels, 1.05, step.KNEE) == (0.70, 0.71)


@pytest.mark.parametrize("duty, bounds", [(0.9949, (0.71, 0.72)), (0.995, (0.70, 0.71))])
def test_bounds_just_past_the_knee(duty, bounds):
    assert step.bounds({0.70: 0.95, 0.71: duty, 0.72: 1.0}, 1.05, step.KNEE) == bounds


def test_bounds_without_a_level_that_reaches_it_end_at_vea_hi():
    assert step.bounds({0.70: 0.95, 0.71: 0.97}, 1.05, step.KNEE) == (0.71, 1.05)


@pytest.mark.parametrize("levels", [{0.70: 0.996, 0.71: 1.0}, {}])
def test_knee_without_a_lower_bound_fails(levels):
    with pytest.raises(SystemExit, match="no lower bound"):
        step.bounds(levels, 1.05, step.KNEE)


def found(checked):
    return {level.vea: level.duty for level in checked}


def made_up_knee(at, runs=None, slope=10):
    """A search run on a made-up core whose duty reaches the knee at `at` and falls away
    under it at `slope` per volt."""
    def held(tag, cell, folder, veas, cycles):
        assert veas == sorted(veas) and cycles == step.KNEE_CYCLES
        if runs is not None:
            runs.append(tag)
        return [[min(1.0, step.KNEE + slope * (vea - at))] * cycles for vea in veas]
    return held


def test_knee_search_narrows_to_the_least_level_that_reaches_it(monkeypatch):
    monkeypatch.setattr(step, "held", made_up_knee(0.73))
    checked = [level("lo", 0.13, 0.3), level("top", 0.95, 0.726), level("up", 1.0, 0.7354)]
    vea, duty = step.knee("cell", None, found(checked), 1.05)
    assert 0.73 <= vea <= 0.73 + step.KNEE_RESOLUTION
    assert duty == pytest.approx(step.KNEE + 10 * (vea - 0.73))


def test_knee_search_measures_its_lower_bound_again(monkeypatch):
    # the check read the level at 0.731 V short of its duty, which lies past the knee
    runs = []
    monkeypatch.setattr(step, "held", made_up_knee(0.73, runs))
    checked = [level("lo", 0.13, 0.3), level("top", 0.95, 0.726), level("near", 0.98, 0.731),
               level("up", 1.0, 0.735)]
    vea, _ = step.knee("cell", None, found(checked), 1.05)
    assert 0.73 <= vea <= 0.73 + step.KNEE_RESOLUTION
    assert len(runs) > 1


def test_knee_search_does_not_run_where_the_bounds_are_already_close(monkeypatch):
    runs = []
    monkeypatch.setattr(step, "held", made_up_knee(0.73, runs))
    vea, duty = step.knee("cell", None, {0.3: 0.13, 0.72998: 0.99, 0.73: 0.995}, 1.05)
    assert runs == [] and (vea, duty) == (0.73, 0.995)


def step_held(runs, edge, under):
    """A search run on a made-up core whose duty is `under` below V_EA `edge` and 1 above."""
    def held(tag, cell, folder, veas, cycles):
        runs.append(tag)
        return [[under if vea < edge else 1.0] * cycles for vea in veas]
    return held


def test_knee_search_stops_after_its_runs(monkeypatch):
    runs = []
    monkeypatch.setattr(step, "held", step_held(runs, 0.9, 0.9))
    vea, duty = step.knee("cell", None, found([level("lo", 0.13, 0.3)]), 1.05)
    assert len(runs) == step.KNEE_RUNS and runs[0] == "knee1"
    assert 0.9 <= vea < 0.9 + 0.75 / 6 ** (step.KNEE_RUNS - 1) and duty == 1.0


# the level nearest a duty of 0.9895

@pytest.mark.parametrize("levels", [
    {0.700: 0.95, 0.7101: 0.9885, 0.7102: 0.9893, 0.7103: 0.9899, 0.72: 0.995},
    {0.72: 0.995, 0.7103: 0.9899, 0.7102: 0.9893, 0.7101: 0.9885, 0.700: 0.95},
])
def test_nearest_in_both_orders(levels):
    assert step.nearest(levels, 0.72) == (0.7102, 0.9893)


@pytest.mark.parametrize("over, chosen", [(0.98969, 0.7102), (0.98971, 0.7101)])
def test_nearest_just_either_side_of_the_lower_one(over, chosen):
    # 0.9893 lies 0.0002 under NEAR; the level over it is nearer only inside 0.0002
    assert step.nearest({0.7101: 0.9893, 0.7102: over}, 0.72)[0] == chosen


def test_nearest_takes_only_levels_below_the_knee():
    assert step.nearest({0.70: 0.95, 0.71: 0.985, 0.72: 0.9895, 0.73: 0.9895}, 0.72) == (0.71, 0.985)


@pytest.mark.parametrize("levels", [
    {0.7102: 0.9890, 0.7101: 0.9900},
    {0.7101: 0.9900, 0.7102: 0.9890},
])
def test_nearest_of_two_as_near_is_the_lower(levels):
    assert step.nearest(levels, 0.72) == (0.7101, 0.9900)


@pytest.mark.parametrize("levels", [{}, {0.72: 0.995, 0.73: 1.0}])
def test_nearest_without_a_level_below_fails(levels):
    with pytest.raises(SystemExit, match="no level lies below"):
        step.nearest(levels, 0.72)


def made_up_near(at, runs):
    """A search run on a made-up core whose settled duty reaches NEAR at `at` and climbs at
    10 per volt, held for the near search's cycles."""
    def held(tag, cell, folder, veas, cycles):
        assert veas == sorted(veas) and cycles == step.NEAR_CYCLES
        runs.append(tag)
        return [[min(1.0, step.NEAR + 10 * (vea - at))] * cycles for vea in veas]
    return held


def test_near_search_narrows_to_its_resolution(monkeypatch):
    runs = []
    monkeypatch.setattr(step, "held", made_up_near(0.7295, runs))
    levels = {0.3: 0.13, 0.7293: 0.9875, 0.7301: 0.996}
    vea, duty = step.near_knee("cell", None, levels, 0.7301)
    assert runs[0] == "near1"
    assert abs(vea - 0.7295) <= step.NEAR_RESOLUTION
    assert abs(duty - step.NEAR) <= 10 * step.NEAR_RESOLUTION


def test_near_search_holds_its_first_level_twice_and_keeps_the_second_reading(monkeypatch):
    held_levels = []

    def held(tag, cell, folder, veas, cycles):
        held_levels.append(veas)
        # the first hold of a run reads high, as a run from the DC operating point does
        return [[1.0 if index == 0 else (0.985 if vea < 0.7 else 0.995)] * cycles
                for index, vea in enumerate(veas)]

    monkeypatch.setattr(step, "held", held)
    chosen = step.near_knee("cell", None, {0.3: 0.13, 0.69: 0.985, 0.71: 0.995}, 0.71)
    first = held_levels[0]
    assert first[0] == first[1] == 0.69 and len(first) == 2 + step.KNEE_CANDIDATES
    # had the first reading stood, 0.69 V would read 1.0 and the next level would be chosen
    assert chosen == (0.69, 0.985)


def test_knee_search_holds_its_first_level_once(monkeypatch):
    held_levels = []

    def held(tag, cell, folder, veas, cycles):
        held_levels.append(veas)
        return [[0.9 if vea < 0.9 else 1.0] * cycles for vea in veas]

    monkeypatch.setattr(step, "held", held)
    step.knee("cell", None, {0.3: 0.13}, 1.05)
    assert all(len(veas) == 1 + step.KNEE_CANDIDATES and veas[0] != veas[1]
               for veas in held_levels)


def test_near_search_runs_once_where_the_bounds_are_already_close(monkeypatch):
    runs = []
    monkeypatch.setattr(step, "held", made_up_near(0.7295, runs))
    levels = {0.3: 0.13, 0.729495: 0.98945, 0.7295: 0.9895, 0.7301: 0.996}
    step.near_knee("cell", None, levels, 0.7301)
    assert runs == ["near1"]


def test_near_search_stops_after_its_runs(monkeypatch):
    runs = []
    monkeypatch.setattr(step, "held", step_held(runs, 0.7, 0.98))
    vea, duty = step.near_knee("cell", None, {0.3: 0.13, 0.8: 1.0}, 0.8)
    assert len(runs) == step.NEAR_RUNS
    assert duty == 0.98 and vea < 0.7


def test_near_search_reads_its_levels_as_the_final_duty(monkeypatch):
    # the last four of eight cycles, not the last two
    def held(tag, cell, folder, veas, cycles):
        return [[0.95, 0.96, 0.97, 0.98, 0.980, 0.984, 0.988, 0.988] for vea in veas]

    monkeypatch.setattr(step, "held", held)
    _, duty = step.near_knee("cell", None, {0.3: 0.13, 0.8: 1.0}, 0.8)
    assert duty == pytest.approx(0.985)


# the chain

def test_every_asked_step_at_both_phases():
    taken = {(source, target, phase) for source, target, phase in step.CHAIN}
    for low, high in [("lo", "hi"), ("p40", "p85"), ("p85", "top")]:
        for phase in "AB":
            assert (low, high, phase) in taken
            assert (high, low, phase) in taken


def test_chain_is_continuous_from_the_warm_up():
    assert step.CHAIN[0][0] == "lo"
    for (_, target, _), (source, _, _) in zip(step.CHAIN, step.CHAIN[1:]):
        assert target == source


def test_every_knee_step_at_both_landings():
    taken = {(source, target, phase) for source, target, phase in step.CHAIN}
    for source in ("p40", "p85"):
        for phase in step.LANDING:
            assert (source, "knee", phase) in taken


def test_the_step_into_the_level_nearest_099_lands_late_from_sub_below_it():
    assert ("sub99", "p99", "D") in step.CHAIN
    assert step.SUB == 0.045 and 0.989 < step.NEAR < 0.990 and step.LANDING["D"] == 28e-9


def test_budget():
    levels = 1 + len(step.LADDER)
    cycles = step.WARM + len(step.CHAIN) * (step.HOLD + 1) + levels * step.CHECK
    assert cycles == 270
    search = (1 + step.KNEE_CANDIDATES) * step.KNEE_CYCLES
    assert search == 24 and step.KNEE_RUNS * search == 144
    near = (2 + step.KNEE_CANDIDATES) * step.NEAR_CYCLES
    assert near == 56 and step.NEAR_RUNS * near == 112


def test_step_instants():
    period, tclkp = 1 / 3e7, 2e-9
    assert step.offset("A", 0.2, tclkp, period) == pytest.approx(2.5e-9)
    assert step.offset("B", 0.5, tclkp, period) == pytest.approx(tclkp + period / 4)
    assert step.offset("B", 1.0, tclkp, period) == pytest.approx(period / 2)
    assert step.offset("C", 0.99, tclkp, period) == pytest.approx(10e-9)
    assert step.offset("D", 0.40, tclkp, period) == pytest.approx(28e-9)
    with pytest.raises(SystemExit, match="phase 'E'"):
        step.offset("E", 0.5, tclkp, period)

    levels = {"lo": (0.3, 0.13), "hi": (1.05, 1.0), "p40": (0.63, 0.4), "p85": (0.70, 0.85),
              "top": (0.71, 0.95), "knee": (0.72, 0.995), "p99": (0.7197, 0.99),
              "sub99": (0.6747, math.nan)}
    corners = step.schedule(levels, tclkp, period)
    assert len(corners) == 1 + 2 * len(step.CHAIN)
    assert corners[0] == (0.0, 0.3)
    assert corners[1] == pytest.approx((30 * period + 2.5e-9, 0.3))
    assert corners[2] == pytest.approx((30 * period + 2.7e-9, 1.05))
    assert corners[25] == pytest.approx(((30 + 12 * 9) * period + tclkp + 0.85 * period / 2,
                                         0.70))
    assert corners[27] == pytest.approx(((30 + 13 * 9) * period + 10e-9, 0.63))
    assert corners[28] == pytest.approx(((30 + 13 * 9) * period + 10.2e-9, 0.72))
    assert corners[-6] == pytest.approx(((30 + 19 * 9) * period + 10e-9, 0.70))
    assert corners[-2] == pytest.approx(((30 + 21 * 9) * period + 28e-9, 0.6747))
    assert corners[-1] == pytest.approx(((30 + 21 * 9) * period + 28.2e-9, 0.7197))
    assert all(later[0] > earlier[0] for earlier, later in zip(corners, corners[1:]))
