"""Run a study deck at one corner with the kit's models and print its figures."""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
# ngspice only warns when a print names a vector that does not exist
ERROR = re.compile(r"\berror\b|could not find|no such|is not available", re.I)
CORNERS = ("tt", "ss", "ff", "sf", "fs")


def run(deck: Path, corner: str, temp: float, vdd: float, limit: int = 300) -> dict[str, float]:
    if corner not in CORNERS:
        raise SystemExit(f"study: corner {corner!r} is not one of {', '.join(CORNERS)}")
    if not deck.is_file():
        raise SystemExit(f"study: {deck} not found")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    models = kit / "libs.tech/combined/sky130.lib.spice"
    if not models.is_file():
        raise SystemExit(f"study: {models} not found")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SystemExit("study: ngspice is not installed")
    text = deck.read_text()
    root = Path(__file__).resolve().parents[1]
    for key, value in (("lib", f".lib {models} {corner}"), ("temp", f"{temp:g}"),
                       ("vdd", f"{vdd:g}"), ("root", str(root))):
        text = text.replace("{" + key + "}", value)
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(kit / "libs.tech/combined/spinit", Path(folder) / ".spiceinit")
        (Path(folder) / "deck.sp").write_text(text)
        try:
            result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True,
                                    text=True, timeout=limit)
        except subprocess.TimeoutExpired:
            raise SystemExit(f"study: ngspice ran past {limit} s on {deck}")
    output = result.stdout + result.stderr
    if result.returncode != 0 or ERROR.search(output):
        problem = next((line for line in output.splitlines() if ERROR.search(line)), "exit status")
        raise SystemExit(f"study: ngspice failed on {deck}: {problem.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise SystemExit(f"study: {deck} printed no figure")
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tools/study.py")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.5)
    args = parser.parse_args(argv)
    for name, value in run(args.deck, args.corner, args.temp, args.vdd).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
