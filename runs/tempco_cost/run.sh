#!/bin/sh
# ============================================================================
# run.sh    Tempco bench CPU time and figures, previous and current
# ============================================================================
# Run from the project root after make build and make layout
# (make tempco-cost). "sh runs/tempco_cost/run.sh previous", "current" and
# "record" run the steps one at a time.
set -eu

ROOT=$(pwd)
HERE=$ROOT/runs/tempco_cost
WORK=$ROOT/build/tc_cost
PREVIOUS=${PREVIOUS:-9e2669a}
CORNERS="tt ss_cold ff_hot"
STEP=${1:-all}

# ---------------------------------------------------------------- helpers
# The previous deck runs in a copy of the sources at PREVIOUS, with the
# drawn amplifier of this tree. CPU time is user plus system time of
# signoff sim and every process it waited for.
measure() {
    name=$1
    folder=$2
    shift 2
    rm -rf "$WORK/$name"
    (cd "$folder" && /usr/bin/time -f "cpu_s = %U %S" \
        signoff sim signoff/aldref.toml tempco -j 1 --out "$WORK/$name" "$@") \
        > "$WORK/$name.txt" 2>&1 || true
}

previous() {
    copy=$WORK/previous
    rm -rf "$copy"
    mkdir -p "$copy/build"
    git archive "$PREVIOUS" circuits benches signoff | tar -x -C "$copy"
    ln -s "$ROOT/build/gds" "$copy/build/gds"
    for corner in $CORNERS; do
        measure "previous_$corner" "$copy" --corner "$corner" --samples 0
    done
}

current() {
    for corner in $CORNERS; do
        measure "current_$corner" "$ROOT" --corner "$corner" --samples 0
    done
}

samples() {
    rm -rf "$WORK/samples"
    (/usr/bin/time -f "cpu_s = %U %S" signoff sim signoff/aldref.toml tempco \
        --corner tt --samples 30 -j 2 --out "$WORK/samples") > "$WORK/samples.txt" 2>&1 || true
}

# ---------------------------------------------------------------- record
cpu() {
    sed -n 's/^cpu_s = \([0-9.]*\) \([0-9.]*\)$/\1 \2/p' "$1" | awk '{ printf "%.1f", $1 + $2 }'
}

figures() {
    log=$1/spec/tempco/$2/run.log
    if grep -q '^tc_ppm = ' "$log" 2>/dev/null; then
        for name in trim_code vref_max vref_min tc_ppm; do
            sed -n "s/^$name = \(.*\)$/$name \1/p" "$log" | awk '{ printf "%s %.6g  ", $1, $2 }'
        done
    else
        printf 'no figures: %s' "$(grep -m1 -i 'error' "$log" 2>/dev/null || echo 'no log')"
    fi
}

record() {
    commit="$(git rev-parse --short HEAD)$(git diff --quiet -- benches circuits signoff || echo ' with uncommitted changes')"
    deck=$(git log -1 --format=%h -- benches/tempco.sp)
    {
        echo "# tempco bench, previous deck $PREVIOUS against the deck of $deck, recorded at $commit"
        echo "# $(ngspice -v | sed -n 's/.*\(ngspice-[0-9]*\).*/\1/p' | head -1), $(signoff --version | head -1), ihp-sg13g2 0.3.0"
        echo "# extracted aldref_amp, schematic of the other blocks"
        echo "# command: sh runs/tempco_cost/run.sh (make tempco-cost), one core a run:"
        echo "#   signoff sim signoff/aldref.toml tempco --corner CORNER --samples 0 -j 1"
        echo "#   signoff sim signoff/aldref.toml tempco --corner tt --samples 30 -j 2"
        echo "# cpu_s is user plus system time of signoff sim and its ngspice run"
        echo
        echo "## CPU time"
        printf '%-8s  %10s  %10s  %6s\n' corner previous current ratio
        for corner in $CORNERS; do
            old=$(cpu "$WORK/previous_$corner.txt")
            new=$(cpu "$WORK/current_$corner.txt")
            printf '%-8s  %10s  %10s  %6s\n' "$corner" "$old" "$new" \
                "$(awk -v a="$old" -v b="$new" 'BEGIN { if (b > 0) printf "%.2f", a / b; else print "-" }')"
        done
        echo
        echo "## Figures"
        for corner in $CORNERS; do
            echo "previous $corner: $(figures "$WORK/previous_$corner" "$corner")"
            echo "current  $corner: $(figures "$WORK/current_$corner" "$corner")"
        done
        echo "Both decks round each VREF to six digits before the box, so one unit of"
        echo "the last digit moves tc_ppm by about 0.013 ppm/C."
        echo
        echo "## Mismatch samples at tt, current deck"
        echo "cpu_s $(cpu "$WORK/samples.txt") for the nominal run and 30 samples, two at a time"
        for log in "$WORK"/samples/spec/tempco/tt_sample_*/run.log; do
            sample=$(basename "$(dirname "$log")")
            echo "$sample: $(figures "$WORK/samples" "$sample")"
        done | sort -t_ -k3 -n
        printf 'samples with figures: %s of 30\n' \
            "$(grep -l '^tc_ppm = ' "$WORK"/samples/spec/tempco/tt_sample_*/run.log 2>/dev/null | wc -l)"
        grep -E '^row tempco' "$WORK/samples.txt" || true
        echo
        echo "## Q1 VBE"
        echo "The kit validates npn13G2 from a VBE of 0.65 V. Q1 runs at about 10 nA an"
        echo "instance, below that at every point of the sweep but -40 C, so the"
        echo "temperature figures above rest on the model outside its validated range."
        echo "VBE of Q1 (node A) at each point of the current deck, -40 to 85 C:"
        for corner in $CORNERS; do
            printf '%-8s ' "$corner"
            sed -n 's/^Q1 VBE at \([-0-9]*\) C: \([0-9.eE+-]*\) V$/\1 \2/p' \
                "$WORK/current_$corner/spec/tempco/$corner/run.log" 2>/dev/null |
                sort -n | awk '{ printf " %.3f", $2 } END { if (NR == 0) printf " -"; print "" }'
        done
    } > "$HERE/result.txt"
    cat "$HERE/result.txt"
}

# ---------------------------------------------------------------- steps
mkdir -p "$WORK"
case $STEP in
    previous) previous ;;
    current)  current ;;
    samples)  samples ;;
    record)   record ;;
    all)      previous & current; wait; samples; record ;;
    *)        echo "usage: run.sh [previous|current|samples|record|all]" >&2; exit 2 ;;
esac
