#!/usr/bin/env bash
# Stock ORFS flow on leoretain_ctrl, then its slack and violation figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

fail() {
  echo "error: $*" >&2
  exit 1
}

[[ -f $FLOW_HOME/Makefile ]] || fail "no OpenROAD-flow-scripts Makefile in $FLOW_HOME"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# fresh run folder
mkdir -p "$run"
rm -rf "$run/results" "$run/logs" "$run/reports" "$run/objects"

# Yosys's abc can hang where TMPDIR is long.
export TMPDIR=/tmp

# RTL to a routed, filled block
if ! make -C "$run" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$run" finish > "$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  fail "the flow stopped, see $run/flow.log"
fi

results=$run/results/ihp-sg13g2/leoretain_ctrl/base
logs=$run/logs/ihp-sg13g2/leoretain_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.gds" "$results/6_final.spef" \
            "$results/6_final.v" "$results/1_2_yosys.v" "$logs/5_2_route.log"; do
  [[ -s $file ]] || fail "the flow left no $file"
done

# slack at each corner, one Liberty at a time
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
declare -A corner_lib=(
  [slow]=$lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
  rm -f "$run/slack_$corner.txt"
  if ! FLOW_RESULTS=$results CORNER_LIB=${corner_lib[$corner]} \
       LEORETAIN_SDC=$root/flow/constraint.sdc SLACK_REPORT=$run/slack_$corner.txt \
       openroad -no_init -threads 1 -exit "$root/flow/slack.tcl" > "$run/slack_$corner.log" 2>&1; then
    tail -n 20 "$run/slack_$corner.log" >&2
    fail "timing at the $corner corner stopped, see $run/slack_$corner.log"
  fi
done

python3 "$root/flow/figures.py" "$run" "$logs/5_2_route.log" "$results/1_2_yosys.v" "$results/6_final.v"
