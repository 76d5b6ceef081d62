* ============================================================================
* aldref_comp.spice
* Preamplified StrongARM comparator with SR output latch
* ============================================================================

.subckt aldref_comp VDD VSS INP INN CLK OUT

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------

* N1 moves only about 10 mV for each code step by the strobe at ss_cold, so
* the comparator must resolve about 1 mV. A StrongARM pair that matches this
* well loads N1 heavily and kicks it at the decision, and N1 does not recover
* before the next trial. A static pair with resistor loads takes the
* mismatch and keeps the latch's kickback off N1 and the held X.

* bias, 0.5 uA at ss_cold to 1.0 uA at ff_cold with the tail
XPB    BN    VSS   VDD   VDD  sg13_lv_pmos w=0.30u l=60.0u   $ gate on VSS, 0.14 uA at ss_cold, 0.29 uA at ff_cold
XPD    BN    BN    VSS   VSS  sg13_lv_nmos w=1.00u l=4.00u
XPT    PS    BN    VSS   VSS  sg13_lv_nmos w=2.00u l=4.00u   $ 0.34 uA tail at ss_cold

* input pair
XP1    PN    INP   PS    VSS  sg13_lv_nmos w=16.0u l=2.00u ng=2   $ 32 um2, 1.0 mV sigma; a larger pair loses in N1's step what it gains
XP2    PP    INN   PS    VSS  sg13_lv_nmos w=16.0u l=2.00u ng=2   $ matches XP1

* loads, 1.5 Mohm each as six rppd segments in series
XRL1A  VDD   PNA   VSS  rppd  w=0.50u l=487u    $ 250 kohm a segment
XRL1B  PNA   PNB   VSS  rppd  w=0.50u l=487u
XRL1C  PNB   PNC   VSS  rppd  w=0.50u l=487u
XRL1D  PNC   PND   VSS  rppd  w=0.50u l=487u
XRL1E  PND   PNE   VSS  rppd  w=0.50u l=487u
XRL1F  PNE   PN    VSS  rppd  w=0.50u l=487u
XRL2A  VDD   PPA   VSS  rppd  w=0.50u l=487u    $ matches XRL1
XRL2B  PPA   PPB   VSS  rppd  w=0.50u l=487u
XRL2C  PPB   PPC   VSS  rppd  w=0.50u l=487u
XRL2D  PPC   PPD   VSS  rppd  w=0.50u l=487u
XRL2E  PPD   PPE   VSS  rppd  w=0.50u l=487u
XRL2F  PPE   PP    VSS  rppd  w=0.50u l=487u

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* tail and input pair
XMT    TAIL  CLK   VSS   VSS  sg13_lv_nmos w=1.00u l=0.50u   $ slow tail, more integration before the latch pair turns on
XM1    DP    PP    TAIL  VSS  sg13_lv_nmos w=4.00u l=1.00u   $ 4 um2, about 3 mV sigma, a tenth of it at INP
XM2    DN    PN    TAIL  VSS  sg13_lv_nmos w=4.00u l=1.00u   $ matches XM1

* kickback cancellation
* Each latch input also drives a dummy NMOS with source and drain on CLK, so
* the charge that the input channel draws as CLK rises is mostly returned.
XMD1   CLK   PP    CLK   VSS  sg13_lv_nmos w=3.20u l=1.00u   $ 0.8 of the input width
XMD2   CLK   PN    CLK   VSS  sg13_lv_nmos w=3.20u l=1.00u   $ matches XMD1

* regeneration
XM3    XP    XN    DP    VSS  sg13_lv_nmos w=2.00u l=1.00u   $ long, so the latch pair adds little offset
XM4    XN    XP    DN    VSS  sg13_lv_nmos w=2.00u l=1.00u   $ matches XM3
XM5    XP    XN    VDD   VDD  sg13_lv_pmos w=2.00u l=0.50u   $ 1 um2, decides in about 2 ns at ss_cold
XM6    XN    XP    VDD   VDD  sg13_lv_pmos w=2.00u l=0.50u   $ matches XM5

* precharge
XM7    XP    CLK   VDD   VDD  sg13_lv_pmos w=0.50u l=0.13u   $ resets XP well inside the half period
XM8    XN    CLK   VDD   VDD  sg13_lv_pmos w=0.50u l=0.13u   $ matches XM7
XM9    DP    CLK   VDD   VDD  sg13_lv_pmos w=0.50u l=0.13u   $ clears the inner nodes, no memory between trials
XM10   DN    CLK   VDD   VDD  sg13_lv_pmos w=0.50u l=0.13u   $ matches XM9

* ----------------------------------------------------------------------------
* SR latch and output
* ----------------------------------------------------------------------------

* XP and XN drive plain inverters and never the latch gates. A NOR or NAND
* input loads its node differently with the stored state, and the comparator
* then favours its last decision. The inverters switch low so that the sag of
* both nodes before they split sets neither side.

* isolation inverters
XM11   SP    XP    VDD   VDD  sg13_lv_pmos w=0.30u l=0.40u   $ weak pull-up, threshold well below VDD/2
XM12   SP    XP    VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u
XM13   RN    XN    VDD   VDD  sg13_lv_pmos w=0.30u l=0.40u   $ matches XM11
XM14   RN    XN    VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u

* NOR latch, SP high sets Q
XM15   Q1    RN    VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u   $ stacked pull-ups, twice the NMOS width
XM16   Q     QB    Q1    VDD  sg13_lv_pmos w=1.00u l=0.13u
XM17   Q     RN    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
XM18   Q     QB    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
XM19   Q2    SP    VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u
XM20   QB    Q     Q2    VDD  sg13_lv_pmos w=1.00u l=0.13u
XM21   QB    SP    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
XM22   QB    Q     VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u

* output inverter and its twin on Q
XM23   OUT   QB    VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u   $ drives the COMP buffer and its wire
XM24   OUT   QB    VSS   VSS  sg13_lv_nmos w=0.50u l=0.13u
XM25   OUTB  Q     VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u   $ equal load on Q and QB
XM26   OUTB  Q     VSS   VSS  sg13_lv_nmos w=0.50u l=0.13u

* estimated wire load
COUT   OUT   VSS   5f

.ends aldref_comp
