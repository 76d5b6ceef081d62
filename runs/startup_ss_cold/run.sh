#!/bin/sh
# ============================================================================
# run.sh    Start-up at ss_cold with TRIM held at 0 and 63, and a 1 ms ramp
# ============================================================================
# Run from the project root. Each case has its own output folder under
# build/runs/startup_ss_cold; result.txt beside this script collects the
# figures that signoff sim printed.
set -eu

OUT=build/runs/startup_ss_cold
HERE=runs/startup_ss_cold
mkdir -p "$OUT"

signoff sim signoff/aldref.toml startup --corner ss_cold --samples 0 -j 2 \
    --at code=0,63 --out "$OUT/trim" > "$OUT/trim.txt" 2>&1 &
signoff sim signoff/aldref.toml startup_slow --corner ss_cold --samples 0 -j 1 \
    --out "$OUT/ramp" > "$OUT/ramp.txt" 2>&1 &
wait

{
    echo "# signoff sim signoff/aldref.toml startup --corner ss_cold, schematic"
    echo "# TRIM held at 0 and 63 (10 us ramp)"
    grep -v '^$' "$OUT/trim.txt"
    echo "# 1 ms ramp, TRIM at 32"
    grep -v '^$' "$OUT/ramp.txt"
    echo "# startup_time is defined for the 10 us ramp. With the 1 ms ramp VREF stays"
    echo "# within 1 % of its final value from the time printed, before the ramp ends."
} > "$HERE/result.txt"
cat "$HERE/result.txt"
