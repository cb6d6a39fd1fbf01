* Ramp core start-up: PWM duty in each cycle and READY after EN rises, at one corner and V_EA
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Vclkp clkp 0 PULSE(0 {vdd} 0 {edge} {edge} {width} {period})
Ven en 0 PWL(0 0 {rise} 0 {risen} {vdd})
Vea vea 0 {vea}
Xdut {ports} {cell}
Cload pwm 0 {cload}

.option reltol={reltol}

.control
set num_threads=1
set filetype=binary
tran {tmax} {tstop} 0 {tmax}
write {raw} v(pwm) v(en) v(ready) v(xdut.tg) i(vdd)
.endc
.end
