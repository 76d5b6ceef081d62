* ============================================================================
* aldref_comp.spice
* StrongARM comparator with SR output latch
* ============================================================================

.subckt aldref_comp VDD VSS INP INN CLK OUT

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* tail and input pair
XMT    TAIL  CLK   VSS   VSS  sg13_lv_nmos w=2.00u l=0.13u   $ wide, so TAIL sits near VSS at 0.55 V input
XM1    DP    INP   TAIL  VSS  sg13_lv_nmos w=1.00u l=0.30u   $ about 5 fF on N1, offset left to the first stage gain
XM2    DN    INN   TAIL  VSS  sg13_lv_nmos w=1.00u l=0.30u   $ matches XM1

* kickback cancellation
* Each input also drives a dummy NMOS with source and drain on CLK. Its
* channel empties as CLK rises while the input channel fills, so the charge
* drawn from the input mostly cancels. N1 has a far higher impedance than ND,
* and an uncancelled common-mode kick turns into offset there.
XMD1   CLK   INP   CLK   VSS  sg13_lv_nmos w=0.80u l=0.30u   $ width trimmed for least kick at the decision
XMD2   CLK   INN   CLK   VSS  sg13_lv_nmos w=0.80u l=0.30u   $ matches XMD1

* regeneration
XM3    XP    XN    DP    VSS  sg13_lv_nmos w=2.00u l=0.50u   $ long, so the latch pair adds little offset
XM4    XN    XP    DN    VSS  sg13_lv_nmos w=2.00u l=0.50u   $ matches XM3
XM5    XP    XN    VDD   VDD  sg13_lv_pmos w=2.00u l=0.20u   $ strong, limits the common-mode sag of XP and XN
XM6    XN    XP    VDD   VDD  sg13_lv_pmos w=2.00u l=0.20u   $ matches XM5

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
