* ============================================================================
* held_code.spice    Static FSM outputs for benches with the code held
* ============================================================================
* Each output enters through 1 kohm, as the FSM's bridge and buffer would.
* RESTART, the FSM's input from the start-up, is left unloaded as the
* FSM's bridge leaves it, and nothing here acts on it.

.subckt held_code T0 T1 T2 T3 T4 T5 SEARCH SHIFT HOLD SHORT RST1 STROBE READY
+ RESTART
+ params: code=32 search=0 shift=0 hold=0 short=0 rst1=0

* code bits
vt0  s0  0  {vdd * (floor(code / 1)  - 2 * floor(code / 2))}
vt1  s1  0  {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
vt2  s2  0  {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
vt3  s3  0  {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
vt4  s4  0  {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt5  s5  0  {vdd * (floor(code / 32) - 2 * floor(code / 64))}
rt0  s0  T0  1k
rt1  s1  T1  1k
rt2  s2  T2  1k
rt3  s3  T3  1k
rt4  s4  T4  1k
rt5  s5  T5  1k

* sequence levels
vse  sse  0  {vdd * search}
vsf  ssf  0  {vdd * shift}
vho  sho  0  {vdd * hold}
vsh  ssh  0  {vdd * short}
vr1  sr1  0  {vdd * rst1}
vst  sst  0  0
vre  sre  0  {vdd}
rse  sse  SEARCH  1k
rsf  ssf  SHIFT   1k
rho  sho  HOLD    1k
rsh  ssh  SHORT   1k
rr1  sr1  RST1    1k
rst  sst  STROBE  1k
rre  sre  READY   1k

.ends held_code
