"""The convergence tool's settings, its comparison of two runs and its refusals."""

import sys

import pytest

from tests.shared import ROOT

sys.path.insert(0, str(ROOT / "tools"))

import convergence  # noqa: E402

STEPS = {round(0.30 + 0.075 * index, 3): (0.1 + 0.05 * index, 300.0 - index)
         for index in range(11)}


def test_settings_are_read_with_their_units():
    assert convergence.setting("0.5n:1e-4") == pytest.approx((0.5e-9, 1e-4), abs=0)
    assert convergence.setting("50p:1e-3") == pytest.approx((50e-12, 1e-3), abs=0)
    assert convergence.setting("2e-9:0.001") == pytest.approx((2e-9, 1e-3), abs=0)


@pytest.mark.parametrize("text", ["0.5n", "0.5n:1e-4:2", "fast:1e-4", "0n:1e-4", "1n:1"])
def test_settings_refused(text):
    with pytest.raises(SystemExit, match="convergence"):
        convergence.setting(text)


def shifted(steps, vea, duty=0.0, supply=0.0):
    changed = dict(steps)
    changed[vea] = (steps[vea][0] + duty, steps[vea][1] + supply)
    return changed


@pytest.mark.parametrize("first, second", [(0.30, 0.975), (0.975, 0.30)])
def test_the_largest_move_is_found_in_either_order(first, second):
    other = shifted(shifted(STEPS, first, 0.0015, 0.4), second, 0.0025, 1.2)
    assert convergence.moved(STEPS, other, "test") == pytest.approx((0.0025, 1.2))
    assert convergence.moved(other, STEPS, "test") == pytest.approx((0.0025, 1.2))


def test_runs_that_share_too_few_steps_fail():
    fewer = {vea: value for vea, value in STEPS.items() if vea < 1.0}
    with pytest.raises(SystemExit, match="only 10 steps"):
        convergence.moved(STEPS, fewer, "test")


def test_output_is_parsed_and_its_cost_added():
    output = ("cost: sweep_coarse.sp, 55 cycles in 11.50 core-seconds\n"
              "cost: sweep_fine.sp, 30 cycles in 8.25 core-seconds\n"
              "step: V_EA 0.300 V, duty 0.1340, supply 278.2 uA\n"
              "step: V_EA 0.375 V, duty 0.1385, supply 274.6 uA\n")
    steps, cycles, seconds = convergence.parse(output, "test")
    assert steps == {0.3: (0.134, 278.2), 0.375: (0.1385, 274.6)}
    assert (cycles, seconds) == (85, pytest.approx(19.75))


@pytest.mark.parametrize("output", ["", "step: V_EA 0.300 V, duty 0.1340, supply 278.2 uA\n",
                                    "cost: sweep_coarse.sp, 55 cycles in 11.50 core-seconds\n"])
def test_output_without_steps_or_cost_fails(output):
    with pytest.raises(SystemExit, match="no steps or no cost"):
        convergence.parse(output, "test")


@pytest.mark.parametrize("duties, expected", [((0.62, 0.81), 0.715), ((0.81, 0.62), 0.705),
                                              ((0.84, 0.86), 0.705), ((0.85, 0.93), 0.705)])
def test_edge_point_is_the_highest_duty_up_to_0_85(duties, expected):
    steps = {0.705: (duties[0], 250.0), 0.715: (duties[1], 248.0), 0.725: (1.0, 230.0)}
    assert convergence.edge_vea(steps) == expected


def test_no_duty_up_to_0_85_fails():
    with pytest.raises(SystemExit, match="no step"):
        convergence.edge_vea({0.725: (1.0, 230.0)})
