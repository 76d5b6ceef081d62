* aldref-selfcal loop stability bench

* ============================================================================
* loop.sp    Bandgap loop gain by two-run injection at S_OUT
* ============================================================================
* The blocks are wired as in aldref_top, with VG cut between the switch
* side (S_OUT and C_HOLD) and the core side for the injection. The deck
* runs through newton_op.py, which finds the power-up state and solves the
* operating point by Newton from it.

.include held_code.spice

.param code = 32

vsup   vsrc  0    dc {vdd}
rsup   vsrc  vdd  1

* ---------------------------------------------------------------- reference
xcore  vdd 0 vgc a b qc vref ibias  aldref_core
xsu    vdd 0 vgc x qc hold sinkoff restart  aldref_startup
xamp   vdd 0 vgc inp a ibias n1 nd x vout
+      t0 t1 t2 t3 t4 t5 search shift hold sinkoff  aldref_amp
xsw    vdd 0 vgs vout n1 x nd a b inp hold short rst1  aldref_calsw
xcomp  vdd 0 n1 x strobe comp  aldref_comp
xcode  t0 t1 t2 t3 t4 t5 search shift hold short rst1 strobe ready_fsm restart  held_code  code={code}

* ---------------------------------------------------------------- injection
vinj   vgc  vgs  dc 0  ac 1
iinj   0    vgs  dc 0  ac 0

* ---------------------------------------------------------------- loads
xcload  vref  0     cap_cmim      w=36.5u  l=36.5u
xmload  0     vref  0  0  sg13_lv_nmos  w=10u  l=2u
ccomp   comp  0     10f

.control
set wr_singlescale

ac dec 12 0.5 50meg
let vx = v(vgs)
alter @iinj[acmag] = 1
alter @vinj[acmag] = 0
ac dec 12 0.5 50meg
let ix = -i(vinj)
wrdata tian.txt ac1.vx ix
.endc

.end
