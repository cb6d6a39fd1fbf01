* Delay cell edges on the schematic: a long input pulse and one shorter than the slow edge
{lib}
.include {spice}
.option temp={temp}
Vdd vdd 0 {vdd}
Vlong in_long 0 PULSE({rest} {active} 1n 0.1n 0.1n 20n 60n)
Vshort in_short 0 PULSE({rest} {active} 1n 0.1n 0.1n {short} 60n)
Xlong in_long out_long vdd 0 {cell}
Xshort in_short out_short vdd 0 {cell}
.control
set num_threads=1
tran 5p 40n
meas tran lead_delay TRIG v(in_long) VAL={half} {lead}=1 TARG v(out_long) VAL={half} {lead}=1
meas tran trail_delay TRIG v(in_long) VAL={half} {trail}=1 TARG v(out_long) VAL={half} {trail}=1
let long_away = abs(v(out_long) - v(out_long)[0])
let short_away = abs(v(out_short) - v(out_short)[0])
meas tran long_swing MAX long_away
meas tran short_swing MAX short_away
print lead_delay trail_delay long_swing short_swing
.endc
.end
