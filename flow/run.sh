#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  routes the calibration logic and times it per corner
# ---------------------------------------------------------------------------
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$root/build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

# Fresh start
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/timing_*.rpt

# Routed design
# Yosys's abc hangs when TMPDIR is long, so the flow gets /tmp.
if ! TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# Timing, one corner at a time
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  FLOW_RESULTS="$work/results/sky130hd/ratcol_cal/base" \
  FLOW_LIB="$lib/sky130_fd_sc_hd__${corner#*:}.lib" \
  FLOW_SDC="$root/flow/constraint.sdc" \
    sta -no_splash -exit "$root/flow/sta.tcl" > "$work/timing_${corner%%:*}.rpt" 2>&1 \
    || { echo "run.sh: timing of the ${corner%%:*} corner failed, see $work/timing_${corner%%:*}.rpt" >&2; exit 1; }
done
