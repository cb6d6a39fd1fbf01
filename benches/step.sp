* PWM duty after steps of V_EA: a piecewise V_EA into the ramp core at one corner
.include {header}
.include {netlist}
.include {clock_cells}

Vdd vdd 0 {vdd}
Vea vea 0 PWL({steps})
Xdut {ports} {cell}
Cload pwm 0 {cload}

* CLKP from a kit clock inverter, whose edge sets where PWM falls against the reset near a
* duty of 1; step_dc.sp holds the same instance
Vclkb clkb 0 PULSE({vdd} 0 0 {edge} {edge} {width} {period})
Xclock clkb 0 0 vdd vdd clkp {clock_cell}

.option reltol={reltol}

.control
set num_threads=1
set filetype=binary
tran {tmax} {tstop} 0 {tmax}
write {raw} v(pwm) v(vea) v(clkp) v(ramp) i(vdd)
.endc
.end
