* ============================================================================
* aldref_startup.spice    Current-injection start-up for the core
* ============================================================================

.subckt aldref_startup VDD VSS VG X QC HOLD SINKOFF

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

* 1:4 into SN, about 370 nA at tt
xmpd  PD  PD  VDD  VDD  sg13_lv_pmos  w=1u  l=4u
xmps  SN  PD  VDD  VDD  sg13_lv_pmos  w=1u  l=4u  m=4

* PD follows a supply ramp through this plate rather than through the
* diode, whose charging current would otherwise reach SN as a false sense.
xcpd  PD  VDD  cap_cmim  w=14u  l=14u

* ---------------------------------------------------------------- threshold
* keeper, 130 nA at ff_hot to 250 nA at ff and -40 C
* It holds SN low until the mirrored HBT current passes it, which is about
* 55 % of the nominal Q2 current at ss_cold, 40 % at tt and 80 % at ff with
* 1.32 V and -40 C, where a 1:3 mirror never released. A false state with
* the HBTs off never passes it.
xmk0  SN  VDD  K1   VSS  sg13_lv_nmos  w=0.15u  l=50u
xmk1  K1  VDD  K2   VSS  sg13_lv_nmos  w=0.15u  l=50u
xmk2  K2  VDD  VSS  VSS  sg13_lv_nmos  w=0.15u  l=50u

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

* ---------------------------------------------------------------- level stop
* A quarter-size replica of a core mirror leg, powered only while injecting.
* Its current into R_L crosses the detector's threshold near twice the
* nominal leg current, and the pull-down stops there, so VG is never pulled
* far past its working level and the loop settles from a bounded start.
xmre   RS    INJB  VDD  VDD  sg13_lv_pmos  w=1u    l=0.5u
xmrp   LV    VG    RS   VDD  sg13_lv_pmos  w=7.5u  l=30u       ; W/L a quarter of the mirror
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

.ends aldref_startup
