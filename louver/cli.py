"""python -m louver: build cells and merge the views."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from louver import LouverError
from louver.writers import gds, lef, spice


def load_cells() -> dict:
    try:
        from designs import CELLS
    except ImportError as error:
        raise LouverError(f"designs: cannot import the cell list ({error})") from error
    return CELLS


def build(name: str, out: Path) -> None:
    cells = load_cells()
    if name not in cells:
        raise LouverError(f"cell: {name!r} is not in designs ({', '.join(cells)})")
    drawing = cells[name].draw()
    drawing.check_pins()
    drawing = drawing.at_origin()
    for view in ("spice", "gds", "lef"):
        (out / view).mkdir(parents=True, exist_ok=True)
    spice.write(drawing, out / "spice" / f"{name}.spice")
    gds.write(drawing, out / "gds" / f"{name}.gds")
    lef.write(drawing, out / "lef" / f"{name}.lef")


def merge(out: Path, names: list[str]) -> None:
    missing = [n for n in names for view in ("spice", "gds", "lef")
               if not (out / view / f"{n}.{view}").is_file()]
    if missing:
        raise LouverError(f"merge: views missing for {' '.join(sorted(set(missing)))}")
    spice_text = ["* louver cells, merged by python -m louver merge"]
    macros = []
    merged = kdb.Layout()
    merged.dbu = 0.001
    for name in names:
        text = (out / "spice" / f"{name}.spice").read_text().splitlines()
        spice_text += text[1:]
        lef_text = (out / "lef" / f"{name}.lef").read_text()
        start = lef_text.index(f"MACRO {name}")
        end = lef_text.index(f"END {name}\n", start) + len(f"END {name}\n")
        macros.append(lef_text[start:end])
        merged.read(str(out / "gds" / f"{name}.gds"))
    (out / "louver.spice").write_text("\n".join(spice_text) + "\n")
    (out / "louver.lef").write_text(lef.library(macros))
    merged.write(str(out / "louver.gds"))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m louver")
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("list", help="print the cells of designs/")
    one = sub.add_parser("build", help="write the three views of one cell")
    one.add_argument("cell")
    one.add_argument("--out", type=Path, default=Path("build"))
    both = sub.add_parser("merge", help="merge built cells into build/louver.*")
    both.add_argument("--out", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    try:
        if args.command == "list":
            print("\n".join(load_cells()))
        elif args.command == "build":
            build(args.cell, args.out)
        else:
            merge(args.out, list(load_cells()))
    except (LouverError, OSError) as error:
        print(f"louver: {error}", file=sys.stderr)
        return 1
    return 0
