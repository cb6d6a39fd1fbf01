"""The step bench: whole cycles until the PWM duty settles after a step of V_EA."""

from __future__ import annotations

import argparse
import math
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import sweep  # noqa: E402
from louver import LouverError  # noqa: E402
from louver import waveform  # noqa: E402
from louver.waveform import WaveformError  # noqa: E402

# DC grid
VEA_STEP = 0.005
RAMP_STEP = 5e-3

# duty asked of each point, and the band its measured duty must fall in
POINTS = {"p40": (0.40, 0.30, 0.50), "p85": (0.85, 0.75, 0.95)}

# Eq. 4 leaves out the charging mirror's late turn-on after the reset, which lengthens the
# duty by up to a third near 1, so the check holds a ladder of estimates, close together at
# the top, and the points are picked from what it measures
LADDER = (0.28, 0.34, 0.40, 0.50, 0.57, 0.60, 0.63, 0.66, 0.69, 0.72, 0.75, 0.78, 0.81)

# cycles of each check level, of which the last few are measured
CHECK = 3
CHECK_MEASURED = 2

# The knee is the least V_EA whose duty reaches KNEE. Between duties of 0.99 and 1, less than
# 0.5 mV of V_EA on the extracted core, PWM falls just before the reset and rises just after
# it, the duty is most sensitive to the charging path's state, and the first cycle that no
# longer falls still reads the low time carried over from the last that did. KNEE lies in the
# middle of that band. Each search run holds its lower bound and KNEE_CANDIDATES levels between
# the bounds for KNEE_CYCLES cycles each, and the runs stop once the bounds lie KNEE_RESOLUTION
# apart.
KNEE = 0.995
KNEE_CANDIDATES = 5
KNEE_CYCLES = 4
KNEE_RESOLUTION = 50e-6
KNEE_RUNS = 6

# Inside the knee, the level whose settled duty lies nearest NEAR is stepped into late in the
# cycle from SUB below it. NEAR is the middle of the band from 0.989 to 0.990, where a whole
# cycle at duty 1 lies more than the settling band above the final duty. Its search runs narrow
# the V_EA of NEAR to NEAR_RESOLUTION, about 0.0004 of duty, and hold each level for
# NEAR_CYCLES, of which the last FINAL give its settled duty as the step's final duty is taken.
# Each run holds its first level twice and keeps the second reading, because a run starts from
# the DC operating point and its first hold still reads up to 0.001 high.
NEAR = 0.9895
NEAR_RESOLUTION = 25e-6
NEAR_RUNS = 2
NEAR_CYCLES = 8
SUB = 0.045

# cycles at vea_lo before the first step, and whole cycles after each step's own cycle
WARM = 30
HOLD = 8

VEA_EDGE = 0.2e-9
AFTER_FALL = 0.5e-9

# CLKP comes from a kit clock inverter, whose edge decides where PWM falls against the reset
# near a duty of 1; an ideal 50 ps edge there gave a weaker ring after a step into the knee
CLOCK_CELL = "sky130_fd_sc_hd__clkinv_4"
CLOCK_LIBRARY = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# settling band and the cycles that set the final duty
WITHIN = 0.01
FINAL = 4

# Phase A steps just after CLKP falls and phase B in the middle of the ramp. Phases C and D
# land the step at fixed times after CLKP rises, early in the ramp and late in the cycle,
# where a step into the knee left the charging path the furthest from its final state. The
# move from lo to p40 is a step too and is judged with the rest, and so is the move down to
# sub99, SUB below p99, the level of duty nearest NEAR.
LANDING = {"C": 10e-9, "D": 28e-9}
CHAIN = [
    ("lo", "hi", "A"),
    ("hi", "lo", "A"),
    ("lo", "hi", "B"),
    ("hi", "lo", "B"),
    ("lo", "p40", "A"),
    ("p40", "p85", "A"),
    ("p85", "top", "A"),
    ("top", "p85", "A"),
    ("p85", "p40", "A"),
    ("p40", "p85", "B"),
    ("p85", "top", "B"),
    ("top", "p85", "B"),
    ("p85", "p40", "B"),
    ("p40", "knee", "C"),
    ("knee", "p85", "A"),
    ("p85", "knee", "D"),
    ("knee", "p40", "A"),
    ("p40", "knee", "D"),
    ("knee", "p85", "A"),
    ("p85", "knee", "C"),
    ("knee", "sub99", "A"),
    ("sub99", "p99", "D"),
]


