#!/usr/bin/env bash
# Compile and run zapduo_ctrl's Icarus benches (rtl/tb/) and print their figure lines.
#
#   rtl/run_bench.sh bench   self-checking bench against the reference model: checks, failures
#   rtl/run_bench.sh reset   reset test: unknown_outputs
#   rtl/run_bench.sh all     both
#
# Works in $SIGNOFF_DIR when signoff runs it, else in build/logic/rtl.  Exits non-zero, saying why,
# if iverilog or vvp is missing, if a compile fails or warns, if a run fails, or if a bench's
# figure line is missing or appears more than once.  A non-zero figure is printed and judged by
# its row (signoff) or by `make logic`; it is not an error of this script.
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

# run NAME FIGURE FILES...: compile FILES into NAME.vvp, run it, print the figure lines.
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
