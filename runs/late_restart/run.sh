#!/bin/sh
# ============================================================================
# run.sh    Start-up firing after READY, circuit and FSM together
# ============================================================================
# Run from the project root after make build and make layout
# (make late-restart). The patch goes into a copy of the benches under
# build/runs/late_restart, and the sources are not touched.
set -eu

ROOT=$(pwd)
WORK=$ROOT/build/runs/late_restart
COPY=$WORK/project
HERE=$ROOT/runs/late_restart
COMMIT="$(git rev-parse --short HEAD)$(git diff --quiet -- circuits benches rtl signoff layout || echo ' with uncommitted changes')"

rm -rf "$WORK"
mkdir -p "$COPY/build/cosim" "$COPY/build/gds"
cp -r circuits benches signoff rtl "$COPY/"
cp build/cosim/aldref_cal_cosim.so "$COPY/build/cosim/"
cp build/gds/aldref_amp.gds "$COPY/build/gds/"
(cd "$COPY" && patch -p1 --quiet < "$HERE/late_restart.patch")

(cd "$COPY" && signoff sim signoff/aldref.toml powerup --corner tt --samples 0 \
    --out "$WORK/out") > "$WORK/powerup.txt" 2>&1 || true

{
    echo "# powerup at tt with VG pulled to VDD for 1 us at 45 us, 90 us run, extracted aldref_amp"
    echo "# commit $COMMIT, $(ngspice -v | sed -n 's/.*\(ngspice-[0-9]*\).*/\1/p' | head -1), $(signoff --version | head -1), ihp-sg13g2 0.3.0"
    echo "# command: sh runs/late_restart/run.sh (make late-restart); written by run.sh"
    echo "# The powerup rows are not printed by the patched deck, so signoff lists them as not measured."
    grep "^powerup tt" "$WORK/powerup.txt" || echo "powerup tt: no figures"
} > "$HERE/result.txt"
cat "$HERE/result.txt"
