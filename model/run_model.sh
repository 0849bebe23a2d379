#!/usr/bin/env bash
# alrslope model conversions
# Usage: model/run_model.sh PARAMS INPUTS OUTPUT
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${MODEL_BUILD:-$root/build/model}
sources=("$root/model/alr_model_run.sv" "$root/model/alr_model.sv" "$root/rtl/alr_ctrl.sv")
image=$work/alr_model_run.vvp

if [ $# -ne 3 ]; then
  echo "usage: $0 PARAMS INPUTS OUTPUT" >&2
  exit 2
fi
params=$1 inputs=$2 output=$3
for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "model: $tool not found" >&2; exit 2; }
done
for file in "$params" "$inputs" "${sources[@]}"; do
  [ -f "$file" ] || { echo "model: missing file $file" >&2; exit 2; }
done

# Compile when a source is newer than the image
# Each run compiles into its own file and renames it, because the corners of
# a command bench can start together.
stale=0
[ -f "$image" ] || stale=1
for source in "${sources[@]}"; do
  [ "$source" -nt "$image" ] && stale=1
done
if [ $stale -eq 1 ]; then
  mkdir -p "$work"
  echo "model: compiling"
  if ! iverilog -g2012 -Wall -Wno-timescale -o "$image.$$" "${sources[@]}" > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "model: compile failed" >&2
    exit 2
  fi
  mv "$image.$$" "$image"
fi

# Run the conversions
# A run counts only when it printed its closing line.
rm -f "$output"
log=$(mktemp)
trap 'rm -f "$log"' EXIT
vvp -n "$image" +params="$params" +inputs="$inputs" +output="$output" > "$log" 2>&1
status=$?
cat "$log"
if [ $status -ne 0 ] || grep -q -e '^FATAL' -e '^ERROR' -e '^VVP ERROR' "$log" || ! grep -q '^model: .* conversions written' "$log"; then
  rm -f "$output"
  echo "model: run failed" >&2
  exit 1
fi
