* Pulse into an RC, written as a raw file and printed at fixed times
Vin in 0 PULSE(0 1.5 1n 100p 100p 9n 33.3n)
R1 in out 1k
C1 out 0 1p
.options interp
.control
set num_threads=1
set numdgt=15
set filetype={filetype}
set appendwrite
op
write rc.raw
tran 100p 20n
write rc.raw
print time[0] v(out)[0] i(vin)[0]
print time[25] v(out)[25] i(vin)[25]
print time[80] v(out)[80] i(vin)[80]
print time[117] v(out)[117] i(vin)[117]
print time[200] v(out)[200] i(vin)[200]
.endc
.end
