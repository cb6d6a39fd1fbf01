* V_GS/R tail generator: enable with a full load of tail units
{lib}
.include {root}/benches/study/vgsr_bias.spice
.param WT=8 LT=1 REF=1 SENSE=1 TAILS=64
.param supply={vdd}
.option temp={temp} method=gear reltol=1e-4

Vdd vdd 0 {supply}
Ven en 0 pwl(0 {supply} 1u {supply} 1.001u 0 4u 0 4.001u {supply})
Xbias vdd en tg vgsr_bias wt={WT} lt={LT} ref={REF} sense={SENSE}
* tail load, drains 0.15 V under VDD
Xt t tg vdd vdd sky130_fd_pr__pfet_01v8_lvt w={WT} l={LT} m={TAILS}
Vt t 0 {supply - 0.15}

.control
set num_threads=1

* settled, enabled
op
let on_ua = 1e6 * i(Vt)
let ref_ua = 1e6 * i(v.xbias.xcore.vref)
let supply_on_ua = -1e6 * i(Vdd)
print on_ua ref_ua supply_on_ua

* EN low from 1 us to 4 us
tran 1n 8u
linearize
let tail = 1e6 * i(Vt)
let off_ua = tail[3990]
let supply_off_ua = -1e6 * i(Vdd)[3990]
let ref_off_ua = 1e6 * i(v.xbias.xcore.vref)[3990]
let tail_50n_ua = tail[4050]
let tail_200n_ua = tail[4200]
let tail_4u_ua = tail[8000]
let tail_50n_pct = 100 * (tail_50n_ua - op1.on_ua) / op1.on_ua
let tail_200n_pct = 100 * (tail_200n_ua - op1.on_ua) / op1.on_ua
let tail_4u_pct = 100 * (tail_4u_ua - op1.on_ua) / op1.on_ua
let target = 0 * tail + 0.99 * op1.on_ua
meas tran settle_s when tail=target cross=last
let tail_settle_ns = 1e9 * settle_s - 4000
print off_ua supply_off_ua ref_off_ua
print tail_50n_ua tail_50n_pct tail_200n_ua tail_200n_pct tail_4u_ua tail_4u_pct tail_settle_ns
.endc
.end
