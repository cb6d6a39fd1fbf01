"""Duty of the ramp core, from the tables that tools/fits.py writes to louver/rrg_fits.py."""

from __future__ import annotations

import bisect
import math
from dataclasses import dataclass

from louver import LouverError


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float
    cap: str


# Crossings keep the capacitors of their process corner. The kit's sf and fs sections carry
# nominal capacitors, so those crossings do too. The sizing code also takes the passives
# apart from the transistors at every point (see settings).
CORNERS: dict[str, Corner] = {
    "tt": Corner("tt", 1.5, 27, "nominal"),
    "ss": Corner("ss", 1.35, 125, "high"),
    "ff": Corner("ff", 1.65, -40, "low"),
    "ss_cold_1v35": Corner("ss", 1.35, -40, "high"),
    "ss_cold_1v65": Corner("ss", 1.65, -40, "high"),
    "ff_hot_1v65": Corner("ff", 1.65, 125, "low"),
    "ff_hot_1v35": Corner("ff", 1.35, 125, "low"),
    **{f"{process}_{side}_{supply}": Corner(process, vdd, temp, "nominal")
       for process in ("sf", "fs")
       for supply, vdd in (("1v35", 1.35), ("1v65", 1.65))
       for side, temp in (("cold", -40), ("hot", 125))},
    **{f"tt_{side}_{supply}": Corner("tt", vdd, temp, "nominal")
       for supply, vdd in (("1v35", 1.35), ("1v65", 1.65))
       for side, temp in (("cold", -40), ("hot", 125))},
    "ss_hot_1v65": Corner("ss", 1.65, 125, "high"),
    "ff_cold_1v35": Corner("ff", 1.35, -40, "low"),
}

# RAMP biases of the capacitance runs, which tools/fits.py and the sweep bench share. Biases
# within CAP_CLEAR of the threshold are dropped, because there the inverter's gain multiplies
# its gate-drain capacitance, and the ramp passes that point too fast for it to count.
CAP_BIASES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
CAP_CLEAR = 0.1
CAP_FREQUENCY = 1e6

# Table grids
VEA_BOTTOM = 0.2
VEA_STEP = 0.025
RAMP_TOP = 1.1
RAMP_STEP = 0.025

# Points per RAMP_STEP in the integral over the ramp
SUBSTEPS = 5


def table(corner: str) -> dict:
    if corner not in CORNERS:
        raise LouverError(f"corner: {corner!r} is not one of {', '.join(CORNERS)}")
    try:
        from louver.rrg_fits import FITS
    except ImportError as error:
        raise LouverError("fits: louver/rrg_fits.py is missing, run tools/fits.py") from error
    fit = FITS.get(corner)
    conditions = CORNERS[corner]
    if fit is None or fit["corner"] != (conditions.process, conditions.vdd, conditions.temp,
                                        conditions.cap):
        raise LouverError(f"fits: the table for {corner} is missing or stale, "
                          "run tools/fits.py")
    return fit


def between(values: tuple[float, ...] | list[float], x: float) -> tuple[int, float]:
    """Index of the interval of an ascending grid that holds x, and x's share of it."""
    index = min(max(bisect.bisect_right(values, x) - 1, 0), len(values) - 2)
    return index, (x - values[index]) / (values[index + 1] - values[index])


def vea_interval(count: int, vea: float) -> tuple[int, float]:
    top = VEA_BOTTOM + (count - 1) * VEA_STEP
    if not VEA_BOTTOM - 1e-9 <= vea <= top + 1e-9:
        raise LouverError(f"vea: {vea:g} V is outside the table, {VEA_BOTTOM:g} V to {top:g} V")
    return between([VEA_BOTTOM + index * VEA_STEP for index in range(count)], vea)


def interpolate(charge: tuple, vea: float, vramp: float) -> float:
    """Charging current (A) at (vea, vramp), bilinear in its logarithm because M1 works near
    threshold over much of the range."""
    if not -1e-9 <= vramp <= RAMP_TOP + 1e-9:
        raise LouverError(f"vramp: {vramp:g} V is outside the table, 0 V to {RAMP_TOP:g} V")
    row, across = vea_interval(len(charge), vea)
    column, along = between([index * RAMP_STEP for index in range(len(charge[0]))], vramp)
    logs = [[math.log(charge[row + i][column + j]) for j in (0, 1)] for i in (0, 1)]
    lower = logs[0][0] + along * (logs[0][1] - logs[0][0])
    upper = logs[1][0] + along * (logs[1][1] - logs[1][0])
    return math.exp(lower + across * (upper - lower))


def charging_current(corner: str, vea: float, vramp: float, ratio: float = 1.0) -> float:
    return ratio * interpolate(table(corner)["charge"], vea, vramp)


def slope(fit: dict, vea: float, ratio: float = 1.0) -> float:
    """The ramp's slope (V/s) as it passes the inverter's DC threshold."""
    return ratio * interpolate(fit["charge"], vea, fit["vth"]) / fit["cap"]


