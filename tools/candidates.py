"""Write louver/pair_fits.py from DC runs of the transconductor candidates at every point."""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from designs.rrg import THRESHOLD  # noqa: E402
from louver.rrg import CORNERS, PAIR_VEA_BOTTOM, PAIR_VEA_STEP, PAIR_VEA_TOP  # noqa: E402

OUT = ROOT / "louver" / "pair_fits.py"
LIMIT = 300
WORKERS = 3

PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"

# Pairs: name, unit w and l (um), units a side, and the n-well tied to the common source or
# to the rail. The first is the pair of the review.
PAIRS = (
    ("16/0.5x5 rail", 16, 0.5, 5, "rail"),
    ("16/0.5x5", 16, 0.5, 5, "source"),
    ("8/0.35x4", 8, 0.35, 4, "source"),
    ("8/0.35x6", 8, 0.35, 6, "source"),
    ("16/0.35x4", 16, 0.35, 4, "source"),
    ("16/0.35x6", 16, 0.35, 6, "source"),
    ("16/0.35x8", 16, 0.35, 8, "source"),
    ("16/0.35x8 rail", 16, 0.35, 8, "rail"),
)
TAILS = (80e-6, 160e-6, 320e-6, 640e-6)
FRACTIONS = (0.35, 0.40)



@dataclass(frozen=True)
class Fold:
    """The V_EA side's drain sinks into a diode of `units` nfet_01v8_lvt units of `w` by `l`,
    and as many units on the output side copy it (k = 1) into the charging mirror's diode of
    `charge` pfet_01v8_lvt units of 4/1 um. A unit here is one finger."""

    name: str
    w: float
    l: float
    units: int
    charge: int


FOLDS = (
    Fold("2x4/1", 4.0, 1.0, 2, 4),
    Fold("8x4/1", 4.0, 1.0, 8, 8),
    Fold("16x4/1", 4.0, 1.0, 16, 16),
    Fold("8x16/1", 16.0, 1.0, 8, 8),
    Fold("16x16/1", 16.0, 1.0, 16, 8),
)
CHARGE_W, CHARGE_L = 4.0, 1.0

# Every pair runs with the first fold, and the wider folds only with the wide pairs. Note
# that at fs and 125 C a well at the rail keeps the V_EA side in saturation, because its
# body effect raises |V_T| by more than the fold's V_GS falls.
WIDE_PAIRS = ("16/0.35x8", "16/0.35x8 rail")
COMBINATIONS = tuple((pair, fold) for pair in PAIRS for fold in FOLDS
                     if fold is FOLDS[0] or pair[0] in WIDE_PAIRS)

# Tail generators. The generator's reference diode is built of tail units, so every tail
# unit copies one reference unit's current.
TAIL_VSD = (0.05, 0.10, 0.15, 0.20, 0.30, 0.50, 0.80)
ON = TAIL_VSD.index(0.15)


@dataclass(frozen=True)
class Generator:
    """A tail generator: `reference` pfet_01v8_lvt units of `tail` (w, l) in its diode and as
    many in its own copy, a res_xhigh_po of `resistor` um, and for a V_GS/R loop, `nfet`
    (w, l, units) for each of its two nfet_01v8_lvt devices."""

    name: str
    kind: str
    reference: int
    resistor: float
    tail: tuple[float, float] = (20.0, 0.5)
    nfet: tuple[float, float, int] = (10.0, 0.5, 8)