def fail(message: str) -> None:
    raise SystemExit(f"step: {message}")


@dataclass
class Level:
    name: str
    target: float
    vea: float
    cycles: list[float]

    @property
    def duty(self) -> float:
        measured = self.cycles[-CHECK_MEASURED:]
        return sum(measured) / len(measured)

    @property
    def holds(self) -> bool:
        """Every cycle falls, and the measured ones agree within the settling band, which a
        level that alternates from cycle to cycle does not."""
        measured = self.cycles[-CHECK_MEASURED:]
        return max(self.cycles) < sweep.ONE and max(measured) - min(measured) <= WITHIN


def fill(template: str, values: dict[str, str], folder: Path, name: str) -> Path:
    text = (ROOT / "benches" / template).read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", value)
    if "{" in text:
        fail(f"benches/{template} keeps a placeholder: {text[text.index('{'):][:20]}")
    deck = folder / name
    deck.write_text(text)
    return deck


def read(path: Path) -> waveform.Raw:
    try:
        return waveform.read_raw(path)
    except WaveformError as error:
        fail(str(error))


def clock_library() -> Path:
    """The kit's standard-cell netlist that holds CLOCK_CELL."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    path = kit / CLOCK_LIBRARY
    if not path.is_file():
        fail(f"{path} not found, so CLKP has no driver")
    if f".subckt {CLOCK_CELL} " not in path.read_text():
        fail(f"{path} holds no .subckt {CLOCK_CELL}")
    return path


def deck_values(cell: str, raw: Path) -> dict[str, str]:
    merged = sweep.netlist(raw.parent)
    return {"header": sweep.setting("HEADER"), "netlist": str(merged),
            "clock_cells": str(clock_library()), "clock_cell": CLOCK_CELL,
            "vdd": f"{sweep.number('VDD')}", "cell": cell,
            "ports": sweep.port_nodes(merged, cell), "raw": str(raw)}


# points from DC and Eq. 4

def dc_run(tag: str, cell: str, folder: Path, ramp: float, analysis: str,
           vectors: str) -> waveform.Raw:
    raw = folder / f"step_{tag}.raw"
    values = deck_values(cell, raw) | {"vea": f"{sweep.number('VEA_LO')}", "ramp": f"{ramp:.6f}",
                                  "sweep": analysis, "vectors": vectors}
    deck = fill("step_dc.sp", values, folder, f"step_{tag}.sp")
    sweep.ngspice(deck, folder)
    return read(raw)


def threshold(cell: str, folder: Path) -> float:
    """The RAMP voltage at which the threshold inverter's output falls through VDD/2."""
    vdd = sweep.number("VDD")
    data = dc_run("threshold", cell, folder, 0.0,
                  f"dc Vramp 0 {vdd + RAMP_STEP / 4:g} {RAMP_STEP:g}", "v(xdut.th)")
    falls = waveform.crossings(data.vector("v(v-sweep)"), data.vector("v(xdut.th)"), vdd / 2,
                               rising=False)
    if not falls:
        fail(f"v(xdut.th) never falls through {vdd / 2:g} V over the RAMP sweep")
    return falls[0]


def charging_currents(cell: str, folder: Path, vth: float) -> tuple[list[float], list[float]]:
    """The static charging current into RAMP held at half the threshold, over the V_EA grid."""
    grid = sweep.staircase(sweep.number("VEA_LO"), sweep.number("VEA_HI"), VEA_STEP)
    data = dc_run("charge", cell, folder, vth / 2,
                  f"dc Vea {grid[0]:g} {grid[-1] + VEA_STEP / 4:g} {VEA_STEP:g}", "i(Vramp)")
    veas = data.vector("v(v-sweep)")
    if len(veas) != len(grid) or any(abs(a - b) > 1e-6 for a, b in zip(veas, grid)):
        fail(f"the charging sweep gave {len(veas)} points, not the {len(grid)} of the V_EA grid")
    return grid, data.vector("i(vramp)")


def dc_duties(currents: list[float], cap: float, vth: float, fclk: float,
              tclkp: float) -> list[float]:
    """Eq. 4 with the reset pulse added: D = f (t_CLKP + C_R V_th / I_chg)."""
    return [fclk * (tclkp + cap * vth / current) if current > 0 else math.inf
            for current in currents]