def crossing(fit: dict, speed: float) -> float:
    """The ramp voltage at which PWM falls at a ramp slope of `speed`.

    It is piecewise straight in the square root of the slope through the transient points,
    fastest first, and straight beyond the outer ones, which tracks the inverter's late answer
    to a slow ramp to within a few millivolts.
    """
    points = fit["crossing"]
    roots = [math.sqrt(point[0]) for point in points]
    here = math.sqrt(speed)
    index = 0
    while index < len(points) - 2 and here < roots[index + 1]:
        index += 1
    share = (here - roots[index]) / (roots[index + 1] - roots[index])
    return points[index][1] + share * (points[index + 1][1] - points[index][1])


def lag(fit: dict, vea: float) -> float:
    """What the high time holds beyond the clock pulse and the ramp time (s), at `vea`.

    The switch closes a gate delay after CLKP falls, and the charging mirror then turns on as
    the fold's current pulls MIRROR down from VDD, where the clamp held it, to the charging
    mirror's gate voltage; PWM's rise within the reset takes some of it back. The turn-on
    takes about a fixed charge over the fold's current, which is the table's current at V_th
    whatever the charging mirror's ratio, so the lag is piecewise straight in 1/I through the
    transient points, (I, lag) fastest first, and straight beyond the outer ones. Near V_EA =
    V_R, where the fold's current passes the V_R side's, the charge changes, and two of the
    points bracket that change.
    """
    points = fit["lags"]
    inverse = [1 / current for current, _ in points]
    here = 1 / interpolate(fit["charge"], vea, fit["vth"])
    index = 0
    while index < len(points) - 2 and here > inverse[index + 1]:
        index += 1
    share = (here - inverse[index]) / (inverse[index + 1] - inverse[index])
    return points[index][1] + share * (points[index + 1][1] - points[index][1])


def ramp_time(fit: dict, vea: float, top: float, ratio: float = 1.0) -> float:
    """C_total times the integral of dV / I_CHG from 0 to `top`, by the trapezoid rule."""
    if not 0 < top <= RAMP_TOP:
        raise LouverError(f"crossing: {top:.3f} V is outside the charging table")
    count = max(1, math.ceil(top / RAMP_STEP * SUBSTEPS))
    step = top / count
    inverse = [1 / (ratio * interpolate(fit["charge"], vea, index * step))
               for index in range(count + 1)]
    return fit["cap"] * step * (sum(inverse) - (inverse[0] + inverse[-1]) / 2)


def ramp_capacitance(caps: list[float], vth: float) -> float:
    """The capacitance on RAMP (F): the mean of the runs at CAP_BIASES, less those within
    CAP_CLEAR of the threshold."""
    if len(caps) != len(CAP_BIASES):
        raise LouverError(f"cap: {len(caps)} capacitance runs, not {len(CAP_BIASES)}")
    if not all(math.isfinite(cap) and cap > 0 for cap in caps):
        raise LouverError(f"cap: the capacitance runs gave {caps}")
    kept = [cap for cap, bias in zip(caps, CAP_BIASES) if abs(bias - vth) >= CAP_CLEAR]
    if not kept:
        raise LouverError(f"cap: every bias lies within {CAP_CLEAR} V of {vth:.3f} V")
    return sum(kept) / len(kept)


def duty(corner: str, vea: float, fclk: float = 30e6, tclkp: float = 2e-9,
         ratio: float = 1.0, cap: float | None = None) -> float:
    """The duty at `vea`: Eq. 4 with the reset, the lag (the switch's closing and the
    charging mirror's turn-on) and the ramp to the crossing, at most 1. `cap` replaces the tables'
    capacitance on RAMP with that of the netlist under test, which is what its parasitics
    change most."""
    if not (math.isfinite(fclk) and fclk > 0):
        raise LouverError(f"fclk: {fclk!r} is not a positive frequency")
    if not (math.isfinite(tclkp) and 0 <= tclkp * fclk < 1):
        raise LouverError(f"tclkp: {tclkp!r} does not fit in the period")
    if not (math.isfinite(ratio) and ratio > 0):
        raise LouverError(f"ratio: {ratio!r} is not a positive mirror ratio")
    if not math.isfinite(vea):
        raise LouverError(f"vea: {vea!r} is not a voltage")
    fit = table(corner)
    if cap is not None:
        if not (math.isfinite(cap) and cap > 0):
            raise LouverError(f"cap: {cap!r} is not a capacitance")
        fit = dict(fit, cap=cap)
    speed = slope(fit, vea, ratio)
    high = tclkp + lag(fit, vea) + ramp_time(fit, vea, crossing(fit, speed), ratio)
    return min(1.0, max(0.0, high * fclk))


def gain(corner: str, vea: float, step: float = 0.005) -> float:
    if not (math.isfinite(step) and step > 0):
        raise LouverError(f"step: {step!r} is not a positive step")
    return (duty(corner, vea + step) - duty(corner, vea - step)) / (2 * step)


