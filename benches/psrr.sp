* aldref-selfcal supply rejection bench

* ============================================================================
* psrr.sp    VREF rejection of the supply, code held
* ============================================================================

.include ../circuits/aldref_top.spice
.include held_code.spice
.include op_guess.spice

.param vdd  = 1.2
.param code = 32

vsup   vsrc  0    dc {vdd}  ac 1
rsup   vsrc  vdd  1

xtop   vdd 0 vref ready comp t0 t1 t2 t3 t4 t5
+      search hold short rst1 strobe ready_fsm  aldref_top
xcode  t0 t1 t2 t3 t4 t5 search hold short rst1 strobe ready_fsm  held_code  code={code}

xcload  vref  0     cap_cmim      w=36.5u  l=36.5u
xmload  0     vref  0  0  sg13_lv_nmos  w=10u  l=2u
cready  ready 0     20f

.control
op
print v(vref)
ac dec 20 0.1 10meg
meas ac gain_dc find vdb(vref) at=0.1
meas ac gain_1mhz find vdb(vref) at=1meg
let psrr_dc_db = -gain_dc
let psrr_1mhz_db = -gain_1mhz
print psrr_dc_db psrr_1mhz_db
.endc

.end