GENERATORS = (
    Generator("resistor", "resistor", 2, 26.0),
    Generator("resistor sparse", "resistor", 4, 26.0),
    Generator("vgs/r", "weak", 2, 10.0),
    Generator("vgs/r sparse", "weak", 4, 10.0),

    # Sized for the loop: n1 near 20 nA per square at tt, where V_GS falls about 0.9 mV/K
    # and cancels the resistor, and a reference of 3 uA in four units. The reference units
    # run near 400 nA per square, because at a lower density the lvt pfet's diode sits
    # under 0.1 V at fs and 125 C and its copies gain up to 2 times.
    Generator("vgs/r 8/2", "weak", 4, 16.0, (8.0, 2.0), (10.0, 1.0, 16)),
    Generator("vgs/r 4/2", "weak", 4, 16.0, (4.0, 2.0), (10.0, 1.0, 16)),
    Generator("vgs/r 4/1", "weak", 4, 16.0, (4.0, 1.0), (10.0, 1.0, 16)),
    Generator("vgs/r 2/1", "weak", 4, 16.0, (2.0, 1.0), (10.0, 1.0, 16)),

    # the reference as drawn in rrg_core: one 8/1 um diode finger, each tail finger a copy
    Generator("vgs/r 8/1", "weak", 1, 16.0, (8.0, 1.0), (10.0, 1.0, 16)),
)

# A generator drawing less than this rests in its zero-current state
BIAS_FLOOR = 1e-7

# Probe of the resistor's value at the point, for the divider and the temperature check
PROBE_L = 35.0
PROBE_V = 0.5

# The resistor body's temperature coefficients in the kit (models_resistors.spice), used
# when ngspice drops them
SHEET = {"nominal": 2000.0, "high": 2300.0, "low": 1700.0}
TNOM = 25.0
TC2 = 2.7e-6
LENGTH_OFFSET = 0.0592

# The threshold inverter's crowbar is read this far past its DC threshold, where its input
# parks after the charging path is gated.
PARK = 0.02

ERROR = re.compile(r"\berror\b|could not find|no such|not found|unknown|undefined|"
                   r"timestep too small|singular matrix|no convergence|failed", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_][\w]*)\s*=\s*({NUMBER})\s*$")

CAP_FILES = {"nominal": ("nom", "res_typical__cap_typical"),
             "high": ("high", "res_high__cap_high"),
             "low": ("low", "res_low__cap_low")}

MODELS = """\
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/continuous/parameters_fet_{process}.spice
.include {kit}/continuous/parameters_res_{setting}.spice
.include {kit}/continuous/parameters_cap_{setting}.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_bjt.spice
.include {kit}/continuous/models_diodes.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/{process}.spice
.include {kit}/corners/{process}/specialized_cells.spice
.include {kit}/rescap/{rescap}.spice
.include {kit}/rescap/{rescap}__lin.spice
"""

PAIR_DECK = """\
* Candidate pairs: steering and common source from an ideal tail
{models}
.option temp={temp}
Vdd vdd 0 {vdd}
Vea vea 0 {vea_bottom}
Vr vr 0 {vr_bottom}
{pairs}
* threshold inverter on its own supply
Vinv vinv 0 {vdd}
Vin in 0 0
{inverter}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
{sweeps}
dc Vin 0 {vdd} 0.5m
wrdata inverter.txt v(out) i(Vinv)
.endc
.end
"""

PAIR_SWEEP = """\
{alters}
dc Vea {vea_bottom} {vea_top} {vea_step} Vr {vr_bottom} {vr_top} {vr_step}
wrdata pair{index}.txt {vectors}
"""

TAIL_DECK = """\
* Tail generators: current per tail unit at fixed voltages across it
{models}
.option temp={temp}
Vdd vdd 0 {vdd}
{generators}
* resistor probe
Vprobe probe 0 {probe_v}
Xprobe probe 0 0 {resistor} l={probe_l:.6g}
{nodesets}

.control
set num_threads=1
option numdgt=8
op
{prints}
{charges}
.endc
.end
"""

# Gate charge that switching one tail unit moves: the unit at VDD - 0.15 V with its gate at
# the bias against a copy with its gate at the rail, from the model's own charge.
CHARGE = """\
let gate_{index} = @m.xoff{index}.m{pfet}[qg] - @m.xt{index}_{on}.m{pfet}[qg]
print gate_{index}
"""


