#!/usr/bin/env bash
# =============================================================================
# run.sh                builds and runs the sequencer benches
# =============================================================================
set -euo pipefail

root=$(realpath "$(dirname "${BASH_SOURCE[0]}")/..")
work=${1:-${SIGNOFF_DIR:-}}
if [[ -z $work ]]; then
    echo "run.sh: give a work folder as the first argument or in SIGNOFF_DIR" >&2
    exit 2
fi
work=$(realpath -m "$work")
case "$work/" in
    "$root"/build/*)
        ;;
    "$root"/*)
        echo "run.sh: the work folder $work lies in the source tree, outside build/" >&2
        exit 2
        ;;
esac
mkdir -p "$work"

cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
kit=("$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")
model=("$root"/model/{lna_model,buffer_model,detector_model,comparator_model,frontend_model,tone_source}.sv)

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

# The kit's cell models draw about seventy "sorry: ifnone" notes from Icarus,
# so every build log goes to the work folder and is shown only on an error
build() {
    local name=$1
    shift
    if ! iverilog -g2012 -s "$name" -o "$work/$name.vvp" "$@" > "$work/$name.build.log" 2>&1; then
        grep -v "sorry: ifnone" "$work/$name.build.log" >&2 || true
        echo "run.sh: $name does not compile" >&2
        exit 1
    fi
}

build sequencer_tb -I "$root/model" -I "$root/tb" "$root/tb/sequencer_tb.sv" "$root/rtl/sequencer.sv" "${model[@]}" "${kit[@]}"
build reset_tb "$root/tb/reset_tb.sv" "$root/rtl/sequencer.sv" "${kit[@]}"

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

# A bench that stops early prints no figure, and that fails the run
run() {
    local name=$1
    local figure=$2
    local status=0
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || status=$?
    grep "^case " "$work/$name.log" >&2 || true
    if (( status != 0 )); then
        tail -n 5 "$work/$name.log" >&2
        echo "run.sh: $name ended with status $status" >&2
        exit 1
    fi
    # vvp reports some run-time errors, such as a case on a string, and goes on
    if grep -q "^VVP ERROR" "$work/$name.log"; then
        grep -m 3 "^VVP ERROR" "$work/$name.log" >&2
        echo "run.sh: $name met a run-time error" >&2
        exit 1
    fi
    if (( $(grep -cE "^$figure = [0-9]+\$" "$work/$name.log") != 1 )); then
        tail -n 5 "$work/$name.log" >&2
        echo "run.sh: $name printed no $figure line" >&2
        exit 1
    fi
    grep -E "^$figure = [0-9]+\$" "$work/$name.log"
}

run sequencer_tb failures
run reset_tb unknown_outputs
