"""Write louver/rrg_fits.py from DC, AC and transient runs of the ramp core at every corner."""

from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from louver import LouverError  # noqa: E402
from louver.rrg import (CAP_BIASES, CAP_CLEAR, CAP_FREQUENCY, CORNERS, RAMP_STEP, RAMP_TOP,  # noqa: E402
                        VEA_BOTTOM, VEA_STEP, interpolate, ramp_capacitance,
                        ramp_time, slope)
from study import ERROR, FIGURE  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from sweep import port_nodes  # noqa: E402

from designs.rrg import RampCore  # noqa: E402

CORE = ROOT / "build" / "spice" / "rrg_core.spice"
OUT = ROOT / "louver" / "rrg_fits.py"
# seconds an ngspice run may take: at ss and sf, -40 C and 1.65 V most points of the
# charging current's DC sweep on the extracted core need gmin stepping, and the sweep
# takes about 85 minutes
LIMIT = 7200
WORKERS = 3

# Capacitor and resistor files of the kit that go with each capacitor setting
CAP_FILES = {"nominal": ("nom", "res_typical__cap_typical"),
             "high": ("high", "res_high__cap_high"),
             "low": ("low", "res_low__cap_low")}

# The decks sweep at half the table's steps, and the points in between must agree with
# the model's interpolation to within MATCH_LIMIT wherever the charging current is at
# least MATCH_FLOOR. Under 5 uA C_R takes more than two periods to reach V_th at every
# corner, so the duty there is 1 whatever the table gives, and the log-linear table bends
# most near leakage (1.4% at 1.1 uA at fs, 125 C and 1.35 V, and 1.1% at 2.0 uA at fs,
# 125 C and 1.65 V, on the core with eight plates of C_R).
MATCH_LIMIT = 0.01
MATCH_FLOOR = 5e-6
LEAK = 1e-12

# Transient conditions, as in the sweep bench
FCLK = 30e6
TCLKP = 2e-9
EDGE = 50e-12
CLOAD = 1e-13
FAST_VEA = 0.30
# The slow point: the first of these duties, by the DC current alone, at which PWM still
# falls within the period. The ramp's late start after the reset lengthens the duty most at
# low currents, so at the slowest corners the DC estimate of 0.5 can already hold PWM high.
SLOW_DUTIES = (0.5, 0.45, 0.4, 0.35, 0.3)
PERIODS = 10

# The top point: the first of these duties, by the DC current alone, at which PWM still falls
# within the period and holds its duty. Its low current sets the charging mirror's turn-on. At
# ss, -40 C and 1.35 V the charging mirror's late turn-on at low currents takes a DC duty of
# 0.6 to a duty of 1, and a DC duty of 0.55 to one that alternates from cycle to cycle.
TOP_DUTIES = (0.95, 0.9, 0.85, 0.8, 0.75, 0.7, 0.65, 0.6, 0.55, 0.5, 0.45, 0.4)

# The balance points. The lag changes its form where the fold's current passes the current
# of the pair's V_R side, near V_EA = V_R. Below it the V_R side cannot feed the fold's output
# while the switch is open, FOLDOUT falls to ground and takes charge from MIRROR as the
# switch closes, and the ramp starts early; above it FOLDOUT waits at DUMP's diode voltage.
# At tt on the extracted core the lag goes from -1.1 ns to 2.2 ns between V_EA of 0.55 V
# and 0.60 V, so two points bracket the change, at these offsets from V_R, which rrg_core's
# divider sets at VR_FRACTION of VDD. Each is kept where PWM falls within the period and its
# current lies between the fast point's and the slow point's.
_DIVIDER = RampCore()
VR_FRACTION = _DIVIDER.lower.length / (_DIVIDER.lower.length + _DIVIDER.upper.length)
BALANCE = (-0.05, 0.025)
# the fast point, the balance points, the slow point and the top point
MOST_POINTS = 3 + len(BALANCE)

# A point holds its duty where PWM's high time in the last period is within STEADY of the
# period's high time before it.
STEADY = 0.002



PROBLEM = re.compile(ERROR.pattern + r"|timestep too small|singular matrix", re.I)

MODELS = """\
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/continuous/parameters_fet_{process}.spice
.include {kit}/continuous/parameters_res_{cap}.spice
.include {kit}/continuous/parameters_cap_{cap}.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_bjt.spice
.include {kit}/continuous/models_diodes.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/{process}.spice
.include {kit}/corners/{process}/specialized_cells.spice
.include {kit}/rescap/{rescap}.spice
.include {kit}/rescap/{rescap}__lin.spice
"""

