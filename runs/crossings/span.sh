#!/bin/sh
# ============================================================================
# span.sh    Start-up span bench at the range crossings
# ============================================================================
# Run from the project root after make build and make layout
# (make crossings-span). Codes 0, 32 and 63 at every crossing, three runs
# at a time.
set -eu

ROOT=$(pwd)
HERE=$ROOT/runs/crossings
JOBS=${JOBS:-3}
CORNERS=ss_cold_typ,ff_hot_low,ff_cold_high,ss_cold_bcs,ff_hot_wcs
COMMIT="$(git rev-parse --short HEAD)$(git diff --quiet -- circuits benches rtl signoff layout || echo ' with uncommitted changes')"

signoff sim runs/crossings/crossings.toml startup_span --corner $CORNERS --samples 0 -j "$JOBS" \
    --at code=0,32,63 --out "$ROOT/build/crossings_span" > "$ROOT/build/crossings_span.txt" 2>&1 || true

{
    echo "# startup_span at the crossings, codes 0, 32 and 63, extracted aldref_amp, schematic of the other blocks"
    echo "# commit $COMMIT, $(ngspice -v | sed -n 's/.*\(ngspice-[0-9]*\).*/\1/p' | head -1), $(signoff --version | head -1), ihp-sg13g2 0.3.0"
    echo "# command: sh runs/crossings/span.sh (make crossings-span); corners in runs/crossings/crossings.toml"
    echo "# written by runs/crossings/span.sh"
    grep -v '^$' "$ROOT/build/crossings_span.txt"
} > "$HERE/span.txt"
cat "$HERE/span.txt"
