* Tail headroom: VDD - V(CS) at V_EA = 0.30 V and at the V_EA of a duty of 0.85
{lib}
.include {root}/build/spice/rrg_core.spice
.option temp={temp}
* RAMP with C_R and its wiring, and rrg_inv's threshold, both at tt
.csparam c_ramp=1.2e-12
.csparam v_th=0.53
.csparam f_clk=30e6
.csparam t_reset=2e-9
.csparam duty=0.85
Vdd vdd 0 {vdd}
Vea vea 0 0.3
Vclkp clkp 0 0
Vpwm pwm 0 {vdd}
Vramp ramp 0 0.1
Xcore vea clkp vdd pwm ramp ready vdd 0 rrg_core
.control
set num_threads=1
dc Vea 0.3 1.05 1m
let room = v(vdd) - v(xcore.cs)

* the charging current that reaches V_th at the end of the duty's ramp time
let ichg_target = c_ramp * v_th / ((duty - t_reset * f_clk) / f_clk)
meas dc vea_85_v when i(Vramp)=ichg_target

meas dc room_lo_v find room at=0.3
meas dc room_85_v find room at=vea_85_v
let ichg_85_ua = 1e6 * ichg_target
print vea_85_v ichg_85_ua room_lo_v room_85_v
.endc
.end
