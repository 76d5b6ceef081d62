#!/bin/sh
# ============================================================================
# run.sh    Tempco on DC sweeps against the transient bench
# ============================================================================
# Run from the project root after make build and make layout
# (make tempco-dc). "sh runs/tempco_dc/run.sh STEP" runs one step alone:
# previous, current, previous-samples, current-samples, rebased or record.
# WORK moves the run folders. The DC-sweep bench is the deck
# runs/tempco_dc/tempco_dc.sp, which runs as benches/tempco.sp in a copy of
# this tree with the tempco bench turned into a newton_op.py command; CI
# keeps the transient bench.
set -eu

ROOT=$(pwd)
HERE=$ROOT/runs/tempco_dc
WORK=${WORK:-$ROOT/build/tempco_dc}
CORNERS="tt ss_cold ff_hot"
STEP=${1:-all}

# ---------------------------------------------------------------- runs
# The transient bench runs in a copy of this tree's sources, with its
# drawn amplifier. CPU time is user plus system time of
# signoff sim and every process it waited for.
measure() {
    name=$1
    folder=$2
    shift 2
    rm -rf "$WORK/$name"
    (cd "$folder" && /usr/bin/time -f "cpu_s = %U %S" \
        signoff sim signoff/aldref.toml tempco --out "$WORK/$name" "$@") \
        > "$WORK/$name.txt" 2>&1 || true
}

copy_previous() {
    copy=$WORK/previous
    rm -rf "$copy"
    mkdir -p "$copy/build"
    cp -r circuits benches signoff rtl "$copy/"
    ln -s "$ROOT/build/gds" "$copy/build/gds"
}

previous() {
    copy_previous
    for corner in $CORNERS; do
        measure "previous_$corner" "$WORK/previous" --corner "$corner" --samples 0 -j 1
    done
}

copy_current() {
    copy=$WORK/current
    rm -rf "$copy"
    mkdir -p "$copy/build"
    cp -r circuits benches signoff rtl "$copy/"
    cp "$HERE/tempco_dc.sp" "$copy/benches/tempco.sp"
    python3 - "$copy/signoff/aldref.toml" <<'PYTHON'
import sys
from pathlib import Path

path = Path(sys.argv[1])
text = path.read_text()
old = 'name = "tempco"\ndeck = "benches/tempco.sp"\n'
new = ('name    = "tempco"\ncommand = "python3 benches/newton_op.py benches/tempco.sp"\n'
       'cell    = ["aldref_core", "aldref_startup", "aldref_amp", "aldref_comp", "aldref_calsw"]\n')
if old not in text:
    sys.exit("run.sh: no transient tempco bench in signoff/aldref.toml")
path.write_text(text.replace(old, new))
PYTHON
    ln -s "$ROOT/build/gds" "$copy/build/gds"
    ln -s "$ROOT/build/cosim" "$copy/build/cosim"
}

current() {
    test -d "$WORK/current" || copy_current
    for corner in $CORNERS; do
        measure "current_$corner" "$WORK/current" --corner "$corner" --samples 0 -j 1
    done
}

previous_samples() {
    test -d "$WORK/previous" || copy_previous
    measure previous_samples "$WORK/previous" --corner tt --samples 30 -j 2
}

current_samples() {
    test -d "$WORK/current" || copy_current
    measure current_samples "$WORK/current" --corner tt --samples 30 -j 2
}

# ---------------------------------------------------------------- state at the found code
# Each DC-sweep run that gave no figures is repeated with its own header
# and netlist on a scratch copy of the deck, whose power-up state is taken
# at the code that its search found and whose search is left out. This
# shows what the sweep reads from nodesets at the right code. It is not
# the bench, and its figures are not judged.
scratch_deck() {
    python3 - "$WORK/current/benches/tempco.sp" "$1" "$2" <<'PYTHON'
import sys
from pathlib import Path

source, code, target = sys.argv[1], sys.argv[2], Path(sys.argv[3])
text = Path(source).read_text()
text = text.replace(".include static_top.spice", f".include {Path(source).parent / 'static_top.spice'}")
text = text.replace(".param code   = 32", f".param code   = {code}")
start = text.index("* ---------------------------------------------------------------- search")
end = text.index("* ---------------------------------------------------------------- sweep")
target.write_text(text[:start] + f"set found = {code}\n\n" + text[end:])
PYTHON
}

