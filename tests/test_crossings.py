"""The crossings tool: its points, the rows it judges at their limits, and its refusals."""

import subprocess
import sys

import pytest

from tests.shared import ROOT

sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402

GOOD = {"duty_min": 0.2, "duty_max": 1.0, "duty_drop_max": 0.0, "supply_ua": 350.0}


def test_points_cover_every_process_at_both_ends_with_the_passives_apart():
    conditions = {point[1:] for point in crossings.POINTS}
    for process in ("tt", "ss", "ff", "sf", "fs"):
        for vdd in (1.35, 1.65):
            for temp in (-40, 125):
                for passives in ("high", "low"):
                    assert (process, vdd, temp, passives, passives) in conditions


def test_points_run_each_condition_once_and_keep_the_first_twelve():
    names = [point[0] for point in crossings.POINTS]
    assert len(names) == len(set(names)) == 48
    assert len({point[1:] for point in crossings.POINTS}) == 48
    assert crossings.POINTS[:12] == crossings.CROSSINGS
    assert "ss_cold_1v35_rc_high" not in names and "ss_cold_1v35" in names


@pytest.mark.parametrize("figure, value, row", [
    ("duty_min", 0.3001, "duty_low"),
    ("duty_max", 0.8499, "duty_high"),
    ("duty_drop_max", 0.0011, "duty_monotonic"),
    ("supply_ua", 400.1, "supply_current"),
])
def test_a_figure_just_past_its_limit_misses_its_row(figure, value, row):
    assert crossings.misses(GOOD) == []
    assert crossings.misses(dict(GOOD, **{figure: value})) == [row]


@pytest.mark.parametrize("figure, value", [
    ("duty_min", 0.30), ("duty_max", 0.85), ("duty_drop_max", 0.001), ("supply_ua", 400.0),
])
def test_a_figure_on_its_limit_holds(figure, value):
    assert crossings.misses(dict(GOOD, **{figure: value})) == []


def test_a_missing_figure_fails():
    with pytest.raises(SystemExit, match="no supply_ua"):
        crossings.misses({key: value for key, value in GOOD.items() if key != "supply_ua"})


def test_a_missing_kit_fails(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        crossings.header(tmp_path / "nokit", "tt", 1.5, 27, "high", "high")


def tool(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools/crossings.py"), *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_an_unknown_point_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rrg_core VEA\n.ends\n")
    result = tool(str(netlist), "--only", "tt_warm_1v5")
    assert result.returncode != 0 and "no point tt_warm_1v5" in result.stderr


def test_a_missing_netlist_is_refused(tmp_path):
    result = tool(str(tmp_path / "none.spice"))
    assert result.returncode != 0 and "not found" in result.stderr
