* nfet_01v8_lvt card 2 has an lmax that is not a number
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w}
.model nlowvt_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
.model nlowvt_model.2 nmos
+ level = 54 lmin = 1.8E-7 lmax = 2.5E-7.5 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
Msky130_fd_pr__pfet_01v8_lvt  d g s b plowvt_model l = {l} w = {w}
.model plowvt_model.1 pmos
+ level = 54 lmin = 3.5E-7 lmax = 5E-7 wmin = 4.2E-7
+ wmax = 5.5E-7 version = 4.5
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt  sky130_fd_pr__nfet_03v3_nvt  d g s b  mult=1
Msky130_fd_pr__nfet_03v3_nvt  d g s b ntvnative_model l = {l} w = {w}
.model ntvnative_model.1 nmos
+ level = 54 lmin = 6E-7 lmax = 9.08E-7 wmin = 4E-6
+ wmax = 1.01E-4 version = 4.5
.ends sky130_fd_pr__nfet_03v3_nvt
