#!/usr/bin/env python3
# ============================================================================
# vref_split.py    VREF spread split into residual offset and the rest
# ============================================================================
# python3 runs/mismatch/vref_split.py build/signoff/aldref.sim.powerup.CORNER/spec/powerup
import statistics
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
from samples import figures  # noqa: E402

# ---------------------------------------------------------------- samples
samples = []
for log in sorted(Path(sys.argv[1]).glob("*sample*/run.log")):
    found = figures(log, ("vref_mv", "diff_after"))
    if len(found) == 2:
        samples.append((log.parent.name, float(found["vref_mv"]), 1e3 * float(found["diff_after"])))
if len(samples) < 3:
    sys.exit(f"vref_split: only {len(samples)} samples with VREF and A - B")

# ---------------------------------------------------------------- split
# The slope comes from samples 4, 13 and 27 at ss_cold run with two
# comparators (latch.txt), where only the trim code changed, and agrees with
# the 6.3 mV/mV of the loop. A fit over the samples would mix in the core's
# own mismatch, so it is printed beside it only.
SLOPE = -6.41

vref = np.array([sample[1] for sample in samples])
after = np.array([sample[2] for sample in samples])
fitted = np.polyfit(after, vref, 1)[0]
rest = vref - SLOPE * after

print(f"{'run':28s} {'vref_mv':>9s} {'a_minus_b_mv':>12s} {'vref_at_zero_mv':>15s}")
for (name, one_vref, one_after), one_rest in zip(samples, rest):
    print(f"{name:28s} {one_vref:9.3f} {one_after:12.4f} {one_rest:15.3f}")
print(f"slope {SLOPE:.2f} mV of VREF per mV of A - B (fit over {len(samples)} samples {fitted:.2f})")
print(f"VREF sigma {statistics.stdev(vref):.3f} mV")
print(f"slope times the sigma of A - B after calibration {abs(SLOPE) * statistics.stdev(after):.3f} mV")
print(f"VREF sigma with A - B at zero {statistics.stdev(rest):.3f} mV")
