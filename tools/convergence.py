"""Choose the sweep bench's simulator settings by convergence, outside CI."""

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
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402

# the locked corners, as crossings.py names its points
CORNERS = (("tt", "tt", 1.5, 27, "nom", "nom"), ("ss", "ss", 1.35, 125, "high", "high"),
           ("ff", "ff", 1.65, -40, "low", "low"))

# Halving the maximum step may move a step's duty and supply by no more than these
DUTY_LIMIT = 0.002
SUPPLY_LIMIT = 1.0

# A noiseless edge after WARM cycles, over EDGES cycles, must hold still within EDGE_LIMIT
WARM = 30
EDGES = 100
EDGE_LIMIT = 1e-12
EDGE_DUTY = 0.85

STEP = re.compile(r"^step: V_EA ([-+0-9.]+) V, duty ([-+0-9.]+), supply ([-+0-9.]+) uA$", re.M)
COST = re.compile(r"^cost: \S+, (\d+) cycles in ([0-9.]+) core-seconds$", re.M)
EDGE = re.compile(r"^edge_rms_s = ([-+0-9.eE]+)$", re.M)


def setting(text: str) -> tuple[float, float]:
    """MAX_STEP:RELTOL, the step in seconds (a trailing n or p allowed)."""
    try:
        step, reltol = text.split(":")
        scale = {"n": 1e-9, "p": 1e-12}.get(step[-1], 1.0)
        value = float(step.rstrip("np")) * scale, float(reltol)
    except ValueError:
        raise SystemExit(f"convergence: {text!r} is not MAX_STEP:RELTOL") from None
    if not (value[0] > 0 and 0 < value[1] < 1):
        raise SystemExit(f"convergence: {text!r} is not a step and a tolerance")
    return value


def parse(output: str, where: str) -> tuple[dict[float, tuple[float, float]], int, float]:
    """Each step's duty and supply (uA) by V_EA, and the cycles and core-seconds of the run."""
    steps = {float(vea): (float(duty), float(supply)) for vea, duty, supply in STEP.findall(output)}
    costs = COST.findall(output)
    if not steps or not costs:
        raise SystemExit(f"convergence: {where}: no steps or no cost printed")
    return steps, sum(int(cycles) for cycles, _ in costs), sum(float(time) for _, time in costs)


def moved(first: dict[float, tuple[float, float]],
          second: dict[float, tuple[float, float]], where: str) -> tuple[float, float]:
    """The largest change of a step's duty and of its supply (uA) between two runs, over the
    steps that both ran. The coarse steps must be in both."""
    shared = sorted(set(first) & set(second))
    if len(shared) < 11:
        raise SystemExit(f"convergence: {where}: only {len(shared)} steps in both runs")
    return (max(abs(first[vea][0] - second[vea][0]) for vea in shared),
            max(abs(first[vea][1] - second[vea][1]) for vea in shared))


def edge_vea(steps: dict[float, tuple[float, float]]) -> float:
    """The step of the highest duty up to EDGE_DUTY. Above it the duty of the core as drawn
    creeps up to 1 over tens of cycles (finding T1), which leaves no edge to hold."""
    below = [vea for vea in steps if steps[vea][0] <= EDGE_DUTY]
    if not below:
        raise SystemExit(f"convergence: no step has a duty up to {EDGE_DUTY}")
    return max(below, key=lambda vea: (steps[vea][0], -vea))