def model_error_pct(points: list[tuple[float, float]], corner: str = "tt",
                    cap: float | None = None) -> float:
    if not points:
        raise LouverError("points: no simulated duty to compare")
    for vea, simulated in points:
        if not (math.isfinite(vea) and math.isfinite(simulated)):
            raise LouverError(f"points: ({vea!r}, {simulated!r}) is not a number")
        if simulated <= 0:
            raise LouverError(f"points: a simulated duty of {simulated!r} at {vea:g} V")
    below = [(vea, simulated) for vea, simulated in points if simulated < 1]
    if not below:
        raise LouverError("points: every simulated duty is 1, so nothing checks the model")
    return max(abs(duty(corner, vea, cap=cap) - simulated) / simulated * 100
               for vea, simulated in below)


def feasible(corners=("tt", "ss", "ff"), vea_lo: float = 0.30, vea_hi: float = 1.05,
             low: float = 0.30, high: float = 0.85, ratio: float = 1.0) -> list[str]:
    failures = []
    for corner in corners:
        bottom = duty(corner, vea_lo, ratio=ratio)
        top = duty(corner, vea_hi, ratio=ratio)
        if bottom > low:
            failures.append(f"{corner}: duty_low fails, D = {bottom:.3f} at V_EA = {vea_lo:.2f} V "
                            f"is above {low:.2f}")
        if top < high:
            failures.append(f"{corner}: duty_high fails, D = {top:.3f} at V_EA = {vea_hi:.2f} V "
                            f"is below {high:.2f}")
    return failures


# Transconductor candidates, from the tables that tools/candidates.py writes to
# louver/pair_fits.py

PAIR_VEA_BOTTOM = 0.24
PAIR_VEA_TOP = 1.10
PAIR_VEA_STEP = 0.02

# Conditions and rows
PERIOD_FCLK = 30e6
PULSE = 2e-9
VEA_LO = 0.30
VEA_HI = 1.05
DUTY_LOW = 0.30
DUTY_HIGH = 0.85
RATIO_FLOOR = (DUTY_HIGH - PULSE * PERIOD_FCLK) / (DUTY_LOW - PULSE * PERIOD_FCLK)
HEADROOM = 0.15
SUPPLY_LIMIT = 400e-6
DUTY_GOAL = 0.25
THRESHOLDS = (0.50, 0.60)
LOCKED = ("tt", "ss", "ff")

# C_R's plates by capacitor setting against nominal, from the kit's MIM parameters, and
# the share that the extracted RAMP node adds
CAP_SCALE = {"nominal": 1.0, "high": 1.1457, "low": 0.8675}
EXTRACTED = 1.09

# Least voltage across the pair's V_EA side at vea_lo. The fold diode sets the pair's drain,
# and below this the pfet leaves saturation and leaks its tail to the V_R side.
PAIR_ROOM = 0.10

# The two switch commands load 0.1 pF each and switch once a cycle
OUTPUT_CAP = 2 * 0.1e-12

# V_R's share of the jitter: the 23 ps target less the chain's 20 ps (review B1), in
# quadrature
VR_JITTER = math.sqrt(23e-12 ** 2 - 20e-12 ** 2)
BOLTZMANN = 1.380649e-23

# The supply is summed at every step of the sweep's staircase and at these duties just below
# 1, where the sweep refines its steps
STAIRCASE = tuple(round(0.30 + 0.075 * step, 3) for step in range(11))
SUPPLY_DUTIES = tuple(round(0.85 + 0.01 * step, 2) for step in range(15)) + (0.995, 0.999)


@dataclass(frozen=True)
class Reference:
    """V_R from a res_xhigh_po divider across VDD, drawing `current` at tt, with `filter`
    farads of MIM on V_R."""

    name: str
    fraction: float = 0.40
    current: float = 50e-6
    filter: float = 0.0


# Where the charging path is switched off once PWM has fallen: at the tail's gate, or in
# the fold's output with the tail left running
GATINGS = ("tail", "fold")

# The fold of the first tables: two 4/1 um nfet units a side into a charging mirror of four,
# as in the first core
FIRST_FOLD = "2x4/1"


@dataclass(frozen=True)
class Candidate:
    """A transconductor: its pair, fold, tail generator with `units` tail units and V_R, and
    C_R (`capacitor`, the plates at nominal)."""

    pair: str
    generator: str
    units: int
    reference: Reference
    crowbar: float | None = None
    fold: str = FIRST_FOLD
    gating: str = "tail"
    capacitor: float = 1.51e-12

    @property
    def name(self) -> str:
        return (f"{self.pair}, fold {self.fold}, {self.generator} x{self.units}, "
                f"{self.reference.name}" + (", fold gated" if self.gating == "fold" else ""))


REFERENCES = (
    Reference("0.40 VDD, 50 uA"),
    Reference("0.40 VDD, 70 uA", current=70e-6),
    Reference("0.40 VDD, 10 uA + 2.6 pF", current=10e-6, filter=2.6e-12),
    Reference("0.35 VDD, 50 uA", fraction=0.35),
)

# rrg_core as drawn (designs/rrg.py)
DRAWN = Candidate("16/0.35x8 rail", "vgs/r 8/1", 56,
                  Reference("0.40 VDD, 7.8 uA + 15.6 pF", current=7.8e-6, filter=15.6e-12),
                  fold="16x16/1", gating="fold", capacitor=0.8644e-12)

