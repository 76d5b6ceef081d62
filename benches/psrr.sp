* aldref-selfcal supply rejection bench

* ============================================================================
* psrr.sp    VREF rejection of the supply, code held
* ============================================================================

.include static_top.spice
.include held_code.spice

.param code = 32

vsup   vsrc  0    dc {vdd}  ac 1
rsup   vsrc  vdd  1

xtop   vdd 0 vref ready comp restart t0 t1 t2 t3 t4 t5
+      search shift hold short rst1 strobe ready_fsm  aldref_static
xcode  t0 t1 t2 t3 t4 t5 search shift hold short rst1 strobe ready_fsm restart  held_code  code={code}

xcload  vref  0     cap_cmim      w=36.5u  l=36.5u
xmload  0     vref  0  0  sg13_lv_nmos  w=10u  l=2u
cready  ready 0     20f

.control
* ---------------------------------------------------------------- 1 Hz and 1 MHz
ac dec 1 1 1meg
let last = length(v(vref)) - 1
let psrr_1mhz_db = -db(v(vref)[last])
let psrr_1hz_db = -db(v(vref)[0])
set psrr_1mhz = "$&psrr_1mhz_db"
set psrr_1hz = "$&psrr_1hz_db"

* ---------------------------------------------------------------- DC
* From two operating points 10 mV either side of the supply, so the DC
* figure holds the whole supply step and not only its linearisation. The
* 1 Hz figure of .ac is printed beside it.
let vnominal = @vsup[dc]
let vlow     = vnominal - 0.01
let vhigh    = vnominal + 0.01
set vlow     = "$&vlow"
set vhigh    = "$&vhigh"

alter vsup dc = $vlow
op
let vdd_low  = v(vdd)
let vref_low = v(vref)
set vdd_low  = "$&vdd_low"
set vref_low = "$&vref_low"

alter vsup dc = $vhigh
op
let slope = (v(vref) - $vref_low) / (v(vdd) - $vdd_low)
let psrr_dc_db = -20 * log10(abs(slope))
let vref_mv = 1e3 * (v(vref) + $vref_low) / 2
let psrr_1mhz_db = $psrr_1mhz
let psrr_1hz_db = $psrr_1hz
print psrr_dc_db psrr_1hz_db psrr_1mhz_db vref_mv
.endc

.end
