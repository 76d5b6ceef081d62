#!/bin/sh
# ============================================================================
# run.sh    Balance points and first decision at three corners
# ============================================================================
# Run from the project root after make build and make layout
# (make decision). balance finds, by operating points, where the error
# amplifier balances open as in the search (N1 at ND) and closed as in the
# loop (stage 2 at VOUT = VG). msb runs the power-up to the first decision,
# and threshold.py then moves the forced offset until that decision turns.
set -eu

ROOT=$(pwd)
HERE=$ROOT/runs/decision
WORK=${WORK:-$ROOT/build/runs/decision}
CORNERS=${CORNERS:-tt ff_hot ss_cold}
REACH=${REACH:-0.15}
STEPS=${STEPS:-3}
COMMIT="$(git rev-parse --short HEAD)$(git diff --quiet -- circuits benches rtl signoff layout || echo ' with uncommitted changes')"

rm -rf "$WORK"
mkdir -p "$WORK"
list=$(echo $CORNERS | tr ' ' ',')
signoff sim runs/decision/decision.toml balance msb --corner "$list" --samples 0 -j 2 \
    --out "$WORK/sim" > "$WORK/sim.txt" 2>&1 || true

# ---------------------------------------------------------------- thresholds, two at a time
set -- $CORNERS
while [ $# -gt 0 ]; do
    first=$1
    shift
    python3 "$HERE/threshold.py" "$WORK/sim/spec/msb/$first" "$REACH" "$STEPS" "$WORK/threshold_$first" \
        > "$WORK/threshold_$first.txt" 2>&1 &
    if [ $# -gt 0 ]; then
        second=$1
        shift
        python3 "$HERE/threshold.py" "$WORK/sim/spec/msb/$second" "$REACH" "$STEPS" "$WORK/threshold_$second" \
            > "$WORK/threshold_$second.txt" 2>&1 &
    fi
    wait
done

# ---------------------------------------------------------------- record
{
    echo "# balance and msb, extracted aldref_amp, schematic of the other blocks, no mismatch"
    echo "# commit $COMMIT, $(ngspice -v | sed -n 's/.*\(ngspice-[0-9]*\).*/\1/p' | head -1), $(signoff --version | head -1), ihp-sg13g2 0.3.0"
    echo "# command: sh runs/decision/run.sh (make decision)"
    grep -E "^(balance|msb) " "$WORK/sim.txt" || echo "no balance or msb runs"
    for corner in $CORNERS; do
        echo
        echo "## first decision at $corner"
        cat "$WORK/threshold_$corner.txt"
    done
} > "$HERE/result.txt"
cat "$HERE/result.txt"
