"""The threshold inverter against ngspice and the square law."""

import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

import designs
from louver.primitives.inverter import NFET, PFET, ThresholdInverter
from louver.tech import limits
from louver.writers import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import study  # noqa: E402
from shared import refused  # noqa: E402

VDD = 1.5
CELL = designs.CELLS["rrg_inv"]

# each diode is fitted this far either side of its gate voltage at the stated threshold
FIT_SPAN = 0.05


def run_deck(deck: str, folder: Path, **values) -> dict[str, float]:
    text = (CASES / deck).read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", str(value))
    path = folder / deck
    path.write_text(text)
    return study.run(path, "tt", 27, VDD)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("inverter") / "rrg_inv.spice"
    spice.write(CELL.draw().at_origin(), path)
    return path


@pytest.fixture(scope="module")
def measured(netlist):
    return run_deck("inverter_threshold.sp", netlist.parent, spice=netlist)["threshold_v"]


def test_library_cell_states_its_threshold():
    assert isinstance(CELL, ThresholdInverter)
    assert CELL.threshold == 0.527


def test_threshold_matches_ngspice(measured):
    assert abs(measured - CELL.threshold) <= 0.010, f"ngspice gives {measured:.4f} V"


def test_threshold_matches_the_square_law(netlist, measured):
    # At the threshold the output equals the input, so the nfet row sees V_DS = V_GS and the
    # pfet row V_SD = V_SG. Each row run as a diode is therefore biased as in the inverter.
    # sqrt(I) through two points gives each row's sqrt(beta / 2) and V_T.
    n_lo, n_hi = CELL.threshold - FIT_SPAN, CELL.threshold + FIT_SPAN
    p_lo, p_hi = VDD - CELL.threshold - FIT_SPAN, VDD - CELL.threshold + FIT_SPAN
    figures = run_deck("inverter_devices.sp", netlist.parent, spice=netlist,
                       n_lo=f"{n_lo:.4f}", n_hi=f"{n_hi:.4f}", p_lo=f"{p_lo:.4f}",
                       p_hi=f"{p_hi:.4f}")

    def fit(low: float, high: float, current_low: float, current_high: float):
        slope = (math.sqrt(current_high) - math.sqrt(current_low)) / (high - low)
        return slope, low - math.sqrt(current_low) / slope

    n_slope, n_vt = fit(n_lo, n_hi, figures["n_lo_a"], figures["n_hi_a"])
    p_slope, p_vt = fit(p_lo, p_hi, figures["p_lo_a"], figures["p_hi_a"])
    assert 0 < n_vt < CELL.threshold and 0 < p_vt < VDD - CELL.threshold

    # equal currents: n_slope (V - V_TN) = p_slope (VDD - V - |V_TP|)
    hand = (n_slope * n_vt + p_slope * (VDD - p_vt)) / (n_slope + p_slope)
    assert hand == pytest.approx(measured, rel=0.15), \
        f"square law {hand:.4f} V, ngspice {measured:.4f} V"


# refusals

N_LEAST_L = limits(NFET)[0] / 1000
P_LEAST_W = limits(PFET)[2] / 1000




@pytest.mark.parametrize("changes, field, value", [
    (dict(nmos_l=round(N_LEAST_L - 0.005, 3)), "nmos_l", f"{N_LEAST_L - 0.005:g}"),
    (dict(pmos_w=round(P_LEAST_W - 0.005, 3)), "pmos_w", f"{P_LEAST_W - 0.005:g}"),
    (dict(nmos_fingers=0), "nmos_fingers", "0"),
    (dict(pmos_fingers=0), "pmos_fingers", "0"),
    (dict(threshold=0.0), "threshold", "0.0"),
    (dict(threshold=1.5), "threshold", "1.5"),
    (dict(threshold=-0.1), "threshold", "-0.1"),
    (dict(threshold=math.nan), "threshold", "nan"),
    (dict(threshold=math.inf), "threshold", "inf"),
    (dict(threshold=True), "threshold", "True"),
    (dict(threshold="0.555"), "threshold", "'0.555'"),
    (dict(kit="nokit"), "kit", "'nokit'"),
], ids=["nmos_l", "pmos_w", "nmos_fingers", "pmos_fingers", "threshold_0", "threshold_rail",
        "threshold_negative", "threshold_nan", "threshold_inf", "threshold_bool",
        "threshold_text", "kit"])
def test_refused(changes, field, value):
    refused(lambda: replace(CELL, **changes), field, value)


@pytest.mark.parametrize("changes", [
    dict(nmos_l=N_LEAST_L),
    dict(pmos_w=P_LEAST_W),
    dict(nmos_fingers=1, pmos_fingers=1),
    dict(threshold=0.001),
    dict(threshold=1.499),
    dict(threshold=None),
], ids=["nmos_l", "pmos_w", "fingers", "threshold_low", "threshold_high", "no_threshold"])
def test_accepted_at_the_limit(changes):
    replace(CELL, **changes)


def test_drawn_as_two_rows():
    drawing = CELL.draw()
    assert drawing.ports == ("IN", "OUT", "VDD", "VSS")
    assert [(p.name, p.drawing.name, p.orientation) for p in drawing.placements] == [
        ("N", "rrg_inv_n", "R0"), ("P", "rrg_inv_p", "R0")]
    lines = [line for line in spice.subcircuit(drawing).splitlines() if line.startswith("X")]
    assert lines == ["XN OUT IN VSS VSS rrg_inv_n", "XP OUT IN VDD VDD rrg_inv_p"]
    assert {pin.name for pin in drawing.pins} == set(drawing.ports)
    assert drawing.power == ("VDD",) and drawing.ground == ("VSS",)
