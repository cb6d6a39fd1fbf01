* demo_amp with no ports
.subckt demo_amp
.ends demo_amp
