* V_GS/R tail generator with its start-up and enable

* Ngspice drops the temperature coefficient of the res_xhigh_po body, so the
* resistor keeps its nominal value at every temperature in these decks.
.subckt vgsr_core vdd g y wt=4 lt=1 ref=4
Vref vdd p 0
Xp g g p vdd sky130_fd_pr__pfet_01v8_lvt w={wt} l={lt} m={ref}
Xq y g vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wt} l={lt} m={ref}
Xn1 y x 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=16
Xn2 g y x 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=16
Xr x 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=16
.ends vgsr_core

.subckt vgsr_bias vdd en tg wt=4 lt=1 ref=4 sense=2
Xcore vdd g y vgsr_core wt={wt} lt={lt} ref={ref}

* start-up
* The pull-down hangs on G rather than VDD so that it weakens once the loop
* runs. It is three 0.42/16 devices in series because nfet_01v8 at l = 20
* returns milliamps at ss 125 C in this kit.
Vstart vdd vs 0
Xsp s g vs vdd sky130_fd_pr__pfet_01v8_lvt w={wt} l={lt} m={sense}
Xsn1 s g k1 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
Xsn2 k1 g k2 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
Xsn3 k2 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
Xsi y s vs vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1

* enable
* The pull-up is long because its leakage reaches G through the pass gate while
* EN is high: an lvt pair of 1/0.5 um takes 17 % off the reference at fs 125 C.
Xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2
Xinvn enb en 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=2
Xoff tg en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
Xpassn tg en g 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2
Xpassp tg enb g vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2
.ends vgsr_bias
