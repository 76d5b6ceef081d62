* ============================================================================
* aldref_calsw.spice
* Hold capacitor and calibration switches
* ============================================================================

.subckt aldref_calsw VDD VSS VG VOUT N1 X A B INP HOLD SHORT RST1

* ----------------------------------------------------------------------------
* Local complements
* ----------------------------------------------------------------------------

XIHN   HOLDB  HOLD   VSS   VSS  sg13_lv_nmos w=2.00u l=0.13u   $ drives about 100 fF of S_OUT gate
XIHP   HOLDB  HOLD   VDD   VDD  sg13_lv_pmos w=4.00u l=0.13u
XISN   SHORTB SHORT  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
XISP   SHORTB SHORT  VDD   VDD  sg13_lv_pmos w=0.70u l=0.13u
XIRN   RST1B  RST1   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
XIRP   RST1B  RST1   VDD   VDD  sg13_lv_pmos w=0.70u l=0.13u

* ----------------------------------------------------------------------------
* Hold capacitor
* ----------------------------------------------------------------------------

* Bottom plate on VDD keeps its substrate parasitic off VG.
XCH    VG     VDD    cap_cmim w=57.74u l=57.74u              $ 5.0 pF

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------

* S_OUT, VOUT to VG
* Both halves are at 0.30 um. The kit's minimum length has a higher threshold
* and more off-state leakage, so the longer device wins on both counts.
XSON   VOUT   HOLDB  VG    VSS  sg13_lv_nmos w=20.0u l=0.30u ng=4   $ 1.05 kohm worst case at ss_cold, 1.08 V
XSOP   VOUT   HOLD   VG    VDD  sg13_lv_pmos w=24.0u l=0.30u ng=4   $ covers VG above 0.6 V, leakage under 0.1 nA

* S_12, N1 to X
XS12N  N1     HOLDB  X     VSS  sg13_lv_nmos w=0.80u l=0.13u   $ under 1.5 fF on N1, pole far above the loop
XS12P  N1     HOLD   X     VDD  sg13_lv_pmos w=0.80u l=0.13u

* S_RST, N1 to X
* Every trial starts from N1 at the held X, where the closed loop keeps N1,
* and not at ND. Stage 2 needs X up to 9 mV off ND, and a search that
* balances N1 against ND leaves that difference over the first stage's gain
* (about 75) as offset once the loop closes. What the first stage still
* gives during a reset goes into the held X, which stage 2 and Cc hold as a
* Miller integrator, so VOUT moves by a few mV over the search.
XSRN   N1     RST1   X     VSS  sg13_lv_nmos w=0.80u l=0.13u   $ resets N1 in well under one cycle
XSRP   N1     RST1B  X     VDD  sg13_lv_pmos w=0.80u l=0.13u

* S_IN, B to INP
XSIN   B      SHORTB INP   VSS  sg13_lv_nmos w=2.00u l=0.13u   $ a few kohm at the operating point
XSIP   B      SHORT  INP   VDD  sg13_lv_pmos w=4.00u l=0.13u

* S_SHORT, A to INP
XSSN   A      SHORT  INP   VSS  sg13_lv_nmos w=2.00u l=0.13u   $ matches S_IN
XSSP   A      SHORTB INP   VDD  sg13_lv_pmos w=4.00u l=0.13u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

CWVG   VG     VSS    20f
CWA    A      VSS    10f
CWB    B      VSS    10f

.ends aldref_calsw
