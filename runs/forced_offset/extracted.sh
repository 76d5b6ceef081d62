#!/bin/sh
# ============================================================================
# extracted.sh    Forced offsets on the extracted amplifier
# ============================================================================
# Run from the project root after make build and make layout
# (make forced-offset-crossings, make forced-offset-tt). The patch goes into a
# copy of the project with the drawn amplifier's GDS, so every run simulates
# the extracted aldref_amp as CI does. By default it runs +-12 mV at the hot,
# slow-loop crossing and the cold, high-supply one.
set -eu

ROOT=$(pwd)
NAME=${NAME:-crossings}
WORK=$ROOT/build/runs/forced_offset_$NAME
COPY=$WORK/project
HERE=$ROOT/runs/forced_offset
JOBS=${JOBS:-2}
CONFIG=${CONFIG:-runs/crossings/crossings.toml}
CORNERS=${CORNERS:-ff_hot_wcs,ff_cold_high}
OFFSETS=${OFFSETS:--0.012,0.012}
COMMIT="$(git rev-parse --short HEAD)$(git diff --quiet -- circuits benches rtl signoff layout || echo ' with uncommitted changes')"

test -f build/gds/aldref_amp.gds || { echo "extracted.sh: run make layout first" >&2; exit 1; }

rm -rf "$WORK"
mkdir -p "$COPY/build/cosim" "$COPY/build/gds" "$COPY/runs"
cp -r circuits benches signoff rtl "$COPY/"
cp -r runs/crossings "$COPY/runs/"
cp build/cosim/aldref_cal_cosim.so "$COPY/build/cosim/"
cp build/gds/aldref_amp.gds "$COPY/build/gds/"
(cd "$COPY" && patch -p1 --quiet < "$HERE/forced_offset.patch")

# ---------------------------------------------------------------- runs
(cd "$COPY" && signoff sim "$CONFIG" powerup --corner "$CORNERS" --samples 0 -j "$JOBS" \
    --at vos=$OFFSETS --out "$WORK/out") > "$WORK/powerup.txt" 2>&1 || true

# ---------------------------------------------------------------- record
{
    echo "# powerup, extracted aldref_amp, forced offset vos in series with the amplifier's (+) input"
    echo "# commit $COMMIT, $(ngspice -v | sed -n 's/.*\(ngspice-[0-9]*\).*/\1/p' | head -1), $(signoff --version 2>/dev/null | head -1), ihp-sg13g2 0.3.0"
    echo "# command: NAME=$NAME CONFIG=$CONFIG CORNERS=$CORNERS OFFSETS=$OFFSETS sh runs/forced_offset/extracted.sh"
    grep -h "^powerup " "$WORK/powerup.txt" || echo "powerup: no runs"
    echo
    python3 "$HERE/ready.py" "$WORK/powerup.txt"
} > "$HERE/$NAME.txt"
cat "$HERE/$NAME.txt"
