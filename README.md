<!-- ======================================================================
     README.md  aldref-selfcal datasheet
     ====================================================================== -->

# aldref-selfcal

aldref-selfcal is a sub-1 V current-mode (Banba) bandgap reference on IHP
SG13G2 for a 1.2 V radio transceiver. It delivers about 600 mV to the
synthesizer and ADC bias from a 1.08 to 1.32 V supply over -40 to 85 C, and
cancels the offset of its own error amplifier at power-up. A calibration FSM
holds the mirror gate voltage, runs a 6-bit successive-approximation search
on a source-injection trim DAC with a StrongARM latch, closes the loop and
raises READY.

## 1. Design

The core is a Banba cell with 1:8 npn13G2 diodes (Q1 is 200 instances of
Nx=1, Q2 is 200 instances of Nx=8), rppd resistors and 30/30 um PMOS
mirrors. A two-stage Miller amplifier forces node B to node A. Its offset
trim injects binary-weighted current into the source nodes of the
rppd-degenerated input pair, so the correction is a code ratio times
VREF·R_S/R3, flat over temperature and process. A current-injection
start-up pulls VG down until the R1-Q2 branch conducts and is gated off
while the loop is open.

The diagram below shows the signal path with the switches in their
closed-loop state.

```
 VDD ──┬──────────┬──────────┬──────────┬──────────┐
      M_A        M_B       M_REF      M_BIAS    C_HOLD
 VG ───┴──────────┴──────────┴──────────┴────┬─────┘
       │ A        │ B        │ VREF     │    │
    Q1 ∥ R2A   R1+Q2 ∥ R2B   R3 ∥ load  │    │
       │          │                     │    │
       │        S_IN  (S_SHORT: A to +) │  S_OUT
      (−)        (+)                 IBIAS   │
    ┌──┴──────────┴──┐                  │    │
    │ STAGE 1        │◄─────────────────┘    │
    │ + TRIM DAC     │                       │
    └──┬─────────┬───┘                       │
       N1        ND                          │
      S_12 ── X ──[ STAGE 2, Cc + Rz ]── VOUT ┘
    COMP (N1 against ND) ──► FSM ──► TRIM[5:0], SEARCH, HOLD, SHORT, RST1, STROBE
```

The blocks are one subcircuit a file in circuits/, as listed below.

| Block | File | Contents |
|---|---|---|
| Core | aldref_core.spice | M_A, M_B, M_REF, M_BIAS, Q1, Q2, R1, R2A, R2B, R3 |
| Start-up | aldref_startup.spice | R1-Q2 branch sense, VG pull-down, stage-2 hold-off |
| Error amplifier | aldref_amp.spice | degenerated NMOS pair, PMOS mirror, stage 2, Cc, Rz |
| Trim DAC | aldref_trimdac.spice | 6-bit PMOS unit sources, steering, half-unit search source |
| Latch | aldref_comp.spice | StrongARM with an SR latch |
| Switches | aldref_calsw.spice | C_HOLD (5 pF cap_cmim), S_OUT, S_12, S_RST, S_IN, S_SHORT |
| Logic interface | aldref_digio.spice | buffers between the FSM and the switches |
| Top level | aldref_top.spice | wiring only |
| FSM | rtl/aldref_cal.sv | calibration sequence, trim map |

## 2. Ports

The reference has the ports below.

| Port | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | ramps from 0 in 10 us |
| CLK | in | VDD logic | 1 MHz, 2 ns edges through 1 kohm |
| RST_N | in | VDD logic | low until the ramp ends, then high |
| VREF | out | about 600 mV | load 2 pF cap_cmim and one sg13_lv_nmos gate of 10/2 um |
| READY | out | VDD logic | high once VREF is within 1 mV of its final value |

## 3. Calibration sequence

The FSM counts rising CLK edges in SETTLE and WAIT and half cycles (both
edges) in the search. The table gives the timing after RST_N rises at 10 us.

| State | Time | Loop | Action |
|---|---|---|---|
| SETTLE | 10.0 to 20.5 us | closed, code 32 | start-up, loop settles |
| SAMPLE | 20.5 us, rising edge | open | VG held on C_HOLD, DAC unit gates held on C_U, X and VOUT held by stage 2 and Cc, SHIFT on |
| SHORT | 21.0 us, falling edge | open | both amplifier inputs at node A |
| SEARCH | 21.5 to 30.0 us | open | three half cycles a bit: N1 released from ND, STROBE, then COMP read with the next reset |
| CLOSE | 30.0 us, falling edge | closed | final code applied, SEARCH and SHIFT off |
| WAIT | 30.5 to 35.5 us | closed | VREF settles |
| READY | 35.5 us | closed | READY high |

The latch fires on STROBE, which is high only for the half cycle between a
bit's release and its read, so the closed loop sees no kickback after
READY. The search runs at the core current that the uncorrected offset sets
in SETTLE. It therefore searches in final codes: each trial sets the DAC to
the threshold below the trial's final code as seen at that current, with
d_s = d / (1 + kappa·d), d = 2c − 64 in half steps and kappa = 0.0020
(rtl/aldref_trim_map.svh, written by scripts/gen_trim_map.py). The search
unit gives the half step, and eight search-only units shift the search four
codes down so that the low end of the final codes is reachable.

## 4. Results

