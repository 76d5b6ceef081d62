* aldref-selfcal start-up bench

* ============================================================================
* startup.sp    Core start-up on a supply ramp, loop closed
* ============================================================================

.include ../circuits/aldref_top.spice
.include held_code.spice

.param vdd   = 1.2
.param code  = 32
.param tramp = 10u

vsup   vsrc  0    pwl(0 0 {tramp} {vdd})
rsup   vsrc  vdd  1

xtop   vdd 0 vref ready comp restart t0 t1 t2 t3 t4 t5
+      search shift hold short rst1 strobe ready_fsm  aldref_top
xcode  t0 t1 t2 t3 t4 t5 search shift hold short rst1 strobe ready_fsm restart  held_code  code={code}

xcload  vref  0     cap_cmim      w=36.5u  l=36.5u
xmload  0     vref  0  0  sg13_lv_nmos  w=10u  l=2u
cready  ready 0     20f

.control
save v(vref) @n.xtop.xsu.xmpd1.nsg13_lv_nmos[ids]

* Printed points 5 ns apart, internal step up to 20 ns: start_us moves by
* under 0.02 us from a 5 ns step at 3 corners for half the time
* (runs/bench_step).
tran 5n 40u 0 20n

let last = length(time) - 1
let tend = time[last]
let tfrom = tend - 2e-6
meas tran vref_final avg v(vref) from=$&tfrom to=$&tend
let outside = abs(v(vref) - vref_final) gt 0.01 * vref_final
let start_us = 1e6 * vecmax(time * outside)
let unsettled = abs(v(vref) - vref_final) gt 0.002 * vref_final
let settled_us = 1e6 * vecmax(time * unsettled)
let vref_peak_mv = 1e3 * vecmax(v(vref))

* injection left on once the core runs
let inject = abs(@n.xtop.xsu.xmpd1.nsg13_lv_nmos[ids])
meas tran inject_avg avg inject from=$&tfrom to=$&tend
let inject_na = 1e9 * inject_avg
let vref_mv = 1e3 * vref_final

print start_us settled_us vref_peak_mv inject_na vref_mv
.endc

.end
