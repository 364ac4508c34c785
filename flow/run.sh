#!/usr/bin/env bash
set -euo pipefail

work=$(realpath -m "${1:?usage: flow/run.sh WORK_FOLDER}")
root=$(cd "$(dirname "$0")/.." && pwd)
flow=${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}

orfs() {
    make -f "$flow/Makefile" --no-print-directory \
        FLOW_HOME="$flow" DESIGN_CONFIG="$root/flow/config.mk" MEABIT_ROOT="$root" \
        WORK_HOME="$work" FLOW_VARIANT=trim_sar NUM_CORES="${FLOW_THREADS:-2}" "$@"
}

# make runs in the work folder, so files that the flow's tools write beside them stay out of FLOW_HOME
mkdir -p "$work"
cd "$work"
orfs finish

# the Liberty of each corner as the flow read it, for the timing that follows
orfs print-SLOW_LIB_FILES print-FAST_LIB_FILES > "$work/corners.txt"
