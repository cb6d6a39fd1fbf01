"""The start-up tool's reduction of drawn duties, its raw file checks and its refusals."""

import sys

import pytest

from tests.shared import ROOT

sys.path.insert(0, str(ROOT / "tools"))

import startup  # noqa: E402
from startup import StartupError  # noqa: E402

SETTLED = [0.6] * 8


def test_points_are_the_corners_and_the_crossings():
    names = [point[0] for point in startup.POINTS]
    assert len(names) == len(set(names)) == 15
    assert names[:3] == ["tt", "ss", "ff"]


def test_first_cycle_starts_at_the_first_clkp_edge_after_en():
    assert startup.FIRST == 4
    assert startup.after_rise(0) == pytest.approx(33.33e-9, abs=0.01e-9)
    assert startup.after_rise(56) == pytest.approx(1.9e-6, abs=1e-12)


def test_hazard_and_settled_cycle():
    duties = [1.0, 1.0, 1.0, 0.9, 0.7, 0.62, 0.605] + SETTLED
    result = startup.reduce(duties)
    assert result.hazard == 3
    assert result.settled == 6
    assert result.final == pytest.approx(0.6)
    assert result.again is None


def test_duty_one_within_rounding_counts_as_one():
    assert startup.reduce([1 - 1e-12, 1.0, 0.8] + SETTLED).hazard == 2
    assert startup.reduce([1 - 1e-6, 1.0, 0.8] + SETTLED).hazard == 0


def test_no_hazard_when_the_first_cycle_is_below_one():
    result = startup.reduce([0.2, 0.4, 0.55] + SETTLED)
    assert (result.hazard, result.settled) == (0, 3)


def test_settled_from_the_first_cycle():
    assert startup.reduce(SETTLED).settled == 0


def test_a_late_excursion_moves_the_settled_cycle():
    duties = [1.0, 0.6, 0.6, 0.6, 0.62, 0.6] + SETTLED
    assert startup.reduce(duties).settled == 5


def test_duty_one_after_the_first_drop_is_noted():
    result = startup.reduce([1.0, 1.0, 0.9, 1.0, 0.7] + SETTLED)
    assert result.hazard == 2
    assert result.again == 3


def test_a_spread_in_the_last_cycles_is_not_settled():
    with pytest.raises(StartupError, match="not settled in 12 cycles"):
        startup.reduce([1.0, 0.9, 0.8, 0.7, 0.65, 0.62, 0.6, 0.6, 0.6, 0.6, 0.6, 0.57])


def test_a_creep_in_the_last_cycles_is_not_settled():
    duties = [1.0, 0.8, 0.7, 0.66, 0.64, 0.63, 0.617, 0.611, 0.605, 0.599]
    with pytest.raises(StartupError, match="not settled in 10 cycles"):
        startup.reduce(duties)


def test_duty_one_throughout_is_not_settled():
    with pytest.raises(StartupError, match="not settled in 9 cycles, the duty is 1 in every one"):
        startup.reduce([1.0] * 9)


def rows(*figures):
    return [(f"p{index}", 0.6, startup.Startup(hazard, settled, 0.6, None))
            for index, (hazard, settled) in enumerate(figures)]


@pytest.mark.parametrize("figures, hazard, settled", [
    (((23, 57), (49, 97)), "p1", "p1"),
    (((49, 97), (23, 57)), "p0", "p0"),
    (((49, 57), (23, 97)), "p0", "p1"),
    (((23, 97), (49, 57)), "p1", "p0"),
])
def test_worst_takes_the_largest_in_either_order(figures, hazard, settled):
    found = rows(*figures)
    assert startup.worst(found, "hazard")[0] == hazard
    assert startup.worst(found, "settled")[0] == settled


def test_worst_keeps_the_first_on_a_tie():
    assert startup.worst(rows((30, 60), (30, 60)), "hazard")[0] == "p0"


def test_worst_of_nothing_fails():
    with pytest.raises(StartupError, match="no run finished"):
        startup.worst([], "hazard")


