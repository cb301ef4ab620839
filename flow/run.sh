#!/usr/bin/env bash
# flow/run.sh [CONFIG]: the SAR logic (rtl/tapir_sar.sv, top tapir_sar) through the kit's
# stock OpenROAD flow on sky130hd, RTL to the routed block (6_final.odb), with CONFIG
# (flow/config.mk, the 8-channel logic, by default; flow/config16.mk for NCH = 16) and
# flow/tapir_sar.sdc. Work folder: build/flow/ (emptied first), or $FLOW_WORK.
# NUM_CORES from the environment, 2 by default. The flow's log is <work>/flow.log;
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
config=$(realpath "${1:-$root/flow/config.mk}")
[ -f "$config" ] || { echo "flow/run.sh: no configuration $config" >&2; exit 1; }
nick=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$config" print-DESIGN_NICKNAME \
  | sed -n 's/^DESIGN_NICKNAME: *//p')
[ -n "$nick" ] || { echo "flow/run.sh: $config gives no DESIGN_NICKNAME" >&2; exit 1; }
work=${FLOW_WORK:-$root/build/flow}
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" \
     NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow/run.sh: the flow failed (log: $work/flow.log)" >&2
  exit 1
fi
[ -f "$work/results/sky130hd/$nick/base/6_final.odb" ] || {
  echo "flow/run.sh: the flow ended without 6_final.odb" >&2; exit 1; }
echo "flow_wall_s = $(( $(date +%s) - start ))"
