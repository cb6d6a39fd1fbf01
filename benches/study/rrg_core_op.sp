* Ramp core operating point: threshold and charging current on the schematic
{lib}
.include {root}/build/spice/rrg_core.spice
.option temp={temp}
Vdd vdd 0 {vdd}
Vea vea 0 0.3
Vclkp clkp 0 0
Vramp ramp 0 0
Xcore vea clkp vdd pwm ramp ready vdd 0 rrg_core
.control
set num_threads=1

* threshold: the ramp voltage at which PWM falls through VDD/2
dc Vramp 0 {vdd} 1m
let over = v(pwm) - v(vdd) / 2
meas dc vth_v when over=0 fall=1

* charging current into RAMP at the start, middle and near the end of the ramp (PWM
* starts to fall at the threshold itself, and with it the branch switch)
let mid = v(ramp) - vth_v / 2
let end = v(ramp) - 0.9 * vth_v
meas dc ichg_lo_start find i(Vramp) at=0
meas dc ichg_lo_mid find i(Vramp) when mid=0
meas dc ichg_lo_end find i(Vramp) when end=0
alter Vea dc = 1.05
dc Vramp 0 {vdd} 1m
let mid = v(ramp) - dc1.vth_v / 2
let end = v(ramp) - 0.9 * dc1.vth_v
meas dc ichg_hi_start find i(Vramp) at=0
meas dc ichg_hi_mid find i(Vramp) when mid=0
meas dc ichg_hi_end find i(Vramp) when end=0
let vth_v = dc1.vth_v
let ichg_lo_start = dc1.ichg_lo_start
let ichg_lo_mid = dc1.ichg_lo_mid
let ichg_lo_end = dc1.ichg_lo_end

let ichg_lo_ua = 1e6 * ichg_lo_mid
let ichg_hi_ua = 1e6 * ichg_hi_mid
let ichg_lo_start_ua = 1e6 * ichg_lo_start
let ichg_lo_end_ua = 1e6 * ichg_lo_end
let ichg_hi_start_ua = 1e6 * ichg_hi_start
let ichg_hi_end_ua = 1e6 * ichg_hi_end
print vth_v ichg_lo_ua ichg_hi_ua ichg_lo_start_ua ichg_lo_end_ua ichg_hi_start_ua ichg_hi_end_ua
.endc
.end
