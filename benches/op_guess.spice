* ============================================================================
* op_guess.spice    Operating-point aids for aldref_top benches
* ============================================================================
* Without them the operating point of the whole reference falls back to
* source stepping, which takes minutes, and can land in the zero state.
* The 1 Tohm shunts draw under 1 pA a node, against nA of gate leakage on VG.

.option rshunt=1e12

.nodeset v(xtop.vg)={vdd-0.67} v(xtop.a)=0.54 v(xtop.b)=0.54 v(xtop.qc)=0.49
+ v(vref)=0.6 v(xtop.inp)=0.54 v(xtop.vout)={vdd-0.67}
+ v(xtop.x)={vdd-0.4} v(xtop.n1)={vdd-0.4} v(xtop.nd)={vdd-0.4}
+ v(xtop.xsu.sn)={vdd}
