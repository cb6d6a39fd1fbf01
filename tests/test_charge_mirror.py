"""The ramp core's charging mirror copies its input evenly over the ramp (review finding R1)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import study  # noqa: E402


@pytest.mark.parametrize("corner, temp, vdd", [("tt", 27, 1.5), ("ss", 125, 1.35), ("ff", -40, 1.65)])
def test_ratio_over_the_ramp(corner, temp, vdd):
    assert (ROOT / "build" / "spice" / "rrg_core.spice").is_file(), "run make first"
    figures = study.run(Path(__file__).parent / "cases" / "charge_mirror_ratio.sp", corner, temp, vdd)

    # the first 4/0.5 um mirror gave 1.40 at 0.05 V and 1.19 at 0.55 V
    assert 1.0 <= figures["ratio_vth"] <= 1.10
    assert figures["ratio_low"] >= figures["ratio_vth"]
    assert figures["ratio_low"] / figures["ratio_vth"] - 1 < 0.08
