* aldref-selfcal temperature coefficient bench

* ============================================================================
* tempco.sp    Trim found at the corner temperature, then -40 to 85 C
* ============================================================================

.include static_top.spice

.param vdd     = 1.2
.param powered = 0
.param code    = 32
.param search  = 1

* held at VDD from the start once powered is set
vsup   vsrc  0    pwl(0 {powered * vdd} 10u {vdd})
rsup   vsrc  vdd  1

xtop   vdd 0 vref ready comp restart t0 t1 t2 t3 t4 t5
+      search shift hold short rst1 strobe ready_fsm  aldref_static

* ---------------------------------------------------------------- code
vcode  code  0  dc {code}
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
vse    sse  0  dc {search * vdd}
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

* ---------------------------------------------------------------- seeds
* Zero during the power-up, where every node starts near zero with VDD at
* 0 V. Only nets with the same name in the schematic and in the extracted
* amplifier are seeded.
.param seed1  = 0  seed2  = 0  seed3  = 0  seed4  = 0  seed5  = 0  seed6  = 0
.param seed7  = 0  seed8  = 0  seed9  = 0  seed10 = 0  seed11 = 0  seed12 = 0
.param seed13 = 0  seed14 = 0  seed15 = 0  seed16 = 0  seed17 = 0  seed18 = 0
.param seed19 = 0  seed20 = 0  seed21 = 0  seed22 = 0  seed23 = 0  seed24 = 0
.param seed25 = 0  seed26 = 0  seed27 = 0  seed28 = 0  seed29 = 0  seed30 = 0
.param seed31 = 0  seed32 = 0  seed33 = 0  seed34 = 0  seed35 = 0  seed36 = 0
.param seed37 = 0  seed38 = 0  seed39 = 0  seed40 = 0  seed41 = 0  seed42 = 0
.param seed43 = 0  seed44 = 0  seed45 = 0  seed46 = 0  seed47 = 0  seed48 = 0
.param seed49 = 0  seed50 = 0  seed51 = 0  seed52 = 0  seed53 = 0  seed54 = 0

* core and loop
.ic v(vref)              = {seed1}
.ic v(xtop.vg)           = {seed2}
.ic v(xtop.a)            = {seed3}
.ic v(xtop.b)            = {seed4}
.ic v(xtop.qc)           = {seed5}
.ic v(xtop.ibias)        = {seed6}
.ic v(xtop.inp)          = {seed7}
.ic v(xtop.x)            = {seed8}
.ic v(xtop.vout)         = {seed9}
.ic v(xtop.n1)           = {seed10}
.ic v(xtop.nd)           = {seed11}
.ic v(xtop.sinkoff)      = {seed12}

* amplifier
.ic v(xtop.xamp.nbm)     = {seed13}
.ic v(xtop.xamp.ntm)     = {seed14}
.ic v(xtop.xamp.tail)    = {seed15}
.ic v(xtop.xamp.nfm)     = {seed16}
.ic v(xtop.xamp.idac)    = {seed17}
.ic v(xtop.xamp.nsr)     = {seed18}
.ic v(xtop.xamp.nsrs)    = {seed19}
.ic v(xtop.xamp.nsdm)    = {seed20}
.ic v(xtop.xamp.n7m)     = {seed21}
.ic v(xtop.xamp.p1)      = {seed22}
.ic v(xtop.xamp.p2)      = {seed23}
.ic v(xtop.xamp.s1)      = {seed24}
.ic v(xtop.xamp.s2)      = {seed25}
.ic v(xtop.xamp.nz)      = {seed26}
.ic v(xtop.xamp.xdac_ug) = {seed27}

* start-up
.ic v(xtop.xsu.pd)       = {seed28}
.ic v(xtop.xsu.sn)       = {seed29}
.ic v(xtop.xsu.lc)       = {seed30}
.ic v(xtop.xsu.lum)      = {seed31}
.ic v(xtop.xsu.nr)       = {seed32}
.ic v(xtop.xsu.inj)      = {seed33}
.ic v(xtop.xsu.injb)     = {seed34}
.ic v(xtop.xsu.rs)       = {seed35}
.ic v(xtop.xsu.lv)       = {seed36}
.ic v(xtop.xsu.rlm)      = {seed37}
.ic v(xtop.xsu.lvb)      = {seed38}
.ic v(xtop.xsu.plb)      = {seed39}
.ic v(xtop.xsu.plm)      = {seed40}
.ic v(xtop.xsu.pull)     = {seed41}
.ic v(xtop.xsu.pdm)      = {seed42}