TC_DECK = """\
* Temperature check of the kit's res_xhigh_po body
{models}
Vprobe probe 0 {probe_v}
Xprobe probe 0 0 {resistor} l={probe_l:.6g}
Rplain plain 0 body r=100k
Vplain plain 0 {probe_v}
.model body r tc1=-2.47e-3 tc2=2.7e-6 tnom=25

.control
set num_threads=1
option numdgt=8
option temp={cold}
op
let cold_ohm = -{probe_v} / i(Vprobe)
let cold_plain = -{probe_v} / i(Vplain)
print cold_ohm cold_plain
option temp={hot}
op
let hot_ohm = -{probe_v} / i(Vprobe)
let hot_plain = -{probe_v} / i(Vplain)
print hot_ohm hot_plain
.endc
.end
"""


def fail(message: str) -> None:
    raise SystemExit(f"candidates: {message}")


def kit() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    combined = root / "libs.tech" / "combined"
    for name in ("sky130.lib.spice", "spinit"):
        if not (combined / name).is_file():
            fail(f"{combined / name} not found")
    return combined


def models(process: str, setting: str) -> str:
    name, rescap = CAP_FILES[setting]
    return MODELS.format(kit=kit(), process=process, setting=name, rescap=rescap)


def ngspice(text: str, outputs: list[str], label: str) -> tuple[dict[str, float], dict[str, str]]:
    program = shutil.which("ngspice")
    if program is None:
        fail("ngspice is not installed")
    with tempfile.TemporaryDirectory() as folder:
        shutil.copy(kit() / "spinit", Path(folder) / ".spiceinit")
        (Path(folder) / "deck.sp").write_text(text)
        try:
            result = subprocess.run([program, "-b", "deck.sp"], cwd=folder, capture_output=True,
                                    text=True, timeout=LIMIT)
        except subprocess.TimeoutExpired:
            fail(f"ngspice ran past {LIMIT} s at {label}")
        log = result.stdout + result.stderr
        problem = next((line for line in log.splitlines() if ERROR.search(line)), None)
        if result.returncode != 0 or problem:
            fail(f"ngspice failed at {label}: {(problem or f'exit status {result.returncode}').strip()}")
        files = {}
        for name in outputs:
            path = Path(folder) / name
            if not path.is_file():
                fail(f"ngspice wrote no {name} at {label}")
            files[name] = path.read_text()
    printed = {}
    for line in result.stdout.splitlines():
        match = PRINTED.match(line)
        if match:
            printed[match.group(1).lower()] = float(match.group(2))
        elif re.match(r"^\s*[A-Za-z_]\w*\s*=", line):
            fail(f"{label}: unparsed line {line.strip()!r}")
    return printed, files


def columns(text: str, count: int, name: str) -> list[list[float]]:
    rows = []
    for line in text.strip().splitlines()[1:]:
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            fail(f"{name}: unparsed line {line.strip()!r}")
        if len(row) != count or not all(math.isfinite(value) for value in row):
            fail(f"{name}: unparsed line {line.strip()!r}")
        rows.append(row)
    if not rows:
        fail(f"{name}: no data")
    return rows


def grid(bottom: float, top: float, step: float) -> list[float]:
    return [round(bottom + index * step, 6) for index in range(round((top - bottom) / step) + 1)]


def units(prefix: str, count: int, terminals: str, model: str, w: float, l: float) -> str:
    # one instance a unit: ngspice can drop m= on a subcircuit
    return "\n".join(f"X{prefix}u{unit} {terminals} {model} w={w:g} l={l:g}"
                     for unit in range(count))


# Temperature coefficient of the resistor