ALL = tuple(CORNERS)


def pair_tables():
    try:
        from louver import pair_fits
    except ImportError as error:
        raise LouverError("pair fits: louver/pair_fits.py is missing, run "
                          "tools/candidates.py") from error
    for name, conditions in CORNERS.items():
        point = pair_fits.PAIRS.get(name)
        if point is None or point["corner"] != (conditions.process, conditions.vdd,
                                                conditions.temp, conditions.cap):
            raise LouverError(f"pair fits: the table for {name} is missing or stale, "
                              "run tools/candidates.py")
    return pair_fits


# Rows from figures per point. Each takes figures keyed by point and names the worst.

def rate_ratio(lows: dict[str, float], highs: dict[str, float]) -> tuple[float, str, str]:
    """The least ramp rate at vea_lo over the greatest at vea_hi, with where each is."""
    if not lows or not highs:
        raise LouverError("ratio: no points")
    low = min(lows, key=lows.get)
    high = max(highs, key=highs.get)
    return lows[low] / highs[high], low, high


def least_headroom(headrooms: dict[str, float]) -> tuple[float, str]:
    if not headrooms:
        raise LouverError("headroom: no points")
    point = min(headrooms, key=headrooms.get)
    return headrooms[point], point


def supply_at(duty: float, tail: float, gate: float, charge: float, mirror: float,
              divider: float, bias: float, crowbar: float, vdd: float,
              fclk: float = PERIOD_FCLK, tclkp: float = PULSE, gating: str = "tail") -> float:
    """Average supply current (A) at a duty below or at 1.

    Below 1 the inverter's crowbar flows while RAMP is parked past V_th, and the outputs
    switch. With `gating` "tail" the tail runs from CLKP's fall to PWM's fall, its gate is
    switched once a cycle, and the gated mirror draws `charge` (C_R V_th) twice a cycle.
    With "fold" the tail runs all the time, and the fold's copy and the charging mirror
    each carry `mirror` (the charging current) for as long as PWM is high, the clock pulse
    included. At 1 the tail and the mirror run all the time and nothing switches.
    """
    if not 0 < duty <= 1:
        raise LouverError(f"duty: {duty!r} is not in (0, 1]")
    if gating not in GATINGS:
        raise LouverError(f"gating: {gating!r} is not one of {', '.join(GATINGS)}")
    steady = divider + bias
    if duty >= 1:
        return steady + tail + 2 * mirror
    if gating == "tail":
        path = tail * max(duty - tclkp * fclk, 0.0) + gate * fclk + 2 * charge * fclk
    else:
        path = tail + 2 * mirror * duty
    return (steady + path + crowbar * (1 - duty)
            + OUTPUT_CAP * vdd * fclk)


def worst_supply(sums: dict[str, dict[float, float]]) -> tuple[float, str, float]:
    """The greatest supply over points and V_EA steps, with the point and V_EA."""
    if not sums:
        raise LouverError("supply: no points")
    best = None
    for point, by_step in sums.items():
        for vea, value in by_step.items():
            if best is None or value > best[0]:
                best = (value, point, vea)
    if best is None:
        raise LouverError("supply: no steps")
    return best


def vr_noise(resistance: float, filter: float, window: float, temp: float) -> float:
    """rms of V_R's thermal noise averaged over the ramp (V).

    The ramp integrates I_A, so the edge sees V_R's noise averaged over the ramp time
    `window`. V_R is a first-order node (the divider's Thevenin resistance and `filter`),
    whose average over a window has the variance kT/C 2 (tau/window)^2 (window/tau - 1 +
    exp(-window/tau)): kT/C for a slow node and 4kTR over a bandwidth of 1/(2 window) for a
    fast one. With no filter we take the fast limit, since the pair's own gate capacitance
    only lowers it.
    """
    kelvin = temp + 273.15
    if filter <= 0:
        return math.sqrt(2 * BOLTZMANN * kelvin * resistance / window)
    tau = resistance * filter
    share = 2 * (tau / window) ** 2 * (window / tau - 1 + math.exp(-window / tau))
    return math.sqrt(BOLTZMANN * kelvin / filter * share)


# Candidates on the tables

SETTLED: dict[tuple, list[tuple[float, float, float, float]]] = {}


