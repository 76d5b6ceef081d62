<!-- ======================================================================
     design_notes.md  Design failures met and their fixes
     ====================================================================== -->

# aldref-selfcal design notes

Each note gives what failed, its cause and its fix. Figures come from the
schematic at the corner named; runs are given by bench and corner as
`signoff sim signoff/aldref.toml BENCH --corner CORNER` unless a folder under
runs/ is named.

## 1. Kit facts the sizes rest on

**HBT mismatch is drawn per instance.** The short device run in
runs/hbt_draw (30 fixed seeds, tt, 27 C) gives a VBE sigma of 2.66 mV for one
npn13G2 with Nx=1 at 10 nA, 2.66 mV for one instance with Nx=8 at 80 nA, and
1.05 mV for eight Nx=1 instances in parallel at 80 nA. The emitter count of
one instance does not reduce its spread, and separate instances average as
one over the square root of their number. Q1 and Q2 are therefore 200
separate instances each, and the sense HBTs of the start-up are ten.

**MOS mismatch scales with the multiplier.** The kit's sg13_lv_nmos and
sg13_lv_pmos divide the threshold and mobility sigma by sqrt(m·W·L), so m= on
a kit MOS gives the spread of m devices. m= is used on MOS only, never on an
HBT or a project subcircuit.

**Thin-oxide NMOS leak at ff_hot.** An off sg13_lv_nmos with 0.69 V across it
leaks 13 nA at W/L = 2/2 um and still 4.4 nA at 2/10 um at ff_hot. A
sg13_hv_nmos of 0.6/0.45 um leaks under 20 pA there and still sinks 16 uA at
ss_cold with its gate at VDD.

## 2. Start-up

**Sense read through the HBT capacitance.** The first start-up put the sense
HBTs straight on the decision node, so their junction capacitance and the
keeper formed a divider on a fast ramp, and SN read "conducting" before the
core did. A PMOS mirror now carries the sense current to SN and keeps the
HBT capacitance off it.

**Mirror diode charging on the ramp.** The charging current of the mirror
diode PD followed the supply ramp and reached SN as a false sense. A cap_cmim
plate from PD to VDD now moves PD with the supply.

**Injection left on at ff_hot.** The startup bench read 13.4 nA of
injection at ff_hot with INJ at 0 V, against the 10 nA limit of startup_off.
It was the subthreshold leakage of the lv NMOS pull-down (see section 1),
which also lands on the held VG during the search. The pull-down is now a
thick-oxide NMOS.

**No release at ff, 1.32 V and -40 C.** The tempco bench at ff_hot read
VREF = 861 mV at -40 C, and the startup bench at the ff_hot corner with
-40 C showed the injection still on (7.9 uA) and VREF at 903 mV. The keeper
sinks 254 nA there, against 144 nA at tt, while the PTAT sense current
through the 1:3 mirror was about 240 nA, so SN never rose. The sense mirror
is now 1:4, which releases there at 12.3 us and leaves the ss_cold release
near 55 % of the nominal current.

**Slow start at ss_cold (open).** With the thick-oxide pull-down, VG follows
the supply through C_HOLD for most of the ramp at ss_cold, because the
pull-down barely conducts with its gate below about 0.9 V. Once the supply
is up it pulls VG to 0 V, VREF overshoots to about 1 V, and the loop needs
until 16.8 us to settle (startup at ss_cold). The SETTLE state ends at
15 us, so at ss_cold VG is sampled before the core has settled. This is
listed in signoff/pending (settle_sample), together with ff_hot, where the
loop settles at 15.0 us.

**Start-up fired again on an uncalibrated loop at ff, -40 C, 1.32 V.**
With the first start-up (commit 1117525), startup_span at ff_cold_high
never settled at code 63. The start-up fired again every few microseconds,
VREF swung between 391 and 1128 mV over the last 30 us, and the last
request came at 57.3 us. At code 48 VREF settled, but the sense stood at
0.99 of the keeper current. The keeper set an absolute release current of
about 250 nA, near 80 % of the nominal Q2 current through the 1:4 mirror,
while an offset of that sign lowers the Q2 current by about 2.5 %/mV at
-40 C. The start-up now compares the mirrored Q2 current (1:16, 0.8 of
I_Q2) with a copy of the core leg current taken from VG (0.135 of a leg).
It therefore stays released while Q2 carries more than about 0.17 of the
leg current, against 0.30 at code 63 and 0.37 at code 32. Every held code
from 0 to 63 settles at the three corners and the five crossings
(runs/crossings/span.txt).

