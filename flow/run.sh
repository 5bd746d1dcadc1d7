#!/usr/bin/env bash
# =============================================================================
# run.sh                sequencer through the stock OpenROAD flow
# =============================================================================

set -euo pipefail

# -----------------------------------------------------------------------------
# Arguments and folders
# -----------------------------------------------------------------------------

if [ "$#" -ne 1 ]; then
    echo "usage: bash flow/run.sh WORKDIR" >&2
    exit 2
fi

FLOW_DIRECTORY=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd -P)
PROJECT_ROOT=$(dirname "$FLOW_DIRECTORY")

: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: no Makefile in FLOW_HOME ($FLOW_HOME)" >&2
    exit 1
fi
FLOW_HOME=$(cd "$FLOW_HOME" && pwd -P)

WORKDIR=$(realpath -m "$1")

# A work folder inside the sources or the flow would write into them. The
# project's own build folder is allowed, because signoff runs benches there.
case "$WORKDIR/" in
    "$FLOW_HOME"/*)
        echo "run.sh: WORKDIR lies inside FLOW_HOME" >&2
        exit 2 ;;
    "$PROJECT_ROOT/build/"*) ;;
    "$PROJECT_ROOT"/*)
        echo "run.sh: WORKDIR lies inside the source tree" >&2
        exit 2 ;;
esac

mkdir -p "$WORKDIR"
WORKDIR=$(cd "$WORKDIR" && pwd -P)

# Fresh results on every run
rm -rf "$WORKDIR/logs" "$WORKDIR/objects" "$WORKDIR/reports" \
       "$WORKDIR/results" "$WORKDIR/timing" "$WORKDIR/home" "$WORKDIR/tmp"
mkdir -p "$WORKDIR/timing" "$WORKDIR/home" "$WORKDIR/tmp"

# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------

for tool in make openroad yosys python3; do
    if ! command -v "$tool" > /dev/null; then
        echo "run.sh: $tool is not on PATH" >&2
        exit 1
    fi
done

# Every tool gets a home, a temporary folder and two cores of its own. The
# home keeps tools from writing outside the work folder, whatever HOME was.
export HOME="$WORKDIR/home"
export TMPDIR="$WORKDIR/tmp"
export NUM_CORES=2
export OMP_NUM_THREADS=2
export PYTHONDONTWRITEBYTECODE=1

RESULTS="$WORKDIR/results/ihp-sg13g2/sequencer/base"
REPORTS="$WORKDIR/reports/ihp-sg13g2/sequencer/base"
LOGS="$WORKDIR/logs/ihp-sg13g2/sequencer/base"
PLATFORM_LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib"

# -----------------------------------------------------------------------------
# Stock flow, RTL to final
# -----------------------------------------------------------------------------

# Make runs in the work folder, so the few files the flow drops in its
# current folder land there and never in FLOW_HOME.
echo "run.sh: flow started, log in $WORKDIR/flow.log" >&2
if ! (cd "$WORKDIR" && make --file="$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$FLOW_DIRECTORY/config.mk" \
        FLOW_HOME="$FLOW_HOME" \
        WORK_HOME="$WORKDIR" \
        NUM_CORES="$NUM_CORES" \
        OPENROAD_EXE="$(command -v openroad)" \
        OPENSTA_EXE="$(command -v sta || command -v openroad)" \
        YOSYS_EXE="$(command -v yosys)" \
        finish) > "$WORKDIR/flow.log" 2>&1; then
    echo "run.sh: the flow failed; the end of $WORKDIR/flow.log:" >&2
    tail -n 20 "$WORKDIR/flow.log" >&2
    exit 1
fi

for file in "$RESULTS/6_final.odb" "$RESULTS/6_final.spef" \
            "$LOGS/5_2_route.log" "$REPORTS/5_route_drc.rpt"; do
    if [ ! -f "$file" ]; then
        echo "run.sh: the flow left no $file" >&2
        exit 1
    fi
done

# -----------------------------------------------------------------------------
# Timing, one corner at a time
# -----------------------------------------------------------------------------

declare -A LIBERTY=(
    [slow]="$PLATFORM_LIB/sg13g2_stdcell_slow_1p08V_125C.lib"
    [fast]="$PLATFORM_LIB/sg13g2_stdcell_fast_1p32V_m40C.lib"
)

for corner in slow fast; do
    echo "run.sh: timing at the $corner corner" >&2
    if ! TIMING_CORNER="$corner" \
         TIMING_LIBERTY="${LIBERTY[$corner]}" \
         TIMING_ODB="$RESULTS/6_final.odb" \
         TIMING_SPEF="$RESULTS/6_final.spef" \
         SEQUENCER_SDC="$FLOW_DIRECTORY/sequencer.sdc" \
         openroad -exit -no_init -threads "$NUM_CORES" "$FLOW_DIRECTORY/timing.tcl" \
             > "$WORKDIR/timing/$corner.rpt" 2>&1; then
        echo "run.sh: timing at the $corner corner failed; the end of its report:" >&2
        tail -n 20 "$WORKDIR/timing/$corner.rpt" >&2
        exit 1
    fi
done

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

python3 "$FLOW_DIRECTORY/figures.py" \
    --route-log "$LOGS/5_2_route.log" \
    --drc-report "$REPORTS/5_route_drc.rpt" \
    --timing "$WORKDIR/timing/slow.rpt" "$WORKDIR/timing/fast.rpt"
