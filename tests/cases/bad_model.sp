* A transistor of a model that does not exist
{lib}
Vdd d 0 1
XM d d 0 0 sky130_fd_pr__nfet_01v8_made_up w=1 l=1
.control
op
print v(d)
.endc
.end
