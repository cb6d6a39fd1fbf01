* rrg_inv switching threshold on the schematic: the input at which the output equals it
{lib}
.include {spice}
.option temp={temp}
Vdd vdd 0 {vdd}
Vin in 0 0
Xinv in out vdd 0 rrg_inv
.control
set num_threads=1
dc Vin 0 {vdd} 1m
let gap = v(out) - v(in)
meas dc threshold_v when gap=0
print threshold_v
.endc
.end
