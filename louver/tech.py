"""sky130A layers, grid, design rules and device limits, in integer nanometres."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from decimal import Decimal

from louver import LouverError
from louver.bins import BINS

KIT = "sky130A"
GRID = 5
DBU_UM = 0.001

# GDS layer and datatype
LAYERS: dict[str, tuple[int, int]] = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "lvtn": (125, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "urpm": (79, 20),
    "npc": (95, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}

# label and pin purposes of the routing layers
LABELS: dict[str, tuple[int, int]] = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}
PINS: dict[str, tuple[int, int]] = {
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}

# routing layers as the LEF names them, bottom up
METALS = ("li1", "met1", "met2", "met3", "met4")


@dataclass(frozen=True)
class Rules:
    """Rule values used by the generators, named after the periphery rules."""

    diff_space: int = 270          # difftap.3
    tap_width: int = 290           # ring tap: a licon and 60 nm of tap each side (licon.5b)
    nwell_ntap_enclosure: int = 180    # difftap.10
    implant_enclosure: int = 125   # nsd.5a, psd.5a
    implant_width: int = 380       # nsd.1, psd.1
    lvtn_gate_enclosure: int = 180     # lvtn.4b
    poly_width: int = 150          # poly.1a
    poly_space: int = 210          # poly.2
    poly_endcap: int = 130         # poly.8
    poly_diff_space: int = 75      # poly.4
    sd_extension: int = 250        # poly.7
    licon: int = 170               # licon.1
    licon_space: int = 170         # licon.2
    licon_diff_enclosure: int = 40     # licon.5a
    licon_diff_enclosure_end: int = 60  # licon.5c
    licon_gate_space: int = 55     # licon.11
    licon_poly_enclosure: int = 50     # licon.8
    licon_poly_enclosure_end: int = 80  # licon.8a
    poly_licon_diff_space: int = 190   # licon.14
    poly_licon_implant_space: int = 110    # licon.9
    npc_licon_enclosure: int = 100     # licon.15
    npc_gate_space: int = 90       # npc.4
    li_space: int = 170            # li.3
    li_licon_enclosure_end: int = 80   # li.5
    mcon: int = 170                # ct.1
    mcon_space: int = 190          # ct.2
    met1_mcon_enclosure: int = 30      # m1.4
    met1_mcon_enclosure_end: int = 60  # m1.5
    met1_space: int = 140          # m1.2
    met1_area: int = 83000         # m1.6, in nm squared
    # LU.2, LU.2.1 and LU.3 as Magic grows them from each tap contact, in both axes
    latchup_reach: int = 14915

    # vias and upper metals
    via: int = 150                 # via.1a
    via_space: int = 170           # via.2
    met1_via_enclosure: int = 55   # via.4a
    met1_via_enclosure_end: int = 85   # via.5a
    met2_width: int = 140          # m2.1
    met2_space: int = 140          # m2.2
    met2_via_enclosure: int = 55   # m2.4
    met2_via_enclosure_end: int = 85   # m2.5
    via2: int = 200                # via2.1a
    via2_space: int = 200          # via2.2
    met2_via2_enclosure: int = 40  # via2.4
    met2_via2_enclosure_end: int = 85  # via2.5 (met2 side, as Magic reads it)
    met3_width: int = 300          # m3.1
    met3_space: int = 300          # m3.2
    met3_via2_enclosure: int = 65  # m3.4
    met3_via2_enclosure_end: int = 85  # via2.5
    via3: int = 200                # via3.1
    via3_space: int = 200          # via3.2
    met3_via3_enclosure: int = 60  # via3.4
    met3_via3_enclosure_end: int = 90  # via3.5
    met4_width: int = 300          # m4.1
    met4_space: int = 300          # m4.2
    met4_via3_enclosure: int = 65  # m4.3

    # MIM capacitor
    capm_width: int = 1000         # capm.1
    capm_space: int = 840          # capm.2a
    met3_capm_enclosure: int = 140     # capm.3
    capm_via3_enclosure: int = 140     # capm.4
    capm_met3_space: int = 1340    # Magic's capm.11: met3 that is not a bottom plate

    # wells
    nwell_width: int = 840         # nwell.1
    nwell_space: int = 1270        # nwell.2a
    nwell_pdiff_enclosure: int = 180   # difftap.8
    ndiff_nwell_space: int = 340   # difftap.9
    ptap_nwell_space: int = 130    # difftap.11
    dnwell_width: int = 3000       # dnwell.2
    dnwell_space: int = 6300       # dnwell.3
    nwell_dnwell_outside: int = 400    # nwell.5a
    nwell_dnwell_inside: int = 1030    # nwell.6
    nwell_dnwell_space: int = 4500     # nwell.7


RULES = Rules()

# Device models

PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Device:
    name: str
    kind: str           # nmos, pmos
    implant: str        # implant of the source and drain
    vt_layer: str | None


DEVICES: dict[str, Device] = {
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "nmos", "nsdm", "lvtn"),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "pmos", "psdm", "lvtn"),
}


def device(model: str, kit: str = KIT) -> Device:
    if kit != KIT:
        raise LouverError(f"kit: {kit!r} is not {KIT}, the only kit louver draws for")
    if model not in DEVICES:
        raise LouverError(f"model: {model!r} is not a device louver draws ({', '.join(DEVICES)})")
    return DEVICES[model]


def spice_name(model: str) -> str:
    return PREFIX + model


def limits(model: str) -> tuple[int, int, int, int]:
    """Least and greatest L and W (nm) that the model's bins cover."""
    bins = BINS.get(model)
    if not bins:
        raise LouverError(f"model: {model!r} has no bins in the kit's model files")
    return (min(b[0] for b in bins), max(b[1] for b in bins),
            min(b[2] for b in bins), max(b[3] for b in bins))


def um(nm: int) -> str:
    """Nanometres as micrometres, every digit kept."""
    text = f"{Decimal(nm) / 1000:f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def check_size(model: str, l: int, w: int, field_l: str = "l", field_w: str = "w") -> None:
    """Refuse a finger length or width that no bin of the model covers."""
    lmin, lmax, wmin, wmax = limits(model)
    if not lmin <= l <= lmax:
        raise LouverError(f"{field_l}: {um(l)} um is outside {model}'s lengths "
                          f"{um(lmin)} um to {um(lmax)} um")
    if not wmin <= w <= wmax:
        raise LouverError(f"{field_w}: {um(w)} um is outside {model}'s widths "
                          f"{um(wmin)} um to {um(wmax)} um")
    if not any(b[0] <= l <= b[1] and b[2] <= w <= b[3] for b in BINS[model]):
        raise LouverError(f"{field_l}, {field_w}: {model} has no bin for "
                          f"L = {um(l)} um with W = {um(w)} um")


def to_nm(value_um: float, field: str) -> int:
    """Micrometres to nanometres, refusing a value off the 5 nm grid."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise LouverError(f"{field}: {value_um!r} is not a number")
    if not math.isfinite(value_um):
        raise LouverError(f"{field}: {value_um!r} is not a finite number")
    nm = value_um * 1000
    whole = round(nm)
    if abs(nm - whole) > 1e-6 or whole % GRID:
        raise LouverError(f"{field}: {value_um!r} um is off the {GRID} nm grid")
    return whole


def check_name(name: object) -> None:
    """Cell names become SPICE, GDS and LEF names, so they stay plain identifiers."""
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise LouverError(f"name: {name!r} is not a plain cell name")
