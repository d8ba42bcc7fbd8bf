#!/usr/bin/env bash
# run.sh: the sequencer through the stock ORFS flow, then each corner alone on the routed design
#
#   flow/run.sh [WORK]     WORK defaults to $SIGNOFF_DIR, or else build/flow
#
# Prints route_violations and the setup and hold slack at slow and fast; exits non-zero on a
# flow failure or a report it cannot read.
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${1:-${SIGNOFF_DIR:-$ROOT/build/flow}}
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
CONFIG=$ROOT/flow/config.mk
LIB_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
RESULTS=$WORK/results/sky130hd/sequencer/base
STA=$WORK/sta
t0=$(date +%s)

# stock flow: synthesis to routed design
echo "flow: ORFS sky130hd in $WORK (log: $WORK/flow.log)"
rm -rf "$WORK/results" "$WORK/logs" "$WORK/reports" "$WORK/objects" "$STA"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$CONFIG" WORK_HOME="$WORK" NUM_CORES=1 \
        finish > "$WORK/flow.log" 2>&1; then
    tail -n 30 "$WORK/flow.log" >&2
    echo "flow: ORFS failed (see $WORK/flow.log)" >&2
    exit 1
fi
[ -f "$RESULTS/6_final.odb" ] || { echo "flow: no 6_final.odb" >&2; exit 1; }
echo "flow: routed in $(( $(date +%s) - t0 )) s"

# each corner alone
mkdir -p "$STA"
for corner in slow fast; do
    case $corner in
        slow) lib=$LIB_DIR/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) lib=$LIB_DIR/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    echo "flow: timing at $corner ($(basename "$lib"))"
    if ! CORNER=$corner LIB=$lib RESULTS=$RESULTS OUT=$STA SEQ_SDC=$ROOT/flow/sequencer.sdc \
            PLATFORM_DIR=$FLOW_HOME/platforms/sky130hd \
            openroad -no_init -no_splash -threads 1 -exit "$ROOT/flow/corner_sta.tcl" \
            > "$STA/$corner.log" 2>&1; then
        tail -n 20 "$STA/$corner.log" >&2
        echo "flow: timing at $corner failed (see $STA/$corner.log)" >&2
        exit 1
    fi
done

# figures
python3 "$ROOT/flow/figures.py" "$WORK"
echo "flow: done in $(( $(date +%s) - t0 )) s"
