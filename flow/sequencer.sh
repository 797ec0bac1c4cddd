#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")"

orfs() {
    make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

setting() {
    orfs -s "print-$1" | sed -n "s|^$1: ||p"
}

: "${FLOW_HOME:?must name the OpenROAD-flow-scripts flow folder}"
[ -f "$root/build/sequencer/sequencer.v" ] || { echo "no build/sequencer/sequencer.v: run make sequencer" >&2; exit 1; }

# FRESH RUN FOLDER
# ORFS skips any step whose results are newer than its inputs, so a run by hand starts empty.
mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results sta_slow.rpt sta_fast.rpt

# STOCK FLOW
if ! orfs > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "the stock flow failed, see $work/flow.log" >&2
    exit 1
fi
results="$(setting RESULTS_DIR)"
reports="$(setting REPORTS_DIR)"
logs="$(setting LOG_DIR)"

# ROUTED TIMING AND LEAKAGE
# Each corner has a session of its own, so no corner's clock latency leaks into the other's.
for corner in slow fast; do
    liberty="$(setting "${corner^^}_LIB_FILES")"
    if ! LIBERTY="$liberty" RESULTS="$results" SDC="$root/flow/sequencer.sdc" \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "sta_$corner.rpt" 2>&1; then
        tail -n 20 "sta_$corner.rpt" >&2
        echo "OpenSTA failed at the $corner corner" >&2
        exit 1
    fi
done

# FIGURES
python3 "$root/scripts/flow_figures.py" \
    --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
    --slow sta_slow.rpt --fast sta_fast.rpt
