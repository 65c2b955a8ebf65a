#!/usr/bin/env bash
# smirel_ctrl through the stock OpenROAD flow (ORFS, sky130hd), then timing at each corner alone.
#   flow/run.sh [WORK]   WORK defaults to $SIGNOFF_DIR/flow under signoff, else build/flow.
# Prints the figures of tools/flow_report.py; exits non-zero if a step fails or a report is missing.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${1:-}" ]; then WORK=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then WORK=$SIGNOFF_DIR/flow
else WORK=$ROOT/build/flow; fi
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
for tool in openroad yosys python3; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool"; exit 1; }
done
export SMIREL_ROOT=$ROOT TMPDIR=/tmp
NUM_CORES=${NUM_CORES:-2}
ORFS=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES="$NUM_CORES")

rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"
start=$(date +%s)
if ! "${ORFS[@]}" > flow.log 2>&1; then
  tail -40 flow.log
  echo "flow: the ORFS flow failed (log: $WORK/flow.log)"
  exit 1
fi
seconds=$(( $(date +%s) - start ))

RES=$WORK/results/sky130hd/smirel_ctrl/base
REP=$WORK/reports/sky130hd/smirel_ctrl/base
LOG=$WORK/logs/sky130hd/smirel_ctrl/base
for corner in slow fast; do
  var=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  lib=$("${ORFS[@]}" --no-print-directory "print-$var" | sed -n "s/^$var: *//p")
  [ -n "$lib" ] || { echo "flow: $var is empty"; exit 1; }
  LIB=$lib ODB=$RES/6_final.odb SPEF=$RES/6_final.spef SDC=$ROOT/flow/constraint.sdc \
    REPORT=$WORK/sta_$corner.rpt openroad -no_init -no_splash -exit "$ROOT/flow/sta.tcl" \
    > "$WORK/sta_$corner.log" 2>&1 || { tail -20 "$WORK/sta_$corner.log"; echo "flow: timing at $corner failed"; exit 1; }
done

python3 "$ROOT/tools/flow_report.py" --route-log "$LOG/5_2_route.log" --drc-rpt "$REP/5_route_drc.rpt" \
  --sta-slow "$WORK/sta_slow.rpt" --sta-fast "$WORK/sta_fast.rpt" --finish-rpt "$REP/6_finish.rpt" \
  --report-log "$LOG/6_report.log" --seconds "$seconds"
