"""Cycles of duty 1, cycles to settle and READY's rise after EN rises, at the three corners and
twelve crossings."""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from crossings import CROSSINGS, header  # noqa: E402
from louver import LouverError  # noqa: E402
from louver import netlist as netlists  # noqa: E402
from louver import waveform  # noqa: E402

# name, transistors, VDD, temperature, resistors and capacitors
CORNERS = (
    ("tt", "tt", 1.5, 27, "nom", "nom"),
    ("ss", "ss", 1.35, 125, "high", "high"),
    ("ff", "ff", 1.65, -40, "low", "low"),
)
POINTS = CORNERS + CROSSINGS

VEAS = (0.30, 0.60, 0.80)
CELL = "rrg_core"
DECK = ROOT / "benches/study/en_rise.sp"

# CLKP and EN
PERIOD = 33.333333e-9
EDGE = 50e-12
WIDTH = 1.95e-9
RISE = 100e-9
RISE_TIME = 0.2e-9
CLOAD = 100e-15

# simulator settings of benches/sweep.py
MAX_STEP = 1e-9
RELTOL = 2e-4
TAIL = 0.25
LIMIT = 3600

# 6 us of whole cycles, from the first CLKP edge after EN has risen
CYCLES = 180
FIRST = math.ceil((RISE + RISE_TIME) / PERIOD)

ONE = 1 - 1e-9
WITHIN = 0.01
FINAL = 4

VECTORS = ("time", "v(pwm)", "v(en)", "v(ready)", "v(xdut.tg)", "i(vdd)")
NODES = {"VEA": "vea", "CLKP": "clkp", "EN": "en", "PWM": "pwm", "RAMP": "ramp",
         "READY": "ready", "VDD": "vdd", "VSS": "0"}
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|could not find|no such|singular matrix|"
                   r"timestep too small", re.I | re.M)


class StartupError(Exception):
    """A run that gives no start-up figures."""


@dataclass
class Startup:
    hazard: int
    settled: int
    final: float
    again: int | None
    ready: float = math.nan


def fail(message: str) -> None:
    raise SystemExit(f"startup: {message}")


def after_rise(cycle: int) -> float:
    """Seconds from EN's rise to the start of `cycle`, counted from the first cycle after it."""
    return (FIRST + cycle) * PERIOD - RISE


def reduce(duties: list[float], ready: float = math.nan) -> Startup:
    count = len(duties)
    hazard = 0
    while hazard < count and duties[hazard] > ONE:
        hazard += 1
    if hazard == count:
        raise StartupError(f"not settled in {count} cycles, the duty is 1 in every one, so "
                           "the start-up cannot be told from a final duty of 1")

    try:
        settled = waveform.settle_cycles(duties, WITHIN, FINAL)
    except waveform.WaveformError as error:
        detail = str(error).removeprefix("settle_cycles: ")
        raise StartupError(f"not settled in {count} cycles ({detail})") from None

    # the hold after EN only covers the first run of whole cycles
    late = [cycle for cycle in range(hazard, count) if duties[cycle] > ONE]
    final = sum(duties[-FINAL:]) / FINAL
    return Startup(hazard, settled, final, late[-1] if late else None, ready)


def worst(rows: list[tuple], figure: str) -> tuple:
    """The row whose Startup has the largest `figure`, the first of them on a tie."""
    if not rows:
        raise StartupError("no run finished, so there is no worst")
    return max(rows, key=lambda row: getattr(row[-1], figure))


def port_nodes(text: str, cell: str) -> str:
    """The deck's nodes in the order of the cell's .subckt line."""
    ports = netlists.subckt_ports(text, cell)
    if ports is None:
        fail(f"no .subckt {cell} in the netlist")
    unknown = [port for port in ports if port.upper() not in NODES]
    if unknown:
        fail(f"{cell} has ports that the deck does not drive: {' '.join(unknown)}")
    missing = sorted(set(NODES) - {port.upper() for port in ports})
    if missing:
        fail(f"{cell} lacks the ports {' '.join(missing)}")
    return " ".join(NODES[port.upper()] for port in ports)