# The fold's switch is held on by driving PWM high and the core's own node xdut.pwmb low,
# so the charging current can be swept past the threshold, where the buffers would
# otherwise open the switch.
DC_DECK = """\
* Ramp core fits: charging current, threshold and capacitance on RAMP
{models}
.include {netlist}
.option temp={temp}
Vdd vdd 0 {vdd}
Vea vea 0 {vea_bottom}
Vclkp clkp 0 0
Vramp ramp 0 0 ac 1
Vswitch pwm 0 {vdd}
Vpwmb xdut.pwmb 0 0
Xdut {ports} rrg_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* charging current, V_EA inner and V_RAMP outer
dc Vea {vea_bottom} {vea_top} {vea_step} Vramp 0 {ramp_top} {ramp_step}
wrdata charge.txt v(ramp) i(Vramp)

* threshold: the ramp voltage at which the inverter's output crosses VDD/2
dc Vramp 0 {vdd} 2m
wrdata inverter.txt v(xdut.th)

* capacitance with the reset switch and the charging branch off
alter Vea dc={vdd}
{cap_runs}
.endc
.end
"""

CAP_RUN = """\
alter Vramp dc={bias}
ac lin 1 {frequency} {frequency}
let cap_f = -imag(i(Vramp)) / (2 * pi * {frequency})
print cap_f
"""

TRAN_DECK = """\
* Ramp core fits: the ramp at PWM's fall at one V_EA
{models}
.include {netlist}
.option temp={temp}
Vdd vdd 0 {vdd}
Vclkp clkp 0 PULSE(0 {vdd} 0 {edge} {edge} {width} {period})
Vea vea 0 {vea}
Xdut {ports} rrg_core
Cload pwm 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 10p {stop} 0 20p
wrdata ramp.txt v(pwm) v(ramp)
.endc
.end
"""


def fail(message: str) -> None:
    raise SystemExit(f"fits: {message}")


def kit() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    combined = root / "libs.tech" / "combined"
    for name in ("sky130.lib.spice", "spinit"):
        if not (combined / name).is_file():
            fail(f"{combined / name} not found")
    return combined


def ngspice(text: str, outputs: list[str], label: str) -> tuple[str, dict[str, str]]:
    program = shutil.which("ngspice")
    if program is None:
        fail("ngspice is not installed")
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(kit() / "spinit", Path(folder) / ".spiceinit")
        (Path(folder) / "deck.sp").write_text(text)
        try:
            result = subprocess.run([program, "-b", "deck.sp"], cwd=folder, capture_output=True,
                                    text=True, timeout=LIMIT)
        except subprocess.TimeoutExpired:
            fail(f"ngspice ran past {LIMIT} s at {label}")
        log = result.stdout + result.stderr
        if result.returncode != 0 or PROBLEM.search(log):
            problem = next((line for line in log.splitlines() if PROBLEM.search(line)),
                           f"exit status {result.returncode}")
            fail(f"ngspice failed at {label}: {problem.strip()}")
        files = {}
        for name in outputs:
            path = Path(folder) / name
            if not path.is_file():
                fail(f"ngspice wrote no {name} at {label}")
            files[name] = path.read_text()
    return result.stdout, files


def columns(text: str, count: int, name: str) -> list[list[float]]:
    """The rows of a wrdata file under its header line, every row `count` numbers."""
    lines = text.strip().splitlines()
    rows = []
    for line in lines[1:]:
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            fail(f"{name}: unparsed line {line.strip()!r}")
        if len(row) != count or not all(math.isfinite(value) for value in row):
            fail(f"{name}: unparsed line {line.strip()!r}")
        rows.append(row)
    if not rows:
        fail(f"{name}: no data")
    return rows


def grid(bottom: float, top: float, step: float) -> list[float]:
    return [round(bottom + index * step, 6) for index in range(round((top - bottom) / step) + 1)]


def check_grid(found: list[float], expected: list[float], name: str) -> None:
    if len(found) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(found, expected)):
        fail(f"{name}: the sweep points are not the {len(expected)} expected")


