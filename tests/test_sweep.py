"""The sweep bench's staircase, its 10 mV refinement and its refusals."""

import sys

import pytest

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
