* ============================================================================
* aldref_startup.spice    Current-injection start-up for the core
* ============================================================================

.subckt aldref_startup VDD VSS VG X QC HOLD SINKOFF RESTART

* ---------------------------------------------------------------- R1-Q2 branch sense
* Ten Nx=8 HBTs at the Q2 node carry 10/200 of the Q2 current, about 92 nA
* at tt, into a PMOS mirror. The mirror keeps their junction capacitance
* off the decision node SN.
xqs0  PD  QC  VSS  VSS  npn13G2  Nx=8  selft=0
xqs1  PD  QC  VSS  VSS  npn13G2  Nx=8  selft=0
xqs2  PD  QC  VSS  VSS  npn13G2  Nx=8  selft=0
xqs3  PD  QC  VSS  VSS  npn13G2  Nx=8  selft=0
xqs4  PD  QC  VSS  VSS  npn13G2  Nx=8  selft=0
xqs5  PD  QC  VSS  VSS  npn13G2  Nx=8  selft=0
xqs6  PD  QC  VSS  VSS  npn13G2  Nx=8  selft=0
xqs7  PD  QC  VSS  VSS  npn13G2  Nx=8  selft=0
xqs8  PD  QC  VSS  VSS  npn13G2  Nx=8  selft=0
xqs9  PD  QC  VSS  VSS  npn13G2  Nx=8  selft=0

* 1:16 into SN, so the sense is 0.8 of the Q2 current, 1.5 uA at tt
xmpd  PD  PD  VDD  VDD  sg13_lv_pmos  w=1u  l=4u
xmps  SN  PD  VDD  VDD  sg13_lv_pmos  w=1u  l=4u  m=16       ; 1:16, so no absolute keeper is needed on SN

* PD follows a supply ramp through this plate rather than through the
* diode, whose charging current would otherwise reach SN as a false sense.
* At ff_hot some of it still reaches SN at 1:16 (about 0.3 uA at the end
* of a 10 us ramp), which the legs-off clamp below holds down. A plate
* large enough to stop it alone (28 um sides) slowed the sense so much
* that the release at ss_cold came 2.5 us later.
xcpd  PD  VDD  cap_cmim  w=14u  l=14u

* ---------------------------------------------------------------- threshold
* SN is pulled down by a copy of the core leg current, so the start-up
* releases and stays released while 0.8 I_Q2 > 0.135 I_leg, that is while
* Q2 carries more than 0.17 of the leg current. The working share is 0.37
* at ss_cold, and code 63, which stands for an uncorrected offset of about
* 12 mV, lowers it to 0.30 there and at ff, -40 C, 1.32 V. In the HBT-off
* state at ss_cold the share is near zero.
xmrf  RF  VG  VDD  VDD  sg13_lv_pmos  w=1.16u  l=10u          ; 0.135 of a leg's current, 12 um2 of gate on VG
xmrd  RF  RF  VSS  VSS  sg13_lv_nmos  w=1u  l=4u
xmrs  SN  RF  VSS  VSS  sg13_lv_nmos  w=1u  l=4u              ; 1:1, long for output resistance at SN

* legs-off clamp
* While the legs are off (ramp, zero-current state) the leg copy is zero
* too, so LC is pulled up and SN is held low whatever the sense reads.
* It lets go once the leg current passes about a fifth of nominal.
xmlc  LC  RF   VSS  VSS  sg13_lv_nmos  w=1u    l=4u              ; copy of the leg copy, 0.5 uA
xmlu  LC  VSS  LUM  VDD  sg13_lv_pmos  w=0.15u  l=50u             ; pull-up, about 0.1 uA
xmlv  LUM VSS  VDD  VDD  sg13_lv_pmos  w=0.15u  l=50u
xmcl  SN  LC   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u

* power-up level of SN
* The plate to VSS holds SN below the gate threshold while a fast ramp
* rises, so the start-up comes up injecting.
xcsn  SN  VSS  cap_cmim  w=6u  l=6u

* ---------------------------------------------------------------- gate
* inject = not SN and not HOLD
xmn1p  NR    SN    VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xmn2p  INJ   HOLD  NR   VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xmn1n  INJ   SN    VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xmn2n  INJ   HOLD  VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xmi2p  INJB  INJ   VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xmi2n  INJB  INJ   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u

* request to the FSM, not SN
* It is not masked by HOLD, so a sense that falls during the search or
* after READY still reaches the logic.
xmrqp  RESTART  SN  VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xmrqn  RESTART  SN  VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u

* ---------------------------------------------------------------- level stop
* A quarter-size replica of a core mirror leg, powered only while injecting.
* Its current into R_L crosses the detector's threshold near twice the
* nominal leg current, and the pull-down stops there, so VG is never pulled
* far past its working level and the loop settles from a bounded start.
xmre   RS    INJB  VDD  VDD  sg13_lv_pmos  w=1u    l=0.5u
xmrp   LV    VG    RS   VDD  sg13_lv_pmos  w=10u   l=30u       ; W/L a quarter of the mirror
xrl    LV    RLM   VSS  rppd  w=0.5u  l=200u                    ; R_L, 2 x 104 kohm
xrl2   RLM   VSS   VSS  rppd  w=0.5u  l=200u

* detector, LVB low once the replica passes the level
xmlp   LVB   VSS   VDD  VDD  sg13_lv_pmos  w=0.15u  l=10u       ; 0.45 to 0.7 uA pull-up
xmln   LVB   LV    VSS  VSS  sg13_lv_nmos  w=2u     l=0.5u

* pull = inject and not at level
xmp1p  PLB   INJ   VDD  VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xmp2p  PLB   LVB   VDD  VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xmp1n  PLB   INJ   PLM  VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xmp2n  PLM   LVB   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xmp3p  PULL  PLB   VDD  VDD  sg13_lv_pmos  w=0.6u  l=0.13u
xmp3n  PULL  PLB   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u

* ---------------------------------------------------------------- outputs
* VG pull-down, a two-device stack
* Off, the middle node is lifted to VDD, so the device at VG sees its gate
* 0.4 to 0.7 V below its source and leaks orders of magnitude less than a
* single lv device at zero gate voltage (4 to 13 nA at ff_hot).
xmpd1  VG    PULL  PDM  VSS  sg13_lv_nmos  w=0.6u  l=0.5u
xmpd2  PDM   PULL  VSS  VSS  sg13_lv_nmos  w=0.6u  l=0.5u
xmlift PDM   PULL  VDD  VDD  sg13_lv_pmos  w=0.3u  l=0.13u

* stage-2 hold-off and sink-off while injecting
xmxoff X     INJB  VDD  VDD  sg13_lv_pmos  w=1u  l=0.5u
xmsk   SINKOFF  INJB  VDD  VDD  sg13_lv_pmos  w=0.3u  l=0.13u
xmskn  SINKOFF  INJB  VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u

* estimated wire loads
cwsn    SN    VSS  10f
cwinj   INJ   VSS  10f
cwlv    LV    VSS  5f
cwpull  PULL  VSS  10f
cwrq    RESTART  VSS  10f
cwlc    LC    VSS  5f

.ends aldref_startup
