#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=${SIGNOFF_DIR:-$root/build/logic/flow}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
platform_lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() { echo "ctrl_flow: $*"; exit 1; }
for tool in make yosys openroad sta klayout; do
  command -v "$tool" >/dev/null 2>&1 || fail "missing tool $tool"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no stock flow at $FLOW_HOME"

orfs=$work/orfs
rm -rf "$orfs"
mkdir -p "$orfs"
export CTRL_FLOW_DIR=$root/flow
export CTRL_RTL=$root/rtl/zapduo_ctrl.sv

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=1 \
    >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  fail "the stock flow failed (log: $work/flow.log, stage logs under $orfs/logs)"
fi
echo "ctrl_flow: stock flow done in $(( $(date +%s) - start )) s"

results=$orfs/results/ihp-sg13g2/zapduo_ctrl/base
reports=$orfs/reports/ihp-sg13g2/zapduo_ctrl/base
logs=$orfs/logs/ihp-sg13g2/zapduo_ctrl/base
for f in "$results/6_final.v" "$results/6_final.spef" "$results/6_final.odb" "$reports/5_route_drc.rpt" \
    "$logs/5_2_route.json"; do
  [ -f "$f" ] || fail "missing $f"
done

# route violations, two counts agree
violations=$(grep -c '^[[:space:]]*violation type' "$reports/5_route_drc.rpt" || true)
[[ $violations =~ ^[0-9]+$ ]] || fail "can't count violations in $reports/5_route_drc.rpt"
metric=$(sed -nE 's/.*"detailedroute__route__drc_errors": *([0-9]+).*/\1/p' "$logs/5_2_route.json")
[ -n "$metric" ] || fail "no detailedroute__route__drc_errors in $logs/5_2_route.json"
[ "$metric" = "$violations" ] || fail "router's count $metric differs from the $violations entries in its DRC report"

cells=$(grep -cE '^\s*sg13g2_[a-z0-9_]+ ' "$results/6_final.v" || true)
fillers=$(grep -cE '^\s*sg13g2_(fill|decap|antenna)[a-z0-9_]* ' "$results/6_final.v" || true)
cells=$(( cells - fillers ))

# sta, one corner at a time
declare -A setup hold
for corner in slow fast; do
  case $corner in
    slow) libs="$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) libs="$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  [ -f "$libs" ] || fail "missing Liberty $libs"
  log=$work/sta_$corner.log
  if ! CTRL_LIBS="$libs" CTRL_NETLIST="$results/6_final.v" CTRL_SPEF="$results/6_final.spef" \
      CTRL_SDC="$root/flow/zapduo_ctrl.sdc" sta -no_init -no_splash -exit "$root/flow/sta.tcl" \
      >"$log" 2>&1; then
    tail -n 20 "$log"; fail "OpenSTA failed at the $corner corner (log: $log)"
  fi
  if grep -qE '^(Error|\[ERROR)' "$log"; then
    grep -E '^(Error|\[ERROR)' "$log"; fail "OpenSTA reported errors at the $corner corner (log: $log)"
  fi
  value() {  # one "NAME = X" in $log
    local v
    v=$(sed -nE "s/^$1 = (-?[0-9]+(\.[0-9]+)?)\$/\1/p" "$log")
    [ "$(printf '%s\n' "$v" | grep -c .)" = 1 ] || fail "$corner: no single numeric '$1' in $log"
    printf '%s' "$v"
  }
  setup[$corner]=$(value sta_setup_slack)
  hold[$corner]=$(value sta_hold_slack)
  for n in sta_setup_problems sta_slew_violations sta_cap_violations sta_fanout_violations; do
    v=$(value $n)
    [ "$v" = 0 ] || fail "$corner: $n = $v (log: $log)"
  done
done

echo "cells = $cells"
echo "setup_slack_slow_ns = ${setup[slow]}"
echo "hold_slack_slow_ns = ${hold[slow]}"
echo "setup_slack_fast_ns = ${setup[fast]}"
echo "hold_slack_fast_ns = ${hold[fast]}"
echo "route_violations = $violations"