def resistor_check() -> bool:
    """True if ngspice applies the kit's temperature coefficient to res_xhigh_po by itself."""
    text = TC_DECK.format(models=models("tt", "nominal"), probe_v=PROBE_V, resistor=RESISTOR,
                          probe_l=PROBE_L, cold=-40, hot=125)
    printed, _ = ngspice(text, [], "resistor check")
    if not {"cold_ohm", "hot_ohm", "cold_plain", "hot_plain"} <= printed.keys():
        fail("resistor check: no resistance printed")
    expected = (1 + tc1("nominal") * (125 - TNOM) + TC2 * (125 - TNOM) ** 2) / \
               (1 + tc1("nominal") * (-40 - TNOM) + TC2 * (-40 - TNOM) ** 2)

    # a plain resistor with the same coefficients shows that the temperature was set
    plain = printed["hot_plain"] / printed["cold_plain"]
    if abs(plain / expected - 1) > 0.01:
        fail(f"resistor check: a plain resistor moved by {plain:.4f}, "
             f"not {expected:.4f}")
    found = printed["hot_ohm"] / printed["cold_ohm"]
    if abs(found - 1) < 0.01:
        return False
    if abs(found / expected - 1) < 0.02:
        return True
    fail(f"resistor check: hot over cold is {found:.4f}, neither 1 nor the kit's {expected:.4f}")


def tc1(setting: str) -> float:
    return -1.47e-3 - 5e-7 * SHEET[setting]


def length(drawn: float, setting: str, temp: float, by_hand: bool) -> float:
    """The length to give the kit's resistor so that its body carries the temperature
    coefficient that ngspice drops."""
    if not by_hand:
        return drawn
    factor = 1 + tc1(setting) * (temp - TNOM) + TC2 * (temp - TNOM) ** 2
    return LENGTH_OFFSET + (drawn - LENGTH_OFFSET) * factor


# Pairs

