* aldref-selfcal temperature coefficient bench

* ============================================================================
* tempco.sp    Trim found at the corner temperature, then -40 to 85 C
* ============================================================================

.include ../circuits/aldref_top.spice
.include held_code.spice
.include op_guess.spice

.param vdd    = 1.2
.param code   = 32
.param search = 0

vsup   vsrc  0    dc {vdd}
rsup   vsrc  vdd  1

xtop   vdd 0 vref ready comp t0 t1 t2 t3 t4 t5
+      search hold short rst1 strobe ready_fsm  aldref_top
xcode  t0 t1 t2 t3 t4 t5 search hold short rst1 strobe ready_fsm  held_code
+      code={code} search={search}

xcload  vref  0     cap_cmim      w=36.5u  l=36.5u
xmload  0     vref  0  0  sg13_lv_nmos  w=10u  l=2u
cready  ready 0     20f

.control
* ---------------------------------------------------------------- search
* Closed-loop successive approximation with the rounding unit on. B is
* above A while the code is still too low, so the bit is kept.
let found = 0
alterparam search = 1
foreach weight 32 16 8 4 2 1
  let trial = found + $weight
  alterparam code = $&trial
  reset
  op
  if v(xtop.b) > v(xtop.a)
    let found = trial
  end
end

* ---------------------------------------------------------------- sweep
alterparam search = 0
alterparam code = $&found
reset
op
let trim_code = found
let offset_mv = 1e3 * abs(v(xtop.a) - v(xtop.b))
print trim_code offset_mv
dc temp -40 85 2.5
meas dc vref_max max v(vref)
meas dc vref_min min v(vref)
let tc_ppm = 1e6 * (vref_max - vref_min) / (0.5 * (vref_max + vref_min)) / 125
print tc_ppm
.endc

.end
