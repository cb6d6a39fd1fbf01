* V_GS/R tail generator: power-up from zero current and the start-up's cost
{lib}
.include {root}/benches/study/vgsr_bias.spice
.param WT=8 LT=1 REF=1 SENSE=1
.param supply={vdd}

* The loop's current hangs on millivolts at its gate nodes, so the default
* trapezoidal step with reltol 1e-3 walks the reference by about 2 % in the
* transient; gear with a tighter reltol holds it to the DC value.
.option temp={temp} method=gear reltol=1e-4

* ramped supply, EN tied to it
Vdd vdd 0 dc {supply} pwl(0 0 1u {supply})
Xbias vdd vdd tg vgsr_bias wt={WT} lt={LT} ref={REF} sense={SENSE}
Xt t tg vdd vdd sky130_fd_pr__pfet_01v8_lvt w={WT} l={LT}
Vt vdd t 0.15
Xbare vdd gb yb vgsr_core wt={WT} lt={LT} ref={REF}

* steady supply, loops parked in the zero-current state at t = 0
Von on 0 {supply}
Xheld on on tgh vgsr_bias wt={WT} lt={LT} ref={REF} sense={SENSE}
Xheld_bare on gh yh vgsr_core wt={WT} lt={LT} ref={REF}
.ic v(xheld.g)={supply} v(xheld.y)=0 v(xheld.xcore.x)=0 v(xheld.s)={supply} v(tgh)={supply}
.ic v(gh)={supply} v(yh)=0 v(xheld_bare.x)=0

.control
set num_threads=1

* operating point, no nodeset anywhere
op
let dc_ua = 1e6 * i(v.xbias.xcore.vref)
let bare_ua = 1e6 * i(v.xbare.vref)
let start_ua = 1e6 * i(v.xbias.vstart)
let error_pct = 100 * (dc_ua - bare_ua) / bare_ua
let tail_ua = -1e6 * i(Vt)
let running = dc_ua gt 1
let bare_running = bare_ua gt 1
print dc_ua bare_ua running bare_running start_ua error_pct tail_ua

* 1 us ramp, read 5 us after it
tran 10n 6u uic
let last = length(time) - 1
let fast_ua = 1e6 * i(v.xbias.xcore.vref)[last]
let fast_pct = 100 * (fast_ua - op1.dc_ua) / op1.dc_ua
let fast_started = fast_ua gt 0.5 * op1.dc_ua
let fast_bare_started = 1e6 * i(v.xbare.vref)[last] gt 0.5 * op1.bare_ua
let held_ua = 1e6 * i(v.xheld.xcore.vref)[last]
let held_pct = 100 * (held_ua - op1.dc_ua) / op1.dc_ua
let held_started = held_ua gt 0.5 * op1.dc_ua
let held_bare_started = 1e6 * i(v.xheld_bare.vref)[last] gt 0.5 * op1.bare_ua
print fast_ua fast_pct fast_started fast_bare_started
print held_ua held_pct held_started held_bare_started

* 10 us ramp
alter @vdd[pwl] = [ 0 0 10u {vdd} ]
tran 10n 15u uic
let last = length(time) - 1
let slow_ua = 1e6 * i(v.xbias.xcore.vref)[last]
let slow_pct = 100 * (slow_ua - op1.dc_ua) / op1.dc_ua
let slow_started = slow_ua gt 0.5 * op1.dc_ua
let slow_bare_started = 1e6 * i(v.xbare.vref)[last] gt 0.5 * op1.bare_ua
print slow_ua slow_pct slow_started slow_bare_started
.endc
.end
