.. ======================================================================
.. design_review.rst  Review findings and the runs that cover them
.. ======================================================================

aldref-selfcal design review
============================

1. Findings on the architecture
-------------------------------

The plan was reviewed before the first netlist, and a second reading of the
plan and the specification added three cases (C1 to C3). The table below
gives each finding with its failing case, severity, fix and the test or run
that covers it. Benches are run as ``signoff sim signoff/aldref.toml BENCH
--corner CORNER``; the whole set runs in CI through ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the loop open the Miller amplifier integrates, so each SAR
       decision follows the earlier trials and the search ends far from
       balance.
     - serious
     - S_12 opens at SAMPLE so stage 2 and Cc hold X and VOUT. The
       uncompensated first stage is the pre-amplifier, reset to ND before
       every trial, one and a half cycles a bit.
     - offset_after_cal over 30 samples (powerup); the trim sweep in
       runs/trim_sweep, which steps across balance upwards and downwards
       and flips at code 33 both ways (tt, schematic)
   * - R2
     - A latch fed through a unity-gain window keeps its own 2 mV offset.
     - serious
     - The first stage gains about 59 in the decision window (22.4 mV at
       N1 for a 0.38 mV code step in runs/trim_sweep), so the latch's
       8.8 mV sigma refers to about 0.15 mV at the input.
     - offset_after_cal over 30 samples; runs/trim_sweep
   * - R3
     - Start-up stalls when C_HOLD and Cc hold VG and X during the ramp, or
       releases before the R1–Q2 branch conducts at ss_cold.
     - serious
     - A two-device lv pull-down on VG with a level stop near twice the
       nominal leg current, stage 2 and its sink held off while injecting,
       sense on the R1–Q2 branch, release near 40 to 80 % of the nominal
       current.
     - startup at every corner with the 10 us and the 1 ms ramp
       (settled_us, vref_peak_mv); runs/crossings
   * - R4
     - Closing S_OUT on a railed VOUT shuts the reference down.
     - serious
     - VOUT and X stay at their sampled values through the search, so the
       loop closes on nodes near their old voltages.
     - powerup prints vg_step_mv at every corner: 5.5 mV at tt, 6.3 mV at
       ss_cold and 20.2 mV at ff_hot, after which VREF is within 0.03 mV of
       its final value at READY
   * - R5
     - The VREF spread budget came out at 2.54 mV sigma against the
       2.6666 mV row.
     - serious
     - 200 + 200 HBT instances and 900 um2 mirror devices.
     - vref_sigma over 30 samples (powerup); runs/hbt_draw for the
       per-instance HBT spread
   * - R6
     - A truncating SAR leaves a one-sided residual of up to 0.38 mV.
     - serious
     - A half-unit source joins S1 during the search only.
     - offset_after_cal over 30 samples; runs/trim_sweep
   * - R7
     - The phase-margin budget did not follow from its poles and came out at
       52 to 55 deg at ss_cold.
     - serious
     - Crossover 137 to 172 kHz, second stage 8 uA, S_OUT of at most
       1.05 kohm, WAIT of six cycles. The stage-2 sink no longer follows the
       core current (design notes, section 3).
     - loop at every corner
   * - R8
     - Leakage into the held VG droops it during the search and scales the
       DAC unit.
     - serious
     - The start-up is gated off while the loop is open and its lv
       pull-down has its middle node lifted when off. The DAC unit gates
       are sampled on their own node (C_U, 2 pF), so the mirror gate
       tunnelling that still moves VG no longer scales the unit.
     - powerup prints hold_current_pct and vg_droop_mv at every corner;
       startup prints inject_na
   * - M1
     - The first figure drew the (+) input to the IBIAS column.
     - minor
     - Redrawn; B drives INP and A drives INN.
     - aldref_top.spice; loop polarity is checked by the loop bench
   * - M2
     - The residual-offset term used the wrong offset gain.
     - minor
     - The budget uses 6.7; the netlist measures 6.3.
     - none needed
   * - C1
     - The trim is found at the core current that the uncorrected offset
       sets in SETTLE, so a 10 mV offset leaves about 1.4 mV once the loop
       closes at the nominal current.
     - serious
     - The FSM searches in final codes. Each trial sets the DAC to the
       threshold below the trial code as seen at the search current
       (rtl/aldref_trim_map.svh, kappa = 0.0021), on a half-step grid
       shifted four codes down during the search.
     - tests/test_trim_map.py; runs/forced_offset (forced offsets from -12
       to +12 mV at three corners)
   * - C2
     - offset_after_cal and phase_margin can pass on the schematic
       amplifier while the drawn one misses them.
     - serious
     - aldref_amp with its trim DAC is drawn (layout/aldref_amp.py) and
       judged alone in signoff/aldref_amp.toml. signoff/aldref.toml gives
       it its layout key, so every bench of the whole reference simulates
       its extracted netlist.
     - signoff/aldref_amp.toml (drc, lvs, pex, amptrim); every bench of
       signoff/aldref.toml
   * - C3
     - No signal fires the latch; firing on CLK either reads the reset state
       or keeps kicking the closed loop after READY.
     - serious
     - The FSM drives STROBE, high for the half cycle between each bit's
       release and its read, and only in the search.
     - powerup; rtl/aldref_cal.sv