* switches and latch
.ic v(xtop.xsw.holdb)    = {seed43}
.ic v(xtop.xsw.shortb)   = {seed44}
.ic v(xtop.xsw.rstdb)    = {seed45}
.ic v(xtop.xcomp.tail)   = {seed46}
.ic v(xtop.xcomp.dp)     = {seed47}
.ic v(xtop.xcomp.dn)     = {seed48}
.ic v(xtop.xcomp.xp)     = {seed49}
.ic v(xtop.xcomp.xn)     = {seed50}
.ic v(xtop.xcomp.sp)     = {seed51}
.ic v(xtop.xcomp.rn)     = {seed52}
.ic v(xtop.xcomp.q)      = {seed53}
.ic v(xtop.xcomp.qb)     = {seed54}

.control
* One power-up transient holds the whole search. It pauses at the end of
* each trial, takes the next code by alter and resumes, so only the first
* trial pays for the ramp. Each temperature point then starts from an
* operating point with the seeded nets held, runs without a ramp and is
* read once VREF holds. A power-up at every point stopped once in about
* thirty runs with a time step too small in the Q1 HBTs. A transient that
* stops early leaves the figures unprinted.
set seeds = ( vref xtop.vg xtop.a xtop.b xtop.qc xtop.ibias xtop.inp xtop.x xtop.vout xtop.n1 xtop.nd xtop.sinkoff )
set seeds = ( $seeds xtop.xamp.nbm xtop.xamp.ntm xtop.xamp.tail xtop.xamp.nfm xtop.xamp.idac xtop.xamp.nsr xtop.xamp.nsrs )
set seeds = ( $seeds xtop.xamp.nsdm xtop.xamp.n7m xtop.xamp.p1 xtop.xamp.p2 xtop.xamp.s1 xtop.xamp.s2 xtop.xamp.nz xtop.xamp.xdac_ug )
set seeds = ( $seeds xtop.xsu.pd xtop.xsu.sn xtop.xsu.lc xtop.xsu.lum xtop.xsu.nr xtop.xsu.inj xtop.xsu.injb xtop.xsu.rs )
set seeds = ( $seeds xtop.xsu.lv xtop.xsu.rlm xtop.xsu.lvb xtop.xsu.plb xtop.xsu.plm xtop.xsu.pull xtop.xsu.pdm )
set seeds = ( $seeds xtop.xsw.holdb xtop.xsw.shortb xtop.xsw.rstdb xtop.xcomp.tail xtop.xcomp.dp xtop.xcomp.dn )
set seeds = ( $seeds xtop.xcomp.xp xtop.xcomp.xn xtop.xcomp.sp xtop.xcomp.rn xtop.xcomp.q xtop.xcomp.qb )
set corner = $temp
set failed = 0

* ---------------------------------------------------------------- spans
* The search prints points 5 ns apart and, as in the powerup bench, lets
* the internal step grow to 20 ns, which gave the same codes and figures
* in about half the time (runs/bench_step). A point has no ramp and its
* VREF only settles, so it also runs at up to 20 ns. A point is read every
* 1 us from 6 us on and is taken once its last three 1 us means of VREF
* lie within 3 uV. Two means 5 uV apart at 4 us still left VREF 24 uV
* short at ss_cold, -40 C.
setplot const
let ramp       = 30e-6
let trial_span = 5e-6
let window     = 1e-6
let settle     = 6e-6
let point_max  = 24e-6
let hold_band  = 3e-6
let point_step = 20e-9

* ---------------------------------------------------------------- end states
let home   = vector(54)
let state0 = vector(54)
let state1 = vector(54)
let state2 = vector(54)
let state3 = vector(54)
let state4 = vector(54)
let state5 = vector(54)
let done   = vector(6) * 0

* ---------------------------------------------------------------- search
* Closed-loop successive approximation with the rounding unit on. B is above
* A while the code is still too low, so the bit is kept.
save $seeds
let finish = ramp
stop when time = $&finish
let span = ramp + 5 * trial_span
tran 5n $&span 0 $&point_step
set found = 0
foreach weight 32 16 8 4 2 1
  let trial = $found + $weight
  set trial = "$&trial"
  if $weight < 32
    if $failed = 0
      let finish = finish + trial_span
      alter vcode dc = $trial
      if $weight > 1
        stop when time = $&finish
      end
      resume
    end
  end
  if time[length(time) - 1] < finish - 1e-9
    let failed = $failed + 1
    set failed = "$&failed"
  end
  let from = finish - window
  meas tran level_a avg v(xtop.a) from=$&from to=$&finish
  meas tran level_b avg v(xtop.b) from=$&from to=$&finish
  if level_b > level_a
    set found = $trial
  end
end

* end state
let row = vector(54)
let last = length(time) - 1
let index = 0
foreach node $seeds
  let row[index] = v($node)[last]
  let index = index + 1
