* rrg_inv's nfet and pfet rows alone, each diode connected at two gate voltages
{lib}
.include {spice}
.option temp={temp}
Vdd vdd 0 {vdd}
Vn_lo gn_lo 0 {n_lo}
Xn_lo gn_lo gn_lo 0 0 rrg_inv_n
Vn_hi gn_hi 0 {n_hi}
Xn_hi gn_hi gn_hi 0 0 rrg_inv_n
Vp_lo vdd gp_lo {p_lo}
Xp_lo gp_lo gp_lo vdd vdd rrg_inv_p
Vp_hi vdd gp_hi {p_hi}
Xp_hi gp_hi gp_hi vdd vdd rrg_inv_p
.control
set num_threads=1
op
let n_lo_a = -i(Vn_lo)
let n_hi_a = -i(Vn_hi)
let p_lo_a = -i(Vp_lo)
let p_hi_a = -i(Vp_hi)
print n_lo_a n_hi_a p_lo_a p_hi_a
.endc
.end
