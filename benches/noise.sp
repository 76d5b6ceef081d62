* aldref-selfcal output noise bench

* ============================================================================
* noise.sp    VREF noise 10 Hz to 1 MHz, code held
* ============================================================================
* The latch strobe is idle once READY is high, so .noise on the
* held-code circuit is the whole estimate. It uses the default sparse
* solver, because KLU breaks .noise.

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
noise v(vref) vsup dec 20 10 1meg
setplot noise2
let noise_uv = onoise_total * 1e6
print noise_uv
.endc

.end
