* Dead-time controller on the schematic: PWM at 30 MHz into 100 fF on each output
{lib}
.include {spice}
.option temp={temp}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vready ready 0 {ready}
Vpwm pwm 0 PULSE(0 {vdd} 5n 0.1n 0.1n 10n 33.333n)
Xdt pwm en ready sw_t sw_b vdd 0 rrg_deadtime
Ct sw_t 0 100f
Cb sw_b 0 100f
.control
set num_threads=1
tran 5p 75n
meas tran sw_t_max MAX v(sw_t)
meas tran sw_b_max MAX v(sw_b)
print sw_t_max sw_b_max
* the edges are measured in the second period, and only while READY lets them switch
if v(ready)[0] > {half}
  meas tran dead_bt TRIG v(sw_b) VAL={half} FALL=2 TARG v(sw_t) VAL={half} RISE=2
  meas tran dead_tb TRIG v(sw_t) VAL={half} FALL=2 TARG v(sw_b) VAL={half} RISE=2
  print dead_bt dead_tb
end
.endc
.end
