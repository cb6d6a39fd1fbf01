"""The raw file reader against ngspice's own printout, and the sweep figures on known waveforms."""

import math
import re
import shutil
import struct
import subprocess
from pathlib import Path

import pytest

from louver import waveform
from louver.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
PRINTED = re.compile(r"^(\S+)\s+=\s+(\S+)", re.M)
ERROR = re.compile(r"\berror\b|could not find|no such", re.I)
FORMS = ["binary", "ascii"]
PERIOD = 33.3e-9
PS = 1e-12


def simulate(deck: str, folder: Path, **values: str) -> dict[str, float]:
    """Run a deck from tests/cases in `folder` and return what it printed."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    text = (CASES / deck).read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", value)
    (folder / deck).write_text(text)
    result = subprocess.run([ngspice, "-b", deck], cwd=folder, capture_output=True, text=True,
                            timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not ERROR.search(output), output
    return {name: float(value) for name, value in PRINTED.findall(result.stdout)}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """rc.raw and the printout of raw_rc.sp, for each file type."""
    runs = {}
    for form in FORMS:
        folder = tmp_path_factory.mktemp(form)
        runs[form] = folder / "rc.raw", simulate("raw_rc.sp", folder, filetype=form)
    return runs


@pytest.fixture(scope="module")
def pulse(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pulse")
    printed = simulate("raw_pulse.sp", folder)
    return waveform.read_raw(folder / "pulse.raw"), printed


# reader

@pytest.mark.parametrize("form", FORMS)
def test_reader_matches_the_printout(written, form):
    path, printed = written[form]
    operating, transient = waveform.read_plots(path)
    assert operating.plotname == "Operating Point" and len(operating.vector("v(out)")) == 1
    assert waveform.read_raw(path) == transient
    assert transient.title == "* pulse into an rc, written as a raw file and printed at fixed times"
    assert transient.plotname == "Transient Analysis"
    assert transient.variables == ["time", "v(in)", "v(out)", "i(vin)"]
    assert {len(column) for column in transient.columns.values()} == {201}

    # .options interp puts sample k at k * 100 ps
    for index in (0, 25, 80, 117, 200):
        assert transient.vector("time")[index] == pytest.approx(index * 100 * PS, abs=1e-20)
        for name in ("time", "v(out)", "i(vin)"):
            expected = printed[f"{name}[{index}]"]
            assert transient.vector(name)[index] == pytest.approx(expected, rel=1e-13,
                                                                  abs=1e-25), name


def test_vector_names(written):
    raw = waveform.read_raw(written["binary"][0])
    assert raw.vector("V(OUT)") is raw.columns["v(out)"]
    with pytest.raises(WaveformError) as caught:
        raw.vector("v(ramp)")
    assert "'v(ramp)'" in str(caught.value)
    assert "time, v(in), v(out), i(vin)" in str(caught.value)


def last_value(data: bytes, form: str, value: str) -> bytes:
    if form == "binary":
        return data[:-8] + struct.pack("<d", float(value))
    head, _ = data.rstrip().rsplit(b"\t", 1)
    return head + b"\t" + value.encode() + b"\n\n"


def first_plot_short(data: bytes, form: str) -> bytes:
    # one value less in the operating point, which comes first
    second = data.index(b"Title:", 1)
    if form == "binary":
        return data[:second - 8] + data[second:]
    head, _ = data[:second].rstrip().rsplit(b"\n", 1)
    return head + b"\n\n" + data[second:]


FAULTS = [
    ("truncated", "binary", lambda data: data[:-100],
     "plot 2: truncated, the data holds 197 of 201 points"),
    ("truncated", "ascii", lambda data: data[:-100],
     "plot 2: truncated, the data holds 200 of 201 points"),
    ("variable count", "both", lambda data: data.replace(b"No. Variables: 4", b"No. Variables: 5"),
     "plot 2: No. Variables is 5 but 4 variables are listed"),
    ("fewer points", "both", lambda data: data.replace(b"No. Points: 201", b"No. Points: 202"),
     "plot 2: truncated, the data holds 201 of 202 points"),
    ("complex", "both", lambda data: data.replace(b"Flags: real", b"Flags: complex"),
     "plot 1: Flags 'complex' is not a real plot"),
    ("first plot short", "binary", lambda data: first_plot_short(data, "binary"),
     "plot 1: the data does not end at the next plot"),
    ("first plot short", "ascii", lambda data: first_plot_short(data, "ascii"),
     "plot 1: truncated, the data holds 0 of 1 points"),
    ("nan", "both", "nan", "plot 2: i(vin) at point 200 is nan"),
    ("inf", "both", "inf", "plot 2: i(vin) at point 200 is inf"),
    ("misnumbered", "ascii", lambda data: data.replace(b"\n 117\t", b"\n 118\t"),
     "plot 2: point 117 is numbered '118'"),
    ("word", "ascii", "7.8e-O8", "plot 2: i(vin) at point 200 reads '7.8e-O8', not a number"),
]
DAMAGED = [pytest.param(form, edit, says, id=f"{fault}-{form}")
           for fault, forms, edit, says in FAULTS
           for form in (FORMS if forms == "both" else [forms])]


@pytest.mark.parametrize("form, edit, says", DAMAGED)
def test_reader_refuses_a_damaged_file(written, tmp_path, form, edit, says):
    # a string is written over the last value of the file
    data = written[form][0].read_bytes()
    damaged = tmp_path / "damaged.raw"
    damaged.write_bytes(last_value(data, form, edit) if isinstance(edit, str) else edit(data))
    assert damaged.read_bytes() != data
    with pytest.raises(WaveformError) as caught:
        waveform.read_raw(damaged)
    assert str(caught.value).startswith(f"{damaged}: {says}"), str(caught.value)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(WaveformError, match=r"absent.raw: cannot be read"):
        waveform.read_raw(tmp_path / "absent.raw")


# duty and average against ngspice

def test_duty_of_a_known_pulse(pulse):
    raw, printed = pulse
    time, signal = raw.vector("time"), raw.vector("v(pwm)")

    # 9 ns flat top and 100 ps edges cross 0.75 V half way up each edge
    hand = (9e-9 + 50 * PS + 50 * PS) / PERIOD
    duties = waveform.cycle_duties(time, signal, 0.75, 1e-9, PERIOD, 3)
    assert duties == pytest.approx([hand] * 3, abs=1e-4)
    assert duties[1] == pytest.approx(printed["high_s"] / PERIOD, abs=1e-4)


def test_average_of_a_known_current(pulse):
    raw, printed = pulse
    time, current = raw.vector("time"), raw.vector("i(vpwm)")

    # 1.5 V into 1 kohm for 5.78 ns of the first pulse and 9.1 ns of the second
    mean = waveform.average(time, current, 5.37e-9, 61.9e-9)
    assert mean == pytest.approx(-1.5e-3 * 14.88e-9 / 56.53e-9, rel=1e-6)
    assert mean == pytest.approx(printed["supply_a"], rel=1e-3)


# duty on drawn waveforms

def square(toggles: list[float], stop: float, high: bool = False) -> tuple[list, list]:
    """0 to 1 V, passing 0.5 V at each toggle over a 10 ps edge."""
    time, signal = [0.0], [float(high)]
    for instant in toggles:
        time += [instant - 5 * PS, instant + 5 * PS]
        signal += [float(high), float(not high)]
        high = not high
    return time + [stop], signal + [float(high)]


P = PERIOD
DUTIES = {
    "0.3001 of the period": ([0.1 * P, 0.4001 * P], False, P, 0, 1, [0.3001]),
    "0.2999 of the period": ([0.1 * P, 0.3999 * P], False, P, 0, 1, [0.2999]),
    "fall 1 ps before the period ends": ([0.5 * P, P - PS], False, 2 * P, 0, 2,
                                         [0.5 - PS / P, 0.0]),
    "fall 1 ps before the last period ends": ([0.5 * P, P - PS], False, 2 * P, 0, 1,
                                              [0.5 - PS / P]),
    "fall 1 ps after the period ends": ([0.5 * P, P + PS], False, 2 * P, 0, 2, [0.5, PS / P]),
    "rise 1 ps before the period ends": ([P - PS, 1.5 * P], False, 2 * P, 0, 2, [PS / P, 0.5]),
    "high throughout": ([], True, 2 * P, 0, 2, [1.0, 1.0]),
    "rises and never falls": ([0.4 * P], False, 2 * P, 0, 2, [0.6, 1.0]),
    "high at the start": ([0.25 * P], True, P, 0, 1, [0.25]),
    "two high pulses": ([0.1 * P, 0.2 * P, 0.5 * P, 0.7 * P], False, P, 0, 1, [0.3]),
    "rise 1 ps after a later start": ([0.2 * P + PS, 0.6 * P], False, 1.2 * P, 0.2 * P, 1,
                                      [0.4 - PS / P]),
    "periods from a later start": ([0.5 * P, 0.9 * P], False, 1.2 * P, 0.2 * P, 1, [0.4]),
    "samples end 0.5 ps short": ([0.5 * P], False, 2 * P - 0.5 * PS, 0, 2, [0.5, 1.0]),
}


@pytest.mark.parametrize("case", DUTIES)
def test_cycle_duties(case):
    toggles, high, stop, start, count, expected = DUTIES[case]
    time, signal = square(toggles, stop, high)
    duties = waveform.cycle_duties(time, signal, 0.5, start, P, count)
    assert duties == pytest.approx(expected, abs=1e-9)


def test_duty_just_past_a_row():
    above = waveform.cycle_duties(*square([0.1 * P, 0.4001 * P], P), 0.5, 0, P, 1)[0]
    below = waveform.cycle_duties(*square([0.1 * P, 0.3999 * P], P), 0.5, 0, P, 1)[0]
    assert below < 0.30 < above


@pytest.mark.parametrize("stop, start, period, count", [
    (2 * P - 2 * PS, 0, P, 2),
    (2 * P, -2 * PS, P, 2),
    (2 * P, 0, P, 0),
    (2 * P, 0, 0.0, 1),
    (2 * P, 0, -P, 1),
])
def test_too_few_cycles(stop, start, period, count):
    time, signal = square([0.5 * P], stop)
    with pytest.raises(WaveformError, match="fewer whole cycles than asked"):
        waveform.cycle_duties(time, signal, 0.5, start, period, count)


def test_crossings_are_interpolated():
    time, signal = [0, 1, 2, 3, 4], [0, 1, 0, 1, 1]
    assert waveform.crossings(time, signal, 0.25, rising=True) == [0.25, 2.25]
    assert waveform.crossings(time, signal, 0.25, rising=False) == [1.75]
    assert waveform.crossings([0, 1, 2], [0, 0.5, 1], 0.5, rising=True) == [1.0]


@pytest.mark.parametrize("start, stop, expected", [
    (0.25, 0.75, 0.5),
    (0.5, 1.5, 1.0),
    (0.0, 2.0, 1.0),
])
def test_average_interpolates_both_ends(start, stop, expected):
    assert waveform.average([0, 1, 2], [0, 1, 2], start, stop) == pytest.approx(expected)


# figures over the V_EA steps

FIGURES = [
    ("duty_min", ([0.31, 0.2999],), 0.2999),
    ("duty_min", ([0.2999, 0.31],), 0.2999),
    ("duty_max", ([0.69, 0.7001],), 0.7001),
    ("duty_max", ([0.7001, 0.69],), 0.7001),
    ("duty_drop_max", ([0.5, 0.4899],), 0.0101),
    ("duty_drop_max", ([0.5, 0.45, 0.6, 0.5899],), 0.05),
    ("duty_drop_max", ([0.5, 0.4899, 0.6, 0.55],), 0.05),
    ("duty_drop_max", ([0.1, 0.2, 0.2],), 0.0),
    ("supply_ua", ([119.99e-6, 120.01e-6],), 120.01),
    ("supply_ua", ([120.01e-6, 119.99e-6],), 120.01),
    # 0.45 V and 0.6 V are equally far from 0.525 V, so the lower wins
    ("duty_mid", ([0.3, 0.45, 0.6, 0.75], [0.2, 0.4, 0.6, 0.8], 0.3, 0.75), 0.4),
    ("duty_mid", ([0.3, 0.45, 0.6, 0.75], [0.8, 0.6, 0.4, 0.2], 0.3, 0.75), 0.6),
    ("duty_mid", ([0.2, 0.5, 0.9], [0.1, 0.5, 0.9], 0.2, 0.9), 0.5),
    ("duty_mid", ([0.2, 0.45, 0.6], [0.1, 0.5, 0.9], 0.2, 0.9), 0.9),
]


@pytest.mark.parametrize("figure, args, expected", FIGURES)
def test_figures(figure, args, expected):
    assert getattr(waveform, figure)(*args) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("figure, args, says", [
    ("duty_min", ([],), "needs 1 step or more"),
    ("duty_max", ([],), "needs 1 step or more"),
    ("duty_drop_max", ([0.5],), "needs 2 steps or more"),
    ("duty_mid", ([0.1, 0.2], [0.5], 0.1, 0.2), "2 V_EA steps but 1 duties"),
    ("duty_mid", ([], [], 0.1, 0.2), "needs 1 step or more"),
    ("supply_ua", ([],), "needs 1 step or more"),
    ("duty_min", ([0.5, math.nan],), "is nan"),
    ("duty_max", ([math.inf],), "is inf"),
    ("duty_drop_max", ([0.5, -math.inf],), "is -inf"),
    ("duty_mid", ([0.1, math.nan], [0.5, 0.6], 0.1, 0.2), "is nan"),
    ("duty_mid", ([0.1, 0.2], [0.5, 0.6], 0.1, math.inf), "is inf"),
    ("supply_ua", ([1e-4, math.nan],), "is nan"),
    ("crossings", ([0, 1], [0, math.nan], 0.5, True), "is nan"),
    ("crossings", ([0, 2, 1], [0, 1, 0], 0.5, True), "time runs backwards"),
    ("cycle_duties", ([0, 1], [0, 1], math.nan, 0, 1, 1), "is nan"),
    ("average", ([0, 1], [0, math.inf], 0, 1), "is inf"),
    ("average", ([0, 1, 2], [0, 1, 2], 1, 1), "is empty"),
    ("average", ([0, 1, 2], [0, 1, 2], 0.5, 2.1), "outside the samples"),
    ("average", ([0, 1, 2], [0, 1, 2], -0.1, 1), "outside the samples"),
])
def test_figure_refusals(figure, args, says):
    with pytest.raises(WaveformError) as caught:
        getattr(waveform, figure)(*args)
    assert str(caught.value).startswith(f"{figure}: ") and says in str(caught.value)


# Edge positions and their rms, which the convergence runs hold a noiseless edge to

def edges(falls, period=PERIOD, width=0.1e-9):
    """A pulse a period that rises at each cycle's start and falls at the given offsets."""
    time, signal = [0.0], [0.0]
    for cycle, fall in enumerate(falls):
        begin = cycle * period
        time += [begin + width, begin + 2 * width, begin + fall, begin + fall + width]
        signal += [0.0, 1.5, 1.5, 0.0]
    time.append(len(falls) * period)
    signal.append(0.0)
    return time, signal


