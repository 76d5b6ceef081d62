* aldref-selfcal trim sweep bench

* ============================================================================
* trim_sweep.sp    Written by gen_deck.py: trim stepped across balance both ways
* ============================================================================

.include ../../circuits/aldref_top.spice

.param vdd   = 1.2
.param tramp = 10u

* ---------------------------------------------------------------- supply
vsup   vsrc  0    pwl(0 0 {tramp} {vdd})
rsup   vsrc  vdd  1

* ---------------------------------------------------------------- reference
xtop   vdd 0 vref ready comp restart t0 t1 t2 t3 t4 t5
+      search hold short rst1 strobe ready_in  aldref_top

* ---------------------------------------------------------------- loads
xcload  vref  0     cap_cmim      w=36.5u  l=36.5u
xmload  0     vref  0  0  sg13_lv_nmos  w=10u  l=2u
cready  ready 0     20f

* ---------------------------------------------------------------- sequence
vhold    shold      0  pwl(0 0  14.5u 0 14.502u {vdd})
rhold    shold      hold  1k
vshort   sshort     0  pwl(0 0  15.5u 0 15.502u {vdd})
rshort   sshort     short  1k
vsearch  ssearch    0  pwl(0 0  15.5u 0 15.502u {vdd})
rsearch  ssearch    search  1k
vrst1    srst1      0  pwl(
+      0 0  14.5u 0 14.502u {vdd}  17.5u {vdd} 17.502u 0  18.5u 0 18.502u {vdd}
+      19.5u {vdd} 19.502u 0  20.5u 0 20.502u {vdd}  21.5u {vdd} 21.502u 0  22.5u 0 22.502u {vdd}
+      23.5u {vdd} 23.502u 0  24.5u 0 24.502u {vdd}  25.5u {vdd} 25.502u 0  26.5u 0 26.502u {vdd}
+      27.5u {vdd} 27.502u 0  28.5u 0 28.502u {vdd}  29.5u {vdd} 29.502u 0  30.5u 0 30.502u {vdd}
+      31.5u {vdd} 31.502u 0  32.5u 0 32.502u {vdd}  33.5u {vdd} 33.502u 0  34.5u 0 34.502u {vdd}
+      35.5u {vdd} 35.502u 0  36.5u 0 36.502u {vdd}  37.5u {vdd} 37.502u 0  38.5u 0 38.502u {vdd}
+      39.5u {vdd} 39.502u 0  40.5u 0 40.502u {vdd}  41.5u {vdd} 41.502u 0  42.5u 0 42.502u {vdd}
+      43.5u {vdd} 43.502u 0  44.5u 0 44.502u {vdd}  45.5u {vdd} 45.502u 0  46.5u 0 46.502u {vdd}
+      47.5u {vdd} 47.502u 0  48.5u 0 48.502u {vdd}  49.5u {vdd} 49.502u 0  50.5u 0 50.502u {vdd}
+      51.5u {vdd} 51.502u 0  52.5u 0 52.502u {vdd}  53.5u {vdd} 53.502u 0  54.5u 0 54.502u {vdd}
+      55.5u {vdd} 55.502u 0  56.5u 0 56.502u {vdd}  57.5u {vdd} 57.502u 0  58.5u 0 58.502u {vdd}
+      59.5u {vdd} 59.502u 0  60.5u 0 60.502u {vdd}  61.5u {vdd} 61.502u 0  62.5u 0 62.502u {vdd}
+      63.5u {vdd} 63.502u 0  64.5u 0 64.502u {vdd}  65.5u {vdd} 65.502u 0  66.5u 0 66.502u {vdd}
+      67.5u {vdd} 67.502u 0  68.5u 0 68.502u {vdd}  69.5u {vdd} 69.502u 0  70.5u 0 70.502u {vdd}
+      71.5u {vdd} 71.502u 0  72.5u 0 72.502u {vdd}  73.5u {vdd} 73.502u 0  74.5u 0 74.502u {vdd}
+      75.5u {vdd} 75.502u 0  76.5u 0 76.502u {vdd}  77.5u {vdd} 77.502u 0  78.5u 0 78.502u {vdd}
+      79.5u {vdd} 79.502u 0  80.5u 0 80.502u {vdd}  81.5u {vdd} 81.502u 0  82.5u 0 82.502u {vdd}
+      83.5u {vdd} 83.502u 0  84.5u 0 84.502u {vdd}  85.5u {vdd} 85.502u 0  86.5u 0 86.502u {vdd}
+      87.5u {vdd} 87.502u 0  88.5u 0 88.502u {vdd}  89.5u {vdd} 89.502u 0  90.5u 0 90.502u {vdd}
+      91.5u {vdd} 91.502u 0  92.5u 0 92.502u {vdd}  93.5u {vdd} 93.502u 0  94.5u 0 94.502u {vdd}
+      95.5u {vdd} 95.502u 0  96.5u 0 96.502u {vdd}  97.5u {vdd} 97.502u 0  98.5u 0 98.502u {vdd}
+      99.5u {vdd} 99.502u 0  100.5u 0 100.502u {vdd}  101.5u {vdd} 101.502u 0  102.5u 0 102.502u {vdd}
+      103.5u {vdd} 103.502u 0  104.5u 0 104.502u {vdd}  105.5u {vdd} 105.502u 0  106.5u 0 106.502u {vdd}
+      107.5u {vdd} 107.502u 0  108.5u 0 108.502u {vdd}  109.5u {vdd} 109.502u 0  110.5u 0 110.502u {vdd}
+      111.5u {vdd} 111.502u 0  112.5u 0 112.502u {vdd}  113.5u {vdd} 113.502u 0  114.5u 0 114.502u {vdd}
+      115.5u {vdd} 115.502u 0)
rrst1    srst1      rst1  1k
vstrobe  sstrobe    0  pwl(
+      0 0  18u 0 18.002u {vdd}  19u {vdd} 19.002u 0  20u 0 20.002u {vdd}
+      21u {vdd} 21.002u 0  22u 0 22.002u {vdd}  23u {vdd} 23.002u 0  24u 0 24.002u {vdd}
+      25u {vdd} 25.002u 0  26u 0 26.002u {vdd}  27u {vdd} 27.002u 0  28u 0 28.002u {vdd}
+      29u {vdd} 29.002u 0  30u 0 30.002u {vdd}  31u {vdd} 31.002u 0  32u 0 32.002u {vdd}
+      33u {vdd} 33.002u 0  34u 0 34.002u {vdd}  35u {vdd} 35.002u 0  36u 0 36.002u {vdd}
+      37u {vdd} 37.002u 0  38u 0 38.002u {vdd}  39u {vdd} 39.002u 0  40u 0 40.002u {vdd}
+      41u {vdd} 41.002u 0  42u 0 42.002u {vdd}  43u {vdd} 43.002u 0  44u 0 44.002u {vdd}
+      45u {vdd} 45.002u 0  46u 0 46.002u {vdd}  47u {vdd} 47.002u 0  48u 0 48.002u {vdd}
+      49u {vdd} 49.002u 0  50u 0 50.002u {vdd}  51u {vdd} 51.002u 0  52u 0 52.002u {vdd}
+      53u {vdd} 53.002u 0  54u 0 54.002u {vdd}  55u {vdd} 55.002u 0  56u 0 56.002u {vdd}
+      57u {vdd} 57.002u 0  58u 0 58.002u {vdd}  59u {vdd} 59.002u 0  60u 0 60.002u {vdd}
+      61u {vdd} 61.002u 0  62u 0 62.002u {vdd}  63u {vdd} 63.002u 0  64u 0 64.002u {vdd}
+      65u {vdd} 65.002u 0  66u 0 66.002u {vdd}  67u {vdd} 67.002u 0  68u 0 68.002u {vdd}
+      69u {vdd} 69.002u 0  70u 0 70.002u {vdd}  71u {vdd} 71.002u 0  72u 0 72.002u {vdd}
+      73u {vdd} 73.002u 0  74u 0 74.002u {vdd}  75u {vdd} 75.002u 0  76u 0 76.002u {vdd}
+      77u {vdd} 77.002u 0  78u 0 78.002u {vdd}  79u {vdd} 79.002u 0  80u 0 80.002u {vdd}
+      81u {vdd} 81.002u 0  82u 0 82.002u {vdd}  83u {vdd} 83.002u 0  84u 0 84.002u {vdd}
+      85u {vdd} 85.002u 0  86u 0 86.002u {vdd}  87u {vdd} 87.002u 0  88u 0 88.002u {vdd}
+      89u {vdd} 89.002u 0  90u 0 90.002u {vdd}  91u {vdd} 91.002u 0  92u 0 92.002u {vdd}
+      93u {vdd} 93.002u 0  94u 0 94.002u {vdd}  95u {vdd} 95.002u 0  96u 0 96.002u {vdd}
+      97u {vdd} 97.002u 0  98u 0 98.002u {vdd}  99u {vdd} 99.002u 0  100u 0 100.002u {vdd}
+      101u {vdd} 101.002u 0  102u 0 102.002u {vdd}  103u {vdd} 103.002u 0  104u 0 104.002u {vdd}
+      105u {vdd} 105.002u 0  106u 0 106.002u {vdd}  107u {vdd} 107.002u 0  108u 0 108.002u {vdd}
+      109u {vdd} 109.002u 0  110u 0 110.002u {vdd}  111u {vdd} 111.002u 0  112u 0 112.002u {vdd}
+      113u {vdd} 113.002u 0  114u 0 114.002u {vdd}  115u {vdd} 115.002u 0  116u 0 116.002u {vdd}
+      117u {vdd} 117.002u 0)
rstrobe  sstrobe    strobe  1k
vready   sready_in  0  dc 0
rready   sready_in  ready_in  1k