All figures come from the schematic, because no block is drawn yet. They
were printed by the CI run of commit 8bfeade (`make test`, which runs
`signoff run` on signoff/aldref.toml and signoff/aldref_amp.toml) with
ngspice-45, signoff 1.6c and the kit's ihp-sg13g2 0.3.0, with 30 fixed-seed
mismatch samples at tt where the row asks for them. The table below gives each row at the
three corners.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| vref_typ, vref_corners | 588 to 612 mV at tt, 570 to 630 mV | 598.80 mV | 600.42 mV | 596.76 mV | powerup |
| ready_time | at most 40 us | 35.50 us | 35.50 us | 35.50 us | powerup |
| ready_accuracy | at most 1 mV | 0.010 mV | 0.011 mV | 0.028 mV | powerup |
| supply_current | at most 80 uA at tt | 27.2 uA | | | powerup |
| offset_after_cal | at most 0.6 mV in every sample | 0.505 mV, worst of 30 | | | powerup |
| vref_sigma | at most 2.667 mV | 2.13 mV over 30 samples | | | powerup |
| tempco | at most 60 ppm/C | 13.2 ppm/C | 25.2 ppm/C | 6.0 ppm/C | tempco |
| tempco_mismatch | at most 60 ppm/C in every sample | 41.8 ppm/C, worst of 29; sample 4 voided | | | tempco |
| phase_margin | at least 55 deg | 62.0 deg | 61.3 deg | 62.4 deg | loop |
| psrr_dc | at least 45 dB | 48.3 dB | 44.2 dB, missed | 46.2 dB | psrr |
| psrr_1mhz (stretch) | at least 20 dB | 22.1 dB | 21.7 dB | 22.3 dB | psrr |
| noise (stretch) | at most 200 uV | 469 uV, missed | 437 uV, missed | 498 uV, missed | noise |
| startup_time | at most 20 us | 13.7 us | 16.8 us | 15.0 us | startup |
| startup_off | at most 10 nA | under 0.1 nA | under 0.1 nA | under 0.1 nA | startup |

The error amplifier with its trim DAC is also judged alone, in
signoff/aldref_amp.toml. Its bench amptrim (benches/amptrim.sp) places the
amplifier on the nodes of a core biased at the current where A equals B,
loads N1 and ND with the latch, runs the plain six-bit search with the
half-unit source and prints the input offset that remains with the found
code. The table below gives its row, from the schematic, as printed by
`signoff run signoff/aldref_amp.toml` in the CI run.

| Row | Limit | tt | Bench |
|---|---|---|---|
| amp_offset_after_trim | at most 0.6 mV in every sample | 0.197 mV, worst of 30 | amptrim |

The configuration judges this row on the extracted amplifier, so it stays
in signoff/pending until the amplifier is drawn.

The calibration at tt leaves 0.11 mV of a forced +10 mV amplifier offset
and 0.50 mV of a forced -10 mV one (runs/forced_offset). The trim sweep in
runs/trim_sweep flips at the same code upwards and downwards, and
runs/startup_ss_cold records the start-up at ss_cold with TRIM at 0 and 63
and with a 1 ms ramp. signoff/pending gives each open row with its reason,
among them the rows of the parts not built yet.

## 5. Running

The project needs the sign-off command `signoff`, which judges every figure
against the locked limits in signoff/aldref.limits.toml (the whole
reference) and signoff/aldref_amp.limits.toml (the error amplifier alone). Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which `make test`
prints. It also needs ngspice with d_cosim, Verilator, KLayout's Python module
(klayout.db), Python 3 with numpy and the IHP SG13G2 kit under PDK_ROOT.

On a fresh machine, the main job (the whole reference from ramp to READY at
1.2 V and 27 C) runs with

    make typ

and the tests, as CI runs them, with

    make test

which draws the amplifier (`make layout`), runs the unit tests and the
project's own layout rule check (layout/check_rules.py, LU.b and the
wide-metal spaces) and then `signoff run` on each configuration in signoff/.

The runs too long for CI are make targets, and each writes its record under
runs/ with the commit it ran on.

| Target | Record | Contents |
|---|---|---|
| make corners | | power-up at the three corners |
| make mismatch CORNER=... | | 30 fixed-seed samples at one corner, offset before and after calibration and VREF of each |
| make mismatch-corners | runs/mismatch | the same at ss_cold and ff_hot |
| make forced-offset | runs/forced_offset | forced offsets from -12 to +12 mV and at quarter steps, three corners |
| make crossings | runs/crossings | startup, loop and powerup at the crossings of the supply and temperature ranges |
| make trim-map KAPPA=... | rtl/aldref_trim_map.svh | the search setting of every final code |

Single benches run as `signoff sim signoff/aldref.toml BENCH --corner tt`.

One powerup run at tt (make typ) took 268 s of CPU on one thread while
seven other simulations shared the eight cores, within its budget of 5 min.
On a quiet machine an earlier version of the design took about 80 s.
The CI run of commit 8bfeade (.ci/run in a fresh clone with an empty HOME,
nothing else running) took 22 min 5 s on eight cores and 9995 s of CPU,
within the aim of 30 min. The spec check of signoff/aldref.toml took
1185 s of it and that of signoff/aldref_amp.toml 134 s. The 33 tempco runs
take most of the time, because every temperature point is a power-up
transient.

## 6. Open items

The CI run of commit 8bfeade ended SIGNOFF OPEN for both configurations,
so every item that failed is listed in signoff/pending. Among them,
tempco_mismatch has no value for sample 4 at tt, whose first power-up
transient at -15 C stops with a time step too small in the Q1 HBTs, and
amp_offset_after_trim waits for the drawn amplifier.

Every figure not yet met and every part not built yet is listed in
signoff/pending with its reason. The design notes (doc/design_notes.md)
keep each design failure met with its cause and fix, and the review table
(doc/design_review.rst) gives each review finding with the run that covers
it.
