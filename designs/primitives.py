"""MOS rows, differential pairs, tap rings, a MIM array, poly resistors, a delay cell and the
ramp generator's charging mirror."""

from louver.primitives.delay import DelayCell
from louver.primitives.mimcap import MimArray
from louver.primitives.mirror import Mirror
from louver.primitives.mos import Mos
from louver.primitives.pair import DiffPair
from louver.primitives.resistor import Resistor
from louver.primitives.rings import Ring

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

_cells = [
    Mos("nfet_w042_l015_f1", NFET, w=0.42, l=0.15, fingers=1),
    Mos("nfet_w1_l015_f2", NFET, w=1.0, l=0.15, fingers=2, dummies=1),
    Mos("nfet_w2_l05_f3", NFET, w=2.0, l=0.5, fingers=3, dummies=1),
    Mos("pfet_w042_l035_f1", PFET, w=0.42, l=0.35, fingers=1),
    Mos("pfet_w2_l05_f4", PFET, w=2.0, l=0.5, fingers=4, dummies=1),
    Mirror("rrg_mirror", PFET, w=4.0, l=0.5, units=2, ratio=1, dummies=1,
           pattern="common_centroid"),
    DiffPair("pair_pfet_w4_l035_u4", PFET, w=4.0, l=0.35, units=4, dummies=1),
    DiffPair("pair_nfet_w2_l05_u2", NFET, w=2.0, l=0.5, units=2, dummies=2,
             pattern="interdigitated"),
    Ring("ring_ptap", "ptap", inner_w=4.0, inner_h=3.0),
    Ring("ring_ntap", "ntap", inner_w=4.0, inner_h=3.0),
    MimArray("mim_2x2_w5", rows=2, columns=2, w=5.0, l=5.0),
    Resistor("res_w035_l0705_s5", width=0.35, length=0.705, segments=5),
    Resistor("res_w141_l10_s1", width=1.41, length=10.0, segments=1),
    DelayCell("delay_rise_s2", stages=2, delays="rise", slow_w=0.42, slow_l=2.0,
              nfast_w=1.0, nfast_l=0.15, pfast_w=2.0, pfast_l=0.35,
              load_w=2.0, load_l=2.0, load_fingers=2),
]

CELLS = {cell.name: cell for cell in _cells}