class Point:
    """One candidate at one point, its passives' setting given (resistors and capacitors
    alike)."""

    def __init__(self, fits, candidate: Candidate, name: str, setting: str):
        self.name = name
        self.setting = setting
        self.conditions = CORNERS[name]
        self.vdd = self.conditions.vdd
        self.fits = fits
        self.candidate = candidate
        pair = fits.PAIRS[name][candidate.pair][candidate.fold]
        index = fits.FRACTIONS.index(candidate.reference.fraction)
        self.steer = [curves[index] for curves in pair["steer"]]
        self.source = [curves[index] for curves in pair["source"]]
        self.drain = [curves[index] for curves in pair["drain"]]
        tails = fits.TAILS[name][setting]
        self.unit = tails[candidate.generator]
        self.probe = tails["probe"]
        self.cap = candidate.capacitor * CAP_SCALE[setting] * EXTRACTED

    def _curve(self, tables, tail: float, vea: float, logarithm: bool) -> float:
        """A table at (tail, vea), linear in log tail, and in V_EA linear in the value or its
        logarithm."""
        count = len(tables[0])
        row, across = vea_grid(count, vea)
        logs = [math.log(value) for value in self.fits.TAIL_CURRENTS]
        column, along = between(logs, math.log(tail))
        found = []
        for curve in (tables[column], tables[column + 1]):
            lower, upper = curve[row], curve[row + 1]
            if logarithm:
                found.append(math.log(lower) + across * (math.log(upper) - math.log(lower)))
            else:
                found.append(lower + across * (upper - lower))
        if logarithm:
            # across tails we interpolate I_A's share of the tail, not I_A itself
            shares = [found[0] - logs[column], found[1] - logs[column + 1]]
            return math.exp(shares[0] + along * (shares[1] - shares[0]) + math.log(tail))
        return found[0] + along * (found[1] - found[0])

    def charge_current(self, tail: float, vea: float) -> float:
        return self._curve(self.steer, tail, vea, True)

    def common_source(self, tail: float, vea: float) -> float:
        return self._curve(self.source, tail, vea, False)

    def pair_room(self, vea: float) -> float:
        """The voltage across the pair's V_EA side with the tail where it settles."""
        tail = self.tail(vea)[0]
        return self.common_source(tail, vea) - self._curve(self.drain, tail, vea, False)

    def tail_at(self, drop: float) -> float:
        """The tail's current (A) with `drop` across it."""
        per_unit = self.unit["unit"]
        drops = self.fits.TAIL_VSD
        if drop <= 0:
            return 0.0
        if drop < drops[0]:
            value = per_unit[0] * drop / drops[0]
        else:
            index, share = between(list(drops), drop)
            value = per_unit[index] + share * (per_unit[index + 1] - per_unit[index])
        return max(value, 0.0) * self.candidate.units

    def floor(self) -> float:
        return self.tail_at(HEADROOM)

    def settle(self, vea: float) -> tuple[float, float]:
        """The tail current where it meets the pair's common source, and the headroom."""
        low, high = 0.0, self.tail_at(self.vdd)
        for _ in range(30):
            middle = (low + high) / 2
            drop = self.vdd - self.common_source(max(middle, 1e-9), vea)
            if self.tail_at(drop) > middle:
                low = middle
            else:
                high = middle
        current = max((low + high) / 2, 1e-9)
        return current, self.vdd - self.common_source(current, vea)

    def _settled(self) -> list[tuple[float, float, float, float]]:
        """(V_EA, tail, headroom, I_A) on the table's V_EA grid, worked out once for every
        candidate that differs only in V_R's current or filter."""
        if not hasattr(self, "_grid"):
            candidate = self.candidate
            key = (id(self.fits), self.name, self.setting, candidate.pair, candidate.fold,
                   candidate.reference.fraction, candidate.generator, candidate.units)
            if key not in SETTLED:
                grid = []
                for index in range(len(self.steer[0])):
                    vea = round(PAIR_VEA_BOTTOM + index * PAIR_VEA_STEP, 6)
                    tail, room = self.settle(vea)
                    grid.append((vea, tail, room, self.charge_current(tail, vea)))
                SETTLED[key] = grid
            self._grid = SETTLED[key]
        return self._grid

    def tail(self, vea: float) -> tuple[float, float]:
        """The settled tail current and headroom at `vea`, between the grid's points."""
        grid = self._settled()
        index, share = vea_grid(len(grid), vea)
        (_, tail0, room0, _), (_, tail1, room1, _) = grid[index], grid[index + 1]
        return tail0 + share * (tail1 - tail0), room0 + share * (room1 - room0)

    def vea_for(self, rate: float) -> float | None:
        """V_EA at which I_A / C is `rate`, with the tail where it settles, or None outside
        the table."""
        grid = self._settled()
        target = math.log(rate * self.cap)
        logs = [math.log(row[3]) for row in grid]
        for index in range(len(grid) - 1):
            upper, lower = logs[index], logs[index + 1]
            if lower <= target <= upper and upper > lower:
                share = (upper - target) / (upper - lower)
                return grid[index][0] + share * PAIR_VEA_STEP
        return None

    def divider(self) -> float:
        tt = self.fits.TAILS["tt"]["nominal"]["probe"]
        return self.candidate.reference.current * self.vdd / 1.5 * tt / self.probe

    def thevenin(self) -> float:
        fraction = self.candidate.reference.fraction
        return fraction * (1 - fraction) * self.vdd / self.divider()


def vea_grid(count: int, vea: float) -> tuple[int, float]:
    top = PAIR_VEA_BOTTOM + (count - 1) * PAIR_VEA_STEP
    if not PAIR_VEA_BOTTOM - 1e-9 <= vea <= top + 1e-9:
        raise LouverError(f"vea: {vea:g} V is outside the pair table, {PAIR_VEA_BOTTOM:g} V "
                          f"to {top:g} V")
    return between([PAIR_VEA_BOTTOM + index * PAIR_VEA_STEP for index in range(count)], vea)