* ---------------------------------------------------------------- code
* Each trial's code goes in with its reset cycle, as the FSM sets it. The
* first one waits until 16.5 us so that the step from 32 stays clear of
* the hold edge.
vt0      st0        0  pwl(
+      0 0  18.5u 0 18.502u {vdd}  20.5u {vdd} 20.502u 0  22.5u 0 22.502u {vdd}
+      24.5u {vdd} 24.502u 0  26.5u 0 26.502u {vdd}  28.5u {vdd} 28.502u 0  30.5u 0 30.502u {vdd}
+      32.5u {vdd} 32.502u 0  34.5u 0 34.502u {vdd}  36.5u {vdd} 36.502u 0  38.5u 0 38.502u {vdd}
+      40.5u {vdd} 40.502u 0  42.5u 0 42.502u {vdd}  44.5u {vdd} 44.502u 0  46.5u 0 46.502u {vdd}
+      48.5u {vdd} 48.502u 0  50.5u 0 50.502u {vdd}  52.5u {vdd} 52.502u 0  54.5u 0 54.502u {vdd}
+      56.5u {vdd} 56.502u 0  58.5u 0 58.502u {vdd}  60.5u {vdd} 60.502u 0  62.5u 0 62.502u {vdd}
+      64.5u {vdd} 64.502u 0  68.5u 0 68.502u {vdd}  70.5u {vdd} 70.502u 0  72.5u 0 72.502u {vdd}
+      74.5u {vdd} 74.502u 0  76.5u 0 76.502u {vdd}  78.5u {vdd} 78.502u 0  80.5u 0 80.502u {vdd}
+      82.5u {vdd} 82.502u 0  84.5u 0 84.502u {vdd}  86.5u {vdd} 86.502u 0  88.5u 0 88.502u {vdd}
+      90.5u {vdd} 90.502u 0  92.5u 0 92.502u {vdd}  94.5u {vdd} 94.502u 0  96.5u 0 96.502u {vdd}
+      98.5u {vdd} 98.502u 0  100.5u 0 100.502u {vdd}  102.5u {vdd} 102.502u 0  104.5u 0 104.502u {vdd}
+      106.5u {vdd} 106.502u 0  108.5u 0 108.502u {vdd}  110.5u {vdd} 110.502u 0  112.5u 0 112.502u {vdd}
+      114.5u {vdd} 114.502u 0)
rt0      st0        t0  1k
vt1      st1        0  pwl(
+      0 0  20.5u 0 20.502u {vdd}  24.5u {vdd} 24.502u 0  28.5u 0 28.502u {vdd}
+      32.5u {vdd} 32.502u 0  36.5u 0 36.502u {vdd}  40.5u {vdd} 40.502u 0  44.5u 0 44.502u {vdd}
+      48.5u {vdd} 48.502u 0  52.5u 0 52.502u {vdd}  56.5u {vdd} 56.502u 0  60.5u 0 60.502u {vdd}
+      64.5u {vdd} 64.502u 0  68.5u 0 68.502u {vdd}  72.5u {vdd} 72.502u 0  76.5u 0 76.502u {vdd}
+      80.5u {vdd} 80.502u 0  84.5u 0 84.502u {vdd}  88.5u {vdd} 88.502u 0  92.5u 0 92.502u {vdd}
+      96.5u {vdd} 96.502u 0  100.5u 0 100.502u {vdd}  104.5u {vdd} 104.502u 0  108.5u 0 108.502u {vdd}
+      112.5u {vdd} 112.502u 0)
rt1      st1        t1  1k
vt2      st2        0  pwl(
+      0 0  16.5u 0 16.502u {vdd}  24.5u {vdd} 24.502u 0  32.5u 0 32.502u {vdd}
+      40.5u {vdd} 40.502u 0  48.5u 0 48.502u {vdd}  56.5u {vdd} 56.502u 0  64.5u 0 64.502u {vdd}
+      68.5u {vdd} 68.502u 0  76.5u 0 76.502u {vdd}  84.5u {vdd} 84.502u 0  92.5u 0 92.502u {vdd}
+      100.5u {vdd} 100.502u 0  108.5u 0 108.502u {vdd})
rt2      st2        t2  1k
vt3      st3        0  pwl(
+      0 0  24.5u 0 24.502u {vdd}  40.5u {vdd} 40.502u 0  56.5u 0 56.502u {vdd}
+      76.5u {vdd} 76.502u 0  92.5u 0 92.502u {vdd}  108.5u {vdd} 108.502u 0)
rt3      st3        t3  1k
vt4      st4        0  pwl(0 0  16.5u 0 16.502u {vdd}  40.5u {vdd} 40.502u 0  92.5u 0 92.502u {vdd})
rt4      st4        t4  1k
vt5      st5        0  pwl(0 {vdd}  16.5u {vdd} 16.502u 0  40.5u 0 40.502u {vdd}  92.5u {vdd} 92.502u 0)
rt5      st5        t5  1k

