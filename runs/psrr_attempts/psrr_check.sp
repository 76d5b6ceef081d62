* aldref-selfcal supply rejection from two operating points

* ============================================================================
* psrr_check.sp    DC supply rejection, AC and finite difference
* ============================================================================
* The AC figure is taken as benches/psrr.sp takes it. The DC figure comes
* from two transient operating points 10 mV either side of the supply, which
* no small-signal value enters.

.include ../../benches/static_top.spice
.include ../../benches/held_code.spice

.param vdd  = 1.2
.param code = 32

vsup   vsrc  0    dc {vdd}  ac 1
rsup   vsrc  vdd  1

xtop   vdd 0 vref ready comp restart t0 t1 t2 t3 t4 t5
+      search hold short rst1 strobe ready_fsm  aldref_static
xcode  t0 t1 t2 t3 t4 t5 search hold short rst1 strobe ready_fsm restart  held_code  code={code}

xcload  vref  0     cap_cmim      w=36.5u  l=36.5u
xmload  0     vref  0  0  sg13_lv_nmos  w=10u  l=2u
cready  ready 0     20f

.control
optran 0 0 0 10n 50u 10u

* ---------------------------------------------------------------- small signal
ac lin 1 0.1 0.1
let psrr_ac_db = -db(v(vref))

* ---------------------------------------------------------------- two operating points
* Each op opens a new plot, so the values travel as shell variables.
let vnominal = @vsup[dc]
let vlow     = vnominal - 0.01
let vhigh    = vnominal + 0.01
set psrr_ac = "$&psrr_ac_db"
set vlow    = "$&vlow"
set vhigh   = "$&vhigh"

alter vsup dc = $vlow
op
let vdd_low  = v(vdd)
let vref_low = v(vref)
set vdd_low  = "$&vdd_low"
set vref_low = "$&vref_low"

alter vsup dc = $vhigh
op
let slope_mv_per_v = 1e3 * (v(vref) - $vref_low) / (v(vdd) - $vdd_low)
let psrr_fd_db     = -20 * log10(abs(slope_mv_per_v) / 1e3)
let vref_mv        = 1e3 * (v(vref) + $vref_low) / 2
let psrr_ac_db     = $psrr_ac

print psrr_ac_db psrr_fd_db slope_mv_per_v vref_mv
.endc

.end
