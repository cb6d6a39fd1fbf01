* Supply current and duty over the last 3 of 6 clock periods at a V_EA the test fills in
{lib}
.include {root}/build/spice/rrg_core.spice
.option temp={temp}
.csparam period=33.333e-9
Vdd vdd 0 {vdd}
Vclkp clkp 0 pulse(0 {vdd} 0 50p 50p 1.95n 33.333n)
Vea vea 0 {vea}
Xcore vea clkp vdd pwm ramp ready vdd 0 rrg_core
Cload pwm 0 100f
.control
set num_threads=1
tran 20p 199.998n 0 50p

* The step is capped at 50 ps so that integrating the 0/1 comparison below is good to
* about 0.1 % of a period.
let high = v(pwm) gt {vdd} / 2
meas tran time_high integ high from=99.999n to=199.998n
meas tran isupply avg i(Vdd) from=99.999n to=199.998n

let duty = time_high / (3 * period)
let supply_ua = -1e6 * isupply
print duty supply_ua
.endc
.end
