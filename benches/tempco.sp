* aldref-selfcal temperature coefficient bench

* ============================================================================
* tempco.sp    Trim found at the corner temperature, then -40 to 85 C
* ============================================================================

.include static_top.spice

.param vdd = 1.2

vsup   vsrc  0    pwl(0 0 10u {vdd})
rsup   vsrc  vdd  1

xtop   vdd 0 vref ready comp t0 t1 t2 t3 t4 t5
+      search shift hold short rst1 strobe ready_fsm  aldref_static

* ---------------------------------------------------------------- code
vcode  code  0  dc 0
bt0    s0  0  v = {vdd} * (floor(v(code) + 0.5)        - 2 * floor((v(code) + 0.5) / 2))
bt1    s1  0  v = {vdd} * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
bt2    s2  0  v = {vdd} * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
bt3    s3  0  v = {vdd} * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
bt4    s4  0  v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt5    s5  0  v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
rt0    s0  t0  1k
rt1    s1  t1  1k
rt2    s2  t2  1k
rt3    s3  t3  1k
rt4    s4  t4  1k
rt5    s5  t5  1k

* loop closed, rounding unit on for the search
vse    sse  0  dc {vdd}
rse    sse  search  1k
vsf    shift  0  dc 0
vho    hold   0  dc 0
vsh    short  0  dc 0
vr1    rst1   0  dc 0
vst    strobe 0  dc 0
vre    ready_fsm  0  dc {vdd}

* ---------------------------------------------------------------- loads
xcload  vref  0     cap_cmim      w=36.5u  l=36.5u
xmload  0     vref  0  0  sg13_lv_nmos  w=10u  l=2u
cready  ready 0     20f

.control
* Each operating point is the end of a 30 us power-up transient. Newton from
* a guess can stall between the zero state and the operating one, and the
* transient operating point of ngspice fails at -40 C.

* Every transient runs at the 5 ns step of the powerup bench. At 10 ns the
* Q1 HBTs stopped with a time step too small during the ramp in one run of
* about thirty, and a rerun cannot help, because any ngspice error voids the
* run. A transient that stops early leaves the figures unprinted.
set failed = 0

* ---------------------------------------------------------------- search
* Closed-loop successive approximation with the rounding unit on. B is above
* A while the code is still too low, so the bit is kept. The code is kept in
* variables, because every run opens a new plot that hides earlier vectors.
set found = 0
foreach weight 32 16 8 4 2 1
  let trial = $found + $weight
  set trial = "$&trial"
  alter vcode dc = $trial
  tran 5n 30u
  if time[length(time) - 1] < 29.9e-6
    let failed = $failed + 1
    set failed = "$&failed"
  end
  let difference = v(xtop.b) - v(xtop.a)
  meas tran balance avg difference from=28u to=30u
  if balance > 0
    set found = $trial
  end
end

* ---------------------------------------------------------------- sweep
* Six points, 25 C apart. A parabolic VREF(T) sampled so misses its peak by
* at most 1/25 of its box.
alter vse dc = 0
alter vcode dc = $found
set vref_max = 0
set vref_min = 10
foreach celsius -40 -15 10 35 60 85
  option temp = $celsius
  tran 5n 30u
  if time[length(time) - 1] < 29.9e-6
    let failed = $failed + 1
    set failed = "$&failed"
  end
  meas tran vref_point avg v(vref) from=28u to=30u
  if vref_point > $vref_max
    set vref_max = "$&vref_point"
  end
  if vref_point < $vref_min
    set vref_min = "$&vref_point"
  end
end
let trim_code = $found
let vref_max = $vref_max
let vref_min = $vref_min
let tc_ppm = 1e6 * (vref_max - vref_min) / (0.5 * (vref_max + vref_min)) / 125
if $failed = 0
  print trim_code vref_max vref_min tc_ppm
else
  echo "Error: $failed transients stopped early"
end
.endc

.end