def vea_at(veas: list[float], duties: list[float], target: float) -> float:
    """The first V_EA at which the duty rises through `target`, linear between grid points."""
    for v0, v1, d0, d1 in zip(veas, veas[1:], duties, duties[1:]):
        if d0 <= target <= d1 and d0 < d1:
            if not math.isfinite(d1):
                fail(f"no charging current at V_EA = {v1:.3f} V, next to a duty of {target:g}")
            return v0 + (target - d0) / (d1 - d0) * (v1 - v0)
    finite = [duty for duty in duties if math.isfinite(duty)]
    span = f"{min(finite):.3f} to {max(finite):.3f}" if finite else "no duty"
    fail(f"a duty of {target:g} is outside what the DC grid gives ({span})")


# the check transient

def transient(tag: str, cell: str, folder: Path, corners: list[tuple[float, float]],
              cycles: int) -> waveform.Raw:
    """Run step.sp with V_EA through `corners` (time, volts) for `cycles` clock periods."""
    period = 1 / sweep.number("FCLK")
    raw = folder / f"step_{tag}.raw"
    values = deck_values(cell, raw) | {
        "edge": f"{sweep.EDGE:.3e}", "width": f"{sweep.number('TCLKP') - sweep.EDGE:.4e}",
        "period": f"{period:.9e}", "cload": sweep.setting("CLOAD"),
        "steps": " ".join(f"{time:.9e} {vea:.6f}" for time, vea in corners),
        "tmax": f"{sweep.MAX_STEP:.4e}", "reltol": f"{sweep.RELTOL:g}",
        "tstop": f"{(cycles + sweep.TAIL) * period:.9e}",
    }
    deck = fill("step.sp", values, folder, f"step_{tag}.sp")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    sweep.ngspice(deck, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"cost: {deck.name}, {cycles} cycles in {seconds:.2f} core-seconds")
    return read(raw)


def held(tag: str, cell: str, folder: Path, veas: list[float], cycles: int) -> list[list[float]]:
    """Hold each of `veas` in turn for `cycles` cycles and return every level's cycle duties.
    The levels must rise, so that each is a small step from the last."""
    vdd, period = sweep.number("VDD"), 1 / sweep.number("FCLK")
    length = cycles * period

    # each level starts just after CLKP falls, because a corner of V_EA on CLKP's own edge
    # leaves ngspice a time step too small on the schematic
    shift = sweep.number("TCLKP") + AFTER_FALL
    corners = [(0.0, veas[0])]
    for k in range(1, len(veas)):
        start = k * length + shift
        corners += [(start, veas[k - 1]), (start + VEA_EDGE, veas[k])]
    data = transient(tag, cell, folder, corners, cycles * len(veas))
    time, pwm = data.vector("time"), data.vector("v(pwm)")
    return [waveform.cycle_duties(time, pwm, vdd / 2, k * length, period, cycles)
            for k in range(len(veas))]


def check(cell: str, folder: Path, estimates: list[tuple[str, float, float]]) -> list[Level]:
    """Hold each (name, duty, V_EA) estimate for CHECK cycles and keep its cycle duties."""
    cycles = held("check", cell, folder, [vea for _, _, vea in estimates], CHECK)
    return [Level(name, target, vea, duties)
            for (name, target, vea), duties in zip(estimates, cycles)]


def pick(checked: list[Level]) -> dict[str, Level]:
    """The level measured nearest each point's duty, which must lie in its band, and as the
    top point the highest duty above p85 whose every cycle falls."""
    ladder = [level for level in checked if level.name != "lo"]
    if not ladder:
        fail("the check holds no level")
    chosen = {}
    for name, (duty, low, high) in POINTS.items():
        level = min(ladder, key=lambda level: (abs(level.duty - duty), level.vea))
        if not low <= level.duty <= high:
            fail(f"no level measures a duty between {low:g} and {high:g} for the {name} point "
                 f"(nearest {level.duty:.4f} at V_EA = {level.vea:.4f} V)")
        chosen[name] = level
    fitting = [level for level in ladder if level.holds and level.duty > chosen["p85"].duty]
    if not fitting:
        fail(f"no level holds a duty below 1 in its last {CHECK_MEASURED} cycles above the "
             f"p85 point's {chosen['p85'].duty:.4f}")
    chosen["top"] = max(fitting, key=lambda level: (level.duty, -level.vea))
    return chosen


