* demo_amp, a made-up cell for the port order check
.subckt demo_amp INP INN
+ OUT VDD
+ VSS
XM1 OUT INP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XM2 OUT INN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15
.ends demo_amp
