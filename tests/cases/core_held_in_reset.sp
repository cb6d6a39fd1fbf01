* rrg_core as written, held in reset by CLKP
{lib}
.include {spice}
.option temp={temp}
Vdd vdd 0 {vdd}
Vea vea 0 0.6
Vclkp clkp 0 {vdd}
Xcore vea clkp vdd pwm ramp ready vdd 0 rrg_core
.control
set num_threads=1
op
let ramp_v = v(ramp)
let pwm_v = v(pwm)
print ramp_v pwm_v
.endc
.end
