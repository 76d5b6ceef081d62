* aldref-selfcal start-up span bench

* ============================================================================
* startup_span.sp    Start-up at a held trim code, release and settling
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
save v(vref) v(vdd) v(restart) @n.xtop.xsu.xmpd1.nsg13_lv_nmos[ids]
+    @n.xtop.xsu.xmpd.nsg13_lv_pmos[ids] @n.xtop.xsu.xmrs.nsg13_lv_nmos[ids]

* A start-up that releases below the working current fires again within a
* few microseconds (every 3 us at ff, -40 C and 1.32 V with an absolute
* threshold), so 60 us shows several periods after the ramp. Step as in
* the startup bench.
tran 5n 60u 0 20n

* ---------------------------------------------------------------- settling
let last = length(time) - 1
let tend = time[last]
let tfrom = tend - 2e-6
meas tran vref_final avg v(vref) from=$&tfrom to=$&tend
let outside = abs(v(vref) - vref_final) gt 0.01 * vref_final
let unsettled_us = 1e6 * vecmax(time * outside)
let vref_mv = 1e3 * vref_final

* VREF range over the second half of the run
let late = time gt 0.5 * tend
let vref_late_high_mv = 1e3 * vecmax(late * v(vref))
let vref_late_low_mv = 1e3 * vecmin(late * v(vref) + (1 - late) * 10)

* ---------------------------------------------------------------- start-up request
* The request is the start-up's own output, which the FSM reads through
* its buffer.
let requested = v(restart) gt 0.5 * v(vdd)[last]
let request_last_us = 1e6 * vecmax(time * requested)

* ---------------------------------------------------------------- injection
let inject = abs(@n.xtop.xsu.xmpd1.nsg13_lv_nmos[ids])
meas tran inject_end avg inject from=$&tfrom to=$&tend
let inject_end_na = 1e9 * inject_end

* ---------------------------------------------------------------- release margin
* Sense current over threshold current at the end. The sense is sixteen
* times the mirror diode's current, and with SN high the leg copy at SN
* runs saturated.
let sense = 16 * abs(@n.xtop.xsu.xmpd.nsg13_lv_pmos[ids])
let threshold = abs(@n.xtop.xsu.xmrs.nsg13_lv_nmos[ids])
meas tran sense_end avg sense from=$&tfrom to=$&tend
meas tran threshold_end avg threshold from=$&tfrom to=$&tend
let release_margin = sense_end / threshold_end

print unsettled_us request_last_us inject_end_na vref_mv vref_late_high_mv vref_late_low_mv release_margin
.endc

.end
