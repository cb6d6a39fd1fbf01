* Charging mirror of the ramp core: output over input against the output voltage, 20 uA in
{lib}
.include {root}/build/spice/rrg_core.spice
.option temp={temp}
Vdd vdd 0 {vdd}
Iin in 0 20u
Vout out 0 0.05
Xmirror in out vdd vdd rrg_core_charge
.control
set num_threads=1
dc Vout 0.05 0.6 0.005
let ratio = i(Vout) / 20e-6
meas dc ratio_low find ratio at=0.05
meas dc ratio_vth find ratio at=0.555
print ratio_low ratio_vth
.endc
.end
