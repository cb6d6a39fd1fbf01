* M1 drain current at the top of the V_EA range
{lib}
.option temp={temp}
Vdd vdd 0 {vdd}
Vea vea 0 1.05
Vd d 0 0.7
XM1 d vea vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
.control
set num_threads=1
op
let m1_ua = 1e6 * i(Vd)
print m1_ua
.endc
.end
