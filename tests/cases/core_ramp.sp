* Ramp core transient: RAMP charging from ground with the charging path already settled
* (CLKP stays low, and the operating point holds RAMP at 0 V by its initial condition)
{lib}
.include {root}/build/spice/rrg_core.spice
.option temp={temp}
Vdd vdd 0 {vdd}
Vea vea 0 0.3
Vclkp clkp 0 0
Xcore vea clkp vdd pwm ramp ready vdd 0 rrg_core
.ic v(ramp)=0
.control
set num_threads=1
tran 5p 6n
meas tran t_low when v(ramp)=0.1 rise=1
meas tran t_high when v(ramp)=0.3 rise=1
let slope_v_per_ns = 0.2 / ((t_high - t_low) * 1e9)
print slope_v_per_ns
.endc
.end
