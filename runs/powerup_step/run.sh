#!/bin/sh
# ============================================================================
# run.sh    Powerup with a 20 ns internal step against 5 ns
# ============================================================================
# Run from the project root after make build and make layout
# (make powerup-step). The previous deck comes from PREVIOUS and runs on
# this tree's circuits, logic and drawn amplifier.
set -eu

ROOT=$(pwd)
HERE=$ROOT/runs/powerup_step
WORK=$ROOT/build/powerup_step
PREVIOUS=${PREVIOUS:-4c567f6}
JOBS=${JOBS:-6}
COMMIT="$(git rev-parse --short HEAD)$(git diff --quiet -- circuits benches rtl signoff layout || echo ' with uncommitted changes')"

# ---------------------------------------------------------------- copies
rm -rf "$WORK"
mkdir -p "$WORK/previous/build" "$WORK/current/build"
for copy in previous current; do
    cp -r circuits benches signoff rtl "$WORK/$copy/"
    ln -s "$ROOT/build/gds" "$WORK/$copy/build/gds"
    ln -s "$ROOT/build/cosim" "$WORK/$copy/build/cosim"
done
git show "$PREVIOUS:benches/powerup.sp" > "$WORK/previous/benches/powerup.sp"

# ---------------------------------------------------------------- runs
for copy in previous current; do
    (cd "$WORK/$copy" && signoff sim signoff/aldref.toml powerup --corner tt,ss_cold,ff_hot --samples 0 \
        -j "$JOBS" --out "$WORK/$copy/corners") > "$WORK/$copy.corners.txt" 2>&1 || true
    (cd "$WORK/$copy" && signoff sim signoff/aldref.toml powerup --corner tt --samples 30 \
        -j "$JOBS" --out "$WORK/$copy/samples") > "$WORK/$copy.samples.txt" 2>&1 || true
done

# ---------------------------------------------------------------- record
{
    echo "# powerup with tran 5n 50u 0 20n (current) against tran 5n 50u (previous, deck of $PREVIOUS)"
    echo "# commit $COMMIT, $(ngspice -v | sed -n 's/.*\(ngspice-[0-9]*\).*/\1/p' | head -1), $(signoff --version | head -1), ihp-sg13g2 0.3.0"
    echo "# command: sh runs/powerup_step/run.sh (make powerup-step); extracted aldref_amp, schematic of the other blocks"
    echo "# written by runs/powerup_step/run.sh and compare.py"
    echo
    python3 "$HERE/compare.py" "$WORK/previous" "$WORK/current"
    echo
    echo "# simulation time, previous then current (scripts/bench_time.py)"
    python3 scripts/bench_time.py "$WORK/previous/corners" "$WORK/previous/samples" | tail -1
    python3 scripts/bench_time.py "$WORK/current/corners" "$WORK/current/samples" | tail -1
} > "$HERE/result.txt"
cat "$HERE/result.txt"