end
let const.home = row
delete all

* ---------------------------------------------------------------- sweep
* Six points, 25 C apart. A parabolic VREF(T) sampled so misses its peak by
* at most 1/25 of its box. The walk goes up from the corner temperature and
* then down.
set walk = ( )
foreach celsius -40 -15 10 35 60 85
  if $celsius >= $corner
    set walk = ( $walk $celsius )
  end
end
foreach celsius 85 60 35 10 -15 -40
  if $celsius < $corner
    set walk = ( $walk $celsius )
  end
end

set vref_max = 0
set vref_min = 10
foreach celsius $walk
  let slot = ($celsius + 40) / 25
  set slot = "$&slot"

  * Seeds are extrapolated from the two nearest points already run, or
  * from the search's end state and the nearest point. A seed held at the
  * neighbour's state left VREF 58 uV short after 8 us at tt.
  set near = -1
  set far = -1
  let near_distance = 1000
  let far_distance = 1000
  foreach other 0 1 2 3 4 5
    if const.done[$other] > 0.5
      let distance = abs($other - $slot)
      if distance < near_distance
        set far = $near
        let far_distance = near_distance
        set near = $other
        let near_distance = distance
      else
        if distance < far_distance
          set far = $other
          let far_distance = distance
        end
      end
    end
  end
  if $near < 0
    let seed = const.home
  else
    if $far < 0
      let distance = abs(25 * $near - 40 - ($corner))
      if distance > 0.5
        let ratio = ($celsius - 25 * $near + 40) / (25 * $near - 40 - ($corner))
        let seed = const.state$near + (const.state$near - const.home) * ratio
      else
        let seed = const.state$near
      end
    else
      let ratio = ($slot - $near) / ($near - $far)
      let seed = const.state$near + (const.state$near - const.state$far) * ratio
    end
  end

  * seeds
  let index = 0
  foreach node $seeds
    let value = seed[index]
    let index = index + 1
    alterparam seed$&index = $&value
  end
  alterparam powered = 1
  alterparam code = $found
  alterparam search = 0
  reset

  * reset reads .temp again, so the point's temperature is set after it
  option temp = $celsius
  save $seeds

  * run until VREF holds
  let finish = settle
  while finish < point_max - 1e-9
    stop when time = $&finish
    let finish = finish + window
  end
  let finish = settle
  set moving = 1
  tran 5n $&point_max 0 $&point_step
  while $moving = 1
    if time[length(time) - 1] < finish - 1e-9
      let failed = $failed + 1
      set failed = "$&failed"
      set moving = 0
    else
      let from = finish - 3 * window
      let to = finish - 2 * window
      meas tran vref_first avg v(vref) from=$&from to=$&to
      let from = finish - 2 * window
      let to = finish - window
      meas tran vref_early avg v(vref) from=$&from to=$&to
      meas tran vref_point avg v(vref) from=$&to to=$&finish
      echo "point $celsius C at $&finish s: $&vref_first $&vref_early $&vref_point"
      let spread = max(abs(vref_point - vref_early), abs(vref_point - vref_first))
      let spread = max(spread, abs(vref_early - vref_first))
      if spread < hold_band
        set moving = 0
      else
        if finish > point_max - 1e-9
          let failed = $failed + 1
          set failed = "$&failed"
          set moving = 0
        else
          let finish = finish + window
          resume
        end
      end
    end
  end
  delete all

  * end state
  let row = vector(54)
  let last = length(time) - 1
  let index = 0
  foreach node $seeds
    let row[index] = v($node)[last]
    let index = index + 1
  end
  let const.state$slot = row
  let const.done[$slot] = 1
  let vbe = row[2]
  echo "Q1 VBE at $celsius C: $&vbe V"
  let input_offset = row[3] - row[2]
  echo "B - A at $celsius C: $&input_offset V"
  if vref_point > $vref_max
    set vref_max = "$&vref_point"
  end
  if vref_point < $vref_min
    set vref_min = "$&vref_point"
  end
end

* ---------------------------------------------------------------- figures
* Q1 runs below the VBE of 0.65 V from which the kit validates npn13G2 at
* every point above about -30 C (0.43 V at 85 C), so these figures rest on
* the model outside its validated range. The log lists VBE at each point,
* and B - A, the amplifier's input offset left at the held code.
let trim_code = $found
let vref_max = $vref_max
let vref_min = $vref_min
let tc_ppm = 1e6 * (vref_max - vref_min) / (0.5 * (vref_max + vref_min)) / 125
if $failed = 0
  print trim_code vref_max vref_min tc_ppm
else
  echo "Error: $failed points stopped early or did not settle"
end
.endc

.end