**False sense on the supply ramp at 1:16.** With the 1:16 mirror,
startup_span at ff_hot did not inject during the 10 us ramp. The sense
HBTs' substrate capacitance charges through the mirror diode, and this
current reached SN sixteen times over, about 0.35 uA, so SN stayed high
until 20.5 us. A 28 um plate on PD removed it but slowed the sense, so the
release at ss_cold came 2.5 us later and startup_span read 19.95 us at
code 0. The plate is back at 14 um, and a legs-off clamp holds SN low while
the leg copy is zero. The same clamp makes the zero-current state inject,
so SN needs no absolute keeper.

**Start-up request after SETTLE.** HOLD only masked the injection, so a
start-up that fired during the search or after READY would have pulled VG
with READY high. The FSM now reads the start-up's request (RESTART, the
inverse of SN, not masked by HOLD) through aldref_digio. A flop set
asynchronously catches it, and two flops resolve it before the state logic
reads it. A request in SEARCH, WAIT or READY returns every setting to reset
(code 32, HOLD and READY low), and SETTLE ends only on a rising edge
without a request. In the late-restart run READY fell 2.3 us after the
request and rose again at 73.5 us with code 31 (runs/late_restart).

**Request that ends within SETTLE.** The first restart logic read the
start-up's request only on SETTLE's last edge. With the supply dipped to
0.5 V for 2 us at 13.2 us at tt and a forced +6 mV offset, the requests
ended at 17.26 us, the sample came at 20.5 us on a loop still settling,
with the held unit current 16 % high, and the part ended at code 19 with
1.016 mV after calibration. A request in SETTLE now holds its count at 4 at
most, so SETTLE ends at least six cycles after the last request. The count
is not cleared, because the request left from the ramp reaches the state
logic early in SETTLE and clearing it would move READY past 40 us. RST_N
also clears the catch flop, which had no reset and read as unknown for
three cycles when CLK started after RST_N.

## 3. Loop and amplifier

**Phase margin 47.6 deg at tt.** The first amplifier crossed at 160 kHz
with its second pole too low. Stage 1 and the bias sources became
self-cascodes (stage-1 gain near 70), and Cc and Rz were resized.

**Stage-2 sink mirrored from the core current.** The sink of stage 2 was a
copy of IBIAS. When VG falls, the core current and the sink rise and pull
VOUT, and so VG, further down. In small signal this positive feedback cost
about 14 deg of phase margin (loop at tt, 55.5 deg without a filter, 69.3 deg
with a 1 Mohm, 5 pF filter on the sink gate). The filter made a slow doublet
instead: VREF crept by 10 mV over 20 us at ss_cold, startup_time read
25.1 us at ss_cold and 23.0 us at ff_hot, and the sink had not settled at
SAMPLE, so powerup read a 29 mV VG step at CLOSE. At ss_cold an operating
point search also found a second stable state with VG at 8 mV and VREF at
998 mV, in which the input pair leaves saturation and the sink holds VOUT
low. The sink now takes its reference from VG through a PMOS degenerated by
313 kohm, at 1/15 of the core's current density. Its current follows VG with
about half a mirror's gm (23 uS against 47 uS at tt), stays near 2 uA
with VG at 0 V by hand estimate, and needs no filter. It still costs about
9 deg of phase margin (runs/loop_margin).

**Nulling resistor as a layout fault.** With the first Rz of 10 kohm
(38 um), Rz drawn at 19 um, half its length, was tried as the planted
layout fault. LVS reports the length
difference (xrz, L=38 against L=19), and the loop on the extracted
amplifier still reads 59.1 deg at tt and 58.5 deg at ss_cold, against
62.8 and 59.7 deg with the whole Rz, because the zero lies between 6 and
11 MHz, far above the 155 kHz crossover. These margins came from the
transient operating point. The planted layout fault leaves out the row
ties instead, which LVS and the loop do not see and the LU.b check of
layout/check_rules.py does.

