#!/bin/sh
# ============================================================================
# latch.sh    Search trials of chosen samples, with N1 and ND saved
# ============================================================================
# Run from the project root after make mismatch CORNER=..., for example
# sh runs/mismatch/latch.sh ss_cold 4 13 27. Each sample's powerup deck is
# rerun as signoff wrote it, with N1, ND and the trial signals saved.
set -eu

ROOT=$(pwd)
CORNER=$1
shift
SIM=$ROOT/build/signoff/aldref.sim.powerup.$CORNER
OUT=${OUT:-$ROOT/build/latch}_$CORNER

# ---------------------------------------------------------------- decks
for sample in "$@"; do
    folder=$OUT/sample_$sample
    mkdir -p "$folder"
    cp "$SIM/spec/powerup/${CORNER}_sample_$sample/cells.spice" "$folder/"
    sed -e 's/^tran 5n 50u uic$/save v(xtop.n1) v(xtop.nd) v(xtop.inp) v(xtop.strobe) v(xtop.comp_raw) v(search) v(xtop.rst1)\
tran 5n 50u uic\
wrdata trials.txt v(xtop.n1) v(xtop.nd) v(xtop.inp) v(xtop.a) v(xtop.strobe) v(xtop.comp_raw) v(search) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(xtop.b) v(xtop.rst1)/' \
        "$SIM/spec/powerup/${CORNER}_sample_$sample/run.sp" > "$folder/run.sp"
done

# ---------------------------------------------------------------- runs
for sample in "$@"; do
    (cd "$OUT/sample_$sample" && SPICE_USERINIT_DIR=$SIM/spice ngspice -b run.sp > run.log 2>&1) &
done
wait

# ---------------------------------------------------------------- trials
for sample in "$@"; do
    python3 "$ROOT/runs/mismatch/latch.py" "$OUT/sample_$sample/trials.txt" "$CORNER sample $sample"
done