rebase_one() {
    folder=$1
    home=$2
    name=$3
    code=$(sed -n 's/^search: trim code \([0-9]*\)$/\1/p' "$folder/newton.log" 2>/dev/null | tail -1)
    if [ -z "$code" ]; then
        echo "no trim code in $folder/newton.log" > "$WORK/rebased/$name.txt"
        return
    fi
    mkdir -p "$WORK/rebased/$name"
    scratch_deck "$code" "$WORK/rebased/$name.sp"
    (cd "$WORK/current" && HOME=$home SIGNOFF_DIR=$WORK/rebased/$name SIGNOFF_HEADER=$folder/header.spice \
        SIGNOFF_NETLIST=$folder/cells.spice /usr/bin/time -f "cpu_s = %U %S" \
        python3 benches/newton_op.py "$WORK/rebased/$name.sp") \
        > "$WORK/rebased/$name.log" 2> "$WORK/rebased/$name.txt" || true
}

rebased() {
    rm -rf "$WORK/rebased"
    mkdir -p "$WORK/rebased"
    running=0
    # the nominal run of the sample set repeats current_tt
    for log in "$WORK"/current_*/spec/tempco/*/command.log; do
        folder=$(dirname "$log")
        name=$(basename "$folder")
        [ "$folder" = "$WORK/current_samples/spec/tempco/tt" ] && continue
        grep -q '^tc_ppm = ' "$log" && continue
        out=${folder%/spec/tempco/*}
        rebase_one "$folder" "$out/spice" "$name" &
        running=$((running + 1))
        if [ "$running" -ge 2 ]; then
            wait
            running=0
        fi
    done
    wait
}

# ---------------------------------------------------------------- record
cpu() {
    sed -n 's/^cpu_s = \([0-9.]*\) \([0-9.]*\)$/\1 \2/p' "$1" 2>/dev/null |
        awk '{ printf "%.1f", $1 + $2 } END { if (NR == 0) printf "none" }'
}

# NAME PREVIOUS_LOG CURRENT_LOG for compare.py
logs() {
    previous_folder=$1
    current_folder=$2
    shift 2
    for name in "$@"; do
        printf '%s %s %s ' "$name" "$WORK/$previous_folder/spec/tempco/$name/run.log" \
            "$WORK/$current_folder/spec/tempco/$name/command.log"
    done
}

samples() {
    i=1
    while [ "$i" -le 30 ]; do
        printf 'tt_sample_%s ' "$i"
        i=$((i + 1))
    done
}

failures() {
    for name in previous_tt previous_ss_cold previous_ff_hot current_tt current_ss_cold current_ff_hot \
        previous_samples current_samples; do
        if [ ! -f "$WORK/$name.txt" ]; then
            echo "$name: not run"
            continue
        fi
        grep -E "not measured|exited with|gave no value|[Ee]rror|missed" "$WORK/$name.txt" |
            sed "s|^|$name: |" || true
    done
}

vbe() {
    for corner in $CORNERS; do
        printf '%-8s ' "$corner"
        grep -A27 '^Index *grid_celsius' "$WORK/current_$corner/spec/tempco/$corner/command.log" 2>/dev/null |
            awk '$1 ~ /^[0-9]+$/ && ($2 + 40) % 25 == 0 { printf " %.3f", $4; n++ }
                 END { if (n != 6) printf " incomplete"; print "" }'
    done
}

record() {
    current_commit="$(git rev-parse --short HEAD)$(git diff --quiet -- benches circuits signoff runs/tempco_dc/tempco_dc.sp || echo ' with uncommitted changes')"
    {
        echo "# Generated by runs/tempco_dc/run.sh (make tempco-dc)"
        echo "# transient bench against the DC-sweep bench (runs/tempco_dc/tempco_dc.sp), both at $current_commit"
        echo "# $(ngspice -v | sed -n 's/.*\(ngspice-[0-9]*\).*/\1/p' | head -1), $(signoff --version | head -1), ihp-sg13g2 0.3.0"
        echo "#   (the kit tree carries no release number; its CHANGELOG opens with $(sed -n 's/^## \[\(.*\)\] - \(.*\)$/\1 \2/p' "$PDK_ROOT/ihp-sg13g2/CHANGELOG.md" | head -1))"
        echo "# extracted aldref_amp, schematic of the other blocks"
        echo "# commands, one run at a time for each corner:"
        echo "#   signoff sim signoff/aldref.toml tempco --corner CORNER --samples 0 -j 1"
        echo "#   signoff sim signoff/aldref.toml tempco --corner tt --samples 30 -j 2"
        echo "# cpu_s is user plus system time of signoff sim and every process it ran"
        echo
        echo "## CPU time of one run, s"
        printf '%-8s  %10s  %10s  %6s\n' corner transient "DC sweep" ratio
        for corner in $CORNERS; do
            old=$(cpu "$WORK/previous_$corner.txt")
            new=$(cpu "$WORK/current_$corner.txt")
            printf '%-8s  %10s  %10s  %6s\n' "$corner" "$old" "$new" \
                "$(awk -v a="$old" -v b="$new" 'BEGIN { if (a + 0 > 0 && b + 0 > 0) printf "%.2f", a / b; else print "-" }')"
        done
        printf '%-8s  %10s  %10s\n' "samples" "$(cpu "$WORK/previous_samples.txt")" "$(cpu "$WORK/current_samples.txt")"
        echo "(samples: the nominal run and 30 samples at tt, two at a time)"
        echo
        echo "## Corners"
        # shellcheck disable=SC2046
        python3 "$HERE/compare.py" $(logs previous_tt current_tt tt) \
            $(logs previous_ss_cold current_ss_cold ss_cold) $(logs previous_ff_hot current_ff_hot ff_hot) || true
        echo
        echo "## Mismatch samples at tt"
        # shellcheck disable=SC2046
        python3 "$HERE/compare.py" $(logs previous_samples current_samples tt $(samples)) || true
        echo
        echo "## State at the found code, runs without figures"
        echo "Scratch deck, not the bench: the power-up state at the code that the"
        echo "search of the failed run found, then the same sweeps."
        names=""
        for log in "$WORK"/rebased/*.log; do
            [ -f "$log" ] || continue
            name=$(basename "$log" .log)
            case $name in
                tt_sample_*) previous_log=$WORK/previous_samples/spec/tempco/$name/run.log ;;
                *)           previous_log=$WORK/previous_$name/spec/tempco/$name/run.log ;;
            esac
            names="$names $name $previous_log $log"
            printf '%s: cpu_s %s, %s\n' "$name" "$(cpu "$WORK/rebased/$name.txt")" \
                "$(grep -v '^cpu_s' "$WORK/rebased/$name.txt" | head -1)"
        done
        if [ -n "$names" ]; then
            # shellcheck disable=SC2086
            python3 "$HERE/compare.py" $names || true
        else
            echo "none"
        fi
        echo
        echo "## Rows as signoff sim judged them"
        for name in previous_tt previous_ss_cold previous_ff_hot current_tt current_ss_cold current_ff_hot \
            previous_samples current_samples; do
            if grep -q -E '^row ' "$WORK/$name.txt" 2>/dev/null; then
                grep -E '^row ' "$WORK/$name.txt" | sed "s|^|$name: |"
            else
                echo "$name: no row line"
            fi
        done
        echo
        echo "## Failures"
        failures | grep . || echo "none"
        echo
        echo "## Q1 VBE"
        echo "VBE of Q1 (node A) from the DC sweep at -40, -15, 10, 35, 60 and 85 C."
        echo "The kit validates npn13G2 from a VBE of 0.65 V."
        vbe
    } > "$HERE/result.txt"
    cat "$HERE/result.txt"
}

# ---------------------------------------------------------------- steps
mkdir -p "$WORK"
case $STEP in
    previous)         previous ;;
    current)          current ;;
    previous-samples) previous_samples ;;
    current-samples)  current_samples ;;
    rebased)          rebased ;;
    record)           record ;;
    all)              copy_current; previous & current; wait; previous_samples; current_samples; rebased; record ;;
    *)                echo "usage: run.sh [previous|current|previous-samples|current-samples|rebased|record|all]" >&2; exit 2 ;;
esac