**Phase margin on a Newton operating point.** On a Newton operating point
the loop read 59.3, 57.7 and 59.6 deg at tt, ss_cold and ff_hot, under the
62 deg budget. At the 150 kHz crossover the output pole (gm6 of 157 uS into
the 36 pF of VG, near 0.65 MHz), the stage-2 sink following VG and the HBT
capacitance at A and B each cost 5 to 13 deg, and the 10 kohm Rz put its
zero at 5.3 MHz, where it gave back under 2 deg. Rz is now 40 kohm, so its
zero lies near the output pole, and the margin reads 72.4, 74.8 and
70.0 deg (runs/loop_margin). The better damped loop no longer undershoots
after the start-up's overshoot, so at ss_cold VREF reaches its 1 % band
0.37 us later and its 0.2 % band 0.94 us later.

**Offset drift after a cold trim.** With the trim found at -40 C and held,
the amplifier's residual offset drifted with temperature roughly in
proportion to the offset the trim had cancelled. At ss_cold the worst of 30
samples read 54.67 ppm/C, and the amplifier gave about 80 % of the drift's
variance (runs/tempco_mismatch/drift.txt, split by the 6.37 mV of VREF a
millivolt of B - A moves). The stage-1 load's threshold mismatch reaches
the input as gm3·(1/gm1 + n·R_S), and its gm3·R_S part falls with
temperature, while the source-injection correction stays flat to within a
few per cent of itself. The load went from 4/1 to 8/2 um at the same W/L,
which halved the amplifier's part of the drift. The worst sample then read
26.68 ppm/C at ss_cold and 32.51 ppm/C at ff_hot on the branch that made
the change (runs/tempco_mismatch, attempts.txt).

**Nominal slope across corners.** The nominal VREF rose 2.0 mV from -40 to
85 C at ss_cold, while at ff_hot it peaked near 20 C. About half of the
ss_cold rise is a systematic drift of the amplifier's offset. R1 was
lengthened by 0.85 % (5 x 99.85 um), which takes about 8 uV/C off the slope
and balances the two corners. The nominal readings were 9.95 ppm/C at
ss_cold and 13.29 ppm/C at ff_hot, and VREF at tt fell from 601.66 to
599.30 mV. psrr_dc at ss_cold fell from 54.8 to 52.6 dB with the new load.

**DC rejection fast and hot at 1.08 V.** psrr ran only at the three CI
corners, none of them hot at low supply, and at ff, 85 C, 1.08 V it read
44.90 dB against 45 dB. There VREF sits 0.16 V above A and B, so the VREF
leg of the core mirror had 0.49 V of VSD against 0.65 V for the A and B
legs, with VSD,sat at 0.31 V: its g_ds read 76.6 nS against 28.9 nS
(mirror bench at ff_hot, 1.08 V, commit 8774935), and the legs' output
conductances no longer cancelled through the loop. At ss_cold the order is
reversed, since A and B sit at 0.66 V. The legs went from 30/30 to 40/30 um,
which lowers VSD,sat to 0.28 V and the VREF leg's g_ds to 55.4 nS against
27.6 nS, and the figure to 49.4 dB; psrr_dc_low_supply now runs psrr at
1.08 V at every corner. Of the widths tried (runs/psrr_low_supply/scan.txt),
45/30 um read 50.6 dB with the noise up 9.8 % at ff_hot, and 60/30 um read
52.4 dB with the phase margin at ff_hot down to 51.0 deg and the noise up
16 %.

## 4. Calibration

**Comparator polarity at the top level.** With the latch inputs swapped the
search walked to code 0 and left 13 mV of offset. COMP is high when N1 is
above ND, which means that the trial code is still too low, and the FSM keeps
the bit.

**Trim found at the uncalibrated current.** The unit current is mirrored
from the core, and during the search the core runs at the current that the
uncorrected offset set in SETTLE. A code found there is worth more or less
after the loop closes, by the factor 1 − kappa·(2c − 63) with kappa = σ·u,
where σ = 6.3/600 per mV is the relative VREF change per millivolt at the
amplifier input and u = 0.20 mV is half a code step. The FSM maps the found
code through rtl/aldref_trim_map.svh, written by scripts/gen_trim_map.py
with kappa = 0.0021 (0.0020 with the first R_S of 20 kohm). A first table had the sign of kappa reversed, because
the DAC sources current into the source nodes (balance at
V(INP) − V(INN) = (63 − 2c)·u), which doubles the error instead of removing
it.

**Hold droop from gate tunnelling.** powerup at tt reads a 4.9 mV droop of VG
over the search. The four 30/30 um core mirror gates tunnel a few nA in all,
which is far above the 0.3 nA that the hold budget assumed. The droop moves
the held current by about 3 % during the search. It is printed by powerup at
every corner and judged through offset_after_cal.