def test_fall_offsets_of_known_falls():
    falls = [20e-9, 20.5e-9, 19.5e-9]
    time, signal = edges(falls)
    found = waveform.fall_offsets(time, signal, 0.75, 0.0, PERIOD, 3)
    assert found == pytest.approx([fall + 0.05e-9 for fall in falls], abs=1e-15)


def test_a_cycle_without_a_fall_fails():
    # high from the first cycle's start into the third, so the second has no fall
    time = [0.0, 0.1e-9, 0.2e-9, 2 * PERIOD + 20e-9, 2 * PERIOD + 20.1e-9, 3 * PERIOD]
    signal = [0.0, 0.0, 1.5, 1.5, 0.0, 0.0]
    with pytest.raises(WaveformError, match="no fall in the cycle"):
        waveform.fall_offsets(time, signal, 0.75, 0.0, PERIOD, 3)


def test_edge_rms_by_hand():
    # offsets 1, 2 and 3 ps about their mean of 2 ps: sqrt(2/3) ps
    assert waveform.edge_rms([1 * PS, 2 * PS, 3 * PS], 3) == pytest.approx(math.sqrt(2 / 3) * PS, abs=0)
    assert waveform.edge_rms([5 * PS] * 4, 4) == 0.0


def test_edge_rms_just_past_a_bound():
    # one edge x off in 100 gives an rms of x sqrt(0.99) / 10, so 1 ps at x = 10.0504 ps
    assert waveform.edge_rms([0.0] * 99 + [10.06 * PS], 100) > 1 * PS
    assert waveform.edge_rms([0.0] * 99 + [10.04 * PS], 100) < 1 * PS


