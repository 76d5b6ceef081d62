* ============================================================================
* aldref_trimdac.spice    6-bit source-injection offset trim DAC
* ============================================================================

.subckt aldref_trimdac VDD VSS IREF S1 S2 TAIL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEARCH SHIFT HOLD UG

* A set bit sources its current into S2 and a clear bit into S1, so code c
* puts c units on S2 and 63 - c units on S1. The search unit joins the
* clear bits on S1 and moves a trial half a code down. The eight shift units
* join them for the whole search and move it four codes down, because the
* search runs at the core current of the uncorrected offset and must reach
* past the low end of the final codes.

* ---------------------------------------------------------------- unit reference
* IREF draws 0.6 uA from the diode, 8.3 nA for each of its 72 units. The
* pair bulk sits on VSS, so the balance input is the slope factor n (about
* 1.13) times the source step, and the unit is cut below 9.5 nA to hold the
* code step near 0.40 mV (runs/forced_offset).
xmd    IREF  IREF  VDD  VDD  sg13_lv_pmos  w=1u  l=10u  m=72   ; same unit as the sources

* ---------------------------------------------------------------- unit hold
* The unit gates UG are sampled with VG and held on C_U while the loop is
* open. VG itself drifts by up to 0.9 mV/us at ff_hot through the mirror
* gate current, while the units sit near threshold and draw about 50 pA in
* all, so the held unit current moves by under 0.5 % over the search.
xmsu   IREF  HOLD  UG   VDD  sg13_lv_pmos  w=0.5u  l=0.5u
xcu    UG    VDD   cap_cmim  w=36.5u  l=36.5u                  ; C_U, 2.0 pF

* ---------------------------------------------------------------- unit sources
* PMOS units stay near 1 % of the diode from 0.1 V to 0.8 V of drain
* voltage at every corner, where NMOS at this density would not. 10 um2
* gives about 2 % current sigma a unit.
xmu0   D0    UG    VDD  VDD  sg13_lv_pmos  w=1u  l=10u  m=1
xmu1   D1    UG    VDD  VDD  sg13_lv_pmos  w=1u  l=10u  m=2
xmu2   D2    UG    VDD  VDD  sg13_lv_pmos  w=1u  l=10u  m=4
xmu3   D3    UG    VDD  VDD  sg13_lv_pmos  w=1u  l=10u  m=8
xmu4   D4    UG    VDD  VDD  sg13_lv_pmos  w=1u  l=10u  m=16
xmu5   D5    UG    VDD  VDD  sg13_lv_pmos  w=1u  l=10u  m=32
xmus   DS    UG    VDD  VDD  sg13_lv_pmos  w=1u  l=10u  m=1
xmuh   DH    UG    VDD  VDD  sg13_lv_pmos  w=1u  l=10u  m=8

* ---------------------------------------------------------------- steering
* Minimum gates, because gate tunnelling of an on switch adds to its bit
* (about 0.5 nA/um2 at ff_hot, 1.5 % of a unit at 0.5/0.5 um). Both sides
* sit near 0.35 V, so the off switch has its gate 0.35 V below its source.
xma0   D0    TRIM0B   S1    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xmb0   D0    TRIM0    S2    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xma1   D1    TRIM1B   S1    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xmb1   D1    TRIM1    S2    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xma2   D2    TRIM2B   S1    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xmb2   D2    TRIM2    S2    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xma3   D3    TRIM3B   S1    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xmb3   D3    TRIM3    S2    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xma4   D4    TRIM4B   S1    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xmb4   D4    TRIM4    S2    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xma5   D5    TRIM5B   S1    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xmb5   D5    TRIM5    S2    VSS  sg13_lv_nmos  w=0.3u  l=0.13u

* idle search unit goes to the tail, where it loads both sides equally
xmas   DS    SEARCH   S1    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xmbs   DS    SEARCHB  TAIL  VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xmah   DH    SHIFT    S1    VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xmbh   DH    SHIFTB   TAIL  VSS  sg13_lv_nmos  w=0.3u  l=0.13u

* ---------------------------------------------------------------- complements
xin0   TRIM0B   TRIM0   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xip0   TRIM0B   TRIM0   VDD  VDD  sg13_lv_pmos  w=0.7u  l=0.13u
xin1   TRIM1B   TRIM1   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xip1   TRIM1B   TRIM1   VDD  VDD  sg13_lv_pmos  w=0.7u  l=0.13u
xin2   TRIM2B   TRIM2   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xip2   TRIM2B   TRIM2   VDD  VDD  sg13_lv_pmos  w=0.7u  l=0.13u
xin3   TRIM3B   TRIM3   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xip3   TRIM3B   TRIM3   VDD  VDD  sg13_lv_pmos  w=0.7u  l=0.13u
xin4   TRIM4B   TRIM4   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xip4   TRIM4B   TRIM4   VDD  VDD  sg13_lv_pmos  w=0.7u  l=0.13u
xin5   TRIM5B   TRIM5   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xip5   TRIM5B   TRIM5   VDD  VDD  sg13_lv_pmos  w=0.7u  l=0.13u
xins   SEARCHB  SEARCH  VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xips   SEARCHB  SEARCH  VDD  VDD  sg13_lv_pmos  w=0.7u  l=0.13u
xinh   SHIFTB   SHIFT   VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u
xiph   SHIFTB   SHIFT   VDD  VDD  sg13_lv_pmos  w=0.7u  l=0.13u

.ends aldref_trimdac