**Trim span at ss_cold.** With R_S at 20 kohm a forced +12 mV offset at
ss_cold left 0.678 mV after calibration, because the amplifier's own offset
of +0.31 mV took the total to 12.2 mV and the DAC reached only about 11.5 mV
there. R_S is now 83 um long (about 21.7 kohm), which raises the code step
to about 0.40 mV and kappa of the code map to 0.0021. The forced-offset run
of the schematic amplifier (runs/forced_offset) then ends at most 0.457 mV
over -12 to +12 mV at tt, ss_cold and ff_hot. The correction per code is
about 4 % smaller for negative totals than for positive ones (0.192 against
0.200 mV a half step at ss_cold), and the search there lands one code high
at -3 and -9 mV, which is what brings the worst residuals near 0.46 mV.

**Search balanced at ND, loop balanced at X.** With no mismatch, powerup
picked code 31 at every corner. This left 0.22 mV at tt and 0.34 mV at
ff_hot, where code 32 leaves 0.18 and 0.06 mV. Each trial started from N1
reset to ND and the latch compared N1 with ND, so the search found where
stage 1 balances with its output at ND. The closed loop holds N1 where
stage 2 needs X, which sat -1.5, +5.2 and -9.0 mV from ND at tt, ss_cold
and ff_hot. Over a first-stage gain of 65 to 76, the loop therefore
balances 0.020, -0.080 and 0.122 mV away from the search. The search
setting lies within 1 uV of the middle of codes 31 and 32, and the release
step and the latch moved the first decision by under 19 uV, so at zero
offset the search stood on a tie (runs/decision). A reset now ties N1 to ND
first and to the held X for its last 250 ns, and the latch compares N1
with X. Powerup then ends at code 32 with 0.180 mV at tt, code 31 with
0.118 mV at ss_cold and code 32 with 0.062 mV at ff_hot.

**A reset into the held X moves VOUT.** A first version tied N1 to X for
the whole reset. N1's swing from the previous trial and the first stage's
current at the new code then went into X, which only stage 2 and Cc hold.
VG stepped by 14 mV at tt when the loop closed (1.1 mV now), and the READY
error at ff_hot_wcs with +12 mV was 1.04 mV at 38.5 us. The first part of
each reset now ties N1 to ND, and the same case reads 0.43 mV
(runs/forced_offset/crossings_final.txt).

**READY after a large code step at ff_hot_wcs.** The loop crosses over near
107 kHz there and settles with a time constant of about 1.46 us. A +12 mV
offset leaves VREF about 100 mV low at close, and at 35.5 us it was still
2.28 mV from its final value (runs/forced_offset/crossings.txt as committed
in 1342b30). WAIT now
lasts 8.5 us and READY rises at 38.5 us, inside the 40 us limit and over
the 36 us budget, where the same case reads 0.43 mV.

## 5. Simulation

**Operating point of the whole reference.** Newton iteration from any
nodeset stalled between the zero state and the operating one, and gmin and
source stepping took minutes or failed at ss_cold and ff_hot. Nodesets on
the high-gain nodes made it worse. The small-signal benches (loop, psrr,
noise) then found their operating point by ngspice's transient operating
point with the supply ramped over 10 us, as at power-up, and they now take
that state only as the start of a Newton solution (see the last note of this
section). Three details matter. A step of 10 ns is needed, because at
20 ns and above the transient operating point stalled. Steps of 50 ns gave
the same figures at the three corners once Newton set the operating point
from the end state (runs/bench_step), but under the planted fault
vref_leg_length at ss_cold they stopped with a time step too small after
165 s, and newton_op.py's ramped transient then made that run 7.5 min, the
tail of CI's faults check, so the power-up state keeps 10 ns. An op that starts with a Newton iteration after a
transient one lands in a state with every source at zero, so every op in a
bench is a transient one. With aldref_digio in the netlist the transient
operating point failed at ss_cold with a time step too small in the HBTs,
so these benches and tempco use benches/static_top.spice, the same wiring
without the static logic buffers.

**Time step at ss_cold.** The startup bench at ss_cold stopped with a time
step too small in the Q1 HBTs during the ramp. abstol = 10 pA and
chgtol = 1 fC in the [spice] options of signoff/aldref.toml let it pass; the
smallest currents judged are the 8.5 nA DAC unit and the 10 nA injection
limit.

