#!/bin/sh
# ============================================================================
# run.sh    Benches with their cheaper steps against the previous decks
# ============================================================================
# Run from the project root after make build and make layout
# (make bench-step runs all three steps):
#
#   sh runs/bench_step/run.sh previous         decks of PREVIOUS
#   sh runs/bench_step/run.sh current          decks of this tree
#   sh runs/bench_step/run.sh record [SPEC...] result.txt from both sides
#
# Both sides run on this tree's circuits, logic and drawn amplifier: every
# bench at the three CI corners, tempco over the 30 samples at tt, and on
# the current side powerup over the 30 samples too. The previous powerup
# over the 30 samples is the current side of runs/powerup_step/result.txt,
# whose circuits and logic equal PREVIOUS's. record may read the current
# side from the spec folder of a finished signoff run of this tree
# (build/signoff/aldref/spec after make test) in place of the current step.
set -eu

ROOT=$(pwd)
HERE=$ROOT/runs/bench_step
WORK=$ROOT/build/bench_step
PREVIOUS=${PREVIOUS:-ef154c2}
JOBS=${JOBS:-8}
BENCHES="powerup tempco startup startup_slow loop psrr noise mirror"
STEP=${1:?usage: run.sh previous, current or record [SPEC...]}

copy() {
    rm -rf "${WORK:?}/$1"
    mkdir -p "$WORK/$1/build"
    cp -r circuits benches signoff rtl "$WORK/$1/"
    ln -s "$ROOT/build/gds" "$WORK/$1/build/gds"
    ln -s "$ROOT/build/cosim" "$WORK/$1/build/cosim"
}

sim() {
    side=$1; out=$2; shift 2
    # shellcheck disable=SC2068
    (cd "$WORK/$side" && signoff sim signoff/aldref.toml $@ -j "$JOBS" --out "$WORK/$side/$out") \
        > "$WORK/$side.$out.txt" 2>&1 || true
}

case $STEP in
previous)
    copy previous
    for deck in powerup.sp tempco.sp startup.sp startup_slow.sp mirror.sp newton_op.py; do
        git show "$PREVIOUS:benches/$deck" > "$WORK/previous/benches/$deck"
    done
    git rev-parse --short HEAD > "$WORK/previous.commit"
    sim previous corners $BENCHES --corner tt,ss_cold,ff_hot --samples 0
    sim previous samples tempco --corner tt --samples 30
    ;;
current)
    copy current
    echo "$(git rev-parse --short HEAD)$(git diff --quiet -- circuits benches rtl signoff layout || echo ' with uncommitted changes')" \
        > "$WORK/current.commit"
    sim current corners $BENCHES --corner tt,ss_cold,ff_hot --samples 0
    sim current samples tempco powerup --corner tt --samples 30
    ;;
record)
    shift
    if [ $# -gt 0 ]; then
        current="$*"
        source="read from $*, a signoff run of $(git rev-parse --short HEAD)"
    else
        current="$WORK/current/corners/spec $WORK/current/samples/spec"
        source="run by the current step on $(cat "$WORK/current.commit")"
    fi
    {
        echo "# benches with their cheaper steps (current) against the decks of $PREVIOUS (previous)"
        echo "# commit $(git rev-parse --short HEAD), $(ngspice -v | sed -n 's/.*\(ngspice-[0-9]*\).*/\1/p' | head -1), $(signoff --version | head -1), ihp-sg13g2 0.3.0"
        echo "# command: sh runs/bench_step/run.sh previous, current, record (make bench-step)"
        echo "# previous side run on $(cat "$WORK/previous.commit") with the decks of $PREVIOUS; current side $source"
        echo "# extracted aldref_amp, schematic of the other blocks; written by runs/bench_step/run.sh and compare.py"
        echo
        # shellcheck disable=SC2086
        python3 "$HERE/compare.py" --previous "$WORK/previous/corners/spec" "$WORK/previous/samples/spec" \
            --powerup-record runs/powerup_step/result.txt --current $current 2>&1 || echo "# compare.py failed"
        echo
        echo "# simulation time of the previous side (scripts/bench_time.py)"
        python3 scripts/bench_time.py "$WORK/previous/corners" "$WORK/previous/samples"
        if [ -d "$WORK/current/corners" ]; then
            echo
            echo "# simulation time of the current side (scripts/bench_time.py)"
            python3 scripts/bench_time.py "$WORK/current/corners" "$WORK/current/samples"
        fi
    } > "$HERE/result.txt"
    cat "$HERE/result.txt"
    ! grep -q "^# compare.py failed" "$HERE/result.txt"
    ;;
*)
    echo "run.sh: unknown step $STEP" >&2
    exit 2
    ;;
esac
