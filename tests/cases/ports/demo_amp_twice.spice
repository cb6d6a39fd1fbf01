* demo_amp naming INP twice
.subckt demo_amp INP INN OUT VDD INP
.ends demo_amp
