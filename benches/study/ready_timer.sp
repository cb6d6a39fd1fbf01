* Ramp core ready timer: READY's rise after EN, on the schematic
{lib}
.include {root}/build/spice/rrg_core.spice
.option temp={temp}
Vdd vdd 0 {vdd}
Vea vea 0 0.6
Vclkp clkp 0 PULSE(0 {vdd} 0 50p 50p 1.95n 33.333n)
Ven en 0 PWL(0 0 100n 0 100.05n {vdd})
Xcore vea clkp en pwm ramp ready vdd 0 rrg_core
.control
set num_threads=1

* EN rises at 100 ns, with READY low from the start
tran 1n 6u
let over = v(ready) - v(vdd) / 2
meas tran ready_s when over=0 rise=1
let ready_us = 1e6 * ready_s - 0.1
print ready_us
.endc
.end
