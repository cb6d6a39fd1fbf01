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
# nominal capacitors, so those crossings do too.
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
}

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


def crossing(fit: dict, speed: float) -> tuple[float, float]:
    """The ramp voltage at which PWM falls, and the lag (s) added to the clock pulse, at a ramp
    slope of `speed`.

    Both are straight lines in the square root of the slope through the two transient points,
    which tracks the inverter's late answer to a slow ramp to within a few millivolts.
    """
    (fast, fast_level, fast_lag), (slow, slow_level, slow_lag) = fit["crossing"]
    share = (math.sqrt(speed) - math.sqrt(fast)) / (math.sqrt(slow) - math.sqrt(fast))
    return fast_level + share * (slow_level - fast_level), fast_lag + share * (slow_lag - fast_lag)


def ramp_time(fit: dict, vea: float, top: float, ratio: float = 1.0) -> float:
    """C_total times the integral of dV / I_CHG from 0 to `top`, by the trapezoid rule."""
    if not 0 < top <= RAMP_TOP:
        raise LouverError(f"crossing: {top:.3f} V is outside the charging table")
    count = max(1, math.ceil(top / RAMP_STEP * SUBSTEPS))
    step = top / count
    inverse = [1 / (ratio * interpolate(fit["charge"], vea, index * step))
               for index in range(count + 1)]
    return fit["cap"] * step * (sum(inverse) - (inverse[0] + inverse[-1]) / 2)


def duty(corner: str, vea: float, fclk: float = 30e6, tclkp: float = 2e-9,
         ratio: float = 1.0) -> float:
    if not (math.isfinite(fclk) and fclk > 0):
        raise LouverError(f"fclk: {fclk!r} is not a positive frequency")
    if not (math.isfinite(tclkp) and 0 <= tclkp * fclk < 1):
        raise LouverError(f"tclkp: {tclkp!r} does not fit in the period")
    if not (math.isfinite(ratio) and ratio > 0):
        raise LouverError(f"ratio: {ratio!r} is not a positive mirror ratio")
    if not math.isfinite(vea):
        raise LouverError(f"vea: {vea!r} is not a voltage")
    fit = table(corner)
    level, lag = crossing(fit, slope(fit, vea, ratio))
    return min(1.0, (tclkp + lag + ramp_time(fit, vea, level, ratio)) * fclk)


def gain(corner: str, vea: float, step: float = 0.005) -> float:
    if not (math.isfinite(step) and step > 0):
        raise LouverError(f"step: {step!r} is not a positive step")
    return (duty(corner, vea + step) - duty(corner, vea - step)) / (2 * step)


def model_error_pct(points: list[tuple[float, float]], corner: str = "tt") -> float:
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
    return max(abs(duty(corner, vea) - simulated) / simulated * 100 for vea, simulated in below)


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
