* Ramp core transient: RAMP charging from ground once CLKP falls at 2 ns
{lib}
.include {root}/build/spice/rrg_core.spice
.option temp={temp}
Vdd vdd 0 {vdd}
Vea vea 0 0.3
Vclkp clkp 0 pulse({vdd} 0 2n 100p 100p 100n 200n)
Xcore vea clkp vdd pwm ramp vdd 0 rrg_core
.control
set num_threads=1
tran 5p 8n
meas tran t_low when v(ramp)=0.1 rise=1
meas tran t_high when v(ramp)=0.3 rise=1
let slope_v_per_ns = 0.2 / ((t_high - t_low) * 1e9)
print slope_v_per_ns
.endc
.end
