* V_R noise through the pair, as jitter of the PWM edge at a duty of 0.85
{lib}
.include {root}/build/spice/rrg_core.spice
.option temp={temp}
* RAMP with C_R and its wiring, and rrg_inv's threshold, both at tt
.csparam c_ramp=1.2e-12
.csparam v_th=0.53
.csparam f_clk=30e6
.csparam t_reset=2e-9
.csparam duty=0.85
.csparam c_filter=15.6e-12
.csparam i_divider=10e-6
.csparam kelvin={temp}+273.15
Vdd vdd 0 {vdd}
Vea vea 0 dc 0.3 ac 1
Vclkp clkp 0 0
Vpwm pwm 0 {vdd}
Vramp ramp 0 0.1
Hsense sense 0 Vramp 1
Xcore vea clkp vdd pwm ramp ready vdd 0 rrg_core

* copy of the V_R divider
Vcopy top 0 dc {vdd} ac 1
Xupper copy top 0 rrg_core_vr_upper
Xlower 0 copy 0 rrg_core_vr_lower
Ccopy copy 0 15.6p

.control
set num_threads=1

* slope of the charging current at the duty's V_EA
dc Vea 0.3 1.05 1m
let ichg_target = c_ramp * v_th / ((duty - t_reset * f_clk) / f_clk)
let slope = deriv(i(Vramp))
meas dc vea_85_v when i(Vramp)=ichg_target
meas dc di_dvea find slope at=vea_85_v
let ichg_85_ua = 1e6 * ichg_target
let sensitivity_per_v = -di_dvea / ichg_target

* same slope from the gain of a noise run
alter Vea dc = vea_85_v
noise v(sense) Vea dec 10 1k 100k
let gain_per_v = noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0] / dc1.ichg_target

* The kit's res_xhigh_po body is a behavioural resistor, which ngspice treats as
* noiseless; only its heads make noise. We print what the kit gives the divider and
* work out its thermal noise by hand below.
noise v(copy) Vcopy dec 20 1k 100G
let kit_divider_uv = 1e6 * onoise_total

* divider noise: 4kTR_th through R_th and the gate, averaged over the ramp
let r_th = 0.4 * 0.6 * {vdd} / i_divider
let tau = r_th * c_filter
let ramp_time = (duty - t_reset * f_clk) / f_clk
let ktc = 1.380649e-23 * kelvin / c_filter
let window = 2 * tau / ramp_time * (1 - tau / ramp_time * (1 - exp(-ramp_time / tau)))
let vr_noise_uv = 1e6 * sqrt(ktc * window)
let vr_jitter_ps = 1e6 * ramp_time * dc1.sensitivity_per_v * vr_noise_uv

let vea_85_v = dc1.vea_85_v
let ichg_85_ua = dc1.ichg_85_ua
let sensitivity_per_v = dc1.sensitivity_per_v
let gain_per_v = noise2.gain_per_v
print vea_85_v ichg_85_ua sensitivity_per_v gain_per_v kit_divider_uv vr_noise_uv vr_jitter_ps
.endc
.end
