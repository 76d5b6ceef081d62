#!/bin/sh
# ============================================================================
# run.sh    Loop margin and the figures it moves, kept design
# ============================================================================
# Run from the project root after make build and make layout. Two
# simulations run at a time, one thread each. The hand-written record of
# the attempts (attempts.txt) is appended to result.txt.
set -eu

ROOT=$(pwd)
HERE=$ROOT/runs/loop_margin
OUT=$ROOT/build/runs/loop_margin
COMMIT="$(git rev-parse --short HEAD)$(git diff --quiet -- circuits benches rtl signoff layout || echo ' with uncommitted changes')"
KIT=$(sed -n 's/^## \[\(.*\)\] - \(.*\)$/\1 \2/p' "$PDK_ROOT/ihp-sg13g2/CHANGELOG.md" | head -1)
status=0

rm -rf "$OUT"
mkdir -p "$OUT"

# ---------------------------------------------------------------- runs
sim() {
    name=$1
    shift
    code=0
    signoff sim "$@" --samples 0 --out "$OUT/$name" > "$OUT/$name.txt" 2>&1 || code=$?
    if [ "$code" -ne 0 ]; then
        echo "$name: signoff sim exited with status $code (build/runs/loop_margin/$name.txt)" >> "$OUT/errors.txt"
        status=1
    fi
}

sim loop    signoff/aldref.toml     loop    --corner tt,ss_cold,ff_hot -j 2
sim startup signoff/aldref.toml     startup --corner tt,ss_cold,ff_hot -j 2
sim tt      signoff/aldref.toml     powerup psrr --corner tt -j 2
sim amptrim signoff/aldref_amp.toml amptrim --corner tt -j 1

# ---------------------------------------------------------------- figures
for run in "loop tt" "loop ss_cold" "loop ff_hot" "startup tt" "startup ss_cold" "startup ff_hot" \
           "powerup tt" "psrr tt" "amptrim tt"; do
    if ! cat "$OUT"/*.txt | grep -q "^$run: "; then
        echo "$run: no figures printed" >> "$OUT/errors.txt"
        status=1
    fi
done

{
    echo "# loop, startup, powerup, psrr and amptrim, extracted aldref_amp, schematic of the other blocks"
    echo "# commit $COMMIT, $(ngspice -v | sed -n 's/.*\(ngspice-[0-9]*\).*/\1/p' | head -1), $(signoff --version | head -1), ihp-sg13g2 ($KIT in its CHANGELOG)"
    echo "# command: sh runs/loop_margin/run.sh"
    cat "$OUT/loop.txt" "$OUT/startup.txt" "$OUT/tt.txt" "$OUT/amptrim.txt" | grep -E "^(loop|startup|powerup|psrr|amptrim) [a-z_]+: "
    if [ -f "$OUT/errors.txt" ]; then
        echo
        cat "$OUT/errors.txt"
    fi
    echo
    cat "$HERE/attempts.txt"
} > "$HERE/result.txt"
cat "$HERE/result.txt"
exit $status