# the knee

def bounds(levels: dict[float, float], vea_hi: float, duty: float) -> tuple[float, float]:
    """The V_EA bounds of a duty from the duty measured at each V_EA: the least V_EA whose
    duty reaches `duty`, or vea_hi where none does, and the greatest V_EA below it whose duty
    does not."""
    reached = [vea for vea, measured in levels.items() if measured >= duty]
    upper = min(reached, default=vea_hi)
    under = [vea for vea, measured in levels.items() if measured < duty and vea < upper]
    if not under:
        fail(f"no level below V_EA = {upper:.5f} V measures a duty under {duty:g}, so the "
             "search has no lower bound")
    return max(under), upper


def search(tag: str, cell: str, folder: Path, found: dict[float, float], vea_hi: float,
           duty: float, resolution: float, runs: int, cycles: int, measured: int,
           lead: bool = False) -> dict[float, float]:
    """Narrow the bounds of `duty` in `found`, to which each run adds its levels, each held
    for `cycles` and read as the mean of the last `measured`; return what the runs read, after
    at least one run if `lead`, which also holds each run's first level twice. A run measures
    its lower bound again, because a short hold can leave a level near the knee short of its
    duty, and the latest reading of a level stands."""
    read = {}
    lower, upper = bounds(found, vea_hi, duty)
    for run in range(runs):
        if upper - lower <= resolution and (read or not lead):
            break
        veas = [lower] * (2 if lead else 1) + [
            round(lower + (upper - lower) * k / (KNEE_CANDIDATES + 1), 7)
            for k in range(1, KNEE_CANDIDATES + 1)]
        held_cycles = held(f"{tag}{run + 1}", cell, folder, veas, cycles)
        levels = [sum(duties[-measured:]) / measured for duties in held_cycles]
        print(f"{tag}: search {run + 1} from {lower:.5f} V to {upper:.5f} V, duties "
              + " ".join(f"{level:.4f}" for level in levels))
        read.update(zip(veas, levels))
        found.update(zip(veas, levels))
        lower, upper = bounds(found, vea_hi, duty)
    return read


def knee(cell: str, folder: Path, found: dict[float, float], vea_hi: float) -> tuple[float, float]:
    """(V_EA, duty) of the knee, narrowed from the levels in `found`."""
    search("knee", cell, folder, found, vea_hi, KNEE, KNEE_RESOLUTION, KNEE_RUNS, KNEE_CYCLES,
           CHECK_MEASURED)
    _, upper = bounds(found, vea_hi, KNEE)
    return upper, found.get(upper, 1.0)


def nearest(read: dict[float, float], below: float) -> tuple[float, float]:
    """(V_EA, duty) of the level under V_EA `below` whose duty lies nearest NEAR, the lower
    V_EA of two as near."""
    under = [(vea, duty) for vea, duty in read.items() if vea < below]
    if not under:
        fail(f"no level lies below V_EA = {below:.5f} V")
    return min(under, key=lambda level: (round(abs(level[1] - NEAR), 9), level[0]))


def near_knee(cell: str, folder: Path, found: dict[float, float],
              knee_vea: float) -> tuple[float, float]:
    """(V_EA, settled duty) of the level below the knee whose duty lies nearest NEAR, from
    search runs between the knee and the greatest level below it under NEAR."""
    read = search("near", cell, folder, found, knee_vea, NEAR, NEAR_RESOLUTION, NEAR_RUNS,
                  NEAR_CYCLES, FINAL, lead=True)
    return nearest(read, knee_vea)


# the step transient

def offset(phase: str, duty: float, tclkp: float, period: float) -> float:
    """Time of the step after its cycle's start."""
    if phase in LANDING:
        return LANDING[phase]
    if phase == "A":
        return tclkp + AFTER_FALL
    # the ramp runs from a little after CLKP falls to PWM's fall, so its middle lies near
    # tclkp and half the duty
    if phase == "B":
        if duty >= sweep.ONE:
            return period / 2
        return tclkp + duty * period / 2
    fail(f"phase {phase!r} is not one of A, B, {', '.join(LANDING)}")


def hold_start(step: int, period: float) -> float:
    """Start of the step's own cycle, which the hold's whole cycles follow."""
    return (WARM + step * (HOLD + 1)) * period


