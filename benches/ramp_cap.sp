* Capacitance on RAMP of the cell under test, at the biases of tools/fits.py
.include {header}
.include {netlist}

* the charging branch off, the reset off, and PWM and the core's own PWMB held as in the fits
Vdd vdd 0 {vdd}
Vea vea 0 {vdd}
Vclkp clkp 0 0
Vramp ramp 0 0 ac 1
Vswitch pwm 0 {vdd}
Vpwmb xdut.pwmb 0 0
Xdut {ports} {cell}

.control
set num_threads=1
{runs}
.endc
.end