@pytest.mark.parametrize("offsets, says", [([PS] * 99, "fewer than 100"),
                                           ([PS] * 99 + [math.nan], "nan")])
def test_edge_rms_refusals(offsets, says):
    with pytest.raises(WaveformError, match=says):
        waveform.edge_rms(offsets, 100)


# dead time and overlap of SW_T and SW_B

NS = 1e-9

# SW_T high from 5 to 15 ns of each cycle
TOP = [toggle for cycle in range(4) for toggle in (cycle * P + 5 * NS, cycle * P + 15 * NS)]
STOP = 3 * P + 20 * NS


def bridge(low: tuple[float, ...]) -> tuple[list, list, list]:
    """SW_T and SW_B on one time axis, SW_B toggling at `low` in ns."""
    top = square(TOP, STOP)
    bottom = square([toggle * NS for toggle in low], STOP)
    time = sorted(set(top[0] + bottom[0]))
    return (time, [waveform.value_at(*top, instant) for instant in time],
            [waveform.value_at(*bottom, instant) for instant in time])


# dead after SW_T falls 1.5, 1.2 and 3.9 ns, before it rises 2.5, 3.0 and 2.0 ns
BOTTOM = (16.5, P / NS + 2.5, P / NS + 16.2, 2 * P / NS + 2.0, 2 * P / NS + 18.9, 3 * P / NS + 3.0)


