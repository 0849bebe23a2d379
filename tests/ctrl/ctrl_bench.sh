#!/usr/bin/env bash
# Controller testbench around the real-number model
# Prints failures = N. Exits 2 when it cannot run and 0 otherwise, so the
# figure alone judges the logic. Sources default to rtl/alr_ctrl.sv.
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/ctrl_bench}
params=$root/tests/cases/model/nominal.params
if [ $# -gt 0 ]; then sources=("$@"); else sources=("$root/rtl/alr_ctrl.sv"); fi

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "ctrl_bench: $tool not found"; exit 2; }
done
for file in "$params" "$root/model/alr_model.sv" "$root/tests/ctrl/alr_model_tb.sv" "${sources[@]}"; do
  [ -f "$file" ] || { echo "ctrl_bench: missing file $file"; exit 2; }
done
mkdir -p "$work"

# Compile and run
echo "ctrl_bench: compiling ${sources[*]}"
if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/ctrl_bench.vvp" "$root/tests/ctrl/alr_model_tb.sv" \
     "$root/model/alr_model.sv" "${sources[@]}" > "$work/compile.log" 2>&1; then
  cat "$work/compile.log"
  echo "ctrl_bench: compile failed"
  exit 2
fi
vvp -n "$work/ctrl_bench.vvp" +params="$params" 2>&1 | tee "$work/ctrl_bench.log"
status=${PIPESTATUS[0]}

# Check that the run finished and printed its figure
count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/ctrl_bench.log")
if [ $status -ne 0 ] || grep -q '^FATAL' "$work/ctrl_bench.log" || [ -z "$count" ]; then
  echo "ctrl_bench: simulation did not finish"
  exit 2
fi
