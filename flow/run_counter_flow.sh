#!/bin/sh
# Command bench 'counter_flow': ridge_counter through the kit's stock OpenROAD-flow-scripts
# (platform ihp-sg13g2, flow/config.mk), in a work folder under $SIGNOFF_DIR (default:
# build/counter_flow); nothing of the kit is copied into the project.
#
# Prints, as "name = number":
#   setup_slack_ns    worst setup (and recovery) slack of the routed design, slow and fast corners
#   hold_slack_ns     worst hold (and removal) slack, the same
#                     (both by flow/counter_sta.tcl on 6_final.odb with its extracted 6_final.spef
#                     and flow/ridge_counter.sdc, which holds the 5% derate)
#   route_violations  detailed-route violations: the flow's metric detailedroute__route__drc_errors,
#                     checked against the count in its report 5_route_drc.rpt
# Exits non-zero if the flow fails or a figure can't be read.
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
W=${SIGNOFF_DIR:-$ROOT/build/counter_flow}
mkdir -p "$W"
W=$(cd "$W" && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export FLOW_HOME
NUM_CORES=2
WORK=$W/orfs
rm -rf "$WORK"
mkdir -p "$WORK"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
        NUM_CORES=$NUM_CORES finish > "$W/flow.log" 2>&1; then
    tail -n 40 "$W/flow.log"
    echo "run_counter_flow: the flow failed (log in $W/flow.log)" >&2
    exit 1
fi

RES=$WORK/results/ihp-sg13g2/ridge_counter/base
REP=$WORK/reports/ihp-sg13g2/ridge_counter/base
LOG=$WORK/logs/ihp-sg13g2/ridge_counter/base
LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib

# one corner in each openroad run: slow (1.08 V, 125 C), then fast (1.32 V, -40 C)
for corner in slow fast; do
    case $corner in
        slow) lib=$LIB/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$LIB/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    CORNER=$corner LIB=$lib ODB=$RES/6_final.odb SPEF=$RES/6_final.spef SDC=$ROOT/flow/ridge_counter.sdc \
        openroad -no_init -threads $NUM_CORES -exit "$ROOT/flow/counter_sta.tcl" > "$W/sta_$corner.log" 2>&1 || {
        tail -n 20 "$W/sta_$corner.log"; echo "run_counter_flow: STA at $corner failed" >&2; exit 1; }
done

value() {   # the last number printed as "NAME = number" in FILE
    sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)\$/\1/p" "$2" | tail -n 1
}
worst() {   # the smaller of two numbers, or nothing if either is missing
    if [ -n "$1" ] && [ -n "$2" ]; then
        awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
    fi
}
setup=$(worst "$(value setup_slack_slow "$W/sta_slow.log")" "$(value setup_slack_fast "$W/sta_fast.log")")
hold=$(worst "$(value hold_slack_slow "$W/sta_slow.log")" "$(value hold_slack_fast "$W/sta_fast.log")")
# the flow's own metric of the detailed router, and the violations listed in its report
drc=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$LOG/5_2_route.json" | tail -n 1)
listed=$(grep -c '^violation type' "$REP/5_route_drc.rpt" 2>/dev/null || true)
cat "$W/sta_slow.log" "$W/sta_fast.log" | grep '_slack_' | sed 's/^/  /; s/ = /: /'
if [ -z "$setup" ] || [ -z "$hold" ] || [ -z "$drc" ] || [ -z "$listed" ]; then
    echo "run_counter_flow: a figure can't be read (setup '$setup', hold '$hold', drc '$drc', report '$listed')" >&2
    exit 1
fi
if [ "$drc" != "$listed" ]; then
    echo "run_counter_flow: the route metric ($drc) and the report ($listed violations) disagree" >&2
    exit 1
fi
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $drc"
