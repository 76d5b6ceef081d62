* ============================================================================
* aldref_calsw.spice
* Hold capacitor and calibration switches
* ============================================================================

.subckt aldref_calsw VDD VSS VG VOUT N1 X ND A B INP HOLD SHORT RST1

* ----------------------------------------------------------------------------
* Local complements
* ----------------------------------------------------------------------------

XIHN   HOLDB  HOLD   VSS   VSS  sg13_lv_nmos w=2.00u l=0.13u   $ drives about 100 fF of S_OUT gate
XIHP   HOLDB  HOLD   VDD   VDD  sg13_lv_pmos w=4.00u l=0.13u
XISN   SHORTB SHORT  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
XISP   SHORTB SHORT  VDD   VDD  sg13_lv_pmos w=0.70u l=0.13u

* ----------------------------------------------------------------------------
* Reset timing
* ----------------------------------------------------------------------------

* A reset ties N1 to ND first and to the held X only for its last part. The
* diode takes N1's swing from the trial before and most of what the first
* stage gives at the new code, so X, which only stage 2 and Cc hold, takes
* little of it. RSLOW follows RST1 about 250 ns late, set by R_T and C_T,
* and both switch controls fall at once with RST1, so the release is not
* delayed.
XRT    RST1   RSLOWA VSS   rppd     w=0.50u l=692u                $ R_T, 360 kohm
XCT    RSLOWA VSS    cap_cmim w=25.8u l=25.8u                     $ C_T, 1.0 pF, 250 ns to the inverter threshold
XITN   RSLOWB RSLOWA VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u   $ minimum logic, a few fF of load each
XITP   RSLOWB RSLOWA VDD   VDD  sg13_lv_pmos w=0.70u l=0.13u   $ about twice the NMOS, threshold near VDD/2
XIUN   RSLOW  RSLOWB VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u   $ minimum logic
XIUP   RSLOW  RSLOWB VDD   VDD  sg13_lv_pmos w=0.70u l=0.13u   $ as XITP

* RSTX, RST1 and RSLOW: N1 to X
XNXA   RSTXB  RST1   NXM   VSS  sg13_lv_nmos w=0.60u l=0.13u   $ stacked, twice the single width
XNXB   NXM    RSLOW  VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u   $ as XNXA
XPXA   RSTXB  RST1   VDD   VDD  sg13_lv_pmos w=0.70u l=0.13u   $ minimum logic
XPXB   RSTXB  RSLOW  VDD   VDD  sg13_lv_pmos w=0.70u l=0.13u   $ minimum logic
XIXN   RSTX   RSTXB  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u   $ drives one switch gate
XIXP   RSTX   RSTXB  VDD   VDD  sg13_lv_pmos w=0.70u l=0.13u   $ as XITP

* RSTD, RST1 and not RSLOW: N1 to ND
XNDA   RSTDB  RST1   NDM   VSS  sg13_lv_nmos w=0.60u l=0.13u   $ stacked, twice the single width
XNDB   NDM    RSLOWB VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u   $ as XNDA
XPDA   RSTDB  RST1   VDD   VDD  sg13_lv_pmos w=0.70u l=0.13u   $ minimum logic
XPDB   RSTDB  RSLOWB VDD   VDD  sg13_lv_pmos w=0.70u l=0.13u   $ minimum logic
XIDN   RSTD   RSTDB  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u   $ drives one switch gate
XIDP   RSTD   RSTDB  VDD   VDD  sg13_lv_pmos w=0.70u l=0.13u   $ as XITP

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

* S_RST, N1 to ND and then to X
* Every trial starts from N1 at the held X, where the closed loop keeps N1,
* and not at ND. Stage 2 needs X up to 9 mV off ND, and a search that
* balances N1 against ND leaves that difference over the first stage's gain
* (about 75) as offset once the loop closes.
XSRN   N1     RSTD   ND    VSS  sg13_lv_nmos w=0.80u l=0.13u   $ resets N1 in well under one cycle
XSRP   N1     RSTDB  ND    VDD  sg13_lv_pmos w=0.80u l=0.13u   $ as XSRN
XSXN   N1     RSTX   X     VSS  sg13_lv_nmos w=0.80u l=0.13u   $ settles N1 on X in a few ns
XSXP   N1     RSTXB  X     VDD  sg13_lv_pmos w=0.80u l=0.13u   $ as XSXN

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
CWS    RSLOW  VSS    5f
CWT    RSLOWB VSS    5f
CWX    RSTX   VSS    10f
CWXB   RSTXB  VSS    10f
CWD    RSTD   VSS    10f
CWDB   RSTDB  VSS    10f

.ends aldref_calsw
