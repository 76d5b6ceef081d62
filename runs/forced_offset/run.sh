#!/bin/sh
# ============================================================================
# run.sh    Powerup with forced amplifier offsets at three corners
# ============================================================================
# Run from the project root after make build (make forced-offset). The patch
# goes into a copy of the project under build/runs/forced_offset, and the
# sources are not touched. The copy holds no GDS, so every run simulates the
# schematic amplifier. The second pass places the total offset (forced plus
# the corner's own, read from the 0 mV run) a quarter and three quarters of
# a code step above the thresholds at 0, +16 and -24 steps. The step of each
# corner is measured from its +-6 mV grid runs as the correction that the
# found code applied.
set -eu

ROOT=$(pwd)
WORK=$ROOT/build/runs/forced_offset
COPY=$WORK/project
HERE=$ROOT/runs/forced_offset
JOBS=${JOBS:-3}
GRID="-0.012,-0.009,-0.006,-0.003,0,0.003,0.006,0.009,0.012"
THRESHOLDS="0 16 -24"
COMMIT="$(git rev-parse --short HEAD)$(git diff --quiet -- circuits benches rtl signoff || echo ' with uncommitted changes')"

# GRID_DONE=1 keeps the grid pass of an earlier run of the same commit.
if [ "${GRID_DONE:-0}" != 1 ]; then
    rm -rf "$WORK"
fi
rm -rf "$COPY"
mkdir -p "$COPY/build/cosim"
cp -r circuits benches signoff rtl "$COPY/"
cp build/cosim/aldref_cal_cosim.so "$COPY/build/cosim/"
(cd "$COPY" && patch -p1 --quiet < "$HERE/forced_offset.patch")

# ---------------------------------------------------------------- grid
for corner in tt ss_cold ff_hot; do
    [ "${GRID_DONE:-0}" = 1 ] && break
    (cd "$COPY" && signoff sim signoff/aldref.toml powerup --corner $corner --samples 0 -j "$JOBS" --schematic \
        --at vos=$GRID --out "$WORK/out/grid_$corner") > "$WORK/grid_$corner.txt" 2>&1 || true
done

# ---------------------------------------------------------------- quarter steps
for corner in tt ss_cold ff_hot; do
    own=$(sed -n "s/^powerup $corner vos=0\.*0*: .*diff_before=\([^,]*\),.*/\1/p" "$WORK/grid_$corner.txt" | head -1)
    test -n "$own" || { echo "run.sh: no 0 mV run at $corner" >&2; exit 1; }
    list=$(python3 "$HERE/quarters.py" "$WORK/grid_$corner.txt" "$own" $THRESHOLDS)
    test -n "$list" || { echo "run.sh: no code step at $corner" >&2; exit 1; }
    (cd "$COPY" && signoff sim signoff/aldref.toml powerup --corner $corner --samples 0 -j "$JOBS" --schematic \
        --at vos=$list --out "$WORK/out/quarter_$corner") > "$WORK/quarter_$corner.txt" 2>&1 || true
done

# ---------------------------------------------------------------- record
{
    echo "# powerup, schematic, forced offset vos in series with the amplifier's (+) input"
    echo "# commit $COMMIT, $(ngspice -v | sed -n 's/.*\(ngspice-[0-9]*\).*/\1/p' | head -1), $(signoff --version 2>/dev/null | head -1), ihp-sg13g2 0.3.0"
    echo "# command: sh runs/forced_offset/run.sh (make forced-offset)"
    for corner in tt ss_cold ff_hot; do
        grep -h "^powerup $corner" "$WORK/grid_$corner.txt" "$WORK/quarter_$corner.txt" || echo "powerup $corner: no runs"
    done
    echo
    python3 "$HERE/table.py" "$WORK"
} > "$HERE/result.txt"
cat "$HERE/result.txt"
