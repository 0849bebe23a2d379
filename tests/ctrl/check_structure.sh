#!/usr/bin/env bash
# Controller output structure check
# Synthesises alr_ctrl with the generic Yosys flow and proves that every
# mode output comes straight from a flip-flop's Q, and that hold's flip-flop
# is set asynchronously by pd. Sources default to rtl/alr_ctrl.sv.
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${CTRL_BUILD:-$root/build/ctrl}/structure
if [ $# -gt 0 ]; then sources=("$@"); else sources=("$root/rtl/alr_ctrl.sv"); fi

command -v yosys > /dev/null || { echo "structure: yosys not found"; exit 2; }
for source in "${sources[@]}"; do
  [ -f "$source" ] || { echo "structure: missing source $source"; exit 2; }
done
mkdir -p "$work"

# Write the synthesis and the assertions
script="$work/structure.ys"
{
  echo "read_slang ${sources[*]} --top alr_ctrl"
  echo "synth -top alr_ctrl -flatten"
  echo "opt_clean -purge"
  for output in hold rst acc exa exb; do
    echo "log checking $output"
    # One cell drives the port, it is a flip-flop, and the port is its Q
    echo "select -assert-count 1 w:$output %ci1 w:$output %d"
    echo "select -assert-none w:$output %ci1 w:$output %d t:\$_*DFF* %d"
    echo "select -assert-count 1 w:$output %ci1:+[Q] w:$output %d"
    echo "select -assert-count 1 w:$output %ci1:+[Q] w:$output %d w:clk %co1:+[C] %i"
  done
  echo "log checking the asynchronous set of hold"
  echo "select -assert-count 1 w:hold %ci1:+[Q] w:hold %d t:\$_DFF_PP1_ t:\$_DFFE_PP1P_ t:\$_DFFE_PP1N_ %u %u %i"
  echo "select -assert-count 1 w:hold %ci1:+[Q] w:hold %d w:pd %co1:+[R] %i"
} > "$script"

# Run it
echo "structure: synthesising ${sources[*]}"
if yosys -q -l "$work/structure.log" -s "$script" > /dev/null 2>&1; then
  grep -E "^checking" "$work/structure.log" | sed 's/^/structure: /; s/$/ ok/'
  echo "structure: pass"
else
  grep -E "^checking|ERROR" "$work/structure.log" | sed 's/^/structure: /' || true
  echo "structure: FAIL (log in $work/structure.log)"
  exit 1
fi
