* Divider of two 1 kohm resistors across vdd, for the study runner
{lib}
Vdd top 0 {vdd}
R1 top mid 1k
R2 mid 0 1k
.control
op
let mid_v = v(mid)
let supply_ua = -1e6 * i(Vdd)
print mid_v
print supply_ua
.endc
.end
