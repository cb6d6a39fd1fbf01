"""Run the dead-time controller's study deck at the corners, the crossings and in mismatch."""

from __future__ import annotations

import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402
from louver import LouverError  # noqa: E402
from louver import netlist as netlists  # noqa: E402
from louver import waveform  # noqa: E402

CELL = "rrg_deadtime"
PERIOD = 1 / 30e6
EDGE = 0.1e-9
CLOAD = 100e-15

# PWM's high time in each cycle, ns: short high pulses, the middle of the range, then short
# low pulses down to 1.5 ns, near a duty of 0.85 and above it
HIGHS = (10.0, 1.5, 2.0, 2.5, 3.0, 4.0, 6.0, 16.7, 27.3, 29.3, 30.3, 30.8, 31.3, 31.8, 10.0)

# the rows' bounds, ns
DEAD_LEAST, DEAD_MOST, OVERLAP_MOST = 1.0, 4.0, 0.0
NODES = {"PWM": "pwm", "EN": "en", "READY": "ready", "SW_T": "sw_t", "SW_B": "sw_b",
         "VDD": "vdd", "VSS": "0"}

CORNERS = (("tt", "tt", 1.5, 27, "nom", "nom"), ("ss", "ss", 1.35, 125, "high", "high"),
           ("ff", "ff", 1.65, -40, "low", "low"))


def pwm_corners(vdd: float, highs: tuple[float, ...] = HIGHS) -> str:
    """PWL corners of PWM: low for the first period, then one pulse a period."""
    corners = ["0 0"]
    for cycle, high in enumerate(highs, start=1):
        if not 0 < high * 1e-9 < PERIOD - 2 * EDGE:
            raise SystemExit(f"deadtime: a high time of {high} ns does not fit in a period")
        rise = cycle * PERIOD
        fall = rise + high * 1e-9
        corners += [f"{rise:.9e} 0", f"{rise + EDGE:.9e} {vdd}", f"{fall:.9e} {vdd}",
                    f"{fall + EDGE:.9e} 0"]
    return " ".join(corners)


def ports(text: str) -> str:
    found = netlists.subckt_ports(text, CELL)
    if found is None:
        raise SystemExit(f"deadtime: no .subckt {CELL} in the netlist")
    if [port for port in found if port.upper() not in NODES] or len(found) != len(NODES):
        raise SystemExit(f"deadtime: {CELL} has the ports {' '.join(found)}")
    return " ".join(NODES[port.upper()] for port in found)


def header(point: tuple, kit: Path, sample: int | None) -> str:
    text = crossings.header(kit, *point[1:])
    if sample is None:
        return text
    # the same switches and seed that signoff gives a mismatch sample
    return (text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
            .replace(".option seed=1", f".option seed={sample}"))


def run(point: tuple, sample: int | None, netlist: Path, kit: Path, work: Path) -> dict:
    name = point[0] if sample is None else f"{point[0]}_sample_{sample}"
    folder = work / name
    folder.mkdir(parents=True)
    vdd = point[2]
    try:
        merged = netlists.merge_fingers(netlist.read_text())
    except (OSError, LouverError) as error:
        raise SystemExit(f"deadtime: {netlist}: {error}") from None
    (folder / "cells.spice").write_text(merged.text)
    (folder / "header.spice").write_text(header(point, kit, sample))
    (folder / ".spiceinit").write_text((kit / "libs.tech/combined/spinit").read_text())
    stop = (len(HIGHS) + 2) * PERIOD
    values = {"header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice"),
              "vdd": f"{vdd}", "pwm": pwm_corners(vdd), "ports": ports(merged.text),
              "cload": f"{CLOAD:g}", "tstop": f"{stop:.6e}", "raw": str(folder / "deadtime.raw")}
    text = (ROOT / "benches/study/deadtime.sp").read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", value)
    (folder / "deadtime.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deadtime.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=1800)
    output = result.stdout + result.stderr
    (folder / "deadtime.log").write_text(output)
    if result.returncode != 0 or "error" in output.lower():
        raise SystemExit(f"deadtime: {name}: ngspice failed (see {folder / 'deadtime.log'})")
    try:
        return {"name": name, **figures(waveform.read_raw(folder / "deadtime.raw"), vdd, stop)}
    except LouverError as error:
        raise SystemExit(f"deadtime: {name}: {error}") from None


def figures(data: waveform.Raw, vdd: float, stop: float) -> dict:
    """Dead times from the second period on, so that the operating point plays no part."""
    time, top, bottom = data.vector("time"), data.vector("v(sw_t)"), data.vector("v(sw_b)")
    rises = waveform.dead_times(time, bottom, top, vdd, PERIOD, stop)
    falls = waveform.dead_times(time, top, bottom, vdd, PERIOD, stop)
    overlaps = waveform.overlap_times(time, top, bottom, 0.1 * vdd, PERIOD, PERIOD,
                                      len(HIGHS) + 1)
    return {"dead_rise": waveform.dead_worst(rises), "rise_range": (min(rises), max(rises)),
            "rises": len(rises), "dead_fall": waveform.dead_worst(falls),
            "fall_range": (min(falls), max(falls)), "falls": len(falls),
            "overlap": waveform.overlap_worst(overlaps)}


def misses(found: dict) -> list[str]:
    missed = [row for row in ("dead_rise", "dead_fall")
              if not DEAD_LEAST <= found[row] * 1e9 <= DEAD_MOST]
    if found["overlap"] * 1e9 > OVERLAP_MOST:
        missed.append("overlap")
    return missed


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tools/deadtime.py")
    parser.add_argument("netlist", type=Path, help="a netlist that defines rrg_deadtime")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples at tt")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--work", type=Path, help="keep the runs here")
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        raise SystemExit(f"deadtime: {args.netlist} not found")
    if args.workers < 1 or args.samples < 0:
        raise SystemExit("deadtime: --workers must be 1 or more and --samples 0 or more")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    runs = [(point, None) for point in CORNERS + crossings.CROSSINGS]
    runs += [(CORNERS[0], sample) for sample in range(1, args.samples + 1)]

    with tempfile.TemporaryDirectory(prefix="deadtime_") as scratch:
        work = (args.work or Path(scratch)).resolve()
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            results = list(pool.map(
                lambda job: run(job[0], job[1], args.netlist.resolve(), kit, work), runs))

    print(f"{'point':<16} {'dead_rise':>9} {'rise range':>13} {'dead_fall':>9} "
          f"{'fall range':>13} {'overlap':>7}  misses")
    for found in results:
        print(f"{found['name']:<16} {found['dead_rise'] * 1e9:9.3f} "
              f"{found['rise_range'][0] * 1e9:6.3f}-{found['rise_range'][1] * 1e9:6.3f} "
              f"{found['dead_fall'] * 1e9:9.3f} "
              f"{found['fall_range'][0] * 1e9:6.3f}-{found['fall_range'][1] * 1e9:6.3f} "
              f"{found['overlap'] * 1e9:7.3f}  {', '.join(misses(found)) or '-'}")
    for row in ("dead_rise", "dead_fall"):
        worst = waveform.dead_worst([found[row] for found in results])
        where = next(found["name"] for found in results if found[row] == worst)
        print(f"worst {row}: {worst * 1e9:.3f} ns at {where}")
    worst = max(results, key=lambda found: found["overlap"])
    print(f"worst overlap: {worst['overlap'] * 1e9:.3f} ns at {worst['name']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
