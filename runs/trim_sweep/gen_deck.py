#!/usr/bin/env python3
# ============================================================================
# gen_deck.py    Writes trim_sweep.sp from the sweep's codes and timing
# ============================================================================

from pathlib import Path

LOW      = 20
HIGH     = 44
SETTLE   = 32

# times in us, rising clock edges at k + 0.5
EDGE     = 0.002
HOLD_AT  = 14.5
SHORT_AT = 15.5
FIRST_AT = 16.5
TRIAL    = 2.0
SAMPLE   = 0.005

CODES = list(range(LOW, HIGH + 1)) + list(range(HIGH, LOW - 1, -1))
DECK  = Path(__file__).with_name("trim_sweep.sp")


def level(high):
    return "{vdd}" if high else "0"


def pwl(initial, changes):
    points = [f"0 {level(initial)}"]
    state = initial
    for at, high in changes:
        if high != state:
            points.append(f"{at:g}u {level(state)} {at + EDGE:g}u {level(high)}")
            state = high
    if len(points) <= 4:
        return "pwl(" + "  ".join(points) + ")"
    lines = []
    for start in range(0, len(points), 4):
        lines.append("+      " + "  ".join(points[start:start + 4]))
    return "pwl(\n" + "\n".join(lines) + ")"


def source(name, node, wave):
    return f"v{name:<7} s{node:<9} 0  {wave}\nr{name:<7} s{node:<9} {node}  1k"


def code_bit(bit):
    changes = [(FIRST_AT + TRIAL * n, (code >> bit) & 1) for n, code in enumerate(CODES)]
    return source(f"t{bit}", f"t{bit}", pwl((SETTLE >> bit) & 1, changes))


def sequence():
    release = [(FIRST_AT + 1.0 + TRIAL * n, 0) for n in range(len(CODES))]
    reset = [(FIRST_AT + TRIAL * n, 1) for n in range(1, len(CODES))]
    strobe = []
    for n in range(len(CODES)):
        strobe += [(FIRST_AT + 1.5 + TRIAL * n, 1), (FIRST_AT + 2.5 + TRIAL * n, 0)]
    return "\n".join([
        source("hold", "hold", pwl(0, [(HOLD_AT, 1)])),
        source("short", "short", pwl(0, [(SHORT_AT, 1)])),
        source("search", "search", pwl(0, [(SHORT_AT, 1)])),
        source("rst1", "rst1", pwl(0, sorted([(HOLD_AT, 1)] + release + reset))),
        source("strobe", "strobe", pwl(0, strobe)),
        source("ready", "ready_in", "dc 0"),
    ])


