* ============================================================================
* aldref_core.spice    Banba current-mode bandgap core
* ============================================================================

* ---------------------------------------------------------------- HBT rows
* Ten instances a row, so the arrays read as they will be drawn. Every
* instance draws its own emitter area, so the spread falls as one over the
* square root of the instance count.
* selft=0 on every HBT: a few nW each, and the thermal node can stall the
* operating point at zero current or at -40 C.
.subckt aldref_q1row C E BN
xq0  C C E BN  npn13G2  Nx=1  selft=0
xq1  C C E BN  npn13G2  Nx=1  selft=0
xq2  C C E BN  npn13G2  Nx=1  selft=0
xq3  C C E BN  npn13G2  Nx=1  selft=0
xq4  C C E BN  npn13G2  Nx=1  selft=0
xq5  C C E BN  npn13G2  Nx=1  selft=0
xq6  C C E BN  npn13G2  Nx=1  selft=0
xq7  C C E BN  npn13G2  Nx=1  selft=0
xq8  C C E BN  npn13G2  Nx=1  selft=0
xq9  C C E BN  npn13G2  Nx=1  selft=0
.ends aldref_q1row

.subckt aldref_q2row C E BN
xq0  C C E BN  npn13G2  Nx=8  selft=0
xq1  C C E BN  npn13G2  Nx=8  selft=0
xq2  C C E BN  npn13G2  Nx=8  selft=0
xq3  C C E BN  npn13G2  Nx=8  selft=0
xq4  C C E BN  npn13G2  Nx=8  selft=0
xq5  C C E BN  npn13G2  Nx=8  selft=0
xq6  C C E BN  npn13G2  Nx=8  selft=0
xq7  C C E BN  npn13G2  Nx=8  selft=0
xq8  C C E BN  npn13G2  Nx=8  selft=0
xq9  C C E BN  npn13G2  Nx=8  selft=0
.ends aldref_q2row

* ---------------------------------------------------------------- core
.subckt aldref_core VDD VSS VG A B QC VREF IBIAS

* mirror legs, 4 uA each
* 40/30 um: 1200 um2 for 0.05 % current match, gm/I 6.7 at tt and 7.7 at
* ss_cold, VSD,sat 0.22 V against 0.40 V of headroom at ss_cold. Fast and
* hot at 1.08 V the VREF leg has 0.49 V of VSD against 0.65 V for A and B,
* so its g_ds sets the DC rejection there. W = 40 rather than 30 lowers
* VSD,sat there from 0.31 to 0.28 V, and the rejection rises from 44.9 to
* 49.4 dB (runs/psrr_low_supply). Wider legs cost phase margin and noise.
xma    A      VG  VDD  VDD  sg13_lv_pmos  w=40u  l=30u
xmb    B      VG  VDD  VDD  sg13_lv_pmos  w=40u  l=30u
xmref  VREF   VG  VDD  VDD  sg13_lv_pmos  w=40u  l=30u
xmbias IBIAS  VG  VDD  VDD  sg13_lv_pmos  w=40u  l=30u

* Q1, 200 x Nx=1, 10 nA an instance
xq1r00  A  VSS  VSS  aldref_q1row
xq1r01  A  VSS  VSS  aldref_q1row
xq1r02  A  VSS  VSS  aldref_q1row
xq1r03  A  VSS  VSS  aldref_q1row
xq1r04  A  VSS  VSS  aldref_q1row
xq1r05  A  VSS  VSS  aldref_q1row
xq1r06  A  VSS  VSS  aldref_q1row
xq1r07  A  VSS  VSS  aldref_q1row
xq1r08  A  VSS  VSS  aldref_q1row
xq1r09  A  VSS  VSS  aldref_q1row
xq1r10  A  VSS  VSS  aldref_q1row
xq1r11  A  VSS  VSS  aldref_q1row
xq1r12  A  VSS  VSS  aldref_q1row
xq1r13  A  VSS  VSS  aldref_q1row
xq1r14  A  VSS  VSS  aldref_q1row
xq1r15  A  VSS  VSS  aldref_q1row
xq1r16  A  VSS  VSS  aldref_q1row
xq1r17  A  VSS  VSS  aldref_q1row
xq1r18  A  VSS  VSS  aldref_q1row
xq1r19  A  VSS  VSS  aldref_q1row