**Temperature sweep.** A DC temperature sweep after transient operating
points gave values far off (VREF from 0.30 V to 0.83 V over the sweep at
ss_cold and ff_hot), and the transient operating point itself failed at
-40 C with the tt models. The tempco bench therefore takes every operating
point, for the search and for the sweep, as the end of a 30 us power-up
transient, read as the mean over its last 2 us. The sweep has six points
25 C apart, which misses the peak of a parabolic VREF(T) by at most 1/25 of
its box.

**Voided tempco sample.** In the CI run, the power-up transient of
mismatch sample 4 at -15 C stopped at 4.4 us with a time step too small in
the Q1 HBTs. The bench reruns such a transient at half the step, which then
read 7.8 ppm/C for the sample, but any ngspice error in the log voids the
run, so tempco_mismatch has no value for it. The row is listed in
signoff/pending until the transient itself passes at every sample.

**Second balance of the core at low current.** The amptrim bench sets the
core current by a bracketed search until A equals B. Bracketed from 1 uA, half of the
30 mismatch samples ended at the upper bound, because A − B also changes
sign near 1 uA, where almost all of the current flows in R2A and R2B and A
sits at 0.27 V (tt sample 2: −0.35 mV at 1 uA, +33 mV at 2 uA, +0.7 mV at
3.9 uA). The bracket now starts at 2.5 uA and the bench stops with an error
if A − B has the same sign at both ends. The sign bisections of the core
current and of the residual offset took 54 operating points a run.
Regula falsi (Illinois) on v(a) − v(b) and v(n1) − v(nd) inside the same
brackets takes 18 to 20 and gives the same codes over 30 samples at tt, with
the core current within 10 pA and the offset within 9 nV, at a third of the
CPU time (runs/amptrim_cost).

**Start-up and stage-2 sink at ss_cold and ff_hot.** The first start-up
injected into VG until the R1–Q2 branch conducted, while the stage-2 sink,
referenced to VG, pulled VOUT and so VG down as well. VG reached the rail,
VREF rose to 1.0 V (ss_cold) and 1.25 V (ff_hot), and the loop settled near
17 us, after VG had already been sampled at 15 us. The start-up now stops
pulling once a quarter-size replica of a mirror leg reaches about twice the
nominal leg current, holds the stage-2 sink off while it injects, and uses a
two-device lv pull-down whose middle node is lifted to VDD when off. SETTLE
ends at 18.5 us, and the startup bench reads settled_us (VREF within 0.2 %)
of 14.6, 15.4 and 17.0 us at tt, ss_cold and ff_hot. A lower level (about
1.3 times nominal) settled later at every corner, so the level stays near
twice nominal.

**Held current over the search.** Thin-oxide mirror gates tunnel into VG
during the hold, about 3 nA per 900 um2 gate at tt and 8 nA at ff_hot, so
VG rose 4.4 and 12.2 mV and the held core current fell by up to 6 %. An NMOS
gate on VG does not cancel this, because its gate current follows VG
itself: a 900 um2 NMOS draws 0.11, 4.5 and 111 nA at ss_cold, tt and
ff_hot against the PMOS gates' 1.1, 3.1 and 8.0 nA. The DAC unit gates are
now sampled on their own node with 2 pF of cap_cmim. The units run near
threshold and draw about 50 pA of gate current in all, so the held unit
current moves by 0.12 to 0.31 % over the search on the schematic amplifier
and 0.19 to 0.44 % on the extracted one (powerup, hold_current_pct).

**Map rounding twice.** The first FSM searched in the DAC's own codes and
mapped the found code to a final one, which rounded twice and could not
reach +12 mV. The search now runs in the space of final codes. Each trial
sets the DAC to the threshold below the trial's final code as seen at the
search current, on a grid of half a code step (the search unit) and shifted
four codes down by eight search-only units, so the low end of the final
codes can be reached at the search current.

**Small-signal values after the transient operating point.** psrr_dc read
44.2 dB at ss_cold from .ac after optran, while two operating points 10 mV
either side of the supply give 55 to 64 dB on the same circuit. After the
transient operating point the npn13G2 small-signal values still carry the
last time step's junction charge terms (an Nx=8 device reads gpi 4.5 uS in
place of 0.75 nS), which ties the start-up sense collectors to QC. The psrr
bench now takes the DC figure from two operating points. Loop and noise
still run .ac and .noise after optran: at tt the phase margin reads 59.7,
62.6, 64.4 and 63.5 deg and the noise 423, 475, 522 and 480 uV for optran
steps of 1, 10, 100 and 400 ns, and steps of 2 us and 10 us stop with a time
step too small. A plain Newton operating point fails on this netlist, with
and without nodesets, so those two figures carried this spread until the
Newton operating point of the last note of this section replaced it.