.control
save v(xtop.n1) v(xtop.nd) v(comp) v(vdd) v(xtop.vg) v(xtop.a)
tran 5n 116.5u

* ---------------------------------------------------------------- samples
let difference = v(xtop.n1) - v(xtop.nd)
let decision   = v(comp)
let supply     = v(vdd)
let held       = v(xtop.vg)
let common     = v(xtop.a)
linearize difference decision supply held common

compose codes values 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 44 43 42 41 40 39 38 37 36 35 34 33 32 31 30 29 28 27 26 25 24 23 22 21 20
let trials       = length(codes)
let passes       = trials / 2
let half         = supply[length(supply) - 1] / 2
let step_mv      = vector(trials)
let step_comp    = vector(trials)
let step_sign    = vector(trials)
let reset_mv_max = 0

let n = 0
while n < trials
  let at_reset    = 17.495u + 2u * n
  let at_decision = 17.995u + 2u * n
  let at_read     = 18.495u + 2u * n
  let row_reset   = 1e3 * difference[floor(at_reset / 5n + 0.5)]
  let row_mv      = 1e3 * difference[floor(at_decision / 5n + 0.5)]
  let row_comp    = decision[floor(at_read / 5n + 0.5)] gt half
  let row_code    = codes[n]
  let step_mv[n]   = row_mv
  let step_comp[n] = row_comp
  let step_sign[n] = row_mv gt 0
  let reset_mv_max = max(reset_mv_max, abs(row_reset))
  if n lt passes
    echo "step up   $&row_code $&row_mv $&row_comp $&row_reset"
  else
    echo "step down $&row_code $&row_mv $&row_comp $&row_reset"
  end
  let n = n + 1
