* aldref-selfcal amplifier trim bench

* ============================================================================
* amptrim.sp    Error amplifier alone, plain trim search
* ============================================================================

.include ../circuits/aldref_core.spice
.include ../circuits/aldref_comp.spice

.param vdd  = 1.2
.param iref = 4u

vsup   vdd  0  dc {vdd}

* ---------------------------------------------------------------- core at nominal current
* A 40/30 um diode sets VG from the bench's current, which the search below
* moves until A equals B, so the core sits where its own loop holds it.
xmg    vg  vg  vdd  vdd  sg13_lv_pmos  w=40u  l=30u
iref   vg  0   dc {iref}
xcore  vdd 0 vg a b qc vref ibias  aldref_core

* ---------------------------------------------------------------- amplifier, inputs shorted at A
vdiff  inp  a  dc 0
* The shift units stay on the tail and the unit gates follow their diode,
* because the plain search runs at the nominal current with no code map.
xamp   vdd 0 vg inp a ibias n1 nd x vout
+      t0 t1 t2 t3 t4 t5 search 0 0 0  aldref_amp

* S_12 closed, which gives X its DC level
rs12   n1  x  1k

* idle latch as the load of N1 and ND
xcomp  vdd 0 n1 nd strb comp  aldref_comp
vstrb  strb  0  dc 0

* ---------------------------------------------------------------- loads
xcload  vref  0  cap_cmim  w=36.5u  l=36.5u
xmload  0  vref  0  0  sg13_lv_nmos  w=10u  l=2u

* ---------------------------------------------------------------- code bits
vb0  s0  0  dc 0
vb1  s1  0  dc 0
vb2  s2  0  dc 0
vb3  s3  0  dc 0
vb4  s4  0  dc 0
vb5  s5  0  dc 0
vbs  ss  0  dc 0
rb0  s0  t0      1k
rb1  s1  t1      1k
rb2  s2  t2      1k
rb3  s3  t3      1k
rb4  s4  t4      1k
rb5  s5  t5      1k
rbs  ss  search  1k

.control
* Every op opens a new plot that hides earlier vectors, so the search state
* is kept in variables. A variable keeps six significant digits, which sets
* the resolution of both searches.
let high = @vsup[dc]
set high = "$&high"

* ---------------------------------------------------------------- nominal current
* Regula falsi (Illinois) on v(a) - v(b) inside a bracket that starts above
* 2 uA, because below it the core has a second balance with almost all of
* its current in the resistors. The bracket always holds the crossing, so
* the search never leaves it.
set ilow = 2.5e-6
set ihigh = 8e-6
alter iref dc = $ihigh
op
let diff = v(a) - v(b)
set dhigh = "$&diff"
alter iref dc = $ilow
op
let diff = v(a) - v(b)
set dlow = "$&diff"
let apart = $dlow * $dhigh gt 0
if apart
  echo "Error: A and B do not cross between 2.5 and 8 uA"
  quit 1
end

set side = 0
set done = 0
set ilast = $ilow
repeat 20
  let inew = $ilow - $dlow * ($ihigh - $ilow) / ($dhigh - $dlow)
  set inew = "$&inew"
  alter iref dc = $inew
  op
  let diff = v(a) - v(b)
  set dnew = "$&diff"

  * distance to the crossing, from the bracket's slope
  let miss = abs($dnew * ($ihigh - $ilow) / ($dhigh - $dlow))
  let step = abs($inew - $ilast)
  set ilast = $inew
  if miss lt 5e-12 or step eq 0
    set done = 1
    break
  end

  * Illinois step: the end kept twice in a row has its difference halved
  let below = $dnew * $dlow gt 0
  if below
    set ilow = $inew
    set dlow = $dnew
    if $side = -1
      let half = $dhigh / 2
      set dhigh = "$&half"
    end
    set side = -1
  else
    set ihigh = $inew
    set dhigh = $dnew
    if $side = 1
      let half = $dlow / 2
      set dlow = "$&half"
    end
    set side = 1
  end
end
if $done = 0
  echo "Error: the core current did not converge in 20 steps"
  quit 1
end
set icore = $inew
alter iref dc = $icore

* ---------------------------------------------------------------- plain search
* MSB first with the half-unit source on. A bit stays set while N1 is
* above ND, because the trial code is still low.
alter vbs dc = $high
set code = 0
foreach weight 32 16 8 4 2 1
  let trial = $code + $weight
  set trial = "$&trial"
  foreach bit 0 1 2 3 4 5
    let level = $high * (floor($trial / 2 ^ $bit) - 2 * floor($trial / 2 ^ ($bit + 1)))
    alter vb$bit dc = $&level
  end
  op
  if v(n1) gt v(nd)
    set code = $trial
  end
end

* ---------------------------------------------------------------- residual offset
* The found code with the half-unit source off, and the input difference
* that balances N1 against ND, by regula falsi (Illinois) on v(n1) - v(nd).
* The bits already hold the last trial, so they are set again from the code.
alter vbs dc = 0
foreach bit 0 1 2 3 4 5
  let level = $high * (floor($code / 2 ^ $bit) - 2 * floor($code / 2 ^ ($bit + 1)))
  alter vb$bit dc = $&level
end

set vlow = -5e-3
set vhigh = 5e-3
alter vdiff dc = $vlow
op
let diff = v(n1) - v(nd)
set dlow = "$&diff"
alter vdiff dc = $vhigh
op
let diff = v(n1) - v(nd)
set dhigh = "$&diff"
let apart = $dlow * $dhigh gt 0
if apart
  echo "Error: the residual offset lies outside 5 mV"
  quit 1
end

set side = 0
set done = 0
set vlast = $vlow
repeat 20
  let vnew = $vlow - $dlow * ($vhigh - $vlow) / ($dhigh - $dlow)
  set vnew = "$&vnew"
  alter vdiff dc = $vnew
  op
  let diff = v(n1) - v(nd)
  set dnew = "$&diff"

  let miss = abs($dnew * ($vhigh - $vlow) / ($dhigh - $dlow))
  let step = abs($vnew - $vlast)
  set vlast = $vnew
  if miss lt 2e-9 or step eq 0
    set done = 1
    break
  end

  * Illinois step: the end kept twice in a row has its difference halved
  let below = $dnew * $dlow gt 0
  if below
    set vlow = $vnew
    set dlow = $dnew
    if $side = -1
      let half = $dhigh / 2
      set dhigh = "$&half"
    end
    set side = -1
  else
    set vhigh = $vnew
    set dhigh = $dnew
    if $side = 1
      let half = $dlow / 2
      set dlow = "$&half"
    end
    set side = 1
  end
end
if $done = 0
  echo "Error: the residual offset did not converge in 20 steps"
  quit 1
end

let icore_ua = 1e6 * $icore
let trim_code = $code
let offset_mv = 1e3 * abs($vnew)
print icore_ua trim_code offset_mv
.endc

.end
