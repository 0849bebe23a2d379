#!/usr/bin/env bash
# alr_ctrl through the stock ORFS flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=${FLOW_CORES:-2}

# Check the tools and the kit
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold ORFS"; exit 2; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] \
  || { echo "flow: PDK_ROOT does not hold sky130_fd_sc_hd"; exit 2; }
for tool in make yosys openroad python3; do
  command -v "$tool" > /dev/null || { echo "flow: $tool not found"; exit 2; }
done

# Start from an empty run folder
# Make runs from the run folder, so nothing is written into ORFS's own tree.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run the flow
echo "flow: ORFS for alr_ctrl on sky130hd with NUM_CORES=$cores, log in build/flow/flow.log"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    ALR_ROOT="$root" WORK_HOME="$work" NUM_CORES="$cores" finish > flow.log 2>&1; then
  tail -n 30 flow.log
  echo "flow: FAIL, the flow stopped (build/flow/flow.log)"
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# Read the figures from the reports
python3 "$root/flow/flow_figures.py" "$work"
