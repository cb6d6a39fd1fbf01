* Clock of known width into a resistor, for the duty and the average supply current
Vpwm pwm 0 PULSE(0 1.5 2n 100p 100p 9n 33.3n)
Rload pwm 0 1k
.control
set num_threads=1
set filetype=binary
tran 10p 105n
write pulse.raw
meas tran high_s TRIG v(pwm) VAL=0.75 RISE=2 TARG v(pwm) VAL=0.75 FALL=2
meas tran supply_a AVG i(vpwm) FROM=5.37n TO=61.9n
.endc
.end
