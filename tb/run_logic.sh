#!/usr/bin/env bash
# run_logic: trim_reg's Icarus benches
set -uo pipefail
# work in $SIGNOFF_DIR under signoff, else in build/logic
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$work" || exit 1
if [ $# -gt 0 ]; then rtl=("$@"); else rtl=("$root/rtl/trim_reg.sv"); fi

# check the tools and the RTL files
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "run_logic: $tool is not on PATH" >&2; exit 1; }
done
for f in "${rtl[@]}"; do
  [ -f "$f" ] || { echo "run_logic: no RTL file $f" >&2; exit 1; }
done

# run BENCH FIGURE: compile, simulate, and print the one figure line.
run() {
  local bench=$1 figure=$2 log="$work/$1.log"
  if ! iverilog -g2012 -Wall -o "$work/$bench.vvp" "${rtl[@]}" "$root/tb/$bench.sv" \
       >"$work/$bench.compile.log" 2>&1; then
    cat "$work/$bench.compile.log" >&2
    echo "run_logic: $bench does not compile" >&2
    return 1
  fi
  if ! vvp -n "$work/$bench.vvp" >"$log" 2>&1; then
    cat "$log" >&2
    echo "run_logic: $bench failed in vvp" >&2
    return 1
  fi
  # show the first failures, then demand one well-formed figure line
  grep -E '^(FAIL|UNKNOWN) ' "$log" | head -20
  local lines
  lines=$(grep -E "^$figure = " "$log")
  if [ "$(grep -cE "^$figure = " "$log")" -ne 1 ] || ! [[ $lines =~ ^$figure\ =\ [0-9]+$ ]]; then
    echo "run_logic: $bench printed no single '$figure = N' line (see $log)" >&2
    return 1
  fi
  echo "$lines"
}

run trim_reg_tb failures || exit 1
run trim_reg_reset_tb reset_unknowns || exit 1
