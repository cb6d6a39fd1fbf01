* PWM duty after steps of V_EA: a piecewise V_EA into the ramp core at one corner
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Vclkp clkp 0 PULSE(0 {vdd} 0 {edge} {edge} {width} {period})
Vea vea 0 PWL({steps})
Xdut {ports} {cell}
Cload pwm 0 {cload}

.option reltol={reltol}

.control
set num_threads=1
set filetype=binary
tran {tmax} {tstop} 0 {tmax}
write {raw} v(pwm) v(vea) v(clkp) v(ramp) i(vdd)
.endc
.end
