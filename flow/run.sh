#!/usr/bin/env bash
# flow/run.sh: the SAR logic (rtl/tapir_sar.sv, top tapir_sar) through the kit's stock
# OpenROAD flow on sky130hd, RTL to the routed block (6_final.odb), with flow/config.mk
# and flow/tapir_sar.sdc. Work folder: build/flow/ (emptied first), or $FLOW_WORK.
# NUM_CORES from the environment, 2 by default. The flow's log is build/flow/flow.log;
# the run's wall time is printed as flow_wall_s = N. `make flow`.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME, the folder of the stock flow, is not set}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
for tool in openroad yosys make; do
  command -v "$tool" >/dev/null || { echo "flow/run.sh: $tool is missing" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow/run.sh: no Makefile in $FLOW_HOME" >&2; exit 1; }
work=${FLOW_WORK:-$root/build/flow}
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow/run.sh: the flow failed (log: $work/flow.log)" >&2
  exit 1
fi
[ -f "$work/results/sky130hd/tapir_sar/base/6_final.odb" ] || {
  echo "flow/run.sh: the flow ended without 6_final.odb" >&2; exit 1; }
echo "flow_wall_s = $(( $(date +%s) - start ))"
