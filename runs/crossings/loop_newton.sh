#!/bin/sh
# ============================================================================
# loop_newton.sh    Loop bench at the five crossings, Newton operating point
# ============================================================================
# Run from the project root after make build and make layout
# (make crossings-loop).
set -eu

ROOT=$(pwd)
HERE=$ROOT/runs/crossings
JOBS=${JOBS:-5}
CORNERS=ss_cold_typ,ff_hot_low,ff_cold_high,ss_cold_bcs,ff_hot_wcs
COMMIT="$(git rev-parse --short HEAD)$(git diff --quiet -- circuits benches rtl signoff layout || echo ' with uncommitted changes')"

status=0
/usr/bin/time -f "cpu_s = %U" signoff sim runs/crossings/crossings.toml loop --corner $CORNERS -j "$JOBS" \
    --out "$ROOT/build/crossings_loop" > "$ROOT/build/crossings_loop.txt" 2>&1 || status=$?

{
    echo "# loop at the crossings on a Newton operating point, extracted aldref_amp, schematic of the other blocks"
    echo "# commit $COMMIT, $(ngspice -v | sed -n 's/.*\(ngspice-[0-9]*\).*/\1/p' | head -1), $(signoff --version | head -1), ihp-sg13g2 0.3.0"
    echo "# command: sh runs/crossings/loop_newton.sh (make crossings-loop); corners in runs/crossings/crossings.toml; exit status $status"
    grep -v '^$' "$ROOT/build/crossings_loop.txt"
    for corner in $(echo $CORNERS | tr , ' '); do
        folder=$ROOT/build/crossings_loop/spec/loop/$corner
        if [ -f "$folder/powerup.log" ]; then
            echo "state at $corner: power-up transient (the transient operating point failed or ended unpowered)"
        else
            echo "state at $corner: transient operating point"
        fi
    done
} > "$HERE/loop_newton.txt"
cat "$HERE/loop_newton.txt"
