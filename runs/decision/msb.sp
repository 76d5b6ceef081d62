* aldref-selfcal first search decision bench

* ============================================================================
* msb.sp    Power-up to the first search decision with a forced offset
* ============================================================================

.include ../../circuits/aldref_cal.spice

.param vdd    = 1.2
.param tramp  = 10u
.param trst   = 10u
.param tclk   = 1u
.param vos    = 0

* ---------------------------------------------------------------- supply
vsup   vsrc  0    pwl(0 0 {tramp} {vdd})
rsup   vsrc  vdd  1

* ---------------------------------------------------------------- clock and reset
vclk   clk    0  pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
vrst   rst_n  0  pwl(0 0 {trst} 0 {trst+2n} {vdd})

* ---------------------------------------------------------------- reference
* aldref_top wired out here, so that the forced offset vos can sit in
* series with the amplifier's (+) input
xcore  vdd 0 vg a b qc vref ibias  aldref_core
xsu    vdd 0 vg x qc hold sinkoff  aldref_startup
vforce inpf  inp  dc {vos}
xamp   vdd 0 vg inpf a ibias n1 nd x vout
+      trim0 trim1 trim2 trim3 trim4 trim5 search shift hold sinkoff  aldref_amp
xsw    vdd 0 vg vout n1 x nd a b inp hold short rst1  aldref_calsw
xcomp  vdd 0 n1 x strobe comp_raw  aldref_comp
xio    vdd 0
+      t0 t1 t2 t3 t4 t5 search_in shift_in hold_in short_in rst1_in strobe_in ready_fsm comp_raw
+      trim0 trim1 trim2 trim3 trim4 trim5
+      search shift hold short rst1 strobe ready comp  aldref_digio

xfsm   vdd 0 clk rst_n comp t0 t1 t2 t3 t4 t5
+      search_in shift_in hold_in short_in rst1_in strobe_in ready_fsm  aldref_cal

* ---------------------------------------------------------------- loads
xcload  vref  0     cap_cmim      w=36.5u  l=36.5u
xmload  0     vref  0  0  sg13_lv_nmos  w=10u  l=2u
cready  ready 0     20f

.options klu

.control
save v(a) v(b) v(n1) v(nd) v(x) v(inp) v(inpf) v(rst1) v(strobe) v(comp) v(comp_raw)
+    v(hold) v(vdd) v(xcomp.pp) v(xcomp.pn)
set xtrtol = 7
tran 5n 22.7u 0 20n uic

let half = v(vdd)[length(v(vdd))-1] / 2

* ---------------------------------------------------------------- closed loop before the sample
meas tran tsample when v(hold)=half rise=1
let before_from = tsample - 1u
let before_to = tsample - 0.1u
let diff = v(a) - v(b)
* N1 against the latch's other input, the held X
let n1nd = v(n1) - v(x)
let xnd = v(x) - v(nd)
meas tran diff_before avg diff from=$&before_from to=$&before_to
meas tran x_nd avg xnd from=$&before_from to=$&before_to
let diff_before_mv = 1e3 * diff_before
let x_nd_mv = 1e3 * x_nd

* ---------------------------------------------------------------- first trial
meas tran trelease when v(rst1)=half fall=1 td=$&tsample
meas tran tstrobe when v(strobe)=half rise=1 td=$&trelease
let pre_release = trelease - 10n
let post_release = trelease + 20n
let pre_strobe = tstrobe - 2n
let read_at = tstrobe + 0.4u
meas tran n1nd_pre find n1nd at=$&pre_release
meas tran n1nd_post find n1nd at=$&post_release
meas tran n1nd_strobe find n1nd at=$&pre_strobe
meas tran comp_read find v(comp) at=$&read_at
let release_mv = 1e3 * (n1nd_post - n1nd_pre)
let strobe_mv = 1e3 * n1nd_strobe
let keep = comp_read gt half
let vos_mv = 1e3 * @vforce[dc]

print vos_mv diff_before_mv x_nd_mv release_mv strobe_mv keep
wrdata trial.txt v(n1) v(nd) v(x) v(inp) v(a) v(rst1) v(strobe) v(comp_raw) v(xcomp.pp) v(xcomp.pn)
.endc

.end