end

* ---------------------------------------------------------------- flips
* A flip code is the lowest code decided high (COMP low) at the pass's first
* change, so the same code both ways means no memory between trials.
let flip_up_code        = -1
let flip_down_code      = -1
let sign_flip_up_code   = -1
let sign_flip_down_code = -1
let flip_up_mv          = 0
let flip_down_mv        = 0
let changes_up          = 0
let changes_down        = 0
let n = 1
while n < trials
  if n ne passes
    if step_comp[n] ne step_comp[n - 1]
      if n lt passes
        let changes_up = changes_up + 1
        if flip_up_code lt 0
          let flip_up_code = codes[n]
          let flip_up_mv   = step_mv[n]
        end
      else
        let changes_down = changes_down + 1
        if flip_down_code lt 0
          let flip_down_code = codes[n - 1]
          let flip_down_mv   = step_mv[n - 1]
        end
      end
    end
    if step_sign[n] ne step_sign[n - 1]
      if n lt passes
        if sign_flip_up_code lt 0
          let sign_flip_up_code = codes[n]
        end
      else
        if sign_flip_down_code lt 0
          let sign_flip_down_code = codes[n - 1]
        end
      end
    end
  end
  let n = n + 1
end

* ---------------------------------------------------------------- agreement
let comp_sign_mismatches = 0
let up_down_mv_max       = 0
let n = 0
while n < trials
  let comp_sign_mismatches = comp_sign_mismatches + (step_comp[n] ne step_sign[n])
  if n lt passes
    let up_down_mv_max = max(up_down_mv_max, abs(step_mv[n] - step_mv[trials - 1 - n]))
  end
  let n = n + 1
end

* ---------------------------------------------------------------- drift
let first_at     = floor(17.995u / 5n + 0.5)
let last_at      = floor((17.995u + 2u * (trials - 1)) / 5n + 0.5)
let vg_drift_mv  = 1e3 * (held[last_at] - held[first_at])
let a_drift_mv   = 1e3 * (common[last_at] - common[first_at])

print flip_up_code flip_down_code flip_up_mv flip_down_mv
print sign_flip_up_code sign_flip_down_code changes_up changes_down
print comp_sign_mismatches up_down_mv_max reset_mv_max vg_drift_mv a_drift_mv
.endc

.end
