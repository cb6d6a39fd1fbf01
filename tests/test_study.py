"""The study runner against a hand calculation, and its refusals."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import study  # noqa: E402


def test_divider_matches_hand_calculation():
    # 1.2 V across 2 kohm: 0.6 V at the middle and 600 uA from the supply
    figures = study.run(CASES / "divider.sp", "tt", 27, 1.2)
    assert figures["mid_v"] == pytest.approx(0.6, rel=1e-6)
    assert figures["supply_ua"] == pytest.approx(600, rel=1e-6)


@pytest.mark.parametrize("deck, corner, says", [
    ("no_such_deck.sp", "tt", "not found"),
    ("divider.sp", "nokit", "not one of"),
    ("bad_model.sp", "tt", "ngspice failed"),
    ("silent.sp", "tt", "no figure"),
    ("missing_vector.sp", "tt", "is not available"),
])
def test_refusals(deck, corner, says):
    with pytest.raises(SystemExit) as caught:
        study.run(CASES / deck, corner, 27, 1.5)
    assert says in str(caught.value)


def test_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit) as caught:
        study.run(CASES / "divider.sp", "tt", 27, 1.5)
    assert "not found" in str(caught.value)
