#!/bin/sh
# ============================================================================
# newton.sh    Newton-operating-point bench at the five crossings
# ============================================================================
# Run from the project root after make build and make layout, with the
# bench as argument: loop (make crossings-loop) or psrr (make crossings-psrr).
set -eu

BENCH=$1
ROOT=$(pwd)
HERE=$ROOT/runs/crossings
JOBS=${JOBS:-5}
CORNERS=ss_cold_typ,ff_hot_low,ff_cold_high,ss_cold_bcs,ff_hot_wcs
COMMIT="$(git rev-parse --short HEAD)$(git diff --quiet -- circuits benches rtl signoff layout || echo ' with uncommitted changes')"
OUT=$ROOT/build/crossings_$BENCH

status=0
/usr/bin/time -f "cpu_s = %U" signoff sim runs/crossings/crossings.toml "$BENCH" --corner $CORNERS -j "$JOBS" \
    --out "$OUT" > "$OUT.txt" 2>&1 || status=$?

{
    echo "# $BENCH at the crossings on a Newton operating point, extracted aldref_amp, schematic of the other blocks"
    echo "# commit $COMMIT, $(ngspice -v | sed -n 's/.*\(ngspice-[0-9]*\).*/\1/p' | head -1), $(signoff --version | head -1), ihp-sg13g2 0.3.0"
    echo "# command: sh runs/crossings/newton.sh $BENCH (make crossings-$BENCH); corners in runs/crossings/crossings.toml; exit status $status"
    grep -v '^$' "$OUT.txt"
    for folder in "$OUT"/spec/"$BENCH"/*/; do
        [ -d "$folder" ] || continue
        case=$(basename "$folder")
        if [ -f "$folder/powerup.log" ]; then
            echo "state at $case: power-up transient (the transient operating point failed or ended unpowered)"
        elif [ -f "$folder/state.log" ]; then
            echo "state at $case: transient operating point"
        else
            echo "state at $case: none, the run stopped before its state"
        fi
    done
} > "$HERE/${BENCH}_newton.txt"
cat "$HERE/${BENCH}_newton.txt"