def pair_point(name: str) -> dict:
    corner = CORNERS[name]
    vea = grid(PAIR_VEA_BOTTOM, PAIR_VEA_TOP, PAIR_VEA_STEP / 2)
    vr_step = 0.05 * corner.vdd
    vr = [fraction * corner.vdd for fraction in FRACTIONS]

    circuits = []
    for index, ((pair, w, l, count, bulk), fold) in enumerate(COMBINATIONS):
        well = f"cs{index}" if bulk == "source" else "vdd"
        circuits += [
            f"* {pair}, fold {fold.name}",
            f"I{index} vdd cs{index} {TAILS[0]:g}",
            units(f"a{index}", count, f"d{index} vea cs{index} {well}", PFET, w, l),
            units(f"b{index}", count, f"0 vr cs{index} {well}", PFET, w, l),
            f"Va{index} d{index} fold{index} 0",
            units(f"f{index}", fold.units, f"fold{index} fold{index} 0 0", NFET, fold.w, fold.l),
            units(f"o{index}", fold.units, f"out{index} fold{index} 0 0", NFET, fold.w, fold.l),
            f"Vo{index} charge{index} out{index} 0",
            units(f"c{index}", fold.charge, f"charge{index} charge{index} vdd vdd", PFET,
                  CHARGE_W, CHARGE_L),
        ]
    inverter = "\n".join([
        units("invn", THRESHOLD.nmos_fingers, "out in 0 0", NFET, THRESHOLD.nmos_w,
              THRESHOLD.nmos_l),
        units("invp", THRESHOLD.pmos_fingers, "out in vinv vinv", PFET, THRESHOLD.pmos_w,
              THRESHOLD.pmos_l),
    ])
    vectors = " ".join(f"v(cs{index}) i(Vo{index}) v(d{index})"
                       for index in range(len(COMBINATIONS)))
    sweeps = "".join(PAIR_SWEEP.format(
        alters="\n".join(f"alter I{index} dc={tail:g}" for index in range(len(COMBINATIONS))),
        vea_bottom=PAIR_VEA_BOTTOM, vea_top=f"{vea[-1] + PAIR_VEA_STEP / 4:g}",
        vea_step=PAIR_VEA_STEP / 2, vr_bottom=f"{vr[0]:.6g}",
        vr_top=f"{vr[-1] + vr_step / 4:.6g}", vr_step=f"{vr_step:.6g}",
        index=position, vectors=vectors) for position, tail in enumerate(TAILS))
    text = PAIR_DECK.format(models=models(corner.process, corner.cap), temp=f"{corner.temp:g}",
                            vdd=f"{corner.vdd:g}", vea_bottom=PAIR_VEA_BOTTOM,
                            vr_bottom=f"{vr[0]:.6g}", pairs="\n".join(circuits),
                            inverter=inverter, sweeps=sweeps)
    outputs = [f"pair{position}.txt" for position in range(len(TAILS))] + ["inverter.txt"]
    _, files = ngspice(text, outputs, f"{name} pairs")

    found = {(pair[0], fold.name): {"steer": [], "source": [], "drain": []}
             for pair, fold in COMBINATIONS}
    worst = 0.0
    for position, tail in enumerate(TAILS):
        label = f"{name} pairs at {tail * 1e6:g} uA"
        rows = columns(files[f"pair{position}.txt"], 1 + 3 * len(COMBINATIONS), label)
        if len(rows) != len(vea) * len(vr):
            fail(f"{label}: {len(rows)} points, not {len(vea) * len(vr)}")
        if any(abs(row[0] - value) > 1e-6 for row, value in zip(rows, vea * len(vr))):
            fail(f"{label}: the sweep points are not the {len(vea)} expected")
        for index, ((pair, *_), fold) in enumerate(COMBINATIONS):
            steer, source, drain = [], [], []
            for outer in range(len(vr)):
                block = rows[outer * len(vea):(outer + 1) * len(vea)]
                common = [row[1 + 3 * index] for row in block]
                current = [row[2 + 3 * index] for row in block]
                fold_node = [row[3 + 3 * index] for row in block]
                if min(current) <= 0:
                    fail(f"{label}: {pair} with fold {fold.name} gives no current into the "
                         "charging mirror somewhere")
                worst = max(worst, halfway_error(current))
                steer.append(current[::2])
                source.append(common[::2])
                drain.append(fold_node[::2])
            found[(pair, fold.name)]["steer"].append(steer)
            found[(pair, fold.name)]["source"].append(source)
            found[(pair, fold.name)]["drain"].append(drain)
    if worst > MATCH_LIMIT:
        fail(f"{name}: the steering tables miss the points between them by {100 * worst:.1f} %")

    rows = columns(files["inverter.txt"], 3, f"{name} inverter")
    threshold = crossing([row[0] for row in rows], [row[1] for row in rows], corner.vdd / 2,
                         f"{name} inverter")
    park = threshold + PARK
    index = next(index for index, row in enumerate(rows) if row[0] >= park)
    crowbar = -rows[index][2]
    if crowbar <= 0:
        fail(f"{name} inverter: no supply current at {park:.3f} V")
    return {"pairs": found, "vth": threshold, "crowbar": crowbar, "match": worst}


# Where the tables drop a point, the model interpolates the logarithm of the current
MATCH_LIMIT = 0.02
MATCH_FLOOR = 1e-6


def halfway_error(current: list[float]) -> float:
    worst = 0.0
    for index in range(1, len(current) - 1, 2):
        if current[index] >= MATCH_FLOOR:
            between = math.sqrt(current[index - 1] * current[index + 1])
            worst = max(worst, abs(between / current[index] - 1))
    return worst


def crossing(inputs: list[float], outputs: list[float], level: float, name: str) -> float:
    for index in range(1, len(outputs)):
        low, high = outputs[index - 1], outputs[index]
        if (low - level) * (high - level) <= 0 and low != high:
            share = (low - level) / (low - high)
            return inputs[index - 1] + share * (inputs[index] - inputs[index - 1])
    fail(f"{name}: the output never crosses {level:g} V")


# Tail generators

