#!/usr/bin/env bash
# Controller power-up reset test in Icarus
# Prints unknown_outputs = N. Exits 2 when it cannot run and 1 when an
# output is unknown. Sources default to rtl/alr_ctrl.sv.
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${CTRL_BUILD:-$root/build/ctrl}/reset
if [ $# -gt 0 ]; then sources=("$@"); else sources=("$root/rtl/alr_ctrl.sv"); fi

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "reset: $tool not found"; exit 2; }
done
for source in "${sources[@]}"; do
  [ -f "$source" ] || { echo "reset: missing source $source"; exit 2; }
done
mkdir -p "$work"

# Compile and run
echo "reset: compiling ${sources[*]}"
if ! iverilog -g2012 -o "$work/reset.vvp" "$root/tests/ctrl/alr_ctrl_reset_tb.sv" \
     "${sources[@]}" > "$work/compile.log" 2>&1; then
  cat "$work/compile.log"
  echo "reset: compile failed"
  exit 2
fi
vvp -n "$work/reset.vvp" > "$work/run.log" 2>&1
status=$?
cat "$work/run.log"

# Check that the figure was printed
count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/run.log")
if [ $status -ne 0 ] || [ -z "$count" ]; then
  echo "reset: simulation did not finish"
  exit 2
fi
[ "$count" -eq 0 ] || exit 1