def crossing(inputs: list[float], outputs: list[float], level: float, name: str,
             rising: bool | None = None) -> float:
    """The first input at which the output passes `level`, in either direction unless told."""
    for index in range(1, len(outputs)):
        low, high = outputs[index - 1], outputs[index]
        if rising is not None and (high > low) != rising:
            continue
        if (low - level) * (high - level) <= 0 and low != high:
            share = (low - level) / (low - high)
            return inputs[index - 1] + share * (inputs[index] - inputs[index - 1])
    fail(f"{name}: the output never crosses {level:g} V")


def models(name: str) -> str:
    corner = CORNERS[name]
    setting, rescap = CAP_FILES[corner.cap]
    return MODELS.format(kit=kit(), process=corner.process, cap=setting, rescap=rescap)


def figures(stdout: str, name: str) -> list[float]:
    found = [float(match.group(2)) for match in map(FIGURE.match, stdout.splitlines())
             if match and match.group(1) == name]
    if not found:
        fail(f"no {name} printed")
    return found


def hold_leakage(charge: list[list[float]], name: str) -> list[list[float]]:
    """The charging current with leakage held at LEAK. Where the pair has steered its tail
    away the ramp sees only leakage, which can even flow out of RAMP, so the table holds it
    far under any current that crosses. The bottom of the V_EA range must charge."""
    if min(charge[0]) <= LEAK:
        fail(f"{name}: no charging current at V_EA = {VEA_BOTTOM:g} V somewhere in the "
             "V_RAMP range")
    return [[max(value, LEAK) for value in row] for row in charge]


def kept_file(keep: Path | None, netlist: Path, name: str, part: str) -> Path | None:
    """Where a corner's DC runs or finished fits are kept for a run on the same netlist."""
    if keep is None:
        return None
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()[:16]
    return keep / f"{digest}_{name}_{part}.json"


def dc_runs(name: str, netlist: Path, keep: Path | None) -> tuple[str, dict[str, str]]:
    """ngspice's output and files of the DC deck at `name`, from `keep` where a run on the same
    netlist left them."""
    corner = CORNERS[name]
    vea = grid(VEA_BOTTOM, corner.vdd, VEA_STEP / 2)
    kept = kept_file(keep, netlist, name, "dc")
    if kept is not None and kept.is_file():
        found = json.loads(kept.read_text())
        return found["stdout"], found["files"]
    cap_runs = "".join(CAP_RUN.format(bias=bias, frequency=f"{CAP_FREQUENCY:g}")
                       for bias in CAP_BIASES)
    text = DC_DECK.format(models=models(name), netlist=netlist, ports=port_nodes(netlist, "rrg_core"),
                          temp=f"{corner.temp:g}",
                          vdd=f"{corner.vdd:g}", vea_bottom=VEA_BOTTOM,
                          vea_top=f"{vea[-1] + VEA_STEP / 4:g}", vea_step=VEA_STEP / 2,
                          ramp_top=f"{RAMP_TOP + RAMP_STEP / 4:g}", ramp_step=RAMP_STEP / 2,
                          cap_runs=cap_runs)
    stdout, files = ngspice(text, ["charge.txt", "inverter.txt"], name)
    if kept is not None:
        kept.write_text(json.dumps({"stdout": stdout, "files": files}))
    return stdout, files


