"""Run the sweep bench at the corner crossings of the plan, outside CI, and print one table."""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z_]+) = ([-+0-9.eE]+)$", re.M)

# name, transistors, VDD, temperature, resistors and capacitors
CROSSINGS = (
    ("ss_cold_1v35", "ss", 1.35, -40, "high", "high"),
    ("ss_cold_1v65", "ss", 1.65, -40, "high", "high"),
    ("ff_hot_1v65", "ff", 1.65, 125, "low", "low"),
    ("ff_hot_1v35", "ff", 1.35, 125, "low", "low"),
    ("sf_cold_1v35", "sf", 1.35, -40, "nom", "nom"),
    ("sf_cold_1v65", "sf", 1.65, -40, "nom", "nom"),
    ("sf_hot_1v35", "sf", 1.35, 125, "nom", "nom"),
    ("sf_hot_1v65", "sf", 1.65, 125, "nom", "nom"),
    ("fs_cold_1v35", "fs", 1.35, -40, "nom", "nom"),
    ("fs_cold_1v65", "fs", 1.65, -40, "nom", "nom"),
    ("fs_hot_1v35", "fs", 1.35, 125, "nom", "nom"),
    ("fs_hot_1v65", "fs", 1.65, 125, "nom", "nom"),
)

# The passives at one extreme against the transistors at every process corner, both supply
# ends and both temperature ends. Four of them are crossings above already, and run once.
APART = tuple(
    (f"{process}_{side}_{supply}_rc_{passives}", process, vdd, temp, passives, passives)
    for process in ("tt", "ss", "ff", "sf", "fs")
    for supply, vdd in (("1v35", 1.35), ("1v65", 1.65))
    for side, temp in (("cold", -40), ("hot", 125))
    for passives in ("high", "low"))
POINTS = CROSSINGS + tuple(point for point in APART
                           if point[1:] not in {crossing[1:] for crossing in CROSSINGS})

# the rows of the specification that the sweep bears on: figure, bound, sense
ROWS = (("duty_low", "duty_min", 0.30, "max"), ("duty_high", "duty_max", 0.85, "min"),
        ("duty_monotonic", "duty_drop_max", 0.001, "max"), ("supply_current", "supply_ua", 400, "max"))
RESCAP = {"high": "high", "low": "low", "nom": "typical"}


def header(kit: Path, process: str, vdd: float, temp: float, res: str, cap: str) -> str:
    """The same model set that signoff includes for a corner."""
    combined = kit / "libs.tech/combined"
    lines = [f"* {process} {vdd} V {temp} C", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice",
              f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice"]
    for name in files:
        if not (combined / name).is_file():
            raise SystemExit(f"crossings: {combined / name} not found")
        lines.append(f".include {combined / name}")
    lines += [".option seed=1", f".temp {temp}"]
    return "\n".join(lines) + "\n"


def environment(point: tuple, netlist: Path, kit: Path, folder: Path) -> dict[str, str]:
    """A run folder for one point with its models, and the settings that signoff would give a
    bench there."""
    name, process, vdd, temp, res, cap = point
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header(kit, process, vdd, temp, res, cap))
    (folder / ".spiceinit").write_text((kit / "libs.tech/combined/spinit").read_text())
    return dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER=name, SIGNOFF_PROCESS=process,
                SIGNOFF_VDD=f"{vdd}", SIGNOFF_TEMP=f"{temp}", SIGNOFF_FCLK="3e7",
                SIGNOFF_TCLKP="2e-9", SIGNOFF_VEA_LO="0.3", SIGNOFF_VEA_HI="1.05",
                SIGNOFF_CLOAD="1e-13")


def sweep(point: tuple, netlist: Path, kit: Path, folder: Path, cell: str,
          extra: tuple[str, ...] = ()) -> str:
    """Run the sweep bench at one point in `folder` and return what it printed."""
    name = point[0]
    result = subprocess.run([sys.executable, str(ROOT / "benches/sweep.py"), "--cell", cell,
                             *extra], cwd=ROOT, env=environment(point, netlist, kit, folder),
                            capture_output=True, text=True, timeout=7200)
    (folder / "sweep.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"crossings: {name}: {result.stderr.strip() or 'sweep failed'}")
    return result.stdout


def run(crossing: tuple, netlist: Path, kit: Path, work: Path, cell: str) -> dict[str, float]:
    name = crossing[0]
    output = sweep(crossing, netlist, kit, work / name, cell)
    figures = {key: float(value) for key, value in FIGURE.findall(output)}
    missing = [figure for _, figure, _, _ in ROWS if figure not in figures]
    if missing:
        raise SystemExit(f"crossings: {name}: no {', '.join(missing)} printed")
    return figures


def misses(figures: dict[str, float]) -> list[str]:
    """The rows that a crossing's figures miss."""
    found = []
    for row, figure, bound, sense in ROWS:
        if figure not in figures:
            raise SystemExit(f"crossings: no {figure} to judge {row}")
        value = figures[figure]
        if value > bound if sense == "max" else value < bound:
            found.append(row)
    return found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tools/crossings.py")
    parser.add_argument("netlist", type=Path, help="the netlist that defines the cell, extracted")
    parser.add_argument("--cell", default="rrg_core")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--work", type=Path, help="keep the runs here")
    parser.add_argument("--only", nargs="+", metavar="POINT", help="run these points alone")
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        raise SystemExit(f"crossings: {args.netlist} not found")
    if args.workers < 1:
        raise SystemExit(f"crossings: --workers {args.workers} is not a count of runs")
    points = POINTS
    if args.only:
        names = {point[0] for point in POINTS}
        unknown = [name for name in args.only if name not in names]
        if unknown:
            raise SystemExit(f"crossings: no point {', '.join(unknown)}")
        points = tuple(point for point in POINTS if point[0] in args.only)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

    with tempfile.TemporaryDirectory(prefix="crossings_") as scratch:
        work = (args.work or Path(scratch)).resolve()
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            results = list(pool.map(lambda c: run(c, args.netlist.resolve(), kit, work, args.cell),
                                    points))

    print(f"{'point':<22} {'duty_min':>8} {'duty_max':>8} {'drop_max':>9} {'supply_ua':>9}  misses")
    for point, figures in zip(points, results):
        print(f"{point[0]:<22} {figures['duty_min']:>8.4f} {figures['duty_max']:>8.4f} "
              f"{figures['duty_drop_max']:>9.2g} {figures['supply_ua']:>9.1f}  "
              f"{', '.join(misses(figures)) or '-'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
