#!/bin/sh
# ============================================================================
# run.sh    Shortest benches of each block at the range crossings
# ============================================================================
# Run from the project root after make build and make layout
# (make crossings). startup covers the core and the start-up, loop the
# amplifier and switches in closed loop, powerup the latch, the buffers and
# the FSM.
set -eu

ROOT=$(pwd)
HERE=$ROOT/runs/crossings
JOBS=${JOBS:-4}
CORNERS=ss_cold_typ,ff_hot_low,ff_cold_high,ss_cold_bcs,ff_hot_wcs
COMMIT="$(git rev-parse --short HEAD)$(git diff --quiet -- circuits benches rtl signoff layout || echo ' with uncommitted changes')"

signoff sim runs/crossings/crossings.toml startup loop powerup --corner $CORNERS --samples 0 -j "$JOBS" \
    --out "$ROOT/build/crossings" > "$ROOT/build/crossings.txt" 2>&1 || true

{
    echo "# startup, loop and powerup at the crossings, extracted aldref_amp, schematic of the other blocks"
    echo "# commit $COMMIT, $(ngspice -v | sed -n 's/.*\(ngspice-[0-9]*\).*/\1/p' | head -1), $(signoff --version | head -1), ihp-sg13g2 0.3.0"
    echo "# command: sh runs/crossings/run.sh (make crossings); corners in runs/crossings/crossings.toml"
    grep -v '^$' "$ROOT/build/crossings.txt"
} > "$HERE/result.txt"
cat "$HERE/result.txt"
