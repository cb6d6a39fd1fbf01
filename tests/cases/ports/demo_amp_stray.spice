+ INP INN OUT VDD VSS
.subckt demo_amp
.ends demo_amp