def schedule(levels: dict[str, tuple[float, float]], tclkp: float,
             period: float) -> list[tuple[float, float]]:
    """The V_EA corners of the chain, from the (V_EA, duty) of each level."""
    corners = [(0.0, levels[CHAIN[0][0]][0])]
    for step, (source, target, phase) in enumerate(CHAIN):
        instant = hold_start(step, period) + offset(phase, levels[source][1], tclkp, period)
        corners += [(instant, levels[source][0]), (instant + VEA_EDGE, levels[target][0])]
    return corners


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="benches/step.py")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)
    folder = Path(sweep.setting("DIR"))
    vdd, fclk, tclkp = sweep.number("VDD"), sweep.number("FCLK"), sweep.number("TCLKP")
    lo, hi = sweep.number("VEA_LO"), sweep.number("VEA_HI")
    period = 1 / fclk

    try:
        # points from DC and Eq. 4
        vth = threshold(args.cell, folder)
        cap = sweep.ramp_capacitance(args.cell, folder, vth)
        veas, currents = charging_currents(args.cell, folder, vth)
        duties = dc_duties(currents, cap, vth, fclk, tclkp)
        print(f"dc: V_th {vth:.4f} V, C_R {cap * 1e12:.4f} pF, I_chg {currents[0] * 1e6:.2f} uA "
              f"at {lo:.3f} V to {currents[-1] * 1e6:.3f} uA at {hi:.3f} V")
        estimates = [("lo", duties[0], lo)]
        estimates += [(f"ladder {duty:.2f}", duty, round(vea_at(veas, duties, duty), 6))
                      for duty in LADDER if duty > duties[0]]

        # check transient
        checked = check(args.cell, folder, estimates)
        for level in checked:
            print(f"level: {level.name}, estimate {level.target:.2f}: V_EA {level.vea:.4f} V, "
                  f"duty {level.duty:.4f}, cycles "
                  + " ".join(f"{duty:.4f}" for duty in level.cycles))
        chosen = pick(checked)
        for name, level in chosen.items():
            print(f"point: {name}, V_EA {level.vea:.4f} V, duty {level.duty:.4f}")

        # V_EA at vea_hi holds the duty at 1, and phase B steps from there at half the period
        levels = {name: (level.vea, level.duty) for name, level in chosen.items()}
        levels["lo"] = (lo, checked[0].duty)
        levels["hi"] = (hi, 1.0)
        found = {level.vea: level.duty for level in checked}
        levels["knee"] = knee(args.cell, folder, found, hi)
        print(f"point: knee, V_EA {levels['knee'][0]:.5f} V, duty {levels['knee'][1]:.4f}")
        levels["p99"] = near_knee(args.cell, folder, found, levels["knee"][0])
        levels["sub99"] = (round(levels["p99"][0] - SUB, 7), math.nan)
        print(f"point: p99, V_EA {levels['p99'][0]:.5f} V, duty {levels['p99'][1]:.4f}")

        # step transient
        data = transient("chain", args.cell, folder, schedule(levels, tclkp, period),
                         WARM + len(CHAIN) * (HOLD + 1))
        time, pwm = data.vector("time"), data.vector("v(pwm)")
        figures, failures = [], []
        for step, (source, target, phase) in enumerate(CHAIN):
            cycles = waveform.cycle_duties(time, pwm, vdd / 2, hold_start(step, period) + period,
                                           period, HOLD)
            listed = " ".join(f"{duty:.4f}" for duty in cycles)
            name = f"{source} -> {target} at phase {phase}"
            try:
                figures.append(waveform.settle_cycles(cycles, WITHIN, FINAL))
                outcome = f"settles in {figures[-1]}"
            except WaveformError as error:
                failures.append(f"{name} has no final duty (cycles {listed}; {error})")
                outcome = "never settles"
            print(f"step: {name}: V_EA {levels[source][0]:.4f} V -> {levels[target][0]:.4f} V, "
                  f"cycles {listed}, {outcome}")
        if failures:
            fail("; ".join(failures))
        worst = waveform.settle_worst(figures)
    except LouverError as error:
        fail(str(error))

    print(f"settle_cycles = {worst}")
    # an analog figure of the same run beside the count, which shows mismatch acting where
    # every sample settles in the same number of cycles
    print(f"duty_top = {chosen['top'].duty:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