def generator(index: int, spec: Generator, setting: str, temp: float, vdd: float,
              by_hand: bool) -> tuple[str, str]:
    """Netlist of one generator, its tail units and its gate-charge replica, and its
    nodeset."""
    gate = f"g{index}"
    rail = f"rail{index}"
    resistor = length(spec.resistor, setting, temp, by_hand)
    width, long = spec.tail
    lines = [f"* generator {index}: {spec.name}", f"Vbias{index} vdd {rail} 0"]
    if spec.kind == "resistor":
        lines += [units(f"r{index}", spec.reference, f"{gate} {gate} {rail} {rail}", PFET,
                        width, long),
                  f"Xres{index} {gate} 0 0 {RESISTOR} l={resistor:.6g}"]
        nodeset = f".nodeset v({gate})={vdd - 0.6:.3f}"
    else:
        # V_GS/R: n1 sets the current through its gate-source voltage across the resistor,
        # n2 closes the loop, and a pfet copy of the reference feeds n1
        nfet_w, nfet_l, count = spec.nfet
        lines += [units(f"p{index}", spec.reference, f"{gate} {gate} {rail} {rail}", PFET,
                        width, long),
                  units(f"q{index}", spec.reference, f"y{index} {gate} {rail} {rail}", PFET,
                        width, long),
                  units(f"n{index}", count, f"y{index} x{index} 0 0", NFET, nfet_w, nfet_l),
                  units(f"m{index}", count, f"z{index} y{index} x{index} 0", NFET, nfet_w,
                        nfet_l),
                  f"Vloop{index} {gate} z{index} 0",
                  f"Xres{index} x{index} 0 0 {RESISTOR} l={resistor:.6g}"]
        # The loop also rests with no current at all, so the study starts it from the
        # working point; silicon needs a start-up circuit.
        nodeset = (f".nodeset v({gate})={vdd - 0.65:.3f} v(x{index})=0.35 "
                   f"v(y{index})=0.8")
    for position, drop in enumerate(TAIL_VSD):
        lines += [f"Xt{index}_{position} t{index}_{position} {gate} vdd vdd {PFET} "
                  f"w={width:g} l={long:g}",
                  f"Vt{index}_{position} t{index}_{position} 0 {vdd - drop:.6g}"]
    lines += [f"Xoff{index} off{index} vdd vdd vdd {PFET} w={width:g} l={long:g}",
              f"Voff{index} off{index} 0 {vdd - TAIL_VSD[ON]:.6g}"]
    return "\n".join(lines), nodeset


def loop_prints(spec: Generator, index: int) -> str:
    """The voltages across the loop's pfet copy and across n2, for the headroom at 1.35 V,
    and the resistor's current."""
    if spec.kind != "weak":
        return (f"let copy_{index} = v(vdd) - v(g{index})\nlet close_{index} = copy_{index}\n"
                f"let loop_{index} = i(Vbias{index})")
    return (f"let copy_{index} = v(vdd) - v(y{index})\n"
            f"let close_{index} = v(g{index}) - v(x{index})\n"
            f"let loop_{index} = i(Vloop{index})")


