* aldref-selfcal temperature coefficient bench

* ============================================================================
* tempco.sp    Trim found at the corner temperature, then -40 to 85 C
* ============================================================================
* The deck runs through newton_op.py. Its power-up state is taken at code
* 32 with the search unit off, as in the sweep, and every operating point
* below is solved by Newton from the nodesets of that state. With the
* search unit on in the state, the first point of the sweep needed the
* transient fallback at tt.

.include static_top.spice

.param code   = 32
.param search = 0

vsup   vsrc  0    dc {vdd}
rsup   vsrc  vdd  1

xtop   vdd 0 vref ready comp t0 t1 t2 t3 t4 t5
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

* loop closed, rounding unit off as in the sweep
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

.control
* A failed op or sweep leaves a plot with short or empty vectors, and a let
* from an empty vector fails without stopping the script. Every count is
* therefore cleared before its analysis and checked after it, and a failure
* ends the run with exit code 1 and no figures. Vectors are made in the
* const plot first, so that a let in an analysis plot fills them and they
* outlive destroy.
set corner = $temp
let count      = 0
let points     = 0
let unbalance  = 0
let warm       = 0
let warm_temp  = 0
let warm_vbe   = 0
let cold       = 0
let cold_temp  = 0
let cold_vbe   = 0
save vref xtop.a xtop.b

* ---------------------------------------------------------------- search
* Closed-loop successive approximation with the rounding unit on. B is above
* A while the code is still too low, so the bit is kept.
let supply = @vsup[dc]
alter vse dc = $&supply
set found = 0
foreach weight 32 16 8 4 2 1
  let trial = $found + $weight
  set trial = "$&trial"
  alter vcode dc = $trial
  let count = 0
  op
  let count = length(v(xtop.b))
  if count < 1
    echo "Error: no operating point at code $trial"
    quit 1
  end
  let unbalance = v(xtop.b) - v(xtop.a)
  let level = v(vref)
  echo "trial $trial: B - A = $&unbalance V, VREF $&level V"
  if unbalance > 0
    set found = $trial
  end
  destroy all
end
echo "search: trim code $found"

* ---------------------------------------------------------------- sweep
* The code is held with the search unit off. Each sweep starts from an
* operating point at the corner temperature and steps by 1 C, so every
* point starts from its neighbour and the 5 C grid from -40 C lies on it.
* The first point starts from the nodesets of code 32. At another code
* Newton did not converge there at ss_cold (code 31), and the run then
* fails on the transient fallback. A sweep of one point is left out,
* because ngspice can't index a vector of length one, and the corner point
* is then taken from the other sweep.
alter vcode dc = $found
alter vse dc = 0

if $corner < 85
  let count = 0
  let points = 86 - $corner
  dc temp $corner 85 1
  let count = length(v(vref))
  if count < points
    echo "Error: the sweep from $corner C up to 85 C stopped after $&count of $&points points"
    quit 1
  end
  let warm = v(vref)
  let warm_temp = "temp-sweep"
  let warm_vbe = v(xtop.a)
  destroy all
end

if $corner > -40
  let count = 0
  let points = $corner + 41
  dc temp $corner -40 -1
  let count = length(v(vref))
  if count < points
    echo "Error: the sweep from $corner C down to -40 C stopped after $&count of $&points points"
    quit 1
  end
  let cold = v(vref)
  let cold_temp = "temp-sweep"
  let cold_vbe = v(xtop.a)
  destroy all
end

* ---------------------------------------------------------------- grid
* -40 to 85 C in 1 C steps
let celsius = vector(126) - 40
let vref_all = vector(126) * 0
let vbe_all = vector(126) * 0
let index = 0
while index < 126
  let step = celsius[index] - $corner
  if step >= 0 and $corner < 85
    let swept = warm_temp[step]
    let vref_all[index] = warm[step]
    let vbe_all[index] = warm_vbe[step]
  else
    let swept = cold_temp[-step]
    let vref_all[index] = cold[-step]
    let vbe_all[index] = cold_vbe[-step]
  end
  if abs(swept - celsius[index]) > 1e-6
    let expected = celsius[index]
    echo "Error: a sweep point lies at $&swept C where $&expected C was expected"
    quit 1
  end
  let index = index + 1
end

* ---------------------------------------------------------------- figures
* Q1 runs below the VBE of 0.65 V from which the kit validates npn13G2 at
* every point above about -30 C (0.43 V at 85 C), so these figures rest on
* the model outside its validated range. The log lists VBE every 5 C.
let grid_celsius = vector(26) * 5 - 40
let grid_vref = vector(26) * 0
let grid_vbe = vector(26) * 0
let index = 0
while index < 26
  let grid_vref[index] = vref_all[5 * index]
  let grid_vbe[index] = vbe_all[5 * index]
  let index = index + 1
end
print grid_celsius grid_vref grid_vbe

* The six points 25 C apart that the transient bench took, for comparison
let six = vector(6) * 0
let index = 0
while index < 6
  let six[index] = vref_all[25 * index]
  let index = index + 1
end

let trim_code = $found
let vref_max = vecmax(vref_all)
let vref_min = vecmin(vref_all)
let tc_ppm = 1e6 * (vref_max - vref_min) / (0.5 * (vref_max + vref_min)) / 125
let tc_ppm_six_point = 1e6 * (vecmax(six) - vecmin(six)) / (0.5 * (vecmax(six) + vecmin(six))) / 125
print trim_code vref_max vref_min tc_ppm tc_ppm_six_point
.endc

.end
