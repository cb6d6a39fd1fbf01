"""The parsers of the kit comparison, on hand-written Magic output."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import kit_compare  # noqa: E402

EXTRACTED = """* NGSPICE file created from kit.ext - technology: sky130A

X0 S2 G1 D1 B sky130_fd_pr__nfet_01v8_lvt ad=0.31 pd=2.62 as=0.165 ps=1.33 w=1 l=0.15
X1 D1 G0 S0 B sky130_fd_pr__nfet_01v8_lvt ad=0.165 pd=1.33 as=0.31 ps=2.62 w=1 l=0.15
C0 G0 S0 0.01964f
C1 S2 D1 0.1554f
C2 G1 G0 0.01333f
C3 D1 B 0.03305f $ **FLOATING
"""


def test_drain_and_gate_of_a_two_finger_cell():
    # D1 is shared, so each finger carries half its area; G0 to G1 is inside the gate net
    figures = kit_compare.net_figures(EXTRACTED, 2)
    assert figures["ad"] == pytest.approx(0.33)
    assert figures["pd"] == pytest.approx(2.66)
    assert figures["cd"] == pytest.approx(0.18845)
    assert figures["cg"] == pytest.approx(0.01964)


@pytest.mark.parametrize("old, new, says", [
    ("ad=0.31 pd=2.62 ", "pd=2.62 ", "garbled device line"),
    ("0.1554f", "0.15x4f", "not a number"),
    ("C3 D1 B", "C3 D1", "unexpected line"),
    ("X1 D1 G0", "X1 D1 S0", "expected 2"),
])
def test_garbled_netlists(old, new, says):
    with pytest.raises(SystemExit) as caught:
        kit_compare.net_figures(EXTRACTED.replace(old, new, 1), 2)
    assert says in str(caught.value)


def test_magic_drc_log():
    log = "Reading \"kit\".\nlouver-drc 6\nlouver-why 6 Metal1 minimum area < 0.083um^2 (met1.6)\n"
    assert kit_compare.magic_drc(log) == (6, ["6 Metal1 minimum area < 0.083um^2 (met1.6)"])
    for bad in ("louver-drc six\n", "Total DRC errors found: 6\n"):
        with pytest.raises(SystemExit, match="no Magic DRC total"):
            kit_compare.magic_drc(bad)