def tail_point(name: str, setting: str, by_hand: bool, generators=None) -> dict:
    corner = CORNERS[name]
    generators = GENERATORS if generators is None else generators
    circuits, nodesets, prints, charges = [], [], [], []
    for index, spec in enumerate(generators):
        netlist, nodeset = generator(index, spec, setting, corner.temp, corner.vdd, by_hand)
        circuits.append(netlist)
        nodesets.append(nodeset)
        names = [f"bias_{index}"] + [f"unit_{index}_{position}"
                                     for position in range(len(TAIL_VSD))]
        prints += [f"let bias_{index} = i(Vbias{index})"]
        prints += [f"let unit_{index}_{position} = i(Vt{index}_{position})"
                   for position in range(len(TAIL_VSD))]
        prints += [f"let vg_{index} = v(g{index})", loop_prints(spec, index),
                   f"print {' '.join(names)} vg_{index} copy_{index} close_{index} loop_{index}"]
        charges.append(CHARGE.format(index=index, pfet=PFET, on=ON))
    prints += [f"let probe_ohm = -{PROBE_V} / i(Vprobe)", "print probe_ohm"]
    text = TAIL_DECK.format(models=models(corner.process, setting), temp=f"{corner.temp:g}",
                            vdd=f"{corner.vdd:g}", generators="\n".join(circuits),
                            probe_v=PROBE_V, resistor=RESISTOR,
                            probe_l=length(PROBE_L, setting, corner.temp, by_hand),
                            nodesets="\n".join(nodesets), prints="\n".join(prints),
                            charges="".join(charges))
    label = f"{name} tails, {setting} resistors"
    printed, _ = ngspice(text, [], label)

    found = {}
    for index, spec in enumerate(generators):
        keys = [f"bias_{index}", f"vg_{index}", f"gate_{index}", f"copy_{index}",
                f"close_{index}", f"loop_{index}"] + \
               [f"unit_{index}_{position}" for position in range(len(TAIL_VSD))]
        missing = [key for key in keys if key not in printed]
        if missing:
            fail(f"{label}: {', '.join(missing)} not printed")
        current = [printed[f"unit_{index}_{position}"] for position in range(len(TAIL_VSD))]
        gate = abs(printed[f"gate_{index}"])
        if min(current) <= 0 or gate <= 0:
            fail(f"{label}: {spec.name} has no working point "
                 f"(bias {printed[f'bias_{index}']:.3g} A, units {current})")
        if printed[f"bias_{index}"] < BIAS_FLOOR:
            fail(f"{label}: {spec.name} rests with no current "
                 f"({printed[f'bias_{index}'] * 1e9:.2f} nA)")
        found[spec.name] = {"unit": current, "bias": printed[f"bias_{index}"], "gate": gate,
                            "room": min(printed[f"copy_{index}"], printed[f"close_{index}"]),
                            "reference": printed[f"loop_{index}"]}
    if "probe_ohm" not in printed:
        fail(f"{label}: probe_ohm not printed")
    return {"tails": found, "probe": printed["probe_ohm"]}


# Output

def numbers(values) -> str:
    return ", ".join(f"{value:.5g}" for value in values)