def test_dead_times_of_drawn_commands():
    time, top, low = bridge(BOTTOM)
    falling = waveform.dead_times(time, top, low, 1.0, 0.0, 3 * P)
    rising = waveform.dead_times(time, low, top, 1.0, 10 * NS, STOP)
    assert falling == pytest.approx([1.5 * NS, 1.2 * NS, 3.9 * NS], abs=1e-15)
    assert rising == pytest.approx([2.5 * NS, 3.0 * NS, 2.0 * NS], abs=1e-15)


def test_a_cycle_without_a_rise_gives_no_dead_time():
    time, top, low = bridge((*BOTTOM[:2], *BOTTOM[4:]))
    found = waveform.dead_times(time, top, low, 1.0, 0.0, 3 * P)
    assert found == pytest.approx([1.5 * NS, 3.9 * NS], abs=1e-15)
    assert 0.0 not in found


def test_a_rise_with_no_handover_gives_no_dead_time():
    # SW_T's first rise has no SW_B pulse before it, and without SW_B's second pulse its
    # third rise would read 35.8 ns from a fall a cycle earlier
    time, top, low = bridge(BOTTOM)
    assert waveform.dead_times(time, low, top, 1.0, 0.0, STOP) == pytest.approx(
        [2.5 * NS, 3.0 * NS, 2.0 * NS], abs=1e-15)
    time, top, low = bridge((*BOTTOM[:2], *BOTTOM[4:]))
    assert waveform.dead_times(time, low, top, 1.0, 0.0, STOP) == pytest.approx(
        [2.5 * NS, 2.0 * NS], abs=1e-15)


