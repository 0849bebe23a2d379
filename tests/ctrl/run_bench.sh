#!/usr/bin/env bash
# Controller testbench in Icarus
# Prints failures = N. Exits 2 when it cannot run and 1 on any failure.
# Sources default to rtl/alr_ctrl.sv.
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${CTRL_BUILD:-$root/build/ctrl}/bench
if [ $# -gt 0 ]; then sources=("$@"); else sources=("$root/rtl/alr_ctrl.sv"); fi

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "bench: $tool not found"; exit 2; }
done
for source in "${sources[@]}"; do
  [ -f "$source" ] || { echo "bench: missing source $source"; exit 2; }
done
mkdir -p "$work"

# Compile and run
echo "bench: compiling ${sources[*]}"
if ! iverilog -g2012 -o "$work/bench.vvp" "$root/tests/ctrl/alr_ctrl_tb.sv" \
     "${sources[@]}" > "$work/compile.log" 2>&1; then
  cat "$work/compile.log"
  echo "bench: compile failed"
  exit 2
fi
vvp -n "$work/bench.vvp" 2>&1 | tee "$work/run.log"
status=${PIPESTATUS[0]}

# Check that the figure was printed
count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/run.log")
if [ "$status" -ne 0 ] || [ -z "$count" ]; then
  echo "bench: simulation did not finish"
  exit 2
fi
[ "$count" -eq 0 ] || exit 1