**Seeded operating points for the temperature bench.** Taking each tempco
point after the first power-up from an operating point seeded by .nodeset
with the end state of the neighbouring point, followed by a 5 us
transient, reproduced the bench's values within 0.4 uV at tt and ss_cold for
a quarter of the CPU time. At ff_hot Newton failed even from the exact
previous state, so the bench still runs its twelve power-up transients.
Note that reset reloads .temp, so option temp must be given again after
every reset.

**Settling at the hot crossings.** With SETTLE ending at 18.5 us the
startup bench read settled_us of 18.4 and 18.6 us at ff, 85 C with 1.08 V
and with wcs passives (runs/crossings), later than the sample. SETTLE now
ends at 20.5 us and WAIT is five cycles, so READY rises at 35.5 us and the
sample comes at least 1.8 us after the latest settling measured.

**Operating point at t = 0.** In 7 of 30 mismatch samples at ss_cold the
powerup bench stopped before its ramp: the operating point at 0 V supply
met a singular matrix at an rppd node, and the transient operating point
that followed failed too. The supply starts from 0 V, so the bench now
starts the transient from the zero state (uic), and such a sample then runs
normally.

**Residual offset at ss_cold.** Over the 23 mismatch samples that ran at
ss_cold the offset after calibration reached 0.73 mV (sample 4, 1.71 mV
before), against 0.6 mV, in samples whose offsets lie well inside the trim
span, and the VREF spread was 2.57 mV. Forced offsets on the nominal
amplifier leave at most 0.41 mV there, so the error grows with the
mismatch of a part that the search does not see in closed loop, most
likely the latch's own offset divided by the first stage's gain in the
half-cycle window, which is lower at -40 C. The next note confirms the
latch as the cause and gives the fix.

**Latch offset in the search.** Samples 4, 13 and 27 at ss_cold were rerun
with N1, ND and the decisions saved (runs/mismatch/latch.txt, extracted
amplifier). By the strobe N1 moved about 15 mV for each code step, and the
latch kept a bit with N1 up to 17 mV below ND, so each search ended one or
two codes high. With 0.3 um2 inputs the latch's own offset is of the order
of a whole code step at N1. Charge injection of S_RST moved N1 against ND by under
0.1 mV at release in the trials near balance, which does not matter. A larger StrongARM pair was tried
first, but its kickback moved ND far more than N1 at the strobe, because ND
recovers within a few ns and N1 does not. The comparator now has a static
NMOS preamplifier ahead of the latch, 32 um2 a side with 1.5 Mohm rppd
loads and a gain of 11 at ss_cold. It keeps the latch's kickback off N1 and
ND. Its gates bring N1's step down to about 10 mV, and it draws 0.5 uA at
ss_cold. The three samples then end at 0.365, 0.199 and 0.308 mV, and every
decision has the sign of N1 - ND at the strobe except one taken 0.85 mV
from balance, a tenth of a code step. What remains in sample 4 is the code
map's error and not the latch's. The preamplifier's loads were first
rhigh, which is outside the reference's device set, and are now rppd of
the same resistance at 27 C. The figures above and in runs/mismatch were
taken with the rhigh loads.

**VREF spread after calibration.** VREF moves by 6.41 mV for each millivolt
of offset left after calibration, read from the samples that were run with
both comparators at ss_cold. Over the 30 samples (runs/mismatch/vref.txt)
VREF has a sigma of 1.73 mV at ss_cold and 2.29 mV at ff_hot. The remaining
offset accounts for 0.81 and 0.87 mV of these, and VREF with the offset
taken out still has 1.47 and 1.85 mV. That part comes from the core and its
mirror legs, which the search does not see, so the ff_hot sigma stays above
its 2.13 mV budget until the core is matched better.

**Time step of the temperature bench.** After the start-up change the
nominal tempco run at tt also stopped, in its third search transient at
6.6 us into the ramp, with a time step too small in the Q1 HBTs, while the
same transient at 5 ns passed. No powerup run at 5 ns has stopped this way,
so every tempco transient now runs at 5 ns and the bench no longer reruns.

