* Divider whose second print names a vector that was never made
{lib}
Vdd top 0 {vdd}
R1 top mid 1k
R2 mid 0 1k
.control
set num_threads=1
op
let mid_v = v(mid)
print mid_v
print supply_ua
.endc
.end
