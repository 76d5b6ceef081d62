#!/bin/sh
# ============================================================================
# run.sh    Powerup at tt with a forced amplifier offset of +-10 mV
# ============================================================================
# Run from the project root after make build. The patch goes into a copy of
# the project under build/runs/forced_offset; the sources are not touched.
set -eu

ROOT=$(pwd)
WORK=$ROOT/build/runs/forced_offset
COPY=$WORK/project
HERE=$ROOT/runs/forced_offset

rm -rf "$COPY"
mkdir -p "$COPY/build/cosim"
cp -r circuits benches signoff rtl "$COPY/"
cp build/cosim/aldref_cal_cosim.so "$COPY/build/cosim/"
(cd "$COPY" && patch -p1 --quiet < "$HERE/forced_offset.patch")

(cd "$COPY" && signoff sim signoff/aldref.toml powerup --corner tt --samples 0 -j 2 \
    --at vos=0.01,-0.01 --out "$WORK/out") > "$WORK/sim.txt" 2>&1

{
    echo "# powerup at tt, schematic, forced offset vos in series with the (+) input"
    echo "# signoff sim signoff/aldref.toml powerup --corner tt --at vos=0.01,-0.01 (patched copy)"
    grep -v '^$' "$WORK/sim.txt"
} > "$HERE/result.txt"
cat "$HERE/result.txt"