* Q2, 200 x Nx=8, 8:1 current density
xq2r00  QC  VSS  VSS  aldref_q2row
xq2r01  QC  VSS  VSS  aldref_q2row
xq2r02  QC  VSS  VSS  aldref_q2row
xq2r03  QC  VSS  VSS  aldref_q2row
xq2r04  QC  VSS  VSS  aldref_q2row
xq2r05  QC  VSS  VSS  aldref_q2row
xq2r06  QC  VSS  VSS  aldref_q2row
xq2r07  QC  VSS  VSS  aldref_q2row
xq2r08  QC  VSS  VSS  aldref_q2row
xq2r09  QC  VSS  VSS  aldref_q2row
xq2r10  QC  VSS  VSS  aldref_q2row
xq2r11  QC  VSS  VSS  aldref_q2row
xq2r12  QC  VSS  VSS  aldref_q2row
xq2r13  QC  VSS  VSS  aldref_q2row
xq2r14  QC  VSS  VSS  aldref_q2row
xq2r15  QC  VSS  VSS  aldref_q2row
xq2r16  QC  VSS  VSS  aldref_q2row
xq2r17  QC  VSS  VSS  aldref_q2row
xq2r18  QC  VSS  VSS  aldref_q2row
xq2r19  QC  VSS  VSS  aldref_q2row

* R1, PTAT leg, 5 x 99.85 um at 4.4 um (2200 um2). The length centres the
* nominal slope between ss_cold, which rose 1.85 mV over -40 to 85 C, and
* ff_hot, which peaked near 20 C. Each 0.1 um takes about 1 uV/C off VREF.
xr1a  B    R1a  VSS  rppd  w=4.4u  l=99.85u
xr1b  R1a  R1b  VSS  rppd  w=4.4u  l=99.85u
xr1c  R1b  R1c  VSS  rppd  w=4.4u  l=99.85u
xr1d  R1c  R1d  VSS  rppd  w=4.4u  l=99.85u
xr1e  R1d  QC   VSS  rppd  w=4.4u  l=99.85u

* R2A, CTAT leg at A, 10 x 145 um at 1.4 um (2030 um2)
xr2a0  A     R2A0  VSS  rppd  w=1.4u  l=145u
xr2a1  R2A0  R2A1  VSS  rppd  w=1.4u  l=145u
xr2a2  R2A1  R2A2  VSS  rppd  w=1.4u  l=145u
xr2a3  R2A2  R2A3  VSS  rppd  w=1.4u  l=145u
xr2a4  R2A3  R2A4  VSS  rppd  w=1.4u  l=145u
xr2a5  R2A4  R2A5  VSS  rppd  w=1.4u  l=145u
xr2a6  R2A5  R2A6  VSS  rppd  w=1.4u  l=145u
xr2a7  R2A6  R2A7  VSS  rppd  w=1.4u  l=145u
xr2a8  R2A7  R2A8  VSS  rppd  w=1.4u  l=145u
xr2a9  R2A8  VSS   VSS  rppd  w=1.4u  l=145u

* R2B, CTAT leg at B, same as R2A
xr2b0  B     R2B0  VSS  rppd  w=1.4u  l=145u
xr2b1  R2B0  R2B1  VSS  rppd  w=1.4u  l=145u
xr2b2  R2B1  R2B2  VSS  rppd  w=1.4u  l=145u
xr2b3  R2B2  R2B3  VSS  rppd  w=1.4u  l=145u
xr2b4  R2B3  R2B4  VSS  rppd  w=1.4u  l=145u
xr2b5  R2B4  R2B5  VSS  rppd  w=1.4u  l=145u
xr2b6  R2B5  R2B6  VSS  rppd  w=1.4u  l=145u
xr2b7  R2B6  R2B7  VSS  rppd  w=1.4u  l=145u
xr2b8  R2B7  R2B8  VSS  rppd  w=1.4u  l=145u
xr2b9  R2B8  VSS   VSS  rppd  w=1.4u  l=145u

* R3, output, 8 x 141 um at 1.9 um (2140 um2)
xr3a  VREF  R3a  VSS  rppd  w=1.9u  l=141u
xr3b  R3a   R3b  VSS  rppd  w=1.9u  l=141u
xr3c  R3b   R3c  VSS  rppd  w=1.9u  l=141u
xr3d  R3c   R3d  VSS  rppd  w=1.9u  l=141u
xr3e  R3d   R3e  VSS  rppd  w=1.9u  l=141u
xr3f  R3e   R3f  VSS  rppd  w=1.9u  l=141u
xr3g  R3f   R3g  VSS  rppd  w=1.9u  l=141u
xr3h  R3g   VSS  VSS  rppd  w=1.9u  l=141u

* estimated wire loads
cwvg     VG     VSS  60f
cwa      A      VSS  40f
cwb      B      VSS  40f
cwqc     QC     VSS  40f
cwvref   VREF   VSS  20f
cwibias  IBIAS  VSS  20f

.ends aldref_core
