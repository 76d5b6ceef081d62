* aldref-selfcal supply rejection bench

* ============================================================================
* psrr.sp    VREF rejection of the supply, code held
* ============================================================================

.include static_top.spice
.include held_code.spice

.param vdd  = 1.2
.param code = 32

vsup   vsrc  0    dc {vdd}  ac 1
rsup   vsrc  vdd  1

xtop   vdd 0 vref ready comp t0 t1 t2 t3 t4 t5
+      search shift hold short rst1 strobe ready_fsm  aldref_static
xcode  t0 t1 t2 t3 t4 t5 search shift hold short rst1 strobe ready_fsm  held_code  code={code}

xcload  vref  0     cap_cmim      w=36.5u  l=36.5u
xmload  0     vref  0  0  sg13_lv_nmos  w=10u  l=2u
cready  ready 0     20f

.control
* Transient operating point with the supply ramped, as at power-up. Newton
* from any guess can stall between the zero state and the operating one.
optran 0 0 0 10n 50u 10u

ac dec 20 0.1 10meg
meas ac gain_dc find vdb(vref) at=0.1
meas ac gain_1mhz find vdb(vref) at=1meg
let psrr_dc_db = -gain_dc
let psrr_1mhz_db = -gain_1mhz
print psrr_dc_db psrr_1mhz_db
.endc

.end
