* aldref-selfcal core mirror operating point bench

* ============================================================================
* mirror.sp    Core mirror headroom and output conductance
* ============================================================================
* Every core mirror has two replicas of the same size, driven by ideal copies
* of the closed-loop gate and drain voltages with the drain 5 mV either side.
* The replicas load nothing, so the difference of their drain currents is the
* leg's g_ds with its gate held, gate tunnelling included, and the paths stay
* valid once the core is drawn and renumbered. g_ds is taken from two DC
* points rather than from .ac, because after a transient operating point
* ngspice keeps the last step's capacitor conductances in the VBIC HBTs'
* small-signal values. Replicas draw their own mismatch, so the figures are
* meant for runs without samples.

.include static_top.spice
.include held_code.spice

.param vdd  = 1.2
.param code = 32

vsup   vdd  0  dc {vdd}

xtop   vdd 0 vref ready comp restart t0 t1 t2 t3 t4 t5
+      search shift hold short rst1 strobe ready_fsm  aldref_static
xcode  t0 t1 t2 t3 t4 t5 search shift hold short rst1 strobe ready_fsm restart  held_code  code={code}

xcload  vref  0     cap_cmim      w=36.5u  l=36.5u
xmload  0     vref  0  0  sg13_lv_nmos  w=10u  l=2u
cready  ready 0     20f

* ---------------------------------------------------------------- replicas
egate   gcopy     0  xtop.vg     0  1

ea      acopy     0  xtop.a      0  1
eb      bcopy     0  xtop.b      0  1
eref    refcopy   0  vref        0  1
ebias   biascopy  0  xtop.ibias  0  1

vlowa     alow      acopy      dc -0.005
vhigha    ahigh     acopy      dc  0.005
vlowb     blow      bcopy      dc -0.005
vhighb    bhigh     bcopy      dc  0.005
vlowref   reflow    refcopy    dc -0.005
vhighref  refhigh   refcopy    dc  0.005
vlowbias  biaslow   biascopy   dc -0.005
vhighbias biashigh  biascopy   dc  0.005

xlowa     alow      gcopy  vdd  vdd  sg13_lv_pmos  w=40u  l=30u
xhigha    ahigh     gcopy  vdd  vdd  sg13_lv_pmos  w=40u  l=30u
xlowb     blow      gcopy  vdd  vdd  sg13_lv_pmos  w=40u  l=30u
xhighb    bhigh     gcopy  vdd  vdd  sg13_lv_pmos  w=40u  l=30u
xlowref   reflow    gcopy  vdd  vdd  sg13_lv_pmos  w=40u  l=30u
xhighref  refhigh   gcopy  vdd  vdd  sg13_lv_pmos  w=40u  l=30u
xlowbias  biaslow   gcopy  vdd  vdd  sg13_lv_pmos  w=40u  l=30u
xhighbias biashigh  gcopy  vdd  vdd  sg13_lv_pmos  w=40u  l=30u

.control
* Transient operating point with the supply ramped, as at power-up. Newton
* from any guess can stall between the zero state and the operating one.
* Steps of 50 ns give the figures of 10 ns steps in half the time
* (runs/bench_step).
optran 0 0 0 50n 50u 10u
op

* ---------------------------------------------------------------- headroom
let vsd_a      = (@n.xlowa.nsg13_lv_pmos[vds] + @n.xhigha.nsg13_lv_pmos[vds]) / 2
let vsd_b      = (@n.xlowb.nsg13_lv_pmos[vds] + @n.xhighb.nsg13_lv_pmos[vds]) / 2
let vsd_ref    = (@n.xlowref.nsg13_lv_pmos[vds] + @n.xhighref.nsg13_lv_pmos[vds]) / 2
let vsd_bias   = (@n.xlowbias.nsg13_lv_pmos[vds] + @n.xhighbias.nsg13_lv_pmos[vds]) / 2

let vdsat_a    = (@n.xlowa.nsg13_lv_pmos[vdss] + @n.xhigha.nsg13_lv_pmos[vdss]) / 2
let vdsat_b    = (@n.xlowb.nsg13_lv_pmos[vdss] + @n.xhighb.nsg13_lv_pmos[vdss]) / 2
let vdsat_ref  = (@n.xlowref.nsg13_lv_pmos[vdss] + @n.xhighref.nsg13_lv_pmos[vdss]) / 2
let vdsat_bias = (@n.xlowbias.nsg13_lv_pmos[vdss] + @n.xhighbias.nsg13_lv_pmos[vdss]) / 2

let vsd_margin_a_mv    = 1e3 * (vsd_a    - vdsat_a)
let vsd_margin_b_mv    = 1e3 * (vsd_b    - vdsat_b)
let vsd_margin_ref_mv  = 1e3 * (vsd_ref  - vdsat_ref)
let vsd_margin_bias_mv = 1e3 * (vsd_bias - vdsat_bias)

let vsd_a_mv   = 1e3 * vsd_a
let vsd_ref_mv = 1e3 * vsd_ref

* ---------------------------------------------------------------- output conductance
* The drain current leaves each replica through its source's plus node.
let gds_a_ns    = 1e9 * (i(vlowa) - i(vhigha)) / 0.01
let gds_b_ns    = 1e9 * (i(vlowb) - i(vhighb)) / 0.01
let gds_ref_ns  = 1e9 * (i(vlowref) - i(vhighref)) / 0.01
let gds_bias_ns = 1e9 * (i(vlowbias) - i(vhighbias)) / 0.01
let gds_diff_ns = gds_ref_ns - gds_a_ns

* ---------------------------------------------------------------- leg current and gate bias
let id_ref_ua = 1e6 * (i(vlowref) + i(vhighref)) / 2
let vsg_mv    = 1e3 * @n.xlowa.nsg13_lv_pmos[vgs]
let gm_id     = @n.xlowa.nsg13_lv_pmos[gm] / @n.xlowa.nsg13_lv_pmos[ids]

print vsd_margin_a_mv vsd_margin_b_mv vsd_margin_ref_mv vsd_margin_bias_mv
print vsd_a_mv vsd_ref_mv
print gds_a_ns gds_b_ns gds_ref_ns gds_bias_ns gds_diff_ns
print id_ref_ua vsg_mv gm_id
.endc

.end