def test_overlap_gives_a_negative_dead_time():
    # SW_B rises 0.5 ns before SW_T falls in the second cycle
    time, top, low = bridge((BOTTOM[0], BOTTOM[1], P / NS + 14.5, *BOTTOM[3:]))
    found = waveform.dead_times(time, top, low, 1.0, 0.0, 3 * P)
    assert found == pytest.approx([1.5 * NS, -0.5 * NS, 3.9 * NS], abs=1e-15)
    assert waveform.dead_worst(found) == found[1]


def test_overlap_times_of_drawn_commands():
    # at 0.1 V the 10 ps edges add 4 ps at each end of the 0.5 ns overlap
    time, top, low = bridge((BOTTOM[0], BOTTOM[1], P / NS + 14.5, *BOTTOM[3:]))
    found = waveform.overlap_times(time, top, low, 0.1, 0.0, P, 3)
    assert found == pytest.approx([0.0, 0.508 * NS, 0.0], abs=1e-15)
    assert waveform.overlap_worst(found) == found[1]
    assert waveform.overlap_worst(found[::-1]) == found[1]

    time, top, low = bridge(BOTTOM)
    assert waveform.overlap_times(time, top, low, 0.1, 0.0, P, 3) == [0.0, 0.0, 0.0]


@pytest.mark.parametrize("values, expected", [
    ([0.999 * NS], 0.999 * NS),
    ([4.001 * NS], 4.001 * NS),
    ([2.0 * NS, 0.999 * NS, 3.0 * NS], 0.999 * NS),
    ([2.0 * NS, 4.001 * NS, 1.5 * NS], 4.001 * NS),
    ([1.001 * NS], 1.001 * NS),
    ([3.999 * NS], 3.999 * NS),
    # ln(2 / 1.2) = 0.511 is further than ln(3.1 / 2) = 0.438
    ([1.2 * NS, 3.1 * NS], 1.2 * NS),
    ([3.1 * NS, 1.2 * NS], 1.2 * NS),
    ([1.5 * NS, 3.9 * NS], 3.9 * NS),
    ([3.9 * NS, 1.5 * NS], 3.9 * NS),
    ([-0.1 * NS, 3.9 * NS], -0.1 * NS),
    ([3.9 * NS, -0.1 * NS], -0.1 * NS),
    ([0.001 * NS, 0.0], 0.0),
    ([-0.1 * NS, 0.0, -0.3 * NS], -0.3 * NS),
    ([1.0 * NS, 4.0 * NS], 1.0 * NS),
    ([4.0 * NS, 1.0 * NS], 1.0 * NS),
])
def test_dead_worst(values, expected):
    assert waveform.dead_worst(values) == expected


