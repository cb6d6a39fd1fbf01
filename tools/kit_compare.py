"""Set our Mos rows beside the same devices from the kit's Magic generator and print one table."""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path
from typing import NoReturn

import klayout.db as kdb

# model, W and L in um, active fingers
DEVICES = (
    ("nfet_01v8_lvt", 1.0, 0.15, 2),
    ("nfet_01v8_lvt", 2.0, 0.5, 3),
    ("pfet_01v8_lvt", 2.0, 0.5, 4),
    ("pfet_01v8_lvt", 4.0, 0.5, 8),
)
CORES = 2
MAGIC_LIMIT = 300

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)")
DRAIN = re.compile(r"D\d*")
GATE = re.compile(r"G\d*")

LEGEND = [
    "area: bounding box of the cell with its ring",
    "C_D, C_G: every C that ext2spice writes at cthresh 0 between the net and another node",
    "AD, PD: drain diffusion of the extracted device lines, summed over fingers",
    "Magic: drc(full) error count, for the record; signoff judges our cells",
    "ours: Mos with dummies=1; kit nf+2: two more active fingers in place of dummies",
]

# kit cell layers: diffusion, poly, licon and the li1 label purpose
DIFF, POLY, LICON, LI_LABEL = (65, 20), (66, 20), (66, 44), (67, 5)


def fail(message: str) -> NoReturn:
    raise SystemExit(f"kit_compare: {message}")


def spice_number(text: str) -> float:
    match = NUMBER.fullmatch(text)
    if not match:
        fail(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_extracted(text: str) -> tuple[list, list]:
    """Device lines as (drain, gate, source, sizes) and C lines as (node, node, farads)."""
    devices, caps, lines = [], [], []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith(("*", ".")):
            lines.append(line)
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X" and len(words) >= 6:
            try:
                params = dict(word.split("=", 1) for word in words[6:])
                sizes = {key: float(params[key]) for key in ("ad", "pd", "as", "ps")}
            except (KeyError, ValueError):
                fail(f"garbled device line: {line}")
            devices.append((words[1], words[2], words[3], sizes))
        elif kind == "C" and len(words) == 4:
            caps.append((words[1], words[2], spice_number(words[3])))
        else:
            fail(f"unexpected line in the extracted netlist: {line}")
    return devices, caps


def net_figures(text: str, fingers: int) -> dict[str, float]:
    """Wiring capacitance of the drain and gate nets in fF, and the drain's AD and PD."""
    devices, caps = parse_extracted(text)
    driven = [device for device in devices if GATE.fullmatch(device[1])]
    if len(driven) != fingers:
        fail(f"{len(driven)} devices on a gate net, expected {fingers}")
    figures = {"ad": 0.0, "pd": 0.0}
    for drain, _, source, sizes in devices:
        if DRAIN.fullmatch(drain):
            figures["ad"] += sizes["ad"]
            figures["pd"] += sizes["pd"]
        if DRAIN.fullmatch(source):
            figures["ad"] += sizes["as"]
            figures["pd"] += sizes["ps"]
    if not figures["ad"]:
        fail("no device touches a drain net")

    # a cap between two nets of one set is internal once they are wired, so it is left out
    for key, pattern in (("cd", DRAIN), ("cg", GATE)):
        figures[key] = 1e15 * sum(value for a, b, value in caps
                                  if bool(pattern.fullmatch(a)) != bool(pattern.fullmatch(b)))
    return figures


def magic_drc(output: str) -> tuple[int, list[str]]:
    totals = re.findall(r"^louver-drc (.*)$", output, re.M)
    if len(totals) != 1 or not totals[0].strip().isdigit():
        fail(f"no Magic DRC total in the log (found {totals})")
    rules = re.findall(r"^louver-why (\d+ .*)$", output, re.M)
    return int(totals[0]), rules


def run(command: list[str], folder: Path, limit: int, log: str) -> str:
    cores = sorted(os.sched_getaffinity(0))[:CORES]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=limit,
                                stdin=subprocess.DEVNULL,
                                preexec_fn=lambda: os.sched_setaffinity(0, cores))
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} ran past {limit} s in {folder}")
    output = result.stdout + result.stderr
    (folder / f"{log}.log").write_text(output)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode} in {folder}")
    return output


def magic(script: str, folder: Path, kit: Path, step: str) -> str:
    # Magic carries on past a failing command, so every script runs in one catch and ends
    # with a marker that proves it got to the end.
    body = f"if {{[catch {{\n{script}\n}} message]}} {{puts \"louver-error $message\"}}\n" \
           "puts louver-done\nquit -noprompt\n"
    (folder / f"{step}.tcl").write_text(body)
    rcfile = str(kit / "libs.tech/magic/sky130A.magicrc")
    output = run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, f"{step}.tcl"],
                 folder, MAGIC_LIMIT, step)
    error = re.search(r"^louver-error (.*)$", output, re.M)
    if error or not re.search(r"^louver-done$", output, re.M):
        fail(f"Magic failed in {folder}: {error.group(1) if error else 'no end marker'}")
    return output


def kit_cell(name: str, model: str, w: float, l: float, nf: int, folder: Path, kit: Path) -> Path:
    asked = f"w {w:g} l {l:g} nf {nf} guard 1"
    magic(f"""set asked {{{asked}}}
set params [dict merge [sky130::sky130_fd_pr__{model}_defaults] $asked]
set params [sky130::sky130_fd_pr__{model}_check $params]
foreach key {{w l nf}} {{
    if {{[dict get $params $key] != [dict get $asked $key]}} {{error "the generator changed $key"}}
}}
load {name} -silent
sky130::sky130_fd_pr__{model}_draw $params
gds write {name}.gds""", folder, kit, "generate")
    return label_kit(folder / f"{name}.gds", nf)


