"""Rows at the edges of what the generator accepts, kept so that DRC and LVS judge them."""

from louver.primitives.mirror import Mirror
from louver.primitives.mos import Mos

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

_cells = [
    # dummies one finger pitch apart below L = 0.35 um
    Mos("edge_nfet_w3_l015_d2", NFET, w=3.0, l=0.15, fingers=2, dummies=2),
    Mos("edge_nfet_w1_l025_f24_d3", NFET, w=1.0, l=0.25, fingers=24, dummies=3),
    Mirror("edge_mirror_w3_l0155_d2", NFET, w=3.0, l=0.155, units=4, ratio=3, dummies=2,
           pattern="interdigitated"),

    # the tallest rows of long fingers that keep LU.2 and LU.3 from the ring alone
    Mos("edge_pfet_tall", PFET, w=27.755, l=20.2, fingers=3, dummies=3),
    Mos("edge_nfet_tall", NFET, w=27.755, l=20.2, fingers=3, dummies=3),

    # a width that needs all seven digits in the netlist
    Mos("edge_nfet_w1000", NFET, w=1000.005, l=0.15, fingers=1),
]

# no dummy to three at the least length of each model, on an odd finger count
for _model, _prefix, _l in ((NFET, "nfet", 0.15), (PFET, "pfet", 0.35)):
    for _dummies in range(4):
        _cells.append(Mos(f"edge_{_prefix}_lmin_d{_dummies}", _model, w=1.0, l=_l, fingers=3,
                          dummies=_dummies))
_cells.append(Mirror("edge_mirror_lmin_d3", NFET, w=1.0, l=0.15, units=2, ratio=1, dummies=3))

CELLS = {cell.name: cell for cell in _cells}