def test_dead_worst_just_past_the_limits():
    assert waveform.dead_worst([2 * NS, 0.999 * NS]) < 1 * NS
    assert waveform.dead_worst([2 * NS, 4.001 * NS]) > 4 * NS
    assert 1 * NS < waveform.dead_worst([2 * NS, 1.001 * NS]) < 4 * NS
    assert 1 * NS < waveform.dead_worst([2 * NS, 3.999 * NS]) < 4 * NS


@pytest.mark.parametrize("figure, args, says", [
    ("dead_times", ([0, 1, 2], [0, 1, 0], [0, 1], 1.0, 0, 2), "3 times but 2 samples"),
    ("dead_times", ([0, 1, 2], [0, 1, 0], [0, 1, math.nan], 1.0, 0, 2), "is nan"),
    ("dead_times", ([0, 2, 1], [0, 1, 0], [0, 1, 0], 1.0, 0, 1), "time runs backwards"),
    ("dead_times", ([0, 1, 2], [0, 1, 0], [1, 0, 1], 1.0, 1, 1), "is empty"),
    ("dead_times", ([0, 1, 2], [0, 1, 0], [1, 0, 1], 1.0, 0, 2.5), "outside the samples"),
    ("overlap_times", ([0, 1, 2], [0, 1, 0], [0, 1], 0.1, 0, 1, 2), "3 times but 2 samples"),
    ("overlap_times", ([0, 1, 2], [0, math.inf, 0], [0, 1, 0], 0.1, 0, 1, 2), "is inf"),
    ("overlap_times", ([0, 1, 2], [0, 1, 0], [0, 1, 0], 0.1, 0, 1, 3),
     "fewer whole cycles than asked"),
    ("dead_worst", ([],), "no dead times"),
    ("dead_worst", ([2e-9, math.nan],), "is nan"),
    ("dead_worst", ([2e-9], 0.0), "not a positive time"),
    ("overlap_worst", ([],), "no overlaps"),
    ("overlap_worst", ([0.0, math.inf],), "is inf"),
])
def test_dead_time_refusals(figure, args, says):
    with pytest.raises(WaveformError) as caught:
        getattr(waveform, figure)(*args)
    assert str(caught.value).startswith(f"{figure}: ") and says in str(caught.value)


