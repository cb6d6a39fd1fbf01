* Gate-source voltage of a diode-connected lvt nfet at a fixed bias
{lib}
.option temp={temp}
Ib 0 g 2u
XM g g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.control
set num_threads=1
op
let vgs_v = v(g)
print vgs_v
.endc
.end
