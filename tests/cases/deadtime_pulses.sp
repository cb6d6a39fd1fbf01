* SW_T and SW_B as pulses of known dead time, and SW_B through an RC
Vt sw_t 0 PULSE(0 1.5 5n 0.1n 0.1n 10n 33.333n)
Vb sw_b 0 PULSE(0 1.5 16.6n 0.1n 0.1n 19.133n 33.333n)
R1 sw_b sw_b_rc 1k
C1 sw_b_rc 0 1p
.control
set num_threads=1
set filetype=binary
tran 10p 120n 0 10p
write deadtime.raw v(sw_t) v(sw_b) v(sw_b_rc)
.endc
.end
