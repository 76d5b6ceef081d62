* aldref-selfcal slow-ramp start-up bench

* ============================================================================
* startup_slow.sp    Core start-up on a 1 ms supply ramp, loop closed
* ============================================================================

.include ../circuits/aldref_top.spice
.include held_code.spice

.param vdd   = 1.2
.param code  = 32

vsup   vsrc  0    pwl(0 0 1m {vdd})
rsup   vsrc  vdd  1

xtop   vdd 0 vref ready comp restart t0 t1 t2 t3 t4 t5
+      search shift hold short rst1 strobe ready_fsm  aldref_top
xcode  t0 t1 t2 t3 t4 t5 search shift hold short rst1 strobe ready_fsm restart  held_code  code={code}

xcload  vref  0     cap_cmim      w=36.5u  l=36.5u
xmload  0     vref  0  0  sg13_lv_nmos  w=10u  l=2u
cready  ready 0     20f

.control
save v(vref)

* Printed points 50 ns apart, internal step up to 200 ns: the figures move
* by under 0.3 us from a 50 ns step at 3 corners for a third of the time;
* a 1 us step stopped at tt with a time step too small in Q1
* (runs/bench_step).
tran 50n 1.04m 0 200n

* ---------------------------------------------------------------- settling
* start_slow_us counts from the start of the ramp and settled_slow_us from
* its end, so the latter is negative when VREF settles while the supply is
* still rising.
let last = length(time) - 1
let tend = time[last]
let tfrom = tend - 2e-6
meas tran vref_slow_final avg v(vref) from=$&tfrom to=$&tend
let outside = abs(v(vref) - vref_slow_final) gt 0.01 * vref_slow_final
let start_slow_us = 1e6 * vecmax(time * outside)
let unsettled = abs(v(vref) - vref_slow_final) gt 0.002 * vref_slow_final
let settled_slow_us = 1e6 * (vecmax(time * unsettled) - 1e-3)
let vref_peak_slow_mv = 1e3 * vecmax(v(vref))
let vref_slow_mv = 1e3 * vref_slow_final

print start_slow_us settled_slow_us vref_peak_slow_mv vref_slow_mv
.endc

.end
