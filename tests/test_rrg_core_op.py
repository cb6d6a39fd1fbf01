"""The ramp core's operating-point deck against a transient and against the inverter alone."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import study  # noqa: E402

from designs.rrg import RampCore  # noqa: E402


def cap_at_tt() -> float:
    """C_R from the kit's tt parameters: 2 fF/um2 over plates grown by 0.15 um."""
    cap = RampCore().capacitor
    return cap.rows * cap.columns * 2e-15 * (cap.w + 0.15) * (cap.l + 0.15)


@pytest.fixture(scope="module")
def operating_point(made):
    return study.run(ROOT / "benches" / "study" / "rrg_core_op.sp", "tt", 27, 1.5)


@pytest.fixture(scope="module")
def made():
    # the decks read the views that make writes under build/
    for name in ("rrg_core", "rrg_inv"):
        assert (ROOT / "build" / "spice" / f"{name}.spice").is_file(), "run make first"


def test_threshold_at_tt_in_the_budget(operating_point):
    assert 0.50 <= operating_point["vth_v"] <= 0.60


def test_threshold_matches_the_inverter_alone(operating_point, tmp_path):
    deck = tmp_path / "inverter_threshold.sp"
    text = (CASES / "inverter_threshold.sp").read_text()
    deck.write_text(text.replace("{spice}", str(ROOT / "build" / "spice" / "rrg_inv.spice")))
    alone = study.run(deck, "tt", 27, 1.5)["threshold_v"]
    assert operating_point["vth_v"] == pytest.approx(alone, abs=0.010)


def test_charging_current_matches_the_ramp_slope(operating_point):
    # I = C dV/dt on C_R alone; the inverter's gate and the wiring add a little
    slope = study.run(CASES / "core_ramp.sp", "tt", 27, 1.5)["slope_v_per_ns"] * 1e9
    assert operating_point["ichg_lo_ua"] * 1e-6 == pytest.approx(cap_at_tt() * slope, rel=0.05)


def test_sense_less_current_at_the_top_of_the_range(operating_point):
    assert operating_point["ichg_hi_ua"] < operating_point["ichg_lo_ua"] / 10
