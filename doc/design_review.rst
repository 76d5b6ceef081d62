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
       every trial, two cycles a bit.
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
     - About 16 uA of injection into VG at ss_cold, stage 2 held off while
       injecting, sense on the R1–Q2 branch, release near 40 to 80 % of the
       nominal current.
     - startup at every corner; runs/startup_ss_cold with TRIM at 0 and 63
       and with a 1 ms ramp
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
     - The start-up is gated off while the loop is open, and its pull-down
       is a thick-oxide NMOS. Gate tunnelling of the core mirror still
       droops VG by a few millivolts; it is measured, not removed.
     - powerup prints vg_droop_mv at every corner: 4.4 mV at tt, 1.5 mV at
       ss_cold and 12.2 mV at ff_hot; open in signoff/pending (vg_droop)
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
     - The FSM maps the found code to the one that gives the same
       correction at the nominal current (rtl/aldref_trim_map.svh,
       kappa = 0.0020).
     - tests/test_trim_map.py; powerup at tt with a forced offset of
       +10 mV and -10 mV in runs/forced_offset, which leaves 0.11 mV and
       0.50 mV (schematic)
   * - C2
     - offset_after_cal and phase_margin can pass on the schematic
       amplifier while the drawn one misses them.
     - serious
     - The drawn aldref_amp with its trim DAC is judged alone in
       signoff/aldref_amp.toml, and powerup and loop will take its
       extracted netlist.
     - signoff/aldref_amp.toml (amptrim, on the schematic until the layout
       exists); signoff/pending (aldref_amp_drawn), layout not built yet
   * - C3
     - No signal fires the latch; firing on CLK either reads the reset state
       or keeps kicking the closed loop after READY.
     - serious
     - The FSM drives STROBE, high from the falling CLK edge of each bit's
       second cycle and only in SAR.
     - powerup (decisions read on the next rising edge); rtl/aldref_cal.sv
