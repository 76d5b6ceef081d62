#!/bin/sh
# ============================================================================
# run.sh    Powerup over 30 mismatch samples at ss_cold and ff_hot
# ============================================================================
# Run from the project root after make build and make layout
# (make mismatch-corners). The sample seeds are signoff's fixed ones.
set -eu

ROOT=$(pwd)
HERE=$ROOT/runs/mismatch
JOBS=${JOBS:-3}
COMMIT="$(git rev-parse --short HEAD)$(git diff --quiet -- circuits benches rtl signoff layout || echo ' with uncommitted changes')"

for corner in ss_cold ff_hot; do
    make --no-print-directory mismatch CORNER=$corner JOBS="$JOBS" > "$ROOT/build/mismatch_$corner.txt" 2>&1 || true
done

{
    echo "# powerup over 30 fixed-seed mismatch samples, extracted aldref_amp, schematic of the other blocks"
    echo "# commit $COMMIT, $(ngspice -v | sed -n 's/.*\(ngspice-[0-9]*\).*/\1/p' | head -1), $(signoff --version | head -1), ihp-sg13g2 0.3.0"
    echo "# command: sh runs/mismatch/run.sh (make mismatch-corners), each corner by make mismatch CORNER=..."
    for corner in ss_cold ff_hot; do
        echo
        echo "## $corner"
        grep -E "^(row (offset_after_cal|vref_sigma)|run |sample|.*sample[0-9])" "$ROOT/build/mismatch_$corner.txt" || echo "no sample lines"
        python3 "$ROOT/scripts/samples.py" --sigma "$ROOT/build/signoff/aldref.sim.powerup.$corner/spec/powerup" || true
    done
} > "$HERE/result.txt"
cat "$HERE/result.txt"
