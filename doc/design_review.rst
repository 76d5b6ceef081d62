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
