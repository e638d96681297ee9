#!/usr/bin/env bash
# Logic through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

# check the tools and the kit
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
for tool in yosys openroad make; do
  command -v "$tool" > /dev/null || { echo "run.sh: $tool is not installed" >&2; exit 1; }
done

# Start from an empty work folder, so that no figure comes from an earlier run.
echo "== flow: rtl/ through $FLOW_HOME into $work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

# run every stage up to the final report on two cores
make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=2 finish
