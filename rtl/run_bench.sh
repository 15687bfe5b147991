#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
what=${1:-all}
work=${SIGNOFF_DIR:-$root/build/logic/rtl}
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || { echo "run_bench: missing tool $tool"; exit 1; }
done

rtl=(rtl/zapduo_ctrl.sv)

# compile, run, print figures
run() {
  local name=$1 figure=$2; shift 2
  local vvp=$work/$name.vvp log=$work/$name.log clog=$work/$name.compile.log
  if ! iverilog -g2012 -Wall -o "$vvp" "$@" >"$clog" 2>&1; then
    cat "$clog"; echo "run_bench: $name: compile failed"; return 1
  fi
  if [ -s "$clog" ]; then
    cat "$clog"; echo "run_bench: $name: the compile warned"; return 1
  fi
  if ! vvp -n "$vvp" >"$log" 2>&1; then
    tail -n 20 "$log"; echo "run_bench: $name: vvp failed"; return 1
  fi
  grep -E '^FAIL|^no check' "$log" | head -n 20 || true
  local n
  n=$(grep -cE "^$figure = [0-9]+\$" "$log" || true)
  if [ "$n" != 1 ]; then
    tail -n 20 "$log"; echo "run_bench: $name: $n lines '$figure = N' in $log (one expected)"; return 1
  fi
  grep -E "^(checks|$figure) = " "$log"
}

case $what in
  bench) run zapduo_ctrl_tb failures "${rtl[@]}" rtl/tb/zapduo_ctrl_model.sv rtl/tb/zapduo_ctrl_tb.sv ;;
  reset) run zapduo_ctrl_reset_tb unknown_outputs "${rtl[@]}" rtl/tb/zapduo_ctrl_reset_tb.sv ;;
  all)
    run zapduo_ctrl_tb failures "${rtl[@]}" rtl/tb/zapduo_ctrl_model.sv rtl/tb/zapduo_ctrl_tb.sv
    run zapduo_ctrl_reset_tb unknown_outputs "${rtl[@]}" rtl/tb/zapduo_ctrl_reset_tb.sv ;;
  *) echo "usage: rtl/run_bench.sh bench|reset|all"; exit 2 ;;
esac
