"""Parallel fingers merged for simulation, by rule and against ngspice."""

import os
import re
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

from louver import LouverError
from louver.netlist import merge_fingers, subckt_ports

FINGER = "XM{n} d g s b sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1"


def body(*lines: str) -> str:
    return "\n".join([".subckt cell d g s b", *lines, ".ends cell"]) + "\n"


def devices(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.lower().startswith("x")]


# rules

def test_identical_fingers_become_one_instance():
    merged = merge_fingers(body(*(FINGER.format(n=n) for n in range(3))))
    assert devices(merged.text) == [FINGER.format(n=0).split() + ["m=3", "mult=3"]]
    assert (merged.fingers, merged.instances, merged.shorted) == (3, 1, 0)


def test_a_single_finger_is_left_as_it_is():
    merged = merge_fingers(body(FINGER.format(n=0)))
    assert devices(merged.text) == [FINGER.format(n=0).split()]


@pytest.mark.parametrize("first, second", [("ad=1.16", "ad=0.58"), ("w=8", "w=4"),
                                           (" g s ", " s g "), ("lvt", "hvt")])
def test_fingers_that_differ_in_a_node_or_parameter_stay_apart(first, second):
    other = FINGER.format(n=1).replace(first, second, 1)
    assert other != FINGER.format(n=1)
    for lines in ((FINGER.format(n=0), other), (other, FINGER.format(n=0))):
        merged = merge_fingers(body(*lines))
        assert [words[0] for words in devices(merged.text)] == [line.split()[0] for line in lines]
        assert not any("m=" in " ".join(words) for words in devices(merged.text))


def test_groups_stay_inside_their_subcircuit():
    text = body(FINGER.format(n=0)) + body(FINGER.format(n=1))
    merged = merge_fingers(text)
    assert len(devices(merged.text)) == 2
    assert merged.text.count(".ends") == 2


def test_a_transistor_on_one_net_is_left_out():
    shorted = "XD VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1"
    merged = merge_fingers(body(shorted, FINGER.format(n=0)))
    assert [words[0] for words in devices(merged.text)] == ["XM0"]
    assert (merged.fingers, merged.instances, merged.shorted) == (2, 1, 1)


def test_continuations_are_joined():
    split = FINGER.format(n=0).replace(" ad=", "\n+ ad=")
    merged = merge_fingers(body(split, FINGER.format(n=1)))
    assert devices(merged.text) == [FINGER.format(n=0).split() + ["m=2", "mult=2"]]


def test_a_finger_with_its_own_multiplier_is_not_merged():
    own = FINGER.format(n=0) + " m=2"
    merged = merge_fingers(body(own, own.replace("XM0", "XM1")))
    assert devices(merged.text) == [own.split(), own.replace("XM0", "XM1").split()]


def test_other_instances_and_comments_pass_through():
    lines = ["* sky130_fd_pr__nfet_01v8 in a comment", "XC1 a b sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2",
             "Xinv a b vdd 0 rrg_inv", "C1 a 0 1f"]
    assert merge_fingers(body(*lines)).text == body(*lines)


@pytest.mark.parametrize("line", ["XM0 d g s sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15",
                                  "XM0 d g s b w=1 sky130_fd_pr__nfet_01v8_lvt l=0.15"])
def test_a_garbled_transistor_fails(line):
    with pytest.raises(LouverError, match="netlist line 2"):
        merge_fingers(body(line))


def test_a_leading_continuation_fails():
    with pytest.raises(LouverError, match="continuation"):
        merge_fingers("+ w=1\n" + body(FINGER.format(n=0)))


# against ngspice

COPIES = 60
FINGERS = 16
ARRAY = "XM{n} d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5"


def array_currents(tmp_path: Path, section: str, merged: bool) -> list[float]:
    """The drain current of each of COPIES instances of a 16-finger array at one bias."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    cell = "\n".join([".subckt array d g", *(ARRAY.format(n=n) for n in range(FINGERS)),
                      ".ends array"]) + "\n"
    if merged:
        cell = merge_fingers(cell).text
    copies = "\n".join(f"Vd{k} d{k} 0 0.9\nXa{k} d{k} g array" for k in range(COPIES))
    prints = " ".join(f"i(vd{k})" for k in range(COPIES))
    deck = (f"* fingers of one array, {'merged' if merged else 'apart'}, {section}\n"
            f".lib {kit / 'libs.tech/combined/sky130.lib.spice'} {section}\n"
            f"{cell}Vg g 0 0.6\n{copies}\n"
            f".control\nset num_threads=1\nop\nprint {prints}\n.endc\n.end\n")
    folder = tmp_path / f"{section}_{'merged' if merged else 'apart'}"
    folder.mkdir()
    shutil.copy(kit / "libs.tech/combined/spinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = dict(re.findall(r"^i\(vd(\d+)\)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    assert len(found) == COPIES, result.stdout[-2000:]
    return [-float(found[str(k)]) for k in range(COPIES)]


def test_merged_fingers_carry_the_same_current(tmp_path):
    apart = array_currents(tmp_path, "tt", merged=False)
    merged = array_currents(tmp_path, "tt", merged=True)
    assert apart[0] > 1e-6
    for left, right in zip(apart, merged):
        assert abs(left - right) <= 1e-6 * left


def test_merged_fingers_spread_as_the_fingers_do(tmp_path):
    """With mismatch on, 16 fingers apart average 16 draws, and the merged instance draws once
    with 1/sqrt(16) of a finger's spread. Without mult the merged spread would be four times
    the other."""
    apart = array_currents(tmp_path, "tt_mm", merged=False)
    merged = array_currents(tmp_path, "tt_mm", merged=True)
    spread = [statistics.stdev(currents) / statistics.mean(currents)
              for currents in (apart, merged)]
    assert spread[0] > 1e-4, spread
    assert 0.6 <= spread[1] / spread[0] <= 1.6, spread


# a subcircuit's ports

def test_ports_of_a_continued_subckt_line_without_parameters():
    text = ".subckt other A B\n.ends\n.subckt cell D G\n+ S B w=1\n.ends\n"
    assert subckt_ports(text, "cell") == ["D", "G", "S", "B"]
    assert subckt_ports(text, "other") == ["A", "B"]
    assert subckt_ports(text, "none") is None
