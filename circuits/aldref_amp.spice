* ============================================================================
* aldref_amp.spice    Two-stage Miller error amplifier with trim
* ============================================================================

.subckt aldref_amp VDD VSS VG INP INN IBIAS N1 ND X VOUT
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH SHIFT HOLD SINKOFF

* The INN device drives the mirror diode ND and the INP device drives N1.
* With the inverting second stage this makes INP the non-inverting input of
* the whole amplifier, which the loop needs with B on INP. N1 still rises
* above ND when the trial code is too low.

* ---------------------------------------------------------------- bias
* Every NMOS source is a self-cascode of one 1/4 um bottom and one 8/1 um
* top per 0.2 uA. Plain lv NMOS at this density gain 20 to 40 % between
* 0.25 V and 0.9 V of drain, which would set the DAC unit by the drain
* voltages and leave stage 2 with a gain near 30.
xmb    NBM    IBIAS  VSS  VSS  sg13_lv_nmos  w=1u  l=4u  m=20   ; 4 uA from the core
xmbc   IBIAS  IBIAS  NBM  VSS  sg13_lv_nmos  w=8u  l=1u  m=20
xmt    NTM    IBIAS  VSS  VSS  sg13_lv_nmos  w=1u  l=4u  m=11   ; 2.2 uA tail, 0.6 uA of it from the DAC
xmtc   TAIL   IBIAS  NTM  VSS  sg13_lv_nmos  w=8u  l=1u  m=11
xmf    NFM    IBIAS  VSS  VSS  sg13_lv_nmos  w=1u  l=4u  m=3    ; 0.6 uA DAC reference
xmfc   IDAC   IBIAS  NFM  VSS  sg13_lv_nmos  w=8u  l=1u  m=3

* ---------------------------------------------------------------- stage-2 sink reference
* The sink takes its reference from VG through a degenerated PMOS, not from
* IBIAS. A sink mirrored from the core current rises when VG falls and pulls
* VOUT, and so VG, further down: at ss_cold that positive feedback holds a
* second operating point with VG near 0 V and VREF near 1 V. Here the PMOS
* runs at 1/15 of the core's current density, so about 0.25 V of the core's
* overdrive falls across R_D; the current tracks the core's overdrive over
* R_D, follows VG with about half a plain mirror's gm (23 uS at tt), and
* stays under about 2 uA with VG at 0 V. VG only sees a 12 um2 gate while it
* is held. This positive path still costs about 9 deg of phase margin.
xmsr   NSR    VG     NSRS VDD  sg13_lv_pmos  w=6u  l=2u            ; 0.8 uA, W/L 3
xrd0   VDD    NRD1   VSS  rppd  w=0.5u  l=150u                      ; R_D, 4 x 78 kohm
xrd1   NRD1   NRD2   VSS  rppd  w=0.5u  l=150u
xrd2   NRD2   NRD3   VSS  rppd  w=0.5u  l=150u
xrd3   NRD3   NSRS   VSS  rppd  w=0.5u  l=150u
xmsd   NSDM   NSR    VSS  VSS  sg13_lv_nmos  w=1u  l=4u  m=4       ; diode, same units as the sink
xmsdc  NSR    NSR    NSDM VSS  sg13_lv_nmos  w=8u  l=1u  m=4
xm7    N7M    NSR    VSS  VSS  sg13_lv_nmos  w=1u  l=4u  m=40      ; 8 uA stage-2 sink, 10 x the diode

* sink off while the start-up injects, so only the start-up moves VG then
xmsoff NSR    SINKOFF VSS VSS  sg13_lv_nmos  w=0.6u  l=0.13u
xm7c   VOUT   NSR    N7M  VSS  sg13_lv_nmos  w=8u  l=1u  m=40

* ---------------------------------------------------------------- input pair
* Self-cascode pair, the wide top device on the same gate. A plain pair
* leaves stage 1 near 30 because of drain-induced barrier lowering.
xm1    P1     INP    S1   VSS  sg13_lv_nmos  w=20u  l=2u  ng=2  ; 40 um2 for 0.6 mV sigma
xm1c   N1     INP    P1   VSS  sg13_lv_nmos  w=40u  l=2u  ng=4  ; stage-1 gain near 70
xm2    P2     INN    S2   VSS  sg13_lv_nmos  w=20u  l=2u  ng=2
xm2c   ND     INN    P2   VSS  sg13_lv_nmos  w=40u  l=2u  ng=4

* R_S, 21.7 kohm each, sets the trim step with the DAC unit. It is sized so
* that the span covers 12 mV plus the amplifier's own offset at ss_cold.
xrs1   S1     TAIL   VSS  rppd  w=1u  l=83u
xrs2   S2     TAIL   VSS  rppd  w=1u  l=83u

* ---------------------------------------------------------------- mirror load
* W/L = 4 as the ten stage-2 units, so X sits near ND at balance. 16 um2
* because the load's threshold mismatch reaches the input scaled by
* gm3 (1/gm1 + n R_S), and its gm3 R_S part falls with temperature while
* the trim holds the value found at power-up: at 4/1 um this was the
* largest part of the offset drift.
xm3    ND     ND     VDD  VDD  sg13_lv_pmos  w=8u  l=2u
xm4    N1     ND     VDD  VDD  sg13_lv_pmos  w=8u  l=2u

* ---------------------------------------------------------------- trim DAC
* XDAC_UG is the held unit gate under the name that the extracted layout
* gives it, so a bench probes one name on the schematic and the layout.
xdac   VDD VSS IDAC S1 S2 TAIL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH
+      SHIFT HOLD XDAC_UG  aldref_trimdac

* ---------------------------------------------------------------- second stage
* ten load units at ten times the load current, so X sits at ND at balance,
* gm near 150 uS at tt; L = 1 um keeps the gate under 0.5 pF
xm6    VOUT   X      VDD  VDD  sg13_lv_pmos  w=4u  l=1u  m=10

* Miller network, X to VOUT
* Rz puts the zero near the output pole, about 0.55 MHz with gm6 and the
* 37 pF of VG: 1/(2 pi Cc (Rz - 1/gm6)) with 1/gm6 near 6.4 kohm.
xrz    X      NZ     VSS  rppd      w=1u   l=152u     ; 40 kohm, drawn as 4 x 38 um
xcc    NZ     VOUT   cap_cmim       w=75u  l=75u      ; 8.4 pF

.ends aldref_amp
