* Static charging current and threshold of the ramp core, for the step bench's points
.include {header}
.include {netlist}
.include {clock_cells}

* PWM and the core's own PWMB held so the charging path stays on past the threshold
Vdd vdd 0 {vdd}
Vea vea 0 {vea}
Vclkp clkp 0 0
Vramp ramp 0 {ramp}
Vswitch pwm 0 {vdd}
Vpwmb xdut.pwmb 0 0
Xdut {ports} {cell}

* step.sp's clock inverter, idle: ngspice draws each device's mismatch according to the
* instances that the deck holds, so both decks hold the same ones and a sample is one draw
Vclkb clkb 0 {vdd}
Xclock clkb 0 0 vdd vdd idle {clock_cell}

.control
set num_threads=1
set filetype=binary
{sweep}
write {raw} {vectors}
.endc
.end
