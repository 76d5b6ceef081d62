* aldref-selfcal powerup bench

* ============================================================================
* powerup.sp    Ramp, calibration and READY with the FSM in d_cosim
* ============================================================================

.include ../circuits/aldref_top.spice
.include ../circuits/aldref_cal.spice

.param vdd    = 1.2
.param tramp  = 10u
.param trst   = 10u
.param tclk   = 1u

* ---------------------------------------------------------------- supply
vsup   vsrc  0    pwl(0 0 {tramp} {vdd})
rsup   vsrc  vdd  1

* ---------------------------------------------------------------- clock and reset
* Rising clock edges at k + 0.5 us, so RST_N rises half a cycle from any
* edge that the FSM acts on. Both drive only the FSM's bridge, which loads
* nothing.
vclk   clk    0  pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
vrst   rst_n  0  pwl(0 0 {trst} 0 {trst+2n} {vdd})

* ---------------------------------------------------------------- reference and FSM
xtop   vdd 0 vref ready comp restart t0 t1 t2 t3 t4 t5
+      search shift hold short rst1 strobe ready_fsm  aldref_top
xfsm   vdd 0 clk rst_n comp restart t0 t1 t2 t3 t4 t5
+      search shift hold short rst1 strobe ready_fsm  aldref_cal

* ---------------------------------------------------------------- loads
xcload  vref  0     cap_cmim      w=36.5u  l=36.5u
xmload  0     vref  0  0  sg13_lv_nmos  w=10u  l=2u
cready  ready 0     20f

* ---------------------------------------------------------------- held unit probe
* Eight DAC units on the held unit gates, drain at the source-node level.
* Their current is the held current that the search scales its steps by.
* The probe's own gate current adds about an eighth to the drift of UG.
* It runs from a copy of VDD, so the supply current leaves it out.
ehold   vhs  0  vdd  0  1
xhold   hd   xtop.xamp.xdac_ug  vhs  vhs  sg13_lv_pmos  w=1u  l=10u  m=8
vhold   hd   0  dc 0.35

* ---------------------------------------------------------------- solver
* KLU takes the same Newton steps as ngspice's default solver, each about
* 15 % faster here (runs/bench_step). It stopped out of memory on .ac in
* the loop bench and on the operating point that starts each tempco
* transient, so only this bench, which starts from the zero state, takes it.
.options klu

.control
save v(vref) v(ready) v(hold) v(xtop.a) v(xtop.b) v(xtop.vg) i(vsup) i(vhold)
+    v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(vdd)
* The ramp starts from 0 V, so the transient starts from the zero state
* rather than an operating point. At ss_cold that operating point failed in
* some mismatch samples with a singular matrix at an rppd node. Printed
* points stay 5 ns apart, and the internal step may grow to 20 ns between
* clock edges, which costs about 30 % less time for the same figures
* (runs/powerup_step). With the FSM's XSPICE devices in the circuit ngspice
* lowers trtol from its default 7 to 1; xtrtol keeps the 7 of every other
* bench, for the same codes and figures with about 30 % fewer iterations
* (runs/bench_step).
set xtrtol = 7
tran 5n 50u 0 20n uic

* ---------------------------------------------------------------- READY
let half = v(vdd)[length(v(vdd))-1] / 2
meas tran ready_t when v(ready)=half rise=1
let ready_us = ready_t * 1e6

* ---------------------------------------------------------------- sample and close
* Taken from the FSM's HOLD, which rises at the sample and falls with the
* last decision.
meas tran tsample when v(hold)=half rise=1
meas tran tclose when v(hold)=half fall=1

* ---------------------------------------------------------------- VREF
meas tran vref_final avg v(vref) from=48u to=50u
meas tran vref_high max v(vref) from=$&ready_t to=50u
meas tran vref_low min v(vref) from=$&ready_t to=50u
let vref_mv = vref_final * 1e3
let ready_error_mv = 1e3 * max(vref_high - vref_final, vref_final - vref_low)

* ---------------------------------------------------------------- offset before and after
let diff = v(xtop.a) - v(xtop.b)
let before_from = tsample - 1u
let before_to = tsample - 0.1u
meas tran diff_before avg diff from=$&before_from to=$&before_to
meas tran diff_after avg diff from=45u to=50u
let offset_before_mv = 1e3 * abs(diff_before)
let offset_after_mv = 1e3 * abs(diff_after)

* ---------------------------------------------------------------- hold and close
* Held values from 0.2 us after the sample, once the switches have settled,
* to just before the last decision.
let held_from = tsample + 0.2u
let held_to = tclose - 0.05u
let step_to = tclose + 1u
meas tran vg_sampled find v(xtop.vg) at=$&held_from
meas tran vg_held find v(xtop.vg) at=$&held_to
meas tran vg_high max v(xtop.vg) from=$&tclose to=$&step_to
meas tran vg_low min v(xtop.vg) from=$&tclose to=$&step_to
let vg_droop_mv = 1e3 * (vg_held - vg_sampled)
let vg_step_mv = 1e3 * max(vg_high - vg_held, vg_held - vg_low)

meas tran unit_sampled find i(vhold) at=$&held_from
meas tran unit_held find i(vhold) at=$&held_to
let hold_current_pct = 100 * (unit_held - unit_sampled) / unit_sampled
meas tran vref_sampled find v(vref) at=$&held_from
meas tran vref_held find v(vref) at=$&held_to
let core_hold_pct = 100 * (vref_held - vref_sampled) / vref_sampled

* ---------------------------------------------------------------- code
let last = length(v(vdd)) - 1
let trim_code = (v(t0)[last] gt half) + 2 * (v(t1)[last] gt half) + 4 * (v(t2)[last] gt half)
+             + 8 * (v(t3)[last] gt half) + 16 * (v(t4)[last] gt half) + 32 * (v(t5)[last] gt half)

* ---------------------------------------------------------------- supply current
* Whole cycles from the first rising edge a cycle after READY.
let cycle_start = 0.5u + 1u * ceil(ready_t / 1u)
meas tran idd_avg avg i(vsup) from=$&cycle_start to=49.5u
let idd_ua = -1e6 * idd_avg

print ready_us vref_mv ready_error_mv offset_before_mv offset_after_mv
print trim_code vg_droop_mv vg_step_mv hold_current_pct core_hold_pct idd_ua
.endc

.end
