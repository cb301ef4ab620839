#!/usr/bin/env bash
# sar_flow [8|16]: the SAR logic through the kit's stock OpenROAD flow (flow/run.sh), then
# its routed block timed and checked by flow/timing.tcl at the slow and fast corners of
# flow/config.mk (CORNERS = slow fast) with the SDC's 5 % derate. The variant is the
# argument, else $TAPIR_NCH, else 8: 8 is the 8-channel logic (flow/config.mk, work folder
# build/flow/), 16 the 16-channel one (flow/config16.mk, NCH = 16, build/flow16/). Command
# bench of signoff/tapir.toml (rows logic_setup_slack, logic_hold_slack, logic_route) and, as
# sar_flow16 with the argument 16, of signoff/tapir16.toml (rows logic16_*);
# `make flow` runs it alone, `make flow16` the 16-channel variant. Its logs go to
# $SIGNOFF_DIR (build/sar_flow or build/sar_flow16 outside signoff).
#
# Prints "name = value":
#   setup_slack_ns, hold_slack_ns   worst over both corners of every timed check (registers,
#                                   ports, the reset's recovery and removal) and of the
#                                   strobe's gating (flow/timing.tcl)
#   violations                      routing DRC + antenna + unrouted nets
#   setup_slack_<corner>_ns ... and the parts of each, the area and the power at the typical
#   corner (sky130_fd_sc_hd__tt_025C_1v80, 0.1 input transitions a clock, 3.2 MHz), and
#   flow_wall_s, the flow's own wall time
# Exits non-zero if the flow fails, or a report is missing or can't be read.
set -euo pipefail
root=$(pwd)
fail() { echo "sar_flow: $*" >&2; exit 1; }
nch=${1:-${TAPIR_NCH:-8}}
case $nch in
  8)  config=$root/flow/config.mk;   nick=tapir_sar;   suffix= ;;
  16) config=$root/flow/config16.mk; nick=tapir_sar16; suffix=16 ;;
  *)  fail "the variant is 8 or 16, not '$nch'" ;;
esac
dir=${SIGNOFF_DIR:-$root/build/sar_flow$suffix}
mkdir -p "$dir"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

export FLOW_WORK=$root/build/flow$suffix
flow/run.sh "$config" | tee "$dir/run.txt"
results=$FLOW_WORK/results/sky130hd/$nick/base
reports=$FLOW_WORK/reports/sky130hd/$nick/base
logs=$FLOW_WORK/logs/sky130hd/$nick/base

# the corners' Liberty files, as the configuration gives them to the flow
vars=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$FLOW_WORK" \
  print-SLOW_LIB_FILES print-FAST_LIB_FILES) || fail "the flow's Makefile gave no corner libraries"
slow_lib=$(printf '%s\n' "$vars" | sed -n 's/^SLOW_LIB_FILES: *//p')
fast_lib=$(printf '%s\n' "$vars" | sed -n 's/^FAST_LIB_FILES: *//p')
typ_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
for f in "$slow_lib" "$fast_lib" "$typ_lib"; do
  [ -n "$f" ] && [ -f "$f" ] || fail "corner library '$f' is missing"
done

for corner in slow fast typ; do
  case $corner in
    slow) lib=$slow_lib; pw=0 ;;
    fast) lib=$fast_lib; pw=0 ;;
    typ)  lib=$typ_lib;  pw=1 ;;
  esac
  if ! TAPIR_RESULTS=$results TAPIR_SDC=$root/flow/tapir_sar.sdc TAPIR_LIB=$lib TAPIR_POWER=$pw \
       openroad -exit -no_init "$root/flow/timing.tcl" > "$dir/timing_$corner.log" 2>&1; then
    tail -n 20 "$dir/timing_$corner.log" >&2
    fail "flow/timing.tcl failed at the $corner corner (log: $dir/timing_$corner.log)"
  fi
done

# routing DRC: the detailed router's last count in its log, and its report agreeing
route_log=$logs/5_2_route.log
drc_rpt=$reports/5_route_drc.rpt
[ -f "$route_log" ] || fail "$route_log is missing"
[ -f "$drc_rpt" ] || fail "$drc_rpt is missing"
drc=$(grep -o 'Number of violations = [0-9]*' "$route_log" | tail -n 1 | awk '{ print $5 }' || true)
[ -n "$drc" ] || fail "no violation count in $route_log"
drc_listed=$(grep -c '^violation type:' "$drc_rpt" || true)
[ "$drc" -eq "$drc_listed" ] || fail "the router counted $drc violations, its report lists $drc_listed"

python3 - "$dir" "$drc" <<'EOF'
import sys
from pathlib import Path

d, drc = Path(sys.argv[1]), int(sys.argv[2])

need = ["setup_slack", "hold_slack", "recovery_slack", "removal_slack", "strobe_setup",
        "strobe_hold", "unrouted", "antenna", "cell_area_um2", "die_area_um2"]

def figs(corner):
    # the lines "name = value" that flow/timing.tcl prints; a value that is no number fails
    out = {}
    for line in (d / f"timing_{corner}.log").read_text().splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and parts[0] in need + ["power_uw"]:
            out[parts[0]] = float(parts[2])
    return out
c = {k: figs(k) for k in ("slow", "fast", "typ")}
for k, f in c.items():
    missing = [n for n in need + (["power_uw"] if k == "typ" else []) if n not in f]
    if missing:
        sys.exit(f"sar_flow: timing_{k}.log lacks {', '.join(missing)}")
for k in ("slow", "fast"):
    f = c[k]
    print(f"setup_slack_{k}_ns = {min(f['setup_slack'], f['strobe_setup']):.3f}")
    print(f"hold_slack_{k}_ns = {min(f['hold_slack'], f['strobe_hold']):.3f}")
    print(f"recovery_slack_{k}_ns = {f['recovery_slack']:.3f}")
    print(f"removal_slack_{k}_ns = {f['removal_slack']:.3f}")
    print(f"strobe_setup_{k}_ns = {f['strobe_setup']:.3f}")
    print(f"strobe_hold_{k}_ns = {f['strobe_hold']:.3f}")
setup = min(min(c[k]["setup_slack"], c[k]["strobe_setup"]) for k in ("slow", "fast"))
hold = min(min(c[k]["hold_slack"], c[k]["strobe_hold"]) for k in ("slow", "fast"))
antenna, unrouted = int(c["slow"]["antenna"]), int(c["slow"]["unrouted"])
print(f"drc = {drc}")
print(f"antenna = {antenna}")
print(f"unrouted = {unrouted}")
print(f"cell_area_um2 = {c['slow']['cell_area_um2']:.1f}")
print(f"die_area_um2 = {c['slow']['die_area_um2']:.1f}")
print(f"power_uw = {c['typ']['power_uw']:.2f}")
print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"violations = {drc + antenna + unrouted}")
EOF
