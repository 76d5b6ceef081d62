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

* ---------------------------------------------------------------- 1 MHz
ac lin 1 1meg 1meg
let psrr_1mhz_db = -db(v(vref))
set psrr_1mhz = "$&psrr_1mhz_db"

* ---------------------------------------------------------------- DC
* From two operating points 10 mV either side of the supply. After the
* transient operating point the npn13G2 small-signal values still carry the
* last time step's junction charge terms (an Nx=8 device reads gpi 4.5 uS
* instead of 0.75 nS), which makes .ac at low frequency read 10 to 30 dB off,
* while the operating point itself is right.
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
print psrr_dc_db psrr_1mhz_db vref_mv
.endc

.end