def settings(name: str, apart: bool) -> tuple[str, ...]:
    """The passives' settings at a point: its own, and apart from the transistors both high
    and both low."""
    own = CORNERS[name].cap
    return tuple(dict.fromkeys((own, "high", "low"))) if apart else (own,)


def duty_of(rate: float, fclk: float = PERIOD_FCLK, tclkp: float = PULSE) -> float:
    """Eq. 4 with the reset time, from I_CHG / (C_R V_th)."""
    return min(1.0, (tclkp + 1 / rate) * fclk)


def figures(candidate: Candidate, points=ALL, apart: bool = True) -> dict:
    """Every figure that decides a candidate, per point."""
    fits = pair_tables()
    for point in points:
        if point not in CORNERS:
            raise LouverError(f"point: {point!r} is not one of {', '.join(CORNERS)}")
    if candidate.pair not in fits.PAIR_NAMES:
        raise LouverError(f"pair: {candidate.pair!r} is not one of {', '.join(fits.PAIR_NAMES)}")
    if candidate.fold not in fits.PAIR_FOLDS[candidate.pair]:
        raise LouverError(f"fold: {candidate.fold!r} was not run with {candidate.pair}, only "
                          f"{', '.join(fits.PAIR_FOLDS[candidate.pair])}")
    if candidate.generator not in fits.GENERATORS:
        raise LouverError(f"generator: {candidate.generator!r} is not one of "
                          f"{', '.join(fits.GENERATORS)}")
    if candidate.reference.fraction not in fits.FRACTIONS:
        raise LouverError(f"fraction: {candidate.reference.fraction!r} is not one of "
                          f"{fits.FRACTIONS}")
    if candidate.units < 1:
        raise LouverError(f"units: {candidate.units!r} is not a count of tail units")
    if candidate.gating not in GATINGS:
        raise LouverError(f"gating: {candidate.gating!r} is not one of {', '.join(GATINGS)}")

    low_vth, high_vth = THRESHOLDS
    found = {"lows": {}, "highs": {}, "duty_lo": {}, "duty_hi": {}, "headroom": {},
             "pair_room": {}, "supply": {}, "jitter": {}, "doubled": {}, "floor": {},
             "largest": {}, "vea_85": {}}
    for name in points:
        vdd = CORNERS[name].vdd
        each = [Point(fits, candidate, name, setting) for setting in settings(name, apart)]
        crowbar = (fits.PAIRS[name]["crowbar"] if candidate.crowbar is None
                   else candidate.crowbar)

        # ramp rates at both ends: the tail's floor at vea_lo, its largest at vea_hi
        floor = min(point.floor() for point in each)
        largest = max(point.tail(VEA_HI)[0] for point in each)
        lows = min(point.charge_current(point.floor(), VEA_LO) / (point.cap * high_vth)
                   for point in each)
        highs = max(point.charge_current(point.tail(VEA_HI)[0], VEA_HI) / (point.cap * low_vth)
                    for point in each)
        found["lows"][name], found["highs"][name] = lows, highs
        found["duty_lo"][name] = duty_of(lows)
        found["duty_hi"][name] = duty_of(highs)
        found["doubled"][name] = duty_of(2 * highs)
        found["floor"][name], found["largest"][name] = floor, largest

        # headroom at vea_lo and at the duty of 0.85, and V_R's jitter there
        rate_85 = PERIOD_FCLK / (DUTY_HIGH - PULSE * PERIOD_FCLK)
        window = (DUTY_HIGH - PULSE * PERIOD_FCLK) / PERIOD_FCLK
        headrooms, jitters, places = [], [], []
        for point in each:
            headrooms.append(point.tail(VEA_LO)[1])
            for vth in THRESHOLDS:
                vea = point.vea_for(rate_85 * vth)
                if vea is None:
                    headrooms.append(-math.inf)
                    continue
                places.append(vea)
                tail = point.tail(vea)
                headrooms.append(tail[1])
                step = 0.005
                lower = point.charge_current(tail[0], max(vea - step, PAIR_VEA_BOTTOM))
                upper = point.charge_current(tail[0], min(vea + step, PAIR_VEA_TOP))
                sensitivity = abs(math.log(lower / upper)) / (2 * step)
                noise = vr_noise(point.thevenin(), candidate.reference.filter, window,
                                 CORNERS[name].temp)
                jitters.append(window * sensitivity * noise)
        found["headroom"][name] = min(headrooms)
        found["pair_room"][name] = min(point.pair_room(VEA_LO) for point in each)
        found["jitter"][name] = max(jitters) if jitters else math.inf
        found["vea_85"][name] = max(places) if places else math.nan

        # supply at every step of the staircase and just below a duty of 1, keyed by V_EA
        sums = {}
        for point in each:
            gate = point.unit["gate"] * candidate.units
            bias = point.unit["bias"]
            steps = list(STAIRCASE)
            for duty in SUPPLY_DUTIES:
                vea = point.vea_for(PERIOD_FCLK / (duty - PULSE * PERIOD_FCLK) * high_vth)
                if vea is not None:
                    steps.append(round(vea, 4))
            for vea in steps:
                tail = point.tail(vea)[0]
                current = point.charge_current(tail, vea)
                duty = duty_of(current / (point.cap * high_vth))
                value = supply_at(duty, tail, gate, point.cap * high_vth, current,
                                  point.divider(), bias, crowbar, vdd, gating=candidate.gating)
                sums[vea] = max(sums.get(vea, 0.0), value)
        found["supply"][name] = sums
    return found