def main():
    stop = FIRST_AT + TRIAL * len(CODES)
    DECK.write_text(f"""\
* aldref-selfcal trim sweep bench

* ============================================================================
* trim_sweep.sp    Written by gen_deck.py: trim stepped across balance both ways
* ============================================================================

.include ../../circuits/aldref_top.spice

.param vdd   = 1.2
.param tramp = 10u

* ---------------------------------------------------------------- supply
vsup   vsrc  0    pwl(0 0 {{tramp}} {{vdd}})
rsup   vsrc  vdd  1

* ---------------------------------------------------------------- reference
xtop   vdd 0 vref ready comp restart t0 t1 t2 t3 t4 t5
+      search hold short rst1 strobe ready_in  aldref_top

* ---------------------------------------------------------------- loads
xcload  vref  0     cap_cmim      w=36.5u  l=36.5u
xmload  0     vref  0  0  sg13_lv_nmos  w=10u  l=2u
cready  ready 0     20f

* ---------------------------------------------------------------- sequence
{sequence()}

* ---------------------------------------------------------------- code
* Each trial's code goes in with its reset cycle, as the FSM sets it. The
* first one waits until {FIRST_AT:g} us so that the step from {SETTLE} stays clear of
* the hold edge.
{chr(10).join(code_bit(bit) for bit in range(6))}

.control
save v(xtop.n1) v(xtop.nd) v(comp) v(vdd) v(xtop.vg) v(xtop.a)
tran 5n {stop:g}u

* ---------------------------------------------------------------- samples
let difference = v(xtop.n1) - v(xtop.nd)
let decision   = v(comp)
let supply     = v(vdd)
let held       = v(xtop.vg)
let common     = v(xtop.a)
linearize difference decision supply held common

compose codes values {" ".join(str(code) for code in CODES)}
let trials       = length(codes)
let passes       = trials / 2
let half         = supply[length(supply) - 1] / 2
let step_mv      = vector(trials)
let step_comp    = vector(trials)
let step_sign    = vector(trials)
let reset_mv_max = 0

let n = 0
while n < trials
  let at_reset    = {FIRST_AT + 1.0 - SAMPLE:g}u + {TRIAL:g}u * n
  let at_decision = {FIRST_AT + 1.5 - SAMPLE:g}u + {TRIAL:g}u * n
  let at_read     = {FIRST_AT + 2.0 - SAMPLE:g}u + {TRIAL:g}u * n
  let row_reset   = 1e3 * difference[floor(at_reset / 5n + 0.5)]
  let row_mv      = 1e3 * difference[floor(at_decision / 5n + 0.5)]
  let row_comp    = decision[floor(at_read / 5n + 0.5)] gt half
  let row_code    = codes[n]
  let step_mv[n]   = row_mv
  let step_comp[n] = row_comp
  let step_sign[n] = row_mv gt 0
  let reset_mv_max = max(reset_mv_max, abs(row_reset))
  if n lt passes
    echo "step up   $&row_code $&row_mv $&row_comp $&row_reset"
  else
    echo "step down $&row_code $&row_mv $&row_comp $&row_reset"
  end
  let n = n + 1
end

* ---------------------------------------------------------------- flips
* A flip code is the lowest code decided high (COMP low) at the pass's first
* change, so the same code both ways means no memory between trials.
let flip_up_code        = -1
let flip_down_code      = -1
let sign_flip_up_code   = -1
let sign_flip_down_code = -1
let flip_up_mv          = 0
let flip_down_mv        = 0
let changes_up          = 0
let changes_down        = 0
let n = 1
while n < trials
  if n ne passes
    if step_comp[n] ne step_comp[n - 1]
      if n lt passes
        let changes_up = changes_up + 1
        if flip_up_code lt 0
          let flip_up_code = codes[n]
          let flip_up_mv   = step_mv[n]
        end
      else
        let changes_down = changes_down + 1
        if flip_down_code lt 0
          let flip_down_code = codes[n - 1]
          let flip_down_mv   = step_mv[n - 1]
        end
      end
    end
    if step_sign[n] ne step_sign[n - 1]
      if n lt passes
        if sign_flip_up_code lt 0
          let sign_flip_up_code = codes[n]
        end
      else
        if sign_flip_down_code lt 0
          let sign_flip_down_code = codes[n - 1]
        end
      end
    end
  end
  let n = n + 1
end

* ---------------------------------------------------------------- agreement
let comp_sign_mismatches = 0
let up_down_mv_max       = 0
let n = 0
while n < trials
  let comp_sign_mismatches = comp_sign_mismatches + (step_comp[n] ne step_sign[n])
  if n lt passes
    let up_down_mv_max = max(up_down_mv_max, abs(step_mv[n] - step_mv[trials - 1 - n]))
  end
  let n = n + 1
end

* ---------------------------------------------------------------- drift
let first_at     = floor({FIRST_AT + 1.5 - SAMPLE:g}u / 5n + 0.5)
let last_at      = floor(({FIRST_AT + 1.5 - SAMPLE:g}u + {TRIAL:g}u * (trials - 1)) / 5n + 0.5)
let vg_drift_mv  = 1e3 * (held[last_at] - held[first_at])
let a_drift_mv   = 1e3 * (common[last_at] - common[first_at])

print flip_up_code flip_down_code flip_up_mv flip_down_mv
print sign_flip_up_code sign_flip_down_code changes_up changes_down
print comp_sign_mismatches up_down_mv_max reset_mv_max vg_drift_mv a_drift_mv
.endc

.end
""")


if __name__ == "__main__":
    main()
