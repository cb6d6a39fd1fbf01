"""The sweep bench: PWM duty and supply current against a staircase of V_EA.

signoff runs this once for each corner and sample. It fills benches/sweep.sp, runs ngspice,
and reads the raw file with louver.waveform, so that no figure comes from a .meas. A first
run steps V_EA by 75 mV (50 mV in the full form), and a second run fills in 10 mV steps
wherever the first found a duty between 0.80 and 1.
"""

from __future__ import annotations

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from louver import LouverError  # noqa: E402
from louver import netlist as netlists  # noqa: E402
from louver import waveform  # noqa: E402

# V_EA step, settling periods and measured periods of each step
FORMS = {"short": (0.075, 2, 3), "full": (0.05, 3, 5)}
FINE = 0.01
BAND = (0.80, 1.0)
# a period that never falls sums to 1 only within rounding
ONE = 1 - 1e-9
EDGE = 50e-12
LIMIT = 3600

# Simulator settings, chosen by tools/convergence.py (doc/budget.rst)
MAX_STEP = 1e-9
RELTOL = 2e-4

# Share of a period that a transient runs past its last whole cycle, off CLKP's next edge. A
# stop on the edge itself ended the step bench's check on the schematic at tt with "Timestep
# too small".
TAIL = 0.25

# merged netlists written by this process, and their sources
MERGED: dict[Path, Path] = {}

CAP_RUN = """\
alter Vramp dc={bias}
ac lin 1 {frequency} {frequency}
let cap_f = -imag(i(Vramp)) / (2 * pi * {frequency})
print cap_f
"""
CAP = re.compile(r"^cap_f = ([-+0-9.eE]+)$", re.M)
ERROR = re.compile(r"^\s*(error|fatal)\b|could not find|no such|singular matrix|timestep too small",
                   re.I | re.M)


def fail(message: str) -> None:
    raise SystemExit(f"sweep: {message}")


def setting(name: str) -> str:
    value = os.environ.get(f"SIGNOFF_{name}", "")
    if not value:
        fail(f"SIGNOFF_{name} is not set")
    return value


def number(name: str) -> float:
    text = setting(name)
    try:
        return float(text)
    except ValueError:
        fail(f"SIGNOFF_{name} is {text!r}, not a number")


# the node each port of the cell meets in the deck; EN is held high
NODES = {"VEA": "vea", "CLKP": "clkp", "EN": "vdd", "PWM": "pwm", "RAMP": "ramp", "READY": "ready",
         "VDD": "vdd", "VSS": "0"}


def netlist(folder: Path) -> Path:
    """The netlist under test with its parallel fingers merged, written into the run folder."""
    source = Path(setting("NETLIST"))
    merged = folder / "merged.spice"
    if MERGED.get(merged) == source:
        return merged
    try:
        text = source.read_text()
    except OSError as error:
        fail(f"cannot read the netlist {source} ({error})")
    result = netlists.merge_fingers(text)
    merged.write_text(f"* {source} with its parallel fingers merged by benches/sweep.py\n"
                      + result.text)
    print(f"netlist: {result.fingers} transistors as {result.instances} instances, "
          f"{result.shorted} with all four nodes on one net left out")
    MERGED[merged] = source
    return merged


def port_nodes(netlist: Path, cell: str) -> str:
    """The deck's nodes in the order of the cell's .subckt line in `netlist`."""
    try:
        text = netlist.read_text()
    except OSError as error:
        fail(f"cannot read the netlist {netlist} ({error})")
    try:
        ports = netlists.subckt_ports(text, cell)
    except LouverError as error:
        fail(f"{netlist}: {error}")
    if ports is None:
        fail(f"no .subckt {cell} in {netlist}")
    unknown = [port for port in ports if port.upper() not in NODES]
    if unknown:
        fail(f"{cell} has ports that the bench does not drive: {' '.join(unknown)}")
    missing = sorted(set(NODES) - {"EN"} - {port.upper() for port in ports})
    if missing:
        fail(f"{cell} lacks the ports {' '.join(missing)}")
    return " ".join(NODES[port.upper()] for port in ports)


def staircase(lo: float, hi: float, step: float) -> list[float]:
    count = round((hi - lo) / step)
    if count < 1 or abs(lo + count * step - hi) > 1e-9:
        fail(f"{lo} V to {hi} V is not a whole number of {step} V steps")
    return [round(lo + i * step, 6) for i in range(count + 1)]


def refine(points: list[tuple[float, float, float]]) -> list[float]:
    """10 mV steps inside every coarse interval whose duty reaches into the band."""
    fine = []
    for (v0, d0, _), (v1, d1, _) in zip(points, points[1:]):
        if max(d0, d1) >= BAND[0] and min(d0, d1) < ONE:
            count = round((v1 - v0) / FINE)
            fine += [round(v0 + i * FINE, 6) for i in range(1, count)]
    return fine


def simulate(veas: list[float], tag: str, cell: str, settle: int, measure: int, folder: Path,
             max_step: float = MAX_STEP, reltol: float = RELTOL) -> list[tuple[float, float, float]]:
    """(V_EA, duty, supply current in A) of each step, the duty averaged over its measured cycles."""
    data = run_deck(veas, tag, cell, settle, measure, folder, max_step, reltol)
    vdd, period = number("VDD"), 1 / number("FCLK")
    length = (settle + measure) * period
    time, pwm = data.vector("time"), data.vector("v(pwm)")
    drawn = [-value for value in data.vector("i(vdd)")]
    points = []
    for k, vea in enumerate(veas):
        start = k * length + settle * period
        duties = waveform.cycle_duties(time, pwm, vdd / 2, start, period, measure)
        supply = waveform.average(time, drawn, start, start + measure * period)
        points.append((vea, sum(duties) / len(duties), supply))
    return points