2. Findings on the first circuit and the revised plan
-----------------------------------------------------

The first circuit was read as netlists, benches, logic and records, and the
revised plan was read again against the landed design. The table below
gives each finding (D1 to D8 on the circuit, P1 to P5 on the plan) with its
fix and the test or run that covers it. Figures marked extracted come from
runs with the drawn aldref_amp and the schematics of the other blocks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - D1
     - VG is sampled while the loop still settles at ss_cold and ff_hot,
       after the start-up and the stage-2 sink pulled VG to the rail.
     - Level-stopped lv start-up with the sink held off while it injects;
       SETTLE ends at 20.5 us, READY at 35.5 us.
     - startup prints settled_us and vref_peak_mv with the 10 us and the
       1 ms ramp at every corner; runs/crossings
   * - D2
     - The held current falls by up to 6 % over the hold at ff_hot.
     - The DAC unit gates are held on their own 2 pF node.
     - powerup prints hold_current_pct at every corner;
       runs/forced_offset at three corners
   * - D3
     - The residual depends on the offset's sign and is untried at the
       extremes and outside tt.
     - Search in final codes with one rounding, search range shifted by
       eight units (architecture section 5). R_S is 8.5 % longer, so the
       span reaches 12.2 mV at ss_cold. A static preamplifier ahead of the
       StrongARM latch keeps the latch's offset out of the search.
     - runs/forced_offset (-12 to +12 mV and quarter steps at three
       corners, at most 0.457 mV on the schematic amplifier);
       runs/mismatch at ss_cold and ff_hot (at most 0.368 and 0.380 mV
       over 30 samples, preamplifier with its first rhigh loads)
   * - D4
     - psrr_dc reads 44.2 dB at ss_cold.
     - The .ac after the transient operating point misreads the npn13G2
       small-signal values; psrr_dc now comes from two operating points
       10 mV either side of the supply.
     - psrr at every corner; mirror prints the headroom and g_ds of each
       leg; runs/psrr_attempts
   * - D5
     - The VG pull-down is an sg13_hv_nmos.
     - Two lv NMOS in series with the middle node lifted to VDD when off.
     - startup prints inject_na; powerup prints vg_droop_mv
   * - D6
     - One tempco sample is voided by a time step too small, and the bench
       is most of CI's time.
     - The search runs as one power-up transient, paused and resumed for
       each trial, and each temperature point starts from an operating
       point with 54 nets held by .ic, so no point runs a ramp. The bench
       is 4.5 to 5 times cheaper with the same figures.
     - tempco and tempco_mismatch in CI; runs/tempco_cost (CPU time at
       three corners, 30 samples at tt)
   * - D7
     - The noise stretch row reads 437 to 498 uV with no contributor
       analysed.
     - Contributors listed: the stage-1 PMOS load gives about 76 % of the
       power at tt, mostly flicker. An 8/2 um load reached 342 uV but cost
       2.3 deg of phase margin at tt and was reverted.
     - runs/noise_parts (contributors and attempt 1); signoff/pending
       (noise, small_signal_op)
   * - D8
     - The README recorded a CI time on a shared machine.
     - Measured again on the clean clone after this change.
     - README, section 4
   * - P1
     - The code map rounds twice and cannot reach +12 mV.
     - As D3.
     - tests/test_trim_map.py; runs/forced_offset
   * - P2
     - A shorter hold and a lower gate bias cannot reach the droop budget.
     - As D2. An NMOS gate on VG does not cancel the PMOS gate current,
       because its own follows VG (design notes).
     - powerup hold_current_pct
   * - P3
     - Two cycles a bit leave no room and one cycle a bit cannot be built.
     - One and a half cycles a bit on both CLK edges, SAMPLE and SHORT in
       one cycle (rtl/aldref_cal.sv, a dual-edge state register).
     - powerup ready_us at every corner; startup settled_us
   * - P4
     - The stage-2 sink defeats a current-limited start-up.
     - As D1.
     - startup with both ramps at every corner
   * - P5
     - A saturation margin does not protect PSRR.
     - The mirror bench prints the g_ds difference; psrr_dc is now read
       from two operating points and meets 45 dB at every corner.
     - mirror and psrr at every corner

