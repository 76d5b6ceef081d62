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
Nx=1, Q2 is 200 instances of Nx=8), rppd resistors and 40/30 um PMOS
mirrors. A two-stage Miller amplifier forces node B to node A. Its offset
trim injects binary-weighted current into the source nodes of the
rppd-degenerated input pair, so the correction is a code ratio times
VREF·R_S/R3, flat over temperature and process. The start-up pulls VG down
through a two-device lv stack until a replica of a mirror leg reaches about
twice the nominal current, holds stage 2 and its sink off meanwhile, and
lets go once the Q2 branch carries more than about 0.17 of the leg current,
a ratio that holds at every trim code (Q2 carries 0.30 of it at code 63
and 0.37 at code 32 at ss_cold). Its injection is masked while the loop is
open, and its request returns the FSM to SETTLE. The error amplifier with its trim DAC is drawn (layout/aldref_amp.py,
doc/aldref_amp_layout.png), and every bench simulates its extracted
netlist.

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
    COMP (N1 against X), RESTART ──► FSM ──► TRIM[5:0], SEARCH, HOLD, SHORT, RST1, STROBE
```

The nominal operating point at tt is given below, as the mirror bench
printed it (`signoff sim signoff/aldref.toml mirror --corner tt` on commit
7b941d8, extracted amplifier).

| Node or branch | Value |
|---|---|
| VDD | 1.2 V |
| VG | 0.550 V (VSG 650 mV) |
| A, B | 0.542 V |
| VREF | 0.597 V |
| Core leg current | 3.88 uA each in M_A, M_B, M_REF, M_BIAS |
| Stage-2 current | 8 uA (design value) |
| Supply current | 28.1 uA (powerup, CI run of 7b941d8) |

The blocks are one subcircuit a file in circuits/, as listed below.

| Block | File | Contents |
|---|---|---|
| Core | aldref_core.spice | M_A, M_B, M_REF, M_BIAS, Q1, Q2, R1, R2A, R2B, R3 |
| Start-up | aldref_startup.spice | R1-Q2 branch sense against a copy of the leg current, legs-off clamp, level-stopped lv VG pull-down, stage-2 and sink hold-off, restart request |
| Error amplifier | aldref_amp.spice | degenerated NMOS pair, 8/2 um PMOS load, stage 2, Cc, Rz (drawn) |
| Trim DAC | aldref_trimdac.spice | 6-bit PMOS unit sources with held gates (C_U, 2 pF), steering, search unit and eight shift units (drawn) |
| Latch | aldref_comp.spice | static NMOS preamplifier with rppd loads, StrongARM, SR latch; compares N1 with X |
| Switches | aldref_calsw.spice | C_HOLD (5 pF cap_cmim), S_OUT, S_12, S_RST (N1 to ND, then to X for 250 ns), S_IN, S_SHORT |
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
| SEARCH | 21.5 to 30.0 us | open | three half cycles a bit: N1 released from the held X, STROBE, then COMP read with the next reset |
| CLOSE | 30.0 us, falling edge | closed | final code applied, SEARCH and SHIFT off |
| WAIT | 30.5 to 38.5 us | closed | VREF settles, also after a 12 mV code step at the slow-loop crossing |
| READY | 38.5 us | closed | READY high |

The start-up's request (RESTART, high while the start-up would inject) also
reaches the FSM. SETTLE ends only on a rising edge without a request, and a
request in SEARCH, WAIT or READY returns the FSM to SETTLE at code 32 with
HOLD and READY low, so READY never stays high over a reference that is
starting again (runs/late_restart). The request is caught by a flop set
asynchronously and passes two flops before the state logic reads it.

Each reset ties N1 to ND and then, for its last 250 ns (an rppd and
cap_cmim delay in aldref_calsw), to the held X, and the latch compares N1
with X. The search therefore balances stage 1 where the closed loop keeps
it, with N1 at the level that stage 2 needs, and a zero offset ends within
half a code at every corner (runs/decision).

The latch fires on STROBE, which is high only for the half cycle between a
bit's release and its read, so the closed loop sees no kickback after
READY. The search runs at the core current that the uncorrected offset sets
in SETTLE. It therefore searches in final codes: each trial sets the DAC to
the threshold below the trial's final code as seen at that current, with
d_s = d / (1 + kappa·d), d = 2c − 64 in half steps and kappa = 0.0021
(rtl/aldref_trim_map.svh, written by scripts/gen_trim_map.py). The search
unit gives the half step, and eight search-only units shift the search four
codes down so that the low end of the final codes is reachable.

## 4. Results

The figures below were printed by the CI run of commit 7b941d8 (.ci/run in
a fresh clone with an empty HOME, which runs `signoff run` on
signoff/aldref.toml and signoff/aldref_amp.toml) with ngspice-45, signoff
1.6c and the kit's ihp-sg13g2 0.3.0. signoff/aldref.toml ended SIGNOFF OPEN
and signoff/aldref_amp.toml SIGNOFF PASS. Every bench of the whole
reference simulates the extracted aldref_amp with its trim DAC and the
schematics of the other blocks. Rows with 30 samples use signoff's fixed
seeds at tt. The table gives each row at the three corners.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| vref_typ, vref_corners | 588 to 612 mV at tt, 570 to 630 mV | 596.53 mV | 601.39 mV | 593.79 mV | powerup |
| ready_time | at most 40 us | 38.50 us | 38.50 us | 38.50 us | powerup |
| ready_accuracy | at most 1 mV | 0.003 mV | 0.002 mV | 0.005 mV | powerup |
| supply_current | at most 80 uA at tt | 28.1 uA | | | powerup |
| offset_after_cal | at most 0.6 mV in every sample | 0.250 mV, worst of 30 | | | powerup |
| vref_sigma | at most 2.667 mV | 1.92 mV over 30 samples | | | powerup |
| tempco | at most 60 ppm/C | 7.5 ppm/C | 9.8 ppm/C | 15.0 ppm/C | tempco |
| tempco_mismatch | at most 60 ppm/C in every sample | 22.7 ppm/C, worst of 30 | | | tempco |
| phase_margin | at least 55 deg | 65.4 deg | 68.1 deg | 62.9 deg | loop |
| psrr_dc | at least 45 dB | 64.8 dB | 57.2 dB | 69.4 dB | psrr |
| psrr_dc_low_supply (project row), at 1.08 V | at least 45 dB | 56.5 dB | 57.2 dB | 49.4 dB | psrr |
| psrr_1mhz (stretch) | at least 20 dB | 25.4 dB | 24.9 dB | 25.3 dB | psrr |
| noise (stretch) | at most 200 uV | 363 uV, missed | 338 uV, missed | 386 uV, missed | noise |
| startup_time | at most 20 us | 13.2 us | 15.3 us | 12.2 us | startup |
| startup_off | at most 10 nA | under 0.01 nA | under 0.01 nA | under 0.01 nA | startup |
| startup_time_slow (project row) | at most 1020 us | 704.5 us | 868.1 us | 673.6 us | startup_slow |
| startup_span (project row), codes 0 / 63 | at most 20 us | 14.2 / 14.7 us | 16.9 / 16.3 us | 12.9 / 14.1 us | startup_span |
| startup_span_request (project row), codes 0 / 63 | at most 20 us | 8.7 / 8.7 us | 10.1 / 10.1 us | 8.2 / 8.2 us | startup_span |
| startup_span_off (project row), codes 0 / 63 | at most 10 nA | under 0.01 nA | under 0.01 nA | under 0.02 nA | startup_span |

The temperature figures rest on VBE(T) of HBTs that run at about 10 nA an
instance, VBE 0.53 V at 27 C and about 0.42 V at 85 C, below the 0.65 V
from which the kit validates its npn13G2 model. The loop, noise and psrr
benches take their small-signal figures on a Newton operating point.
benches/newton_op.py finds the power-up state, sets every node voltage of
it but those on bipolar devices as a nodeset, solves the operating point by
Newton and fails the bench when ngspice falls back to its transient
operating point, whose linearised HBTs are wrong. psrr_dc is taken from two
operating points 10 mV either side of the supply, and the .ac figure at
1 Hz that psrr prints beside it agrees within 0.6 dB.

The error amplifier with its trim DAC is also judged alone, drawn, in
signoff/aldref_amp.toml: DRC, LVS and extraction, and the row below on its
extracted netlist. The bench amptrim places the amplifier on the nodes of a
core biased at the current where A equals B, loads N1 and ND with the
latch, runs the plain six-bit search with the search unit and prints the
input offset that remains with the found code.

The table below gives its row as that CI run printed it. The configuration
ended SIGNOFF PASS, with DRC, LVS and extraction passed (86,695 um2), and
the planted layout fault caught.

| Row | Limit | tt | Bench |
|---|---|---|---|
| amp_offset_after_trim | at most 0.6 mV in every sample | 0.202 mV, worst of 30 (extracted) | amptrim |

Other recorded runs give the figures below. Each names its record under
runs/, with the commit it ran on.

| Run | Netlist | Figures |
|---|---|---|
| runs/forced_offset | schematic amplifier, commit 19c99d0 (R_S of 83 um) | forced offsets from -12 to +12 mV and at quarter steps leave at most 0.399 mV at tt, 0.457 mV at ss_cold and 0.400 mV at ff_hot; hold_current_pct at most 0.38 % |
| runs/mismatch | extracted amplifier, commit d65e9aa (R_S of 76.5 um, preamplifier with rhigh loads) | 30 samples a corner: offset after calibration at most 0.368 mV at ss_cold and 0.380 mV at ff_hot; VREF sigma 1.73 mV at ss_cold and 2.29 mV at ff_hot |
| runs/crossings | extracted amplifier, commit 73cb917, SETTLE ending at 18.5 us | powerup at all five crossings: READY at 34.5 us, offset after 0.03 to 0.24 mV; startup settled_us up to 18.6 us, which moved SETTLE's end to 20.5 us; the loop then stopped in its transient operating point at three crossings (loop_attempts.txt) |
| runs/crossings/loop_newton.txt | extracted amplifier, commit 9a7d71e (Rz of 40 kohm) | loop on a Newton operating point at all five crossings: 69.6 to 73.6 deg, crossover 108 to 232 kHz |
| runs/loop_margin | extracted amplifier, commit 1e4e650 (Rz of 40 kohm) | phase margin 72.4, 74.8 and 70.0 deg at tt, ss_cold and ff_hot against 59.3, 57.7 and 59.6 deg with Rz of 10 kohm (6adf3c7); start_us 13.3, 15.5 and 15.3 us; the phase at crossover worked out by hand in attempts.txt |
| runs/noise_parts | extracted amplifier, commit b15372a (Rz of 40 kohm) | xm4 37.5 % and xm3 36.5 % of the noise power at tt, mostly flicker, then xmb 3.8 %, xmref 3.4 % and xm2 2.4 % of 459 uV; attempt 1 (8/2 um load and stage-2 units, Rz of 10 kohm) 342 uV with the phase margin at tt down to 59.4 deg, reverted |
| runs/powerup_step | extracted amplifier, commit 7f73521 | powerup at a 20 ns internal step against 5 ns: the same codes, VREF within 0.1 uV and offsets within 1 nV at three corners and over 30 samples at tt, in 8508 s against 12,413 s; offset after calibration at most 0.543 mV over the 30 samples |
| runs/amptrim_cost | extracted amplifier, deck of deef070 against that of b8762fb | one amptrim run takes 113, 100 and 77 s of CPU at tt, ss_cold and ff_hot against 300, 269 and 223 s, with 18 to 20 operating points against 54; over 30 samples at tt 2573 s against 7766 s, with the same codes, the core current within 10 pA and the offset within 9 nV, worst 0.2249 mV |
| runs/tempco_cost | extracted amplifier, deck of 40eceec against that of 9e2669a | CPU of one tempco run 170, 167 and 162 s at tt, ss_cold and ff_hot against 768, 743 and 807 s for twelve transients, with the same figures; 30 samples at tt all run, worst 43.19 ppm/C |
| runs/crossings/span.txt | extracted amplifier, commit 06aa325 | startup_span at the five crossings with codes 0, 32 and 63: every run settled by 15.9 us, the last request by 9.6 us, injection at 60 us under 0.02 nA |
| runs/forced_offset/crossings.txt | extracted amplifier, commit 06aa325 | forced -12 and +12 mV at ff_hot_wcs and ff_cold_high: READY error at most 0.405 mV at 38.5 us; residual 0.009 and 0.027 mV at -12 mV, 0.671 and 0.532 mV at +12 mV (codes 1 and 0) |
| runs/decision | extracted amplifier, commits 9c123be and b2431e6 | balance points of the closed loop and of the search, and the first decision's threshold, before and after the reset to the held X |
| runs/late_restart | extracted amplifier, commit dd2e859 | a start-up request at 45.2 us drops READY at 47.5 us, and READY rises again at 73.5 us with code 31 |
| runs/tempco_mismatch | extracted amplifier, commits 1b5b4c5 (ss_cold) and fc9e172 (ff_hot), before the merge with the start-up and reset changes | 30 samples a corner with the 8/2 um load and R1 of 5 x 99.85 um: worst 26.68 ppm/C at ss_cold and 32.51 ppm/C at ff_hot, against 54.67 ppm/C at ss_cold before (attempts.txt, drift split in drift.txt) |
| runs/bench_step | extracted amplifier, CI run of 1117525 against the decks of ef154c2 | powerup without the clock's RC and with xtrtol = 7 and KLU, tempco's search, startup and startup_slow at larger internal steps and the transient operating points at 50 ns: the same codes and tc_ppm, offsets within 0.05 uV of the powerup_step table, start_us within 0.02 us, start_slow_us within 0.2 us, psrr_dc within 0.02 dB, the same phase margins |
| runs/tempco_dc | extracted amplifier, commit 2ef7e0d (Rz of 10 kohm) | tempco on Newton operating points and DC sweeps: within 0.7 uV of the transient bench where it ran, 174 and 195 s against 258 and 276 s at tt and ff_hot, but no figures at ss_cold, and at tt figures from 10 of the first 15 samples before the sample run was stopped, so CI keeps the transient bench |
| runs/psrr_low_supply/scan.txt | extracted amplifier, commit 1745f22 (its uncommitted changes were in signoff/pending only) | core mirror legs of 30, 36, 40, 45 and 60 um by 30 um: psrr_dc at ff_hot, 1.08 V 44.90, 47.99, 49.36, 50.62 and 52.42 dB; phase margin at ff_hot 69.9, 65.6, 62.9, 59.7 and 51.0 deg; noise at ff_hot 361, 377, 386, 397 and 425 uV |
| runs/crossings/psrr_newton.txt | extracted amplifier, commit 1745f22 (40/30 um legs) | psrr at the five crossings, at their own supply and at 1.08 V: psrr_dc at least 49.36 dB (ff_hot_low), psrr_1mhz 21.6 to 29.4 dB |
| runs/psrr_attempts | schematic, commit 7a00117 | the DC rejection from two operating points is 58.6, 56.9 and 62.7 dB, where .ac read 48.3, 44.2 and 46.2 dB |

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
wide-metal spaces) and then `signoff run` on both configurations in
signoff/ side by side, printing each output with its CPU and wall time once
both have ended.

The runs too long for CI are make targets, and each writes its record under
runs/ with the commit it ran on.

| Target | Record | Contents |
|---|---|---|
| make corners | | power-up at the three corners |
| make mismatch CORNER=... | | 30 fixed-seed samples at one corner, offset before and after calibration and VREF of each |
| make mismatch-corners | runs/mismatch | the same at ss_cold and ff_hot |
| make forced-offset | runs/forced_offset | forced offsets from -12 to +12 mV and at quarter steps, three corners |
| make tempco-cost | runs/tempco_cost | CPU time of the tempco bench against the twelve-transient version, three corners, and its 30 samples at tt |
| make crossings | runs/crossings | startup, loop and powerup at the crossings of the supply and temperature ranges |
| make crossings-loop | runs/crossings/loop_newton.txt | loop at the five crossings on a Newton operating point |
| make crossings-psrr | runs/crossings/psrr_newton.txt | psrr at the five crossings on a Newton operating point, at their own supply and at 1.08 V |
| make psrr-scan | runs/psrr_low_supply/scan.txt | psrr, loop and noise with core mirror legs of 30, 36, 40, 45 and 60 um by 30 um |
| make amptrim-cost | runs/amptrim_cost | CPU time of the amptrim bench against the bisection version, three corners, and its 30 samples at tt |
| make powerup-step | runs/powerup_step | powerup at a 20 ns internal step against 5 ns, three corners and 30 samples at tt |
| make tempco-dc | runs/tempco_dc | tempco on Newton operating points and DC sweeps against the transient bench, three corners and 30 samples at tt |
| make bench-step | runs/bench_step | every bench with its present steps against the decks of ef154c2, three corners, and tempco and powerup over the 30 samples at tt |
| make crossings-span | runs/crossings/span.txt | startup_span at the five crossings with codes 0, 32 and 63 |
| make late-restart | runs/late_restart | powerup at tt with a start-up request forced after READY |
| make forced-offset-crossings | runs/forced_offset/crossings.txt | powerup with forced offsets of -12 and +12 mV at ff_hot_wcs and ff_cold_high, extracted amplifier |
| make forced-offset-tt | runs/forced_offset/tt.txt | powerup with forced offsets from -12 to +12 mV at tt, extracted amplifier |
| make decision | runs/decision | balance points of the closed loop and of the search, and the first decision's threshold, at three corners |
| make tempco-mismatch CORNER=... | runs/tempco_mismatch/CORNER.txt | tempco over the 30 fixed-seed samples at one corner |
| make trim-map KAPPA=... | rtl/aldref_trim_map.svh | the search setting of every final code |

Single benches run as `signoff sim signoff/aldref.toml BENCH --corner tt`.

`signoff run` also applies the planted faults of tests/faults to copies of
the project, and each must be caught. The table below lists them.

| Fault | Configuration | Caught by |
|---|---|---|
| sense_ratio: the start-up's sense mirror 1:1 in place of 1:16 | signoff/aldref.toml | startup_span_request at the three corners and codes 0 and 63 (the request lasts all 60 us) |
| vref_leg_length: the VREF leg of the core mirror at L = 3 um | signoff/aldref.toml | psrr_dc at the three corners, on a Newton operating point |
| substrate_taps: rows without substrate or well ties | signoff/aldref_amp.toml | LU.b of layout/check_rules.py (make check-rules) |

The CI run of commit 1117525 (.ci/run in a fresh clone with an empty HOME,
with nothing else running on the machine) took 34 min 24 s on eight cores
and 13,205 s of CPU, within the 40 min that CI may take and over the 30 min
aim. The CI run of commit 7b941d8, after the start-up, reset, load and
mirror changes and with psrr_dc_low_supply added, took 51 min 32 s and
17,637 s of CPU with nothing else running: signoff/aldref.toml 3066 s
(spec check 2272 s, faults check 794 s) and signoff/aldref_amp.toml, which
ran beside it, 681 s. signoff/pending lists this as ci_time. The table
below gives each bench's share of the summed run time of that run, as
scripts/bench_time.py reads it from the two output folders. Runs
overlapped with the other configuration's, so a run's time is longer than
its CPU time alone. At ss_cold the transient operating point of every
Newton-operating-point bench (psrr twice, loop, noise and psrr under
vref_leg_length) failed, and benches/newton_op.py then ran its ramped
transient, 494 to 790 s a run against about 100 s elsewhere.

| Bench | Runs | Run time | Share |
|---|---|---|---|
| powerup (3 corners, 30 samples) | 33 | 7829 s | 34.6 % |
| amptrim (30 samples) | 30 | 4977 s | 22.0 % |
| tempco (3 corners, 30 samples) | 33 | 4894 s | 21.6 % |
| psrr (3 corners, each also at 1.08 V) | 6 | 1414 s | 6.2 % |
| psrr under the fault vref_leg_length | 3 | 935 s | 4.1 % |
| loop | 3 | 735 s | 3.2 % |
| noise | 3 | 732 s | 3.2 % |
| startup_span | 6 | 411 s | 1.8 % |
| startup_span under the fault sense_ratio | 6 | 293 s | 1.3 % |
| startup_slow | 3 | 267 s | 1.2 % |
| startup | 3 | 166 s | 0.7 % |

## 6. Open items

Every figure not yet met and every part not built yet is listed in
signoff/pending with its reason, and `make test` prints the list. The main
open items are the noise stretch row (338 to 386 uV against 200 uV), the
VREF sigma at ff_hot (2.29 mV over 30 samples against the 2.13 mV budget,
runs/mismatch, not rerun since the load, reset, start-up and mirror changes), the
budgets still missed (READY at 38.5 us against 36 us, the residual for a
forced +12 mV at two crossings, leakage into VG read by no row) and the
review findings R2, R5 and R6 (doc/design_review.rst, section 4). The
model, the logic bench, the reset test, the flow, the faults aimed at the
model and the logic, and the buffered VREF output are not built yet.

The design notes (doc/design_notes.md) keep each design failure met with
its cause and fix, and the review table (doc/design_review.rst) gives each
review finding with the run that covers it.
