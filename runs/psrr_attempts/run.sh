#!/bin/sh
# ============================================================================
# run.sh    Supply rejection and mirror figures at the three corners
# ============================================================================
# Run from the project root, two simulations at a time. Output folders are
# under build/psrr_runs.
set -eu

OUT=build/psrr_runs/attempts
mkdir -p "$OUT"

for corner in tt ss_cold ff_hot; do
    signoff sim signoff/aldref.toml psrr --corner $corner --samples 0 -j 1 \
        --out "$OUT/psrr_$corner" > "$OUT/psrr_$corner.txt" 2>&1 &
    signoff sim runs/psrr_attempts/psrr_check.toml psrr_check --corner $corner \
        --samples 0 -j 1 --out "$OUT/check_$corner" > "$OUT/check_$corner.txt" 2>&1 &
    wait
    signoff sim signoff/aldref.toml mirror --corner $corner --samples 0 -j 1 \
        --out "$OUT/mirror_$corner" > "$OUT/mirror_$corner.txt" 2>&1
done

signoff sim runs/psrr_attempts/psrr_check.toml vbic_optran --corner ss_cold \
    --samples 0 -j 1 --out "$OUT/vbic_ss_cold" > "$OUT/vbic_ss_cold.txt" 2>&1

grep -h '^[a-z_]* [a-z_]*:' "$OUT"/*.txt
