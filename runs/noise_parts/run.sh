#!/bin/sh
# ============================================================================
# run.sh    Noise contributors of the noise bench at tt
# ============================================================================
# Run from the project root after make build and make layout. The patch
# goes into a copy of the project, and the sources are not touched. The
# drawn halves of a device are summed under its schematic name, and the
# hand-written record of the reduction attempts (attempts.txt) is appended.
set -eu

ROOT=$(pwd)
WORK=$ROOT/build/runs/noise_parts
HERE=$ROOT/runs/noise_parts
COMMIT="$(git rev-parse --short HEAD)$(git diff --quiet -- circuits benches rtl signoff layout || echo ' with uncommitted changes')"
KIT=$(sed -n 's/^## \[\(.*\)\] - \(.*\)$/\1 \2/p' "$PDK_ROOT/ihp-sg13g2/CHANGELOG.md" | head -1)

rm -rf "$WORK"
mkdir -p "$WORK/project/build"
cp -r circuits benches signoff rtl "$WORK/project/"
cp -r build/cosim build/gds "$WORK/project/build/"
(cd "$WORK/project" && patch -p1 --quiet < "$HERE/noise_parts.patch")
(cd "$WORK/project" && signoff sim signoff/aldref.toml noise --corner tt --samples 0 -j 1 --out "$WORK/out") > "$WORK/sim.txt" 2>&1

{
    echo "# noise bench at tt, extracted aldref_amp, schematic of the other blocks, every generator integrated"
    echo "# commit $COMMIT, $(ngspice -v | sed -n 's/.*\(ngspice-[0-9]*\).*/\1/p' | head -1), $(signoff --version | head -1), ihp-sg13g2 ($KIT in its CHANGELOG)"
    echo "# command: sh runs/noise_parts/run.sh"
    grep "^noise tt" "$WORK/sim.txt"
    echo
    python3 "$HERE/parts.py" "$WORK/out/spec/noise/tt/noise_parts.txt" \
        "$WORK/out/spec/noise/tt/cells.spice" circuits/aldref_amp.spice
    echo
    cat "$HERE/attempts.txt"
} > "$HERE/result.txt"
cat "$HERE/result.txt"