def edge_run(vea: float, max_step: float, reltol: float) -> int:
    """Inside a run folder that crossings.environment made: the noiseless edge's rms."""
    import sweep
    from louver import waveform

    from louver import LouverError

    folder = Path(sweep.setting("DIR"))
    period = 1 / sweep.number("FCLK")
    data = sweep.run_deck([vea], "edge", "rrg_core", WARM, EDGES, folder, max_step, reltol)
    try:
        offsets = waveform.fall_offsets(data.vector("time"), data.vector("v(pwm)"),
                                        sweep.number("VDD") / 2, WARM * period, period, EDGES)
        print(f"edge_rms_s = {waveform.edge_rms(offsets, EDGES):.6e}")
    except LouverError as error:
        raise SystemExit(f"convergence: at V_EA = {vea:g} V: {error}") from None
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tools/convergence.py")
    parser.add_argument("netlist", type=Path, help="the extracted netlist of rrg_core")
    parser.add_argument("settings", nargs="+", help="MAX_STEP:RELTOL, for example 0.5n:1e-4")
    parser.add_argument("--corners", nargs="+", default=[corner[0] for corner in CORNERS])
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--work", type=Path, help="keep the runs here")
    parser.add_argument("--edge", action="store_true", help="also hold a noiseless edge still")
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        raise SystemExit(f"convergence: {args.netlist} not found")
    if args.workers < 1:
        raise SystemExit(f"convergence: --workers {args.workers} is not a count of runs")
    chosen = [setting(text) for text in args.settings]
    points = {corner[0]: corner for corner in CORNERS}
    unknown = [name for name in args.corners if name not in points]
    if unknown:
        raise SystemExit(f"convergence: no corner {', '.join(unknown)}")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    netlist = args.netlist.resolve()

    # every setting and its halved step, each run once
    runs = sorted({(name, step / factor, reltol) for name in args.corners
                   for step, reltol in chosen for factor in (1, 2)})
    with tempfile.TemporaryDirectory(prefix="convergence_") as scratch:
        work = (args.work or Path(scratch)).resolve()

        def one(run: tuple[str, float, float]):
            name, step, reltol = run
            folder = work / f"{name}_{step:.3g}_{reltol:g}"
            output = crossings.sweep(points[name], netlist, kit, folder, "rrg_core",
                                     ("--max-step", f"{step:.6g}", "--reltol", f"{reltol:g}"))
            return parse(output, folder.name)

        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            found = dict(zip(runs, pool.map(one, runs)))

        def edge(run: tuple[str, float, float]) -> tuple[float, float]:
            name, step, reltol = run
            folder = work / f"{name}_{step:.3g}_{reltol:g}_edge"
            env = crossings.environment(points[name], netlist, kit, folder)
            vea = edge_vea(found[run][0])
            result = subprocess.run([sys.executable, __file__, "--edge-run", f"{vea}",
                                     f"{step:.6g}", f"{reltol:g}"], cwd=ROOT, env=env,
                                    capture_output=True, text=True, timeout=7200)
            (folder / "edge.out").write_text(result.stdout + result.stderr)
            values = EDGE.findall(result.stdout)
            if result.returncode != 0 or len(values) != 1:
                raise SystemExit(f"convergence: {folder.name}: "
                                 f"{result.stderr.strip() or 'no edge_rms_s printed'}")
            return vea, float(values[0])

        print(f"{'corner':6} {'max step':>9} {'reltol':>7} {'cycles':>6} {'core s':>7} "
              f"{'s/cycle':>7} {'duty moved':>10} {'uA moved':>8}  verdict", flush=True)
        for name in args.corners:
            for step, reltol in chosen:
                steps, cycles, seconds = found[(name, step, reltol)]
                duty, supply = moved(steps, found[(name, step / 2, reltol)][0],
                                     f"{name} {step:g} s")
                holds = duty <= DUTY_LIMIT and supply <= SUPPLY_LIMIT
                print(f"{name:6} {step * 1e9:8.3g}n {reltol:7g} {cycles:6d} {seconds:7.1f} "
                      f"{seconds / cycles:7.3f} {duty:10.4f} {supply:8.2f}  "
                      f"{'holds' if holds else 'moves'}", flush=True)

        if args.edge:
            wanted = [(name, step, reltol) for name in args.corners for step, reltol in chosen]
            with ThreadPoolExecutor(max_workers=args.workers) as pool:
                edges = dict(zip(wanted, pool.map(edge, wanted)))
            print(f"\n{'corner':6} {'max step':>9} {'reltol':>7} {'V_EA':>6} {'edge ps':>8}  "
                  "verdict")
            for (name, step, reltol), (vea, rms) in edges.items():
                print(f"{name:6} {step * 1e9:8.3g}n {reltol:7g} {vea:6.3f} {rms * 1e12:8.3f}  "
                      f"{'holds' if rms < EDGE_LIMIT else 'moves'}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["--edge-run"]:
        sys.exit(edge_run(float(sys.argv[2]), float(sys.argv[3]), float(sys.argv[4])))
    sys.exit(main())
