"""python -m louver: build cells, merge the views and check their ports."""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import klayout.db as kdb

from louver import LouverError, ports, ringcheck, rrg
from louver.writers import gds, lef, spice

VIEWS = ("spice", "gds", "lef")

# GDSII HEADER record, which opens every stream
GDS_HEADER = b"\x00\x06\x00\x02"


def load_cells() -> dict:
    # Any failure inside designs leaves no cell list, so catch whatever it raises.
    try:
        from designs import CELLS
    except Exception as error:
        raise LouverError(f"designs: cannot import the cell list "
                          f"({type(error).__name__}: {error})") from error
    if not isinstance(CELLS, dict):
        raise LouverError(f"designs: CELLS is a {type(CELLS).__name__}, not a dict of cells")
    if not CELLS:
        raise LouverError("designs: CELLS is empty")
    return CELLS


def view(out: Path, name: str, kind: str) -> Path:
    return out / kind / f"{name}.{kind}"


def build(name: str, out: Path) -> None:
    cells = load_cells()
    if name not in cells:
        raise LouverError(f"cell: {name!r} is not in designs ({', '.join(cells)})")
    drawing = cells[name].draw()
    drawing.check_pins()
    drawing = drawing.at_origin()
    for kind in VIEWS:
        (out / kind).mkdir(parents=True, exist_ok=True)
    spice.write(drawing, view(out, name, "spice"))
    gds.write(drawing, view(out, name, "gds"))
    lef.write(drawing, view(out, name, "lef"))


def subcircuit_lines(path: Path) -> list[str]:
    """The file less its leading comments, which name only the one cell."""
    lines = path.read_text().splitlines()
    while lines and (not lines[0].strip() or lines[0].lstrip().startswith("*")):
        lines.pop(0)
    return lines


def subcircuit_blocks(path: Path) -> list[tuple[str, list[str]]]:
    """Each .subckt ... .ends block of a file, with its name."""
    blocks: list[tuple[str, list[str]]] = []
    current: list[str] | None = None
    for line in subcircuit_lines(path):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            current = [line]
            blocks.append((words[1], current))
        elif current is not None:
            current.append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return blocks


def macro_text(path: Path, name: str) -> str:
    found = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$.*?^\s*END\s+{re.escape(name)}\s*$",
                      path.read_text(), re.M | re.S)
    if not found:
        raise LouverError(f"{path}: no MACRO {name} ... END {name} block")
    return found.group(0).strip() + "\n"


def check_gds(path: Path, name: str | None = None) -> kdb.Layout:
    """Refuse anything but a GDSII stream with exactly one top cell, named `name` if given."""
    with path.open("rb") as stream:
        header = stream.read(len(GDS_HEADER))
    # KLayout reads an OASIS file under any name, so check the header before reading
    if header != GDS_HEADER:
        raise LouverError(f"{path}: not a GDSII stream")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise LouverError(f"{path}: unreadable GDS ({reason})") from error
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1 or name is not None and tops != [name]:
        raise LouverError(f"{path}: top cells are {' '.join(tops) or 'none'}, "
                          f"not {name or 'exactly one'}")
    return layout


def merge(out: Path, names: list[str]) -> None:
    missing = [n for n in names for kind in VIEWS if not view(out, n, kind).is_file()]
    if missing:
        raise LouverError(f"merge: views missing for {' '.join(sorted(set(missing)))}")

    # every view must parse before anything is written
    for name in names:
        ports.check(name, view(out, name, "spice"), view(out, name, "lef"))
        check_gds(view(out, name, "gds"), name)

    subcircuits: dict[str, list[str]] = {}
    macros = []
    merged = kdb.Layout()
    merged.dbu = 0.001
    # a child shared by two cells is read once; its subcircuit says whether it is the same
    options = kdb.LoadLayoutOptions()
    options.cell_conflict_resolution = kdb.LoadLayoutOptions.CellConflictResolution.SkipNewCell
    for name in names:
        path = view(out, name, "spice")
        for block_name, block in subcircuit_blocks(path):
            if subcircuits.setdefault(block_name, block) != block:
                raise LouverError(f"{path}: .subckt {block_name} differs from the one "
                                  "another cell holds")
        macros.append(macro_text(view(out, name, "lef"), name))
        merged.read(str(view(out, name, "gds")), options)
    spice_text = ["* louver cells, merged by python -m louver merge"]
    for block in subcircuits.values():
        spice_text += block
    (out / "louver.spice").write_text("\n".join(spice_text) + "\n")
    (out / "louver.lef").write_text(lef.library(macros))
    merged.write(str(out / "louver.gds"))


def check_ports(out: Path, names: list[str]) -> None:
    # every cell is checked before any is printed, so a failure leaves no partial list
    orders = [ports.check(name, view(out, name, "spice"), view(out, name, "lef")) for name in names]
    for name, order in zip(names, orders):
        print(f"{name}: {' '.join(order)}")


def size_lines() -> list[str]:
    """Predicted duty and gain over the V_EA range, then the feasibility findings."""
    corners = ("tt", "ss", "ff")
    points = [round(0.30 + 0.075 * index, 3) for index in range(11)]
    lines = ["V_EA (V)  " + "".join(f"{name:>16}" for name in corners),
             "          " + "".join(f"{'D':>7} {'dD/dV':>8}" for _ in corners)]
    for vea in points:
        cells = "".join(f"{rrg.duty(name, vea):7.3f} {rrg.gain(name, vea):8.3f}"
                        for name in corners)
        lines.append(f"{vea:8.3f}  {cells}")
    findings = rrg.feasible(corners)
    lines += ["", *(findings or ["duty_low and duty_high hold at tt, ss and ff"])]
    doubled = [line for line in rrg.feasible(corners, ratio=2.0) if "duty_high" in line]
    broken = ", ".join(line.split(":")[0] for line in doubled)
    lines.append(f"doubled ratio: duty_high {'breaks at ' + broken if doubled else 'holds'}")
    lines += [f"  {line}" for line in doubled]
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m louver")
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("list", help="print the cells of designs/")
    one = sub.add_parser("build", help="write the three views of one cell")
    one.add_argument("cell")
    one.add_argument("--out", type=Path, default=Path("build"))
    both = sub.add_parser("merge", help="merge built cells into build/louver.*")
    both.add_argument("--out", type=Path, default=Path("build"))
    order = sub.add_parser("ports", help="check that LEF pins follow the subcircuit ports")
    order.add_argument("--out", type=Path, default=Path("build"))
    rings = sub.add_parser("ringcheck", help="check the guard rings of built GDS cells")
    rings.add_argument("gds", type=Path, nargs="+")
    sub.add_parser("size", help="predict the ramp core's duty at tt, ss and ff")
    args = parser.parse_args(argv)
    try:
        if args.command == "list":
            print("\n".join(load_cells()))
        elif args.command == "build":
            build(args.cell, args.out)
        elif args.command == "merge":
            merge(args.out, list(load_cells()))
        elif args.command == "ringcheck":
            # read every file first, so a bad one stops the run before any verdict
            layouts = [check_gds(path) for path in args.gds]
            results = [ringcheck.check(layout.top_cell()) for layout in layouts]
            for result in results:
                print("\n".join(result.lines()))
            if any(result.findings for result in results):
                return 1
        elif args.command == "size":
            print("\n".join(size_lines()))
        else:
            check_ports(args.out, list(load_cells()))
    except (LouverError, OSError) as error:
        print(f"louver: {error}", file=sys.stderr)
        return 1
    return 0
