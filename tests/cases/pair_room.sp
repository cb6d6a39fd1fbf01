* Pair headroom: the V_EA side's source-drain voltage and the fold diode at V_EA = 0.30 V
{lib}
.include {root}/build/spice/rrg_core.spice
.option temp={temp}
Vdd vdd 0 {vdd}
Vea vea 0 0.3
Vclkp clkp 0 0
Vpwm pwm 0 {vdd}
Vramp ramp 0 0.1
Xcore vea clkp vdd pwm ramp ready vdd 0 rrg_core
.control
set num_threads=1
op
let pair_sd_v = v(xcore.cs) - v(xcore.fold)
let fold_gs_v = v(xcore.fold)
let ichg_ua = 1e6 * i(Vramp)
print pair_sd_v fold_gs_v ichg_ua
.endc
.end