def feasibility(candidate: Candidate, points=ALL, apart: bool = True,
                ratio_floor: float = RATIO_FLOOR, headroom: float = HEADROOM,
                supply_limit: float = SUPPLY_LIMIT, jitter_limit: float = VR_JITTER,
                pair_room: float = PAIR_ROOM, duty_low: float = DUTY_LOW,
                found: dict | None = None) -> list[str]:
    """Every miss of a candidate at the points, one a line; empty if it holds. `found` takes
    figures already worked out for the same points."""
    found = figures(candidate, points, apart) if found is None else found
    lines = []
    ratio, low, high = rate_ratio(found["lows"], found["highs"])
    if ratio < ratio_floor:
        lines.append(f"ratio {ratio:.2f} is below {ratio_floor:.2f} (least at vea_lo at {low}, "
                     f"greatest at vea_hi at {high})")
    fits = pair_tables()
    bottom, top = fits.TAIL_CURRENTS[0], fits.TAIL_CURRENTS[-1]
    for name in points:
        if not (bottom <= found["floor"][name] and found["largest"][name] <= top):
            lines.append(f"{name}: the tail runs from {found['floor'][name] * 1e6:.0f} uA to "
                         f"{found['largest'][name] * 1e6:.0f} uA, outside the pair table's "
                         f"{bottom * 1e6:.0f} uA to {top * 1e6:.0f} uA")
        if found["duty_lo"][name] > duty_low:
            lines.append(f"{name}: duty_low fails, D = {found['duty_lo'][name]:.3f} at "
                         f"V_EA = {VEA_LO:.2f} V with the tail's floor of "
                         f"{found['floor'][name] * 1e6:.0f} uA")
        if found["duty_hi"][name] < DUTY_HIGH:
            lines.append(f"{name}: duty_high fails, D = {found['duty_hi'][name]:.3f} at "
                         f"V_EA = {VEA_HI:.2f} V")
        if math.isinf(found["headroom"][name]):
            lines.append(f"{name}: the duty never reaches {DUTY_HIGH:.2f} inside the table")
        elif found["headroom"][name] < headroom:
            lines.append(f"{name}: {found['headroom'][name]:.3f} V across the tail, below "
                         f"{headroom:.2f} V")
        if found["pair_room"][name] < pair_room:
            lines.append(f"{name}: {found['pair_room'][name]:.3f} V across the pair's V_EA "
                         f"side at V_EA = {VEA_LO:.2f} V, below {pair_room:.2f} V")
    peak, where, vea = worst_supply(found["supply"])
    if peak > supply_limit:
        lines.append(f"{where}: supply {peak * 1e6:.0f} uA at V_EA = {vea:.3f} V, above "
                     f"{supply_limit * 1e6:.0f} uA")
    for name in points:
        if name in LOCKED and found["jitter"][name] > jitter_limit:
            lines.append(f"{name}: V_R's jitter {found['jitter'][name] * 1e12:.1f} ps, above "
                         f"{jitter_limit * 1e12:.1f} ps")
    return lines


def doubled_ratio_breaks(found: dict) -> list[str]:
    """The locked corners at which the doubled mirror still crosses at vea_hi."""
    return [name for name in LOCKED if name in found["doubled"]
            and found["doubled"][name] < 1]


def least_units(pair: str, generator: str, reference: Reference, points=ALL,
                apart: bool = True, most: int = 1500, fold: str = FIRST_FOLD,
                low: float = DUTY_LOW, capacitor: float = 1.51e-12) -> int | None:
    """The fewest tail units whose floor gives a duty of `low` or less at every point."""
    fits = pair_tables()
    need = []
    for name in points:
        for setting in settings(name, apart):
            point = Point(fits, Candidate(pair, generator, 1, reference, fold=fold,
                                          capacitor=capacitor), name, setting)
            rate = PERIOD_FCLK / (low - PULSE * PERIOD_FCLK)
            need.append((point, rate * point.cap * THRESHOLDS[1]))

    def enough(units: int) -> bool:
        return all(point.charge_current(point.floor() * units, VEA_LO) >= current
                   for point, current in need)

    # I_A rises with the tail, so the count is found by halving
    if not enough(most):
        return None
    low, high = 0, most
    while high - low > 1:
        middle = (low + high) // 2
        if enough(middle):
            high = middle
        else:
            low = middle
    return high