def corner_fits(name: str, netlist: Path, keep: Path | None = None) -> dict:
    store = kept_file(keep, netlist, name, "fits")
    if store is not None and store.is_file():
        return json.loads(store.read_text())
    corner = CORNERS[name]
    vea = grid(VEA_BOTTOM, corner.vdd, VEA_STEP / 2)
    ramp = grid(0.0, RAMP_TOP, RAMP_STEP / 2)
    stdout, files = dc_runs(name, netlist, keep)

    # charging current, V_EA inner and V_RAMP outer
    rows = columns(files["charge.txt"], 3, f"{name} charge")
    if len(rows) != len(vea) * len(ramp):
        fail(f"{name} charge: {len(rows)} points, not {len(vea) * len(ramp)}")
    check_grid([row[0] for row in rows[:len(vea)]], vea, f"{name} charge")
    check_grid([row[1] for row in rows[::len(vea)]], ramp, f"{name} charge")
    charge = [[rows[outer * len(vea) + inner][2] for outer in range(len(ramp))]
              for inner in range(len(vea))]
    charge = hold_leakage(charge, name)

    # threshold and capacitance
    rows = columns(files["inverter.txt"], 2, f"{name} inverter")
    vth = crossing([row[0] for row in rows], [row[1] for row in rows], corner.vdd / 2,
                   f"{name} inverter")
    caps = figures(stdout, "cap_f")
    try:
        cap = ramp_capacitance(caps, vth)
    except LouverError as error:
        fail(f"{name}: {error}")
    kept = [cap for cap, bias in zip(caps, CAP_BIASES) if abs(bias - vth) >= CAP_CLEAR]

    fits = {"charge": [row[::2] for row in charge[::2]], "vth": vth, "cap": cap}
    worst, where = interpolation_error(fits, vea, ramp, charge)
    if worst > MATCH_LIMIT:
        fail(f"{name}: the tables miss the points between them by {100 * worst:.1f} % "
             f"at V_EA = {where[0]:.4f} V and V_RAMP = {where[1]:.4f} V")
    fits["match"] = worst
    fits["spread"] = max(kept) / min(kept) - 1
    found = kept_file(keep, netlist, name, "points")
    if found is not None and found.is_file():
        points = [tuple(point) for point in json.loads(found.read_text())]
    else:
        points = transient_points(name, netlist, fits)
        if found is not None:
            found.write_text(json.dumps(points))
    # where no top duty holds above the slow point, the search ends at the slow point's own
    # current or a little above it (at sf, -40 C and 1.65 V), and the fits drop the top point
    if len(points) >= 3 and points[-1][0] >= points[-2][0]:
        points = points[:-1]
    fits["lags"] = lags(points, cap, name)
    fits["crossing"] = [(speed, level) for speed, level, _, _ in points]
    fits["points"] = points
    if store is not None:
        store.write_text(json.dumps(fits))
    return fits


def dc_duty(fits: dict, vea: float) -> float:
    """The duty that the static charging current alone gives, the ramp ending at V_th."""
    return (TCLKP + ramp_time(fits, vea, fits["vth"])) * FCLK