def write(pairs: dict, tails: dict, by_hand: bool) -> str:
    lines = [
        "# Written by tools/candidates.py from DC runs on the kit's models. Do not edit by hand.",
        "# PAIRS, per point, pair and fold: the current I_A (A) that the fold's output side gives",
        "# the charging mirror's diode, the common source (V) and the V_EA side's drain, which is",
        "# the fold diode (V), at V_EA from PAIR_VEA_BOTTOM to PAIR_VEA_TOP in PAIR_VEA_STEP, for",
        "# each ideal tail and each V_R fraction of VDD, and the threshold inverter's DC",
        "# threshold (V) and its current just past it (A).",
        "# TAILS, per point and resistor setting: the current (A) of one tail unit at each",
        "# voltage across it, the generator's own supply current (A), the gate charge (C) that",
        "# switching one unit off and on moves, the least voltage across the generator's own",
        "# pfet copy or its loop nfet (V), the current (A) that defines it (the resistor's, or",
        "# the loop's), and the probe resistor (ohm).",
        "",
        f"TEMPERATURE_BY_HAND = {by_hand!r}",
        f"PAIR_NAMES = {tuple(pair[0] for pair in PAIRS)!r}",
        "PAIR_SIZES = {" + ", ".join(f"{pair[0]!r}: ({pair[1]!r}, {pair[2]!r}, {pair[3]!r}, "
                                     f"{pair[4]!r})" for pair in PAIRS) + "}",
        "FOLDS = {" + ", ".join(f"{fold.name!r}: ({fold.w!r}, {fold.l!r}, {fold.units!r}, "
                                f"{fold.charge!r})" for fold in FOLDS) + "}",
        "PAIR_FOLDS = {" + ", ".join(
            f"{pair[0]!r}: {tuple(fold.name for other, fold in COMBINATIONS if other is pair)!r}"
            for pair in PAIRS) + "}",
        f"TAIL_CURRENTS = ({numbers(TAILS)})",
        f"FRACTIONS = ({numbers(FRACTIONS)})",
        f"TAIL_VSD = ({numbers(TAIL_VSD)})",
        "GENERATORS = {" + ", ".join(f"{spec.name!r}: ({spec.kind!r}, {spec.reference!r}, "
                                     f"{spec.resistor!r}, {spec.tail!r}, {spec.nfet!r})"
                                     for spec in GENERATORS) + "}",
        f"PROBE_LENGTH = {PROBE_L!r}",
        "",
        "PAIRS = {",
    ]
    for name, corner in CORNERS.items():
        point = pairs[name]
        lines += [f"    {name!r}: {{",
                  f"        \"corner\": ({corner.process!r}, {corner.vdd!r}, {corner.temp!r}, "
                  f"{corner.cap!r}),",
                  f"        \"vth\": {point['vth']:.6g},",
                  f"        \"crowbar\": {point['crowbar']:.6g},"]
        for pair in PAIRS:
            lines.append(f"        {pair[0]!r}: {{")
            for other, fold in COMBINATIONS:
                if other is not pair:
                    continue
                lines.append(f"            {fold.name!r}: {{")
                for key in ("steer", "source", "drain"):
                    lines.append(f"                {key!r}: (")
                    for per_tail in point["pairs"][(pair[0], fold.name)][key]:
                        lines.append("                    (")
                        lines += [f"                        ({numbers(curve)}),"
                                  for curve in per_tail]
                        lines.append("                    ),")
                    lines.append("                ),")
                lines.append("            },")
            lines.append("        },")
        lines.append("    },")
    lines += ["}", "", "TAILS = {"]
    for name, corner in CORNERS.items():
        lines += [f"    {name!r}: {{",
                  f"        \"corner\": ({corner.process!r}, {corner.vdd!r}, {corner.temp!r}),"]
        for setting in CAP_FILES:
            point = tails[(name, setting)]
            lines += [f"        {setting!r}: {{", f"            \"probe\": {point['probe']:.6g},"]
            for generator_name, tail in point["tails"].items():
                lines.append(f"            {generator_name!r}: {{\"unit\": ({numbers(tail['unit'])}), "
                             f"\"bias\": {tail['bias']:.5g}, \"gate\": {tail['gate']:.5g}, "
                             f"\"room\": {tail['room']:.4g}, "
                             f"\"reference\": {tail['reference']:.5g}}},")
            lines.append("        },")
        lines.append("    },")
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tools/candidates.py")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    start = time.monotonic()

    by_hand = not resistor_check()
    print("candidates: ngspice " + ("drops" if by_hand else "applies") +
          " the temperature coefficient of res_xhigh_po's body" +
          (", so the decks apply it through the drawn length" if by_hand else ""))

    with ThreadPoolExecutor(WORKERS) as pool:
        pair_jobs = {name: pool.submit(pair_point, name) for name in CORNERS}
        tail_jobs = {(name, setting): pool.submit(tail_point, name, setting, by_hand)
                     for name in CORNERS for setting in CAP_FILES}
        try:
            pairs = {name: job.result() for name, job in pair_jobs.items()}
            tails = {key: job.result() for key, job in tail_jobs.items()}
        except SystemExit:
            pool.shutdown(cancel_futures=True)
            raise

    args.out.write_text(write(pairs, tails, by_hand))
    for name in CORNERS:
        point = pairs[name]
        spread = ", ".join(f"{generator_name} {min(tails[(name, s)]['tails'][generator_name]['unit'][ON] for s in CAP_FILES) * 1e6:.2f} to "
                           f"{max(tails[(name, s)]['tails'][generator_name]['unit'][ON] for s in CAP_FILES) * 1e6:.2f}"
                           for generator_name in (spec.name for spec in GENERATORS))
        print(f"{name}: inverter {point['vth']:.3f} V and {point['crowbar'] * 1e6:.1f} uA, "
              f"steering within {100 * point['match']:.2f} %, tail unit at 0.15 V (uA) {spread}")
    print(f"candidates: wrote {args.out} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
