* aldref-selfcal amplifier balance bench

* ============================================================================
* balance.sp    Open-loop and closed-loop balance of the error amplifier
* ============================================================================

.include ../../circuits/aldref_core.spice
.include ../../circuits/aldref_comp.spice

.param vdd  = 1.2
.param iref = 4u

vsup   vdd  0  dc {vdd}

* ---------------------------------------------------------------- core at the balanced current
xmg    vg  vg  vdd  vdd  sg13_lv_pmos  w=30u  l=30u
iref   vg  0   dc {iref}
xcore  vdd 0 vg a b qc vref ibias  aldref_core

* ---------------------------------------------------------------- amplifier, inputs at A
vdiff  inp  a  dc 0
xamp   vdd 0 vg inp a ibias n1 nd x vout
+      t0 t1 t2 t3 t4 t5 search shift 0 0  aldref_amp

* S_12 closed, and VOUT held at VG through an ammeter. The current in vam
* is zero where the whole loop would balance, and N1 equals ND where the
* search balances.
rs12   n1  x  1k
evg    vgcopy  0  vg  0  1
vam    vgcopy  vout  dc 0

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
vbh  sh  0  dc 0
rb0  s0  t0      1k
rb1  s1  t1      1k
rb2  s2  t2      1k
rb3  s3  t3      1k
rb4  s4  t4      1k
rb5  s5  t5      1k
rbs  ss  search  1k
rbh  sh  shift   1k

.control
let high = @vsup[dc]
set high = "$&high"

* ---------------------------------------------------------------- core current where A equals B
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
  let miss = abs($dnew * ($ihigh - $ilow) / ($dhigh - $dlow))
  let step = abs($inew - $ilast)
  set ilast = $inew
  if miss lt 5e-12 or step eq 0
    set done = 1
    break
  end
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

* ---------------------------------------------------------------- balance of each setting
* A setting is code * 100 + search * 10 + shift: final codes 32 and 31,
* and the search setting of the threshold between them. Each balance is
* found by regula falsi (Illinois) inside -1 to +1 mV. The stage-2 current
* grows exponentially with X, so a plain secant misses the closed balance.
foreach setting 3200 3100 3611
  let code = floor($setting / 100)
  let searchbit = floor(($setting - 100 * code) / 10)
  let shiftbit = $setting - 100 * code - 10 * searchbit
  foreach bit 0 1 2 3 4 5
    let level = $high * (floor(code / 2 ^ $bit) - 2 * floor(code / 2 ^ ($bit + 1)))
    alter vb$bit dc = $&level
  end
  let level = $high * searchbit
  alter vbs dc = $&level
  let level = $high * shiftbit
  alter vbh dc = $&level

  * 0 balances N1 against ND as the search does, 1 the stage-2 current
  foreach quantity 0 1
    set vlow = -1e-3
    set vhigh = 1e-3
    alter vdiff dc = $vlow
    op
    if $quantity = 0
      let error = v(n1) - v(nd)
    else
      let error = i(vam)
    end
    set elow = "$&error"
    alter vdiff dc = $vhigh
    op
    if $quantity = 0
      let error = v(n1) - v(nd)
    else
      let error = i(vam)
    end
    set ehigh = "$&error"
    let apart = $elow * $ehigh gt 0
    if apart
      echo "Error: no balance $quantity of setting $setting within 1 mV"
      quit 1
    end

    set side = 0
    set done = 0
    set vlast = $vlow
    repeat 30
      let vnew = $vlow - $elow * ($vhigh - $vlow) / ($ehigh - $elow)
      set vnew = "$&vnew"
      alter vdiff dc = $vnew
      op
      if $quantity = 0
        let error = v(n1) - v(nd)
      else
        let error = i(vam)
      end
      set enew = "$&error"
      let dn = v(n1) - v(nd)
      set dnnew = "$&dn"
      let width = abs($vhigh - $vlow)
      let step = abs($vnew - $vlast)
      set vlast = $vnew
      if width lt 1e-6 or step lt 5e-8
        set done = 1
        break
      end
      let below = $enew * $elow gt 0
      if below
        set vlow = $vnew
        set elow = $enew
        if $side = -1
          let half = $ehigh / 2
          set ehigh = "$&half"
        end
        set side = -1
      else
        set vhigh = $vnew
        set ehigh = $enew
        if $side = 1
          let half = $elow / 2
          set elow = "$&half"
        end
        set side = 1
      end
    end
    if $done = 0
      echo "Error: balance $quantity of setting $setting did not converge"
      quit 1
    end
    set value$quantity$setting = $vnew
    set nd$quantity$setting = $dnnew
  end
end

* ---------------------------------------------------------------- figures, in mV at the (+) input
let icore_ua = 1e6 * $ilast
let open32_mv = 1e3 * $value03200
let open31_mv = 1e3 * $value03100
let opensearch_mv = 1e3 * $value03611
let closed32_mv = 1e3 * $value13200
let closed31_mv = 1e3 * $value13100
let step_mv = closed31_mv - closed32_mv
let x_nd_mv = 1e3 * $nd13200
let map_mv = opensearch_mv - (open31_mv + open32_mv) / 2
let stage2_mv = closed32_mv - open32_mv
let static_mv = opensearch_mv - (closed31_mv + closed32_mv) / 2
print icore_ua open32_mv open31_mv opensearch_mv closed32_mv closed31_mv step_mv
print x_nd_mv map_mv stage2_mv static_mv
.endc

.end