**Cost of the temperature bench.** The tempco bench ran twelve 30 us
power-up transients at a 5 ns step, about 770 s of CPU time a run, and the
power-up of mismatch sample 4 at tt stopped at -15 C with a time step too
small in the Q1 HBTs in every run. The search now runs as one transient,
which pauses at the end of each trial, takes the next code by alter and
resumes, so only the first trial has a ramp. Each temperature point starts
from an operating point in which 54 nets are held by .ic. Unlike .nodeset,
.ic holds them through the whole operating point, so Newton only solves the
other nets, and it converged at ff_hot, where the .nodeset version failed.
The held values are extrapolated from the two nearest points already run,
because values held at the neighbour's state left VREF 58 uV short after
8 us at tt. Only nets named alike in the schematic and in the extracted
amplifier are held. A point has no ramp, so it runs at up to a 20 ns step,
and it is read once three successive 1 us means of VREF lie within 3 uV.
runs/tempco_cost compares the CPU time and the figures with the previous
deck at the three corners and lists the 30 samples at tt. Q1 runs below
the VBE of 0.65 V from which the kit validates npn13G2 at every point but
-40 C, so the temperature figures rest on the model outside that range.

**Planted circuit faults.** The VREF leg of the core mirror drawn at
L = 3 um reads psrr_dc of 0.29 dB at tt and 0.26 dB at ss_cold, but with
VREF pushed to the supply the transient operating point of psrr stopped at
ff_hot in the CI run of 08fe0e6, and a crash counts as no catch. On the
Newton operating point of newton_op.py the faulted psrr reads 0.29 dB at
tt and 0.34 dB at ff_hot (a patched copy of commit 620b9a9), so the fault is
caught again. The sense mirror of the start-up drawn 1:1 leaves the
mirrored Q2 current under the keeper, the start-up never releases and VREF
stays between 0.86 and 0.95 V, so startup_time reads 40 us at every corner.
The 1 ms ramp is a bench of its own (startup_slow, row startup_time_slow),
so the fault reruns only the 10 us ramp, which takes about 10 min of CPU
at ss_cold with the start-up injecting all through it.

**Larger mirror load for noise.** The stage-1 load xm3 and xm4 gives about
76 % of the noise power at tt, mostly flicker. With the load and the ten
stage-2 units at 8/2 um in place of 4/1 um the noise at tt fell from 455 to
342 uV, but the larger gates on ND and X took the phase margin at tt from
61.7 to 59.4 deg, under the 62 deg budget, and the noise was still over
200 uV. The change was reverted (runs/noise_parts, attempt 1).

**Loop at the cold crossings.** At ss, 1.08 V and -40 C the loop bench
stops at the start of its transient operating point, with every core node
at nan, before a ramp step is taken. A 5 ns step, a 30 us ramp and rshunt
did not change this (runs/crossings/loop_attempts.txt). The loop now takes
its state there from a power-up transient and runs at every crossing (next
note).