@pytest.mark.parametrize("low, start, stop, says", [
    (BOTTOM, 20 * NS, 30 * NS, "never rises after the first falls"),
    ((), 0.0, STOP, "never rises after the first falls"),
    (BOTTOM[:-1], 10 * NS, STOP, "has no end"),
])
def test_dead_times_without_a_figure(low, start, stop, says):
    # dead before SW_T rises, so SW_B is the first command
    time, top, low = bridge(low)
    with pytest.raises(WaveformError, match=says):
        waveform.dead_times(time, low, top, 1.0, start, stop)


# dead time against ngspice

@pytest.fixture(scope="module")
def commands(tmp_path_factory):
    folder = tmp_path_factory.mktemp("deadtime")
    simulate("deadtime_pulses.sp", folder)
    raw = waveform.read_raw(folder / "deadtime.raw")
    return (raw.vector("time"), raw.vector("v(sw_t)"), raw.vector("v(sw_b)"),
            raw.vector("v(sw_b_rc)"))


def test_dead_times_of_known_pulses(commands):
    # SW_T crosses 0.75 V at 5.05 and 15.15 ns, SW_B at 16.65 and 16.6 + 0.1 + 19.133 + 0.05
    # = 35.883 ns, and SW_T rises again at 38.383 ns. That is 1.5 ns after SW_T falls and
    # 2.5 ns before it rises.
    time, top, low, _ = commands
    rise = waveform.dead_times(time, low, top, 1.5, 10 * NS, 120 * NS)
    fall = waveform.dead_times(time, top, low, 1.5, 10 * NS, 120 * NS)
    assert len(rise) == 3 and len(fall) == 4
    assert rise == pytest.approx([2.5 * NS] * 3, abs=10 * PS)
    assert fall == pytest.approx([1.5 * NS] * 4, abs=10 * PS)


def test_dead_times_through_an_rc(commands):
    # 1 kohm and 1 pF delay both edges of SW_B by RC ln 2, and the 0.1 ns ramp adds 0.4 ps
    time, top, _, loaded = commands
    delay = 1e3 * 1e-12 * math.log(2)
    rise = waveform.dead_times(time, loaded, top, 1.5, 10 * NS, 120 * NS)
    fall = waveform.dead_times(time, top, loaded, 1.5, 10 * NS, 120 * NS)
    assert rise == pytest.approx([2.5 * NS - delay] * 3, rel=0.01)
    assert fall == pytest.approx([1.5 * NS + delay] * 4, rel=0.01)
