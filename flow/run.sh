#!/usr/bin/env bash
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$ROOT/build/flow
THREADS=2
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"

RESULTS=$WORK/results/ihp-sg13g2/ring_multiplier_logic/base
LOGS=$WORK/logs/ihp-sg13g2/ring_multiplier_logic/base
LIBERTY=$FLOW_HOME/platforms/ihp-sg13g2/lib

rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"
start=$(date +%s)

# the flow writes its scratch files into the folder it runs in
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
  NUM_CORES=$THREADS "$LOGS/6_report.log" > flow.log 2>&1 \
  || { tail -30 flow.log; echo "flow failed, see $WORK/flow.log"; exit 1; }

for corner in slow fast; do
  case $corner in
    slow) liberty=$LIBERTY/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$LIBERTY/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  TIMING_RESULTS=$RESULTS TIMING_CORNER=$corner TIMING_LIBERTY=$liberty TIMING_SDC=$ROOT/flow/constraints.sdc \
    openroad -no_init -no_splash -threads $THREADS -exit "$ROOT/flow/timing.tcl" > "timing_$corner.rpt" 2>&1 \
    || { tail -30 "timing_$corner.rpt"; echo "timing at the $corner corner failed"; exit 1; }
done

awk -v seconds=$(( $(date +%s) - start )) 'BEGIN { printf "run_minutes %.1f\n", seconds / 60 }' > run_time.txt
echo "flow done in $WORK"