3. Findings on the corners and the drawn amplifier
--------------------------------------------------

The design with its corners closed and its amplifier drawn was read again,
and the sequence was worked through at its limits, errors and mode changes.
The table below gives each finding that this revision covers, with its fix
and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - F2
     - loop, noise and the 1 MHz psrr figure ran .ac and .noise after the
       transient operating point, whose npn13G2 small-signal values keep
       the last time step's junction-charge terms. On a Newton operating
       point the phase margin read 59.3 deg at tt and 57.7 deg at ss_cold
       against 60.8 and 60.3 deg, and Newton failed at ff_hot.
     - benches/newton_op.py takes the power-up state, sets every node
       voltage except those of bipolar devices as a nodeset, solves the
       operating point by Newton and fails the bench on ngspice's
       transient fallback. Pinned HBT nodes were the cause of the ff_hot
       failure (design notes, section 5). Rz is 40 kohm, so its zero lies
       near the output pole, and the margin reads 72.4, 74.8 and 70.0 deg
       at tt, ss_cold and ff_hot.
     - loop, noise and psrr at every corner in CI;
       tests/test_newton_op.py; runs/loop_margin; loop at the five
       crossings, 69.6 to 73.6 deg (runs/crossings/loop_newton.txt)
   * - F1
     - At ff_cold_high the startup bench cut to its 10 us ramp, run for
       60 us with the code held at 48 or 63, never settled: the start-up's
       absolute release current sat near 80 % of the nominal Q2 current,
       and an uncorrected offset lowers the Q2 current by about 2.5 %/mV
       at -40 C. HOLD only masked the injection.
     - The start-up compares the mirrored Q2 current (1:16) with a copy of
       the leg current taken from VG, so it releases while Q2 carries more
       than about 0.17 of the leg current, at every code. A legs-off clamp
       makes the zero-current state inject. Its request (RESTART) returns
       the FSM to SETTLE at code 32 with READY low, and SETTLE ends only
       without a request.
     - startup_span, startup_span_request and startup_span_off (project
       rows, codes 0 and 63 at every CI corner); runs/crossings/span.txt
       (five crossings, codes 0, 32 and 63); runs/late_restart; the
       planted fault sense_ratio, caught by startup_span_request
   * - F3
     - READY was a timer with thin margin at the hot, slow-loop crossing:
       a forced +12 mV at ff_hot_wcs left 2.28 mV of READY error at
       35.5 us.
     - WAIT lasts 8.5 us and READY rises at 38.5 us, inside the 40 us limit
       and over the 36 us budget.
     - runs/forced_offset/crossings.txt (-12 and +12 mV at ff_hot_wcs and
       ff_cold_high); ready_time and ready_accuracy in CI
   * - F4
     - With no mismatch every corner picked code 31, leaving 0.22 mV at tt
       and 0.34 mV at ff_hot: the search balanced stage 1 with N1 at ND,
       the closed loop with N1 at X, up to 9 mV apart.
     - Each reset ties N1 to ND and then to the held X for its last 250 ns,
       and the latch compares N1 with X. Codes 32, 31 and 32 at tt,
       ss_cold and ff_hot leave 0.180, 0.118 and 0.062 mV.
     - runs/decision (balance points and the first decision's threshold);
       powerup at the three corners in CI; runs/forced_offset/tt.txt
   * - F5
     - Under mismatch at ss_cold, trimmed at -40 C and held, the tempco of
       one sample in 8 read 66.7 ppm/C (54.67 ppm/C worst of the 30 fixed
       seeds): the stage-1 load's mismatch reaches the input partly
       through gm3·R_S, which falls with temperature while the correction
       stays flat.
     - Stage-1 load at 8/2 um in place of 4/1 um, halving its mismatch
       and the drift it causes, and R1 0.85 % longer to centre the nominal
       slope between ss_cold and ff_hot.
     - runs/tempco_mismatch (30 samples at ss_cold and ff_hot, drift split
       in drift.txt, attempts.txt); tempco and tempco_mismatch in CI
   * - F6
     - psrr_dc read 44.90 dB at ff, 85 C, 1.08 V, a crossing that no CI
       corner held.
     - Core mirror legs at 40/30 um in place of 30/30 um: 49.4 dB.
     - psrr_dc_low_supply in CI; runs/crossings/psrr_newton.txt

4. Findings on the start-up, restart and search reset
-----------------------------------------------------

The start-up threshold, the FSM's restart, the two-part search reset and
the longer WAIT were read against the specification by a reviewer with no
part in them, who ran the cases below (one ngspice process at a time, seed
1, and Icarus for the logic). The table below gives each finding with its
fix or its status.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 25 25

   * - Finding
     - Severity
     - Failing case
     - Fix or status
     - Covered by
   * - R1
     - serious
     - A start-up request that cleared before SETTLE's last cycle was
       ignored. At tt with a forced +6 mV offset and the supply dipped to
       0.5 V for 2 us at 13.2 us, the requests ended at 17.26 us, the
       sample came at 20.5 us with the held unit current 16 % high, and
       the part ended at code 19 with 1.016 mV after calibration.
     - A request in SETTLE holds its count at 4 at most, so SETTLE ends at
       least six cycles after the last request (VREF took 5.6 us to come
       within 1 mV after the dip). The count is not cleared, so the
       request left from the ramp does not delay READY.
     - the reviewer's Icarus bench, not committed (request cleared before
       the last cycle: SETTLE ends 9.2 us after it); powerup in CI
   * - R2
     - minor
     - The reset's R_T·C_T delay is 272 ns at tt and about 300 ns at
       ss_cold. With a 30/70 clock the short resets kept an X part of
       only 8 to 12 ns at ss_cold (code and residual unchanged).
     - Open: a shorter delay (about 160 ns at ss_cold) with the ND part
       checked at ff.
     - signoff/pending (reset_delay)
   * - R3
     - minor
     - Leakage into VG is read by no row. The new leg-copy gate puts
       91 pA into VG at ff_hot, the whole start-up 82 pA net, against the
       0.1 nA budget.
     - Open: the startup bench should print the start-up's current at VG.
     - signoff/pending (budgets)
   * - R4
     - minor
     - A forced +12 mV at ff_cold_high and ff_hot_wcs ends at codes 0 and 1
       with 0.532 and 0.671 mV left, over the 0.48 mV budget for forced
       offsets: the search range does not reach 1 + 63·kappa of the
       correction range there.
     - Open.
     - runs/forced_offset/crossings.txt; signoff/pending (budgets)
   * - R5
     - minor
     - startup_slow at ff_cold_high with code 63 stopped at 492.6 us with a
       time step too small in Q1.
     - Open: the slow ramp is not shown at that crossing.
     - signoff/pending (crossings_slow)
   * - R6
     - minor
     - Any request, however short, recalibrates, and the inverter after SN
       has no hysteresis.
     - Open: a Schmitt stage on the request, and a recovery and removal
       exception for the flow.
     - signoff/pending (restart_filter)
   * - R7
     - minor
     - The catch flop had no reset, so with CLK starting after RST_N the
       request read as unknown for about three cycles.
     - RST_N clears the catch flop too.
     - the reviewer's Icarus bench, not committed (CLK started 0.7 us
       after RST_N: no unknown output, READY at 39.5 us)
   * - R8
     - minor
     - psrr_dc at ss_cold fell from 54.8 to 52.6 dB with the 8/2 um load.
     - The 40/30 um core mirror legs of F6 raise it to 57.2 dB.
     - psrr in CI

The reviewer also ran, and found sound: no request during the search or
WAIT at ss_cold with a 30/70 clock; a 2 us dip to 0.85 V at tt raises no
request, and VREF is back within 1 mV 3.7 us after it; a request held high
keeps READY low; RST_N falling with a request; a 30/70 clock gives READY at
38.5 us; kickback onto X at the strobe of 0.01 to 0.02 mV at ss_cold; and
READY error at most 0.43 mV with forced offsets of 12 mV at the two
crossings. It reasoned, without a run, that the zero-current and HBT-off
states both inject and that the sense ratio's mismatch (about 6 % sigma)
stays well inside the 38 % worst release margin.