def fill(values: dict[str, str]) -> str:
    text = DECK.read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", value)
    if "{" in text:
        fail(f"{DECK.name} keeps a placeholder: {text[text.index('{'):][:20]}")
    return text


def duties_of(raw: Path, vdd: float, cycles: int) -> tuple[list[float], float]:
    """The duty of PWM in each whole cycle after EN has risen, and the seconds from EN's rise
    to READY's."""
    try:
        data = waveform.read_raw(raw)
    except waveform.WaveformError as error:
        raise StartupError(str(error)) from None
    missing = [name for name in VECTORS if name not in data.columns]
    if missing:
        raise StartupError(f"{raw.name} lacks {', '.join(missing)}")

    samples = data.vector("time")
    enable = data.vector("v(en)")
    if enable[0] > vdd / 2 or enable[-1] < vdd / 2:
        raise StartupError(f"{raw.name}: EN does not rise")
    try:
        duties = waveform.cycle_duties(samples, data.vector("v(pwm)"), vdd / 2, FIRST * PERIOD,
                                       PERIOD, cycles)
        rises = [edge for edge in waveform.crossings(samples, data.vector("v(ready)"), vdd / 2,
                                                     rising=True) if edge > RISE]
    except waveform.WaveformError as error:
        raise StartupError(str(error)) from None
    if data.vector("v(ready)")[0] > vdd / 2:
        raise StartupError(f"{raw.name}: READY is high while EN is low")
    if not rises:
        raise StartupError(f"{raw.name}: READY never rises after EN")
    return duties, rises[0] - RISE


def ngspice(deck: Path) -> None:
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                capture_output=True, text=True, timeout=LIMIT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StartupError(f"ngspice did not finish {deck} ({error})") from None
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    problem = ERROR.search(output)
    if result.returncode != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit status {result.returncode}"
        raise StartupError(f"ngspice failed on {deck} ({reason})")


def simulate(point: tuple, vea: float, merged: str, kit: Path, folder: Path,
             cycles: int) -> tuple[list[float], float]:
    _, process, vdd, temp, res, cap = point
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(kit, process, vdd, temp, res, cap))
    (folder / ".spiceinit").write_text((kit / "libs.tech/combined/spinit").read_text())
    (folder / "merged.spice").write_text(merged)

    raw = folder / "en_rise.raw"
    raw.unlink(missing_ok=True)
    values = {
        "header": str(folder / "header.spice"), "netlist": str(folder / "merged.spice"),
        "vdd": f"{vdd}", "edge": f"{EDGE:.3e}", "width": f"{WIDTH:.4e}",
        "period": f"{PERIOD:.6e}", "rise": f"{RISE:.4e}", "risen": f"{RISE + RISE_TIME:.4e}",
        "vea": f"{vea}", "ports": port_nodes(merged, CELL), "cell": CELL,
        "cload": f"{CLOAD:.3e}", "reltol": f"{RELTOL:g}", "tmax": f"{MAX_STEP:.4e}",
        "tstop": f"{(FIRST + cycles + TAIL) * PERIOD:.6e}", "raw": str(raw),
    }
    deck = folder / "en_rise.sp"
    deck.write_text(fill(values))
    ngspice(deck)
    return duties_of(raw, vdd, cycles)


def run(point: tuple, vea: float, merged: str, kit: Path, work: Path,
        cycles: int) -> Startup | str:
    """A run's figures, or why it gave none."""
    began = time.monotonic()
    folder = work / point[0] / f"vea_{vea:.3f}"
    try:
        result = reduce(*simulate(point, vea, merged, kit, folder, cycles))
        outcome = "done"
    except (StartupError, LouverError) as error:
        result = str(error)
        outcome = "failed"
    print(f"run: {point[0]}, V_EA {vea:.2f} V, {cycles} cycles, {outcome} in "
          f"{time.monotonic() - began:.0f} s", flush=True)
    return result


