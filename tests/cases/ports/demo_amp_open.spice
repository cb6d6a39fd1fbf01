* demo_amp with its .ends lost
.subckt demo_amp INP INN OUT VDD VSS
XM1 OUT INP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
