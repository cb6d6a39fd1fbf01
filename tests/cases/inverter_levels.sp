* rrg_inv as written, one copy with its input low and one with it high
{lib}
.include {spice}
.option temp={temp}
Vdd vdd 0 {vdd}
Xlow 0 out_low vdd 0 rrg_inv
Xhigh vdd out_high vdd 0 rrg_inv
.control
set num_threads=1
op
let out_low_v = v(out_low)
let out_high_v = v(out_high)
print out_low_v out_high_v
.endc
.end