def label_kit(path: Path, nf: int) -> Path:
    """Name the kit's source, drain and gate contacts on li1, counted from the left, so that
    the extracted nets can be told apart (the generator leaves them unwired and unnamed)."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(layer: tuple[int, int]) -> kdb.Region:
        return kdb.Region(top.begin_shapes_rec(layout.layer(*layer)))

    diff, poly, licon = region(DIFF), region(POLY), region(LICON)
    columns: dict[int, kdb.Box] = {}
    for cut in (licon & diff).each():
        columns.setdefault(cut.bbox().center().x, cut.bbox())
    if len(columns) != nf + 1:
        fail(f"{path}: {len(columns)} diffusion contact columns, expected {nf + 1}")
    labels = layout.layer(*LI_LABEL)
    for index, x in enumerate(sorted(columns)):
        centre = columns[x].center()
        top.shapes(labels).insert(kdb.Text(f"{'SD'[index % 2]}{index}", centre.x, centre.y))
    gates = sorted((cut.bbox().center().x, cut.bbox().center().y)
                   for cut in ((licon & poly) - diff).each())
    if not gates:
        fail(f"{path}: no gate contact")
    for index, (x, y) in enumerate(gates):
        top.shapes(labels).insert(kdb.Text(f"G{index}", x, y))
    layout.write(str(path))
    return path


def our_cell(root: Path, name: str, model: str, w: float, l: float, fingers: int,
             folder: Path) -> Path:
    # the tree under test stays as it was, without bytecode caches
    sys.dont_write_bytecode = True
    if str(root) not in sys.path:
        sys.path.insert(0, str(root))
    path = folder / f"{name}.gds"
    try:
        from louver.primitives.mos import Mos
        from louver.writers import gds

        drawing = Mos(name, model, w=w, l=l, fingers=fingers, dummies=1).draw()
        drawing.check_pins()
        gds.write(drawing.at_origin(), path)
    except Exception as error:
        fail(f"louver could not build {name} ({type(error).__name__}: {error})")
    return path


def measure(gds: Path, fingers: int, kit: Path) -> dict:
    folder, name = gds.parent, gds.stem
    layout = kdb.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    figures = {"area": box.width() * box.height()}

    output = magic(f"""gds read {gds.name}
load {name}
select top cell
drc style drc(full)
drc check
drc catchup
puts "louver-drc [drc list count total]"
foreach {{why boxes}} [drc listall why] {{puts "louver-why [llength $boxes] $why"}}
extract all
ext2spice scale off
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o {name}.ext.spice""", folder, kit, "measure")
    figures["magic"], figures["magic_rules"] = magic_drc(output)
    extracted = folder / f"{name}.ext.spice"
    if not extracted.is_file():
        fail(f"ext2spice wrote no {extracted}")
    figures.update(net_figures(extracted.read_text(), fingers))
    return figures


def compare(root: Path, work: Path, kit: Path) -> list[str]:
    header = (f"{'device':<30} {'cell':<8} {'area um2':>9} {'ours/kit':>8} {'C_D fF':>7} "
              f"{'AD um2':>7} {'PD um':>6} {'C_G fF':>7} {'Magic':>5}")
    table, notes = [f"root: {root}", header, "-" * len(header)], []
    for model, w, l, fingers in DEVICES:
        device = f"{model} W={w:g} L={l:g} nf={fingers}"
        stem = f"{model[0]}_w{w:g}_l{l:g}_f{fingers}".replace(".", "p")
        rows = []
        for label, nf in (("kit", fingers), ("kit nf+2", fingers + 2)):
            name = f"kit_{stem}_nf{nf}"
            (work / name).mkdir()
            rows.append((label, measure(kit_cell(name, model, w, l, nf, work / name, kit),
                                        nf, kit)))
        name = f"ours_{stem}"
        (work / name).mkdir()
        ours = measure(our_cell(root, name, model, w, l, fingers, work / name), fingers, kit)
        rows.append(("ours", ours))
        for label, figures in rows:
            ratio = "" if label == "ours" else f"{ours['area'] / figures['area']:.2f}"
            table.append(f"{device:<30} {label:<8} {figures['area']:>9.2f} {ratio:>8} "
                         f"{figures['cd']:>7.3f} {figures['ad']:>7.3f} {figures['pd']:>6.2f} "
                         f"{figures['cg']:>7.3f} {figures['magic']:>5}")
            notes += [f"{device}, {label}, Magic: {rule}" for rule in figures["magic_rules"]]
    return table + [""] + LEGEND + ([""] + notes if notes else [])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tools/kit_compare.py")
    parser.add_argument("root", type=Path, nargs="?", default=Path(__file__).resolve().parents[1])
    parser.add_argument("--work", type=Path, help="keep the runs here instead of a temporary folder")
    args = parser.parse_args(argv)

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    if shutil.which("magic") is None:
        fail("magic is not installed")
    if not (kit / "libs.tech/magic/sky130A.magicrc").is_file():
        fail(f"{kit / 'libs.tech/magic/sky130A.magicrc'} not found")
    if not (args.root / "louver/primitives/mos.py").is_file():
        fail(f"{args.root} is not a louver tree")

    if args.work and args.work.exists():
        fail(f"{args.work} exists, and every run starts from an empty folder")
    with tempfile.TemporaryDirectory(prefix="kit_compare_") as folder:
        work = args.work.resolve() if args.work else Path(folder)
        work.mkdir(parents=True, exist_ok=True)
        print("\n".join(compare(args.root.resolve(), work, kit)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