def run_deck(veas: list[float], tag: str, cell: str, settle: int, measure: int, folder: Path,
             max_step: float, reltol: float) -> waveform.Raw:
    """Fill the deck with a staircase of `veas`, run it and read its raw file."""
    if not (max_step > 0 and 0 < reltol < 1):
        fail(f"a maximum step of {max_step!r} s and a reltol of {reltol!r} are not settings")
    vdd, period = number("VDD"), 1 / number("FCLK")
    length = (settle + measure) * period
    corners = [f"0 {veas[0]}"]
    for k, vea in enumerate(veas[1:], start=1):
        corners += [f"{k * length:.6e} {veas[k - 1]}", f"{k * length + 1e-9:.6e} {vea}"]
    raw = folder / f"sweep_{tag}.raw"
    values = {
        "header": setting("HEADER"), "netlist": str(netlist(folder)), "vdd": f"{vdd}",
        "edge": f"{EDGE:.3e}", "width": f"{number('TCLKP') - EDGE:.4e}", "period": f"{period:.6e}",
        "staircase": " ".join(corners), "cell": cell, "cload": setting("CLOAD"),
        "ports": port_nodes(netlist(folder), cell),
        "tmax": f"{max_step:.4e}", "reltol": f"{reltol:g}",
        "tstop": f"{len(veas) * length + TAIL * period:.6e}", "raw": str(raw),
    }
    text = (ROOT / "benches/sweep.sp").read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", value)
    if "{" in text:
        fail(f"benches/sweep.sp keeps a placeholder: {text[text.index('{'):][:20]}")
    deck = folder / f"sweep_{tag}.sp"
    deck.write_text(text)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice(deck, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"cost: {deck.name}, {len(veas) * (settle + measure)} cycles in {seconds:.2f} "
          "core-seconds")
    return waveform.read_raw(raw)


def ngspice(deck: Path, folder: Path) -> str:
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=LIMIT)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"ngspice did not finish {deck.name} ({error})")
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    problem = ERROR.search(output)
    if result.returncode != 0 or problem:
        fail(f"ngspice failed on {deck.name}: {problem.group(0) if problem else 'exit status'}")
    return result.stdout


def capacitances(output: str) -> list[float]:
    """The cap_f values that the capacitance deck printed, one a bias."""
    from louver.rrg import CAP_BIASES
    found = [float(value) for value in CAP.findall(output)]
    if len(found) != len(CAP_BIASES):
        fail(f"the capacitance deck printed {len(found)} values of cap_f, not {len(CAP_BIASES)}")
    return found


def ramp_capacitance(cell: str, folder: Path, vth: float) -> float:
    """The capacitance on RAMP of the netlist under test, as tools/fits.py measures it."""
    from louver import rrg
    runs = "".join(CAP_RUN.format(bias=bias, frequency=f"{rrg.CAP_FREQUENCY:g}")
                   for bias in rrg.CAP_BIASES)
    values = {"header": setting("HEADER"), "netlist": str(netlist(folder)),
              "vdd": f"{number('VDD')}", "ports": port_nodes(netlist(folder), cell),
              "cell": cell, "runs": runs}
    text = (ROOT / "benches/ramp_cap.sp").read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", value)
    deck = folder / "ramp_cap.sp"
    deck.write_text(text)
    return rrg.ramp_capacitance(capacitances(ngspice(deck, folder)), vth)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="benches/sweep.py")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--form", default="short")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="seconds")
    parser.add_argument("--reltol", type=float, default=RELTOL)
    args = parser.parse_args(argv)
    if args.form not in FORMS:
        fail(f"form {args.form!r} is not one of {', '.join(FORMS)}")
    step, settle, measure = FORMS[args.form]
    folder = Path(setting("DIR"))
    lo, hi = number("VEA_LO"), number("VEA_HI")

    try:
        points = simulate(staircase(lo, hi, step), "coarse", args.cell, settle, measure, folder,
                          args.max_step, args.reltol)
        fine = refine(points)
        if fine:
            points += simulate(fine, "fine", args.cell, settle, measure, folder, args.max_step,
                               args.reltol)
        points.sort()
        veas = [vea for vea, _, _ in points]
        duties = [duty for _, duty, _ in points]
        figures = {
            "duty_min": waveform.duty_min(duties),
            "duty_max": waveform.duty_max(duties),
            "duty_drop_max": waveform.duty_drop_max(duties),
            "duty_mid": waveform.duty_mid(veas, duties, lo, hi),
            "supply_ua": waveform.supply_ua([supply for _, _, supply in points]),
        }
        if model_corner() == "tt":
            from louver import rrg
            fit = rrg.table("tt")
            cap = ramp_capacitance(args.cell, folder, fit["vth"])
            print(f"model: {cap * 1e12:.4f} pF on RAMP, against {fit['cap'] * 1e12:.4f} pF in "
                  "the tables")
            figures["model_error_pct"] = rrg.model_error_pct(
                [(vea, duty) for vea, duty, _ in points], "tt", cap=cap)
    except LouverError as error:
        fail(str(error))

    for vea, duty, supply in points:
        print(f"step: V_EA {vea:.3f} V, duty {duty:.4f}, supply {supply * 1e6:.1f} uA")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def model_corner() -> str | None:
    """The duty model's corner when the run is at its exact conditions, otherwise None."""
    from louver import rrg
    corner = rrg.CORNERS.get(setting("CORNER"))
    if corner is None:
        return None
    here = (setting("PROCESS"), number("VDD"), number("TEMP"))
    if (corner.process, corner.vdd, corner.temp) != here:
        return None
    return setting("CORNER")


if __name__ == "__main__":
    sys.exit(main())
