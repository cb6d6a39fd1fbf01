* Dead-time controller on its own: an ideal PWM with pulses from 1.5 ns high to 1.5 ns low
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vready ready 0 {vdd}
Vpwm pwm 0 PWL({pwm})
Xdut {ports} rrg_deadtime
Ct sw_t 0 {cload}
Cb sw_b 0 {cload}

.option reltol=1e-4

.control
set num_threads=1
set filetype=binary
tran 10p {tstop} 0 50p
write {raw} v(pwm) v(sw_t) v(sw_b) i(vdd)
.endc
.end