# Tails that run only with the first fold: the resistor-defined ones and the V_GS/R of
# 20/0.5 um and 4/2 um units, which miss with every pair there
FIRST_FOLD_ONLY = ("resistor", "resistor sparse", "vgs/r", "vgs/r sparse", "vgs/r 4/2")


def candidates(points=ALL, apart: bool = True) -> list[tuple[Candidate, dict, list[str]]]:
    """Every pair, generator and V_R choice, with the fewest tail units that meet duty_low."""
    fits = pair_tables()
    rows = []
    for pair in fits.PAIR_NAMES:
        for fold in fits.PAIR_FOLDS[pair]:
            for generator in fits.GENERATORS:
                if fold != FIRST_FOLD and generator in FIRST_FOLD_ONLY:
                    continue
                for reference in REFERENCES:
                    units = least_units(pair, generator, reference, points, apart, fold=fold)
                    if units is None:
                        continue
                    candidate = Candidate(pair, generator, units, reference, fold=fold)
                    found = figures(candidate, points, apart)
                    rows.append((candidate, found,
                                 feasibility(candidate, points, apart, found=found)))
    return rows


def table_lines(rows) -> list[str]:
    lines = [f"{'pair':14} {'fold':8} {'tail':18} {'V_R':26} {'ratio':>6} {'D_lo':>6} {'D_hi':>5} "
             f"{'room':>6} {'supply':>7} {'VR ps':>6} {'2x':>4}  misses"]
    for candidate, found, misses in rows:
        ratio, _, _ = rate_ratio(found["lows"], found["highs"])
        room, _ = least_headroom(found["headroom"])
        peak, _, _ = worst_supply(found["supply"])
        jitter = max(found["jitter"][name] for name in found["jitter"] if name in LOCKED) \
            if any(name in LOCKED for name in found["jitter"]) else math.nan
        doubled = "yes" if doubled_ratio_breaks(found) else "no"
        where = sorted({line.split(":")[0] for line in misses if ":" in line
                        and not line.startswith("ratio")})
        lines.append(f"{candidate.pair:14} {candidate.fold:8} "
                     f"{candidate.generator + ' x' + str(candidate.units):18} "
                     f"{candidate.reference.name:26} {min(ratio, 999):6.1f} "
                     f"{max(found['duty_lo'].values()):6.3f} {min(found['duty_hi'].values()):5.3f} "
                     f"{'none' if math.isinf(room) else f'{room:.3f}':>6} {peak * 1e6:7.0f} {jitter * 1e12:6.1f} {doubled:>4}  "
                     f"{'holds' if not misses else str(len(misses)) + ' at ' + ', '.join(where)}")
    return lines


def drawn_lines(candidate: Candidate = DRAWN, points=ALL) -> list[str]:
    """The drawn core at every point with its passives apart, its misses, and the tail it
    needs for duty_low and for the goal."""
    found = figures(candidate, points)
    lines = [f"{candidate.name}, C_R {candidate.capacitor * 1e12:.3f} pF",
             f"{'point':14} {'D_lo':>6} {'D_hi':>6} {'pair V':>7} {'tail V':>7} "
             f"{'supply':>7} {'at V_EA':>8}"]
    for name in points:
        peak, _, vea = worst_supply({name: found["supply"][name]})
        lines.append(f"{name:14} {found['duty_lo'][name]:6.3f} {found['duty_hi'][name]:6.3f} "
                     f"{found['pair_room'][name]:7.3f} {found['headroom'][name]:7.3f} "
                     f"{peak * 1e6:7.1f} {vea:8.3f}")
    misses = feasibility(candidate, points, found=found)
    lines += ["misses: " + ("none" if not misses else str(len(misses))),
              *(f"  {line}" for line in misses)]
    for goal in (DUTY_LOW, DUTY_GOAL):
        units = least_units(candidate.pair, candidate.generator, candidate.reference, points,
                            fold=candidate.fold, low=goal, capacitor=candidate.capacitor)
        lines.append(f"tail units for a duty of {goal:.2f} at vea_lo at every point: "
                     f"{units if units is not None else 'more than the table holds'}")
    return lines


if __name__ == "__main__":
    import sys

    if sys.argv[1:] == ["drawn"]:
        print("\n".join(drawn_lines()))
        sys.exit(0)
    if sys.argv[1:] != ["candidates"]:
        sys.exit("usage: python3 -m louver.rrg candidates|drawn")
    rows = candidates()
    print("\n".join(table_lines(rows)))
    holding = [candidate.name for candidate, _, misses in rows if not misses]
    print("holds at every point: " + ("; ".join(holding) if holding else "none"))
    for candidate, found, misses in sorted(rows, key=lambda row: len(row[2]))[:3]:
        print(f"\n{candidate.name}: {len(misses)} misses")
        print("\n".join(f"  {line}" for line in misses))
        floor = min(found["floor"].values())
        largest = max(found["largest"].values())
        print(f"  tail from {floor * 1e6:.0f} uA to {largest * 1e6:.0f} uA "
              f"({largest / floor:.2f} times)")