**Newton operating point from the power-up state.** Newton from .nodeset
lines holding every node voltage of the transient operating point converged
at tt and ss_cold but not at ff_hot, where gmin and source stepping then met
singular matrices at rppd internal nodes and in the start-up's R_L string
and ngspice fell back to its transient operating point. The core alone,
with VG held by a source, showed the cause: Newton converged with no
nodeset and failed with the nodesets, with singular matrices at the
internal collector and base nodes of the Q2 HBTs. A nodeset pins its node
through the first iterations while VBIC starts every junction at its
critical voltage, and the internal nodes of 200 diode-connected HBTs on a
pinned node run away. The same loop converged at 40 C, at 85 C with typical
HBTs, and at tt, so it takes ff, a hot die and bcs HBTs. benches/newton_op.py
now leaves every node of a bipolar device free (A, QC and the start-up's PD,
with the HBTs' own substrate and thermal nodes), sets every other node
voltage of the power-up state, and fails the bench when ngspice falls back
to its transient operating point. loop, noise and psrr converge by plain
Newton at tt, ss_cold and ff_hot. At ss_cold_typ, ff_cold_high and
ss_cold_bcs the transient operating point itself fails at its first step
(runs/crossings/loop_attempts.txt), so the state there comes from the
supply ramped over 10 us from the zero state, about 6 min of CPU against
1 min. A ramp written into the deck's own vsup broke the cheaper path: the
transient operating point then ended with vdd at 0 V and reported success,
and Newton from that state failed at ff_hot_low and took source stepping at
ff_hot_wcs. newton_op.py therefore adds the ramp to the power-up run only,
and takes a state only where vdd lies within 2 % of the supply.
On this operating point the phase margin reads 59.3 deg at tt, 57.7 deg at
ss_cold and 59.6 deg at ff_hot (loop, commit 6adf3c7), 1.5 to 2.6 deg below
the transient-operating-point figures, and psrr's .ac at 1 Hz agrees with
its two operating points within 0.6 dB at ss_cold and ff_hot (54.95 against
54.83 dB, 68.73 against 68.19 dB), where .ac had read 10 dB low before.

**Time step of the power-up bench.** powerup ran at a 5 ns maximum step
and was the largest share of CI's time. With the internal step allowed to
grow to 20 ns between clock edges, and the printed points still 5 ns
apart, every figure of the three corners and of the 30 samples at tt
stays the same (codes equal, VREF within 0.1 uV, offsets within 1 nV,
READY within 1 ns) for 31 % less time (runs/powerup_step).

**Samples drawn again by a layout change.** The 30 samples at tt after the
Rz change give codes and offsets before calibration unlike those of the
same seeds before it (sample 1 read 3.79 mV before calibration with the
10 kohm Rz and 0.60 mV with the 40 kohm one). The extracted netlist lists
its devices in another order once Rz is drawn as four strips, so each seed
draws its mismatch onto other devices. A change of the drawn amplifier is
therefore a new set of 30 samples, and worst-of-30 figures move with it.
The offset after calibration read 0.286 mV worst of 30 in the CI run of
f18f230 and 0.543 mV with the new draws (runs/powerup_step, commit
7f73521), inside the 0.6 mV limit and over the 0.48 mV budget.

**Cost of CI after the Newton operating point.** CI of ef154c2 took
3234 s on eight cores, over the 40 min that CI may take. One run of each
bench at tt, eight at a time, took 262 s (powerup), 275 s (tempco), 340 s
(startup_slow), 131 s (startup) and 91 to 107 s (loop, psrr, noise,
mirror). ngspice's step counts showed where the time went. powerup took
12,511 time points, most of them under 0.1 ns around each clock edge: the
bench's clock and reset came through 1 kohm and 10 fF, a 10 ps node that
loads nothing, since the FSM's bridge draws no current; driving the bridge
from the sources directly left 9,724 points. ngspice lowers trtol from 7
to 1 in any circuit with XSPICE devices, and xtrtol = 7, the value of every
other bench, cut the Newton iterations from 27,098 to 19,289; KLU took the
same iterations about 15 % faster. Every figure stayed the same. tempco's
search and startup ran at a 5 ns maximum step and startup_slow at 50 ns;
20, 20 and 200 ns give the same figures, where 1 us stopped startup_slow
at tt with a time step too small in Q1. The mirror bench's transient
operating point now steps at 50 ns, and newton_op.py's stays at 10 ns (see
the operating point note above). KLU
stopped out of memory on .ac and on the operating point that starts each
tempco point, so only powerup takes it. runs/bench_step compares every
bench at the three corners, tempco and powerup over the 30 samples at tt,
with the previous decks.

**Temperature sweep on Newton operating points.** A tempco deck that found
its code on closed-loop Newton operating points and swept temperature by DC
analysis at the held code (runs/tempco_dc/tempco_dc.sp, through
newton_op.py) agreed with the transient bench within 0.7 uV at every
temperature where it ran, and took 174 and 195 s against 258 and 276 s at
tt and ff_hot (runs/tempco_dc, commit 2ef7e0d, Rz of 10 kohm). It did not
replace the transient bench. At ss_cold its Newton solution at the found
code fell back to the transient operating point and the run failed. At tt
10 of the first 15 samples gave figures when the sample run was stopped,
samples 6, 11 and 12 having spent over 20 min each in gmin and source
stepping, and samples 16 to 30 had not run, where the transient bench ran
all 30. The transient bench was made cheaper instead (runs/bench_step).

**Time step at the reset change-over.** Without wire loads on the new
reset control nodes, one tt run stopped with a time step too small in a Q1
HBT at 24.25 us, the moment N1 switched from ND to X. 5 to 10 fF of
estimated wire load on those nodes let the same run pass.