def vea_at(name: str, fits: dict, target: float) -> float:
    """The V_EA at which dc_duty reaches `target`, by halving between FAST_VEA and VDD."""
    low, high = FAST_VEA, CORNERS[name].vdd
    if dc_duty(fits, low) >= target or dc_duty(fits, high) < target:
        fail(f"{name}: the static current never gives a duty of {target:g}")
    for _ in range(40):
        middle = (low + high) / 2
        if dc_duty(fits, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def slow_vea(name: str, fits: dict, duty: float) -> float:
    """The first V_EA on the table's grid at which the ramp to V_th alone takes `duty` of
    the period."""
    top = CORNERS[name].vdd
    for vea in grid(FAST_VEA + VEA_STEP, top, VEA_STEP):
        if dc_duty(fits, vea) >= duty:
            return vea
    fail(f"{name}: the ramp never takes {duty:g} of the period")


def transient(name: str, netlist: Path, fits: dict, vea: float,
              label: str) -> tuple[float, float, float, float] | None:
    """(slope, crossing voltage, lag, low time) in the last period at `vea`, or None where PWM
    does not rise in it, does not fall within a period of its rise, or has a high time that
    differs from the period's before by more than STEADY of the period.

    The lag is what the high time holds beyond the clock pulse and the model's ramp time to
    the crossing voltage: the switch's closing after CLKP falls and the charging mirror's
    turn-on, less PWM's rise within the reset. The low time runs from PWM's fall in the
    period before to its rise.
    """
    corner = CORNERS[name]
    period = 1 / FCLK
    text = TRAN_DECK.format(models=models(name), netlist=netlist,
                            ports=port_nodes(netlist, "rrg_core"), temp=f"{corner.temp:g}",
                            vdd=f"{corner.vdd:g}", edge=f"{EDGE:g}",
                            width=f"{TCLKP - EDGE:g}", period=f"{period:.9g}",
                            vea=f"{vea:.6g}", cload=f"{CLOAD:g}",
                            stop=f"{PERIODS * period:.9g}")
    _, files = ngspice(text, ["ramp.txt"], f"{name} {label} transient")
    rows = columns(files["ramp.txt"], 3, f"{name} {label} transient")
    instants = [row[0] for row in rows]
    pwm = [row[1] for row in rows]
    ramp = [row[2] for row in rows]
    level_of = corner.vdd / 2

    # the last period only, so the start from the operating point has settled
    begin = (PERIODS - 1) * period
    before = next(index for index, instant in enumerate(instants) if instant >= begin - period)
    first = next(index for index, instant in enumerate(instants) if instant >= begin)
    def passes(start: int, stop: int, rising: bool) -> list[float]:
        found = []
        for index in range(max(start, 1), stop):
            low, high = (pwm[index - 1], pwm[index]) if rising else (pwm[index], pwm[index - 1])
            if low < level_of <= high:
                share = (level_of - pwm[index - 1]) / (pwm[index] - pwm[index - 1])
                found.append(instants[index - 1] + share * (instants[index] - instants[index - 1]))
        return found

    # PWM that stays high through a period has no rise, no fall and no low time there
    rises = passes(first, len(instants), True)
    previous = passes(before, first + 1, False)
    if not rises or not previous:
        return None
    rise = rises[0]
    after = next(index for index, instant in enumerate(instants) if instant >= rise)
    falls = passes(after, len(instants), False)
    # PWM rises a few ns into the period, so its fall may come after the next CLKP
    if not falls or falls[0] > rise + period:
        return None
    fall = falls[0]
    # the period before: PWM's rise in it and the fall that ends it
    earlier = passes(before, first + 1, True)
    if not earlier or earlier[0] > previous[-1]:
        return None
    if abs((fall - rise) - (previous[-1] - earlier[0])) > STEADY * period:
        return None
    index = next(index for index, instant in enumerate(instants) if instant >= fall)
    share = (fall - instants[index - 1]) / (instants[index] - instants[index - 1])
    level = ramp[index - 1] + share * (ramp[index] - ramp[index - 1])
    if not fits["vth"] < level <= RAMP_TOP:
        fail(f"{name} {label}: PWM falls at a ramp of {level:.3f} V, outside "
             f"{fits['vth']:.3f} V to {RAMP_TOP:g} V")
    lag = fall - rise - TCLKP - ramp_time(fits, vea, level)
    return slope(fits, vea), level, lag, rise - previous[-1]


def transient_points(name: str, netlist: Path, fits: dict) -> list[tuple[float, ...]]:
    """The fast point, the balance points, the slow point and the top point, fastest first."""
    points = []
    fast = transient(name, netlist, fits, FAST_VEA, "fast")
    if fast is None:
        fail(f"{name} fast: PWM stays high through the period at V_EA = {FAST_VEA:g} V")
    points.append(fast)
    middle = CORNERS[name].vdd * VR_FRACTION
    balance = [transient(name, netlist, fits, middle + offset, f"balance {offset:+g}")
               for offset in BALANCE]
    for duty in SLOW_DUTIES:
        point = transient(name, netlist, fits, slow_vea(name, fits, duty), f"slow {duty:g}")
        if point is not None:
            points += [found for found in balance
                       if found is not None and fast[0] > found[0] > point[0]]
            points.append(point)
            break
    else:
        fail(f"{name}: PWM stays high through the period at every slow duty, "
             f"{', '.join(f'{duty:g}' for duty in SLOW_DUTIES)}")
    for target in TOP_DUTIES:
        point = transient(name, netlist, fits, vea_at(name, fits, target), f"top {target:g}")
        if point is not None:
            points.append(point)
            return points
    fail(f"{name}: PWM stays high through the period at every top duty, "
         f"{', '.join(f'{target:g}' for target in TOP_DUTIES)}")


def lags(points: list[tuple[float, ...]], cap: float, name: str) -> list[tuple[float, float]]:
    """(charging current at V_th in A, lag in s) at the two to MOST_POINTS transient points,
    fastest first."""
    if not 2 <= len(points) <= MOST_POINTS:
        fail(f"{name}: {len(points)} transient points, not 2 to {MOST_POINTS}")
    found = [(speed * cap, lag) for speed, _, lag, _ in points]
    currents = [current for current, _ in found]
    if not all(high > low for high, low in zip(currents, currents[1:])):
        fail(f"{name}: the transient points' currents do not fall from the fast point to the "
             f"top one ({', '.join(f'{current * 1e6:.2f} uA' for current in currents)})")
    return found


def interpolation_error(fits: dict, vea: list[float], ramp: list[float],
                        charge: list[list[float]]) -> tuple[float, tuple[float, float]]:
    """Largest relative miss of the model's interpolation at the points the tables drop, and
    its (V_EA, V_RAMP)."""
    worst, where = 0.0, (math.nan, math.nan)
    for row, gate in enumerate(vea):
        for column, level in enumerate(ramp):
            direct = charge[row][column]
            if (row % 2 or column % 2) and direct >= MATCH_FLOOR:
                found = interpolate(fits["charge"], gate, level)
                if abs(found / direct - 1) > worst:
                    worst, where = abs(found / direct - 1), (gate, level)
    return worst, where


def numbers(values: list[float]) -> str:
    return ", ".join(f"{value:.5g}" for value in values)


def write(fits: dict[str, dict], netlist: Path) -> str:
    try:
        source = netlist.resolve().relative_to(ROOT)
    except ValueError:
        source = netlist.resolve()
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()[:16]
    lines = [
        f"# Written by tools/fits.py from {source} and the kit's models. Do not edit by hand.",
        f"# Netlist sha256 {digest}.",
        "# Per corner: the charging current into RAMP (A) at V_EA from VEA_BOTTOM to VDD in",
        "# VEA_STEP and at V_RAMP from 0 to RAMP_TOP in RAMP_STEP (held at 1 pA where the pair",
        "# leaves only leakage), rrg_inv's DC threshold (V),",
        "# the capacitance on RAMP (F), at the fast point, the balance points, the slow point",
        "# and the top point the slope (V/s) and the ramp at PWM's fall (V), at the same points",
        "# the charging current at V_th (A) and",
        "# what the high time holds beyond the clock pulse and the ramp time (s), and the",
        "# transient points themselves: slope, crossing, lag (s) and PWM's low time (s).",
        "",
        "FITS = {",
    ]
    for name, corner in CORNERS.items():
        fit = fits[name]
        points = ", ".join(f"({numbers(point)})" for point in fit["crossing"])
        lags_text = ", ".join(f"({numbers(point)})" for point in fit["lags"])
        transients = ", ".join(f"({numbers(point)})" for point in fit["points"])
        lines += [
            f"    {name!r}: {{",
            f"        \"corner\": ({corner.process!r}, {corner.vdd!r}, {corner.temp!r}, "
            f"{corner.cap!r}),",
            "        \"charge\": (",
            *[f"            ({numbers(row)})," for row in fit["charge"]],
            "        ),",
            f"        \"vth\": {fit['vth']:.6g},",
            f"        \"cap\": {fit['cap']:.6g},",
            f"        \"crossing\": ({points}),",
            f"        \"lags\": ({lags_text}),",
            f"        \"transients\": ({transients}),",
            "    },",
        ]
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tools/fits.py")
    parser.add_argument("--netlist", type=Path, default=CORE,
                        help="a netlist that defines the subcircuit rrg_core")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--keep", type=Path, help="keep each corner's DC runs and fits here, "
                        "and take them from here in a later run on the same netlist")
    args = parser.parse_args(argv)
    if args.workers < 1:
        fail(f"--workers {args.workers} is not a count of ngspice runs")
    if not args.netlist.is_file():
        fail(f"{args.netlist} not found")
    if not re.search(r"^\s*\.subckt\s+rrg_core\s", args.netlist.read_text(), re.M | re.I):
        fail(f"{args.netlist} does not define the subcircuit rrg_core")
    netlist = args.netlist.resolve()
    start = time.monotonic()

    if args.keep is not None:
        args.keep.mkdir(parents=True, exist_ok=True)
    # every corner runs to its end, so that one failure leaves the others kept
    with ThreadPoolExecutor(args.workers) as pool:
        jobs = {name: pool.submit(corner_fits, name, netlist, args.keep) for name in CORNERS}
        fits, failures = {}, []
        for name, job in jobs.items():
            try:
                fits[name] = job.result()
            except SystemExit as error:
                failures.append(str(error.code))
    if failures:
        raise SystemExit("\n".join(failures))

    args.out.write_text(write(fits, netlist))
    for name, fit in fits.items():
        levels = " ".join(f"{level:.4f} V at {speed * 1e-6:.0f} mV/ns"
                          for speed, level in fit["crossing"])
        print(f"{name}: vth {fit['vth']:.4f} V, C {fit['cap'] * 1e12:.4f} pF "
              f"(spread {100 * fit['spread']:.1f} %), crossing {levels}, lag "
              + " ".join(f"{lag * 1e9:.2f} ns at {current * 1e6:.1f} uA"
                         for current, lag in fit["lags"])
              + f", tables within {100 * fit['match']:.2f} % between their points")
    print(f"fits: wrote {args.out} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