def raw_file(path, names, points):
    lines = ["Title: drawn", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t" + "\n\t".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


NAMES = ["v(pwm)", "v(en)", "v(ready)", "v(xdut.tg)", "i(vdd)"]


def square(cycles, high, ready=None, ready_low=0.0):
    """PWM high for `high` of each cycle from the first cycle after EN, EN risen from the
    first cycle on, and READY stepping from `ready_low` to 1.5 V at `ready` seconds."""
    period, first = startup.PERIOD, startup.FIRST

    def level(time):
        return 1.5 if ready is not None and time >= ready else ready_low

    points = [(0.0, 1.5, 0.0, level(0.0), 1.0, 0.0)]
    for cycle in range(cycles + 1):
        start = (first + cycle) * period
        for time, pwm in ((start + 1e-12, 1.5), (start + high * period, 1.5),
                          (start + high * period + 1e-12, 0.0), (start + period, 0.0)):
            points.append((time, pwm, 1.5, level(time), 1.0, 0.0))
    return [dict(zip(("time", *NAMES), point)) for point in points]


def drawn(path, points, names=NAMES):
    return raw_file(path, ["time", *names], [[point[name] for name in ["time", *names]]
                                             for point in points])


def test_duties_and_ready_from_a_drawn_raw_file(tmp_path):
    # READY steps up between the samples at a cycle's start and 1 ps later
    ready = (startup.FIRST + 3) * startup.PERIOD + 1e-12
    raw = drawn(tmp_path / "drawn.raw", square(6, 0.4, ready=ready))
    duties, rise = startup.duties_of(raw, 1.5, 6)
    assert duties == pytest.approx([0.4] * 6, abs=1e-3)
    assert rise == pytest.approx(ready - startup.RISE, abs=2e-12)


@pytest.mark.parametrize("ready, low, says", [
    (None, 0.0, "READY never rises after EN"),
    (None, 1.5, "READY is high while EN is low"),
])
def test_ready_that_never_rises_or_starts_high_fails(tmp_path, ready, low, says):
    raw = drawn(tmp_path / "drawn.raw", square(6, 0.4, ready=ready, ready_low=low))
    with pytest.raises(StartupError, match=says):
        startup.duties_of(raw, 1.5, 6)


def test_ready_before_settling_is_noted():
    early = startup.reduce([1.0] * 3 + [0.5] * 12, ready=startup.after_rise(2))
    late = startup.reduce([1.0] * 3 + [0.5] * 12, ready=startup.after_rise(4))
    assert "READY rises before the duty settles" in startup.table([("p", 0.6, early)])[-1]
    assert "READY" not in startup.table([("p", 0.6, late)])[-1]


def test_a_missing_vector_fails(tmp_path):
    names = ["v(pwm)", "v(en)", "i(vdd)"]
    points = [(0.0, 0.0, 0.0, 0.0), (1e-6, 0.0, 1.5, 0.0)]
    raw = raw_file(tmp_path / "short.raw", ["time", *names], points)
    with pytest.raises(StartupError, match=r"lacks v\(ready\), v\(xdut.tg\)"):
        startup.duties_of(raw, 1.5, 6)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(StartupError, match="cannot be read"):
        startup.duties_of(tmp_path / "none.raw", 1.5, 6)


def test_the_deck_takes_every_value_the_tool_fills():
    keys = ["header", "netlist", "vdd", "edge", "width", "period", "rise", "risen", "vea",
            "ports", "cell", "cload", "reltol", "tmax", "tstop", "raw"]
    text = startup.fill({key: "x" for key in keys})
    assert "{" not in text
    assert "write x v(pwm) v(en) v(ready) v(xdut.tg) i(vdd)" in text


def test_ports_follow_the_subckt_line():
    text = ".subckt rrg_core VEA CLKP EN PWM\n+ RAMP READY VDD VSS\n.ends\n"
    assert startup.port_nodes(text, "rrg_core") == "vea clkp en pwm ramp ready vdd 0"


def test_an_unknown_port_fails():
    with pytest.raises(SystemExit, match="does not drive: TH"):
        startup.port_nodes(".subckt rrg_core VEA CLKP EN PWM RAMP VDD VSS TH\n", "rrg_core")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        startup.main([str(tmp_path / "none.spice")])


def test_too_few_cycles_are_refused(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt rrg_core VEA CLKP EN PWM RAMP VDD VSS\n.ends\n")
    with pytest.raises(SystemExit, match="--cycles 5"):
        startup.main([str(netlist), "--cycles", "5"])