def table(rows: list[tuple]) -> list[str]:
    lines = [f"{'point':<14} {'V_EA':>5} {'final':>6} {'duty 1':>7} {'settled':>8} "
             f"{'after EN':>9} {'READY':>6}  note",
             f"{'':<14} {'V':>5} {'duty':>6} {'cycles':>7} {'cycle':>8} {'us':>9} {'us':>6}"]
    for name, vea, result in rows:
        if isinstance(result, str):
            lines.append(f"{name:<14} {vea:>5.2f} {'-':>6} {'-':>7} {'-':>8} {'-':>9} {'-':>6}  "
                         f"{result}")
            continue
        notes = [f"duty 1 again in cycle {result.again}"] if result.again is not None else []
        if result.ready < after_rise(result.settled):
            notes.append("READY rises before the duty settles")
        note = ", ".join(notes)
        lines.append(f"{name:<14} {vea:>5.2f} {result.final:>6.4f} {result.hazard:>7d} "
                     f"{result.settled:>8d} {after_rise(result.settled) * 1e6:>9.3f} "
                     f"{result.ready * 1e6:>6.3f}  {note}"
                     .rstrip())
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tools/startup.py")
    parser.add_argument("netlist", type=Path, help="the netlist that defines rrg_core")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--cycles", type=int, default=CYCLES, help="whole cycles after EN")
    parser.add_argument("--vea", type=float, nargs="+", default=list(VEAS), metavar="V")
    parser.add_argument("--only", nargs="+", metavar="POINT", help="run these points alone")
    parser.add_argument("--work", type=Path, help="keep the runs here")
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        fail(f"{args.netlist} not found")
    if args.workers < 1:
        fail(f"--workers {args.workers} is not a count of runs")
    if args.cycles < 2 * FINAL:
        fail(f"--cycles {args.cycles} leaves too few cycles to judge settling, "
             f"{2 * FINAL} at least")
    points = POINTS
    if args.only:
        names = [point[0] for point in POINTS]
        unknown = [name for name in args.only if name not in names]
        if unknown:
            fail(f"no point {', '.join(unknown)}")
        points = tuple(point for point in POINTS if point[0] in args.only)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

    try:
        merged = netlists.merge_fingers(args.netlist.read_text())
    except (OSError, LouverError) as error:
        fail(f"cannot read the netlist {args.netlist} ({error})")
    port_nodes(merged.text, CELL)
    print(f"netlist: {merged.fingers} transistors as {merged.instances} instances, "
          f"{merged.shorted} with all four nodes on one net left out", flush=True)
    text = f"* {args.netlist.resolve()} with its parallel fingers merged\n" + merged.text

    jobs = [(point, vea) for point in points for vea in args.vea]
    with tempfile.TemporaryDirectory(prefix="startup_") as scratch:
        work = (args.work or Path(scratch)).resolve()
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            results = list(pool.map(
                lambda job: run(job[0], job[1], text, kit, work, args.cycles), jobs))

    rows = [(point[0], vea, result) for (point, vea), result in zip(jobs, results)]
    print()
    print("\n".join(table(rows)))
    print(f"cycles are counted from the first CLKP edge after EN rises, "
          f"{after_rise(0) * 1e9:.1f} ns after it")

    done = [row for row in rows if not isinstance(row[-1], str)]
    failed = len(rows) - len(done)
    if done:
        scope = "of the runs that finished" if failed else "over all runs"
        name, vea, result = worst(done, "hazard")
        print(f"worst duty 1 {scope}: {result.hazard} cycles at {name}, V_EA {vea:.2f} V")
        name, vea, result = worst(done, "settled")
        print(f"worst settling {scope}: cycle {result.settled}, "
              f"{after_rise(result.settled) * 1e6:.3f} us after EN, at {name}, V_EA {vea:.2f} V")
        margins = [(name, vea, result.ready - after_rise(result.settled))
                   for name, vea, result in done]
        name, vea, margin = min(margins, key=lambda row: row[-1])
        print(f"least margin of READY over settling {scope}: {margin * 1e6:.3f} us at {name}, "
              f"V_EA {vea:.2f} V")
    if failed:
        fail(f"{failed} of {len(rows)} runs failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
