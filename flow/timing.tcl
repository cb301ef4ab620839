# flow/timing.tcl: the routed SAR logic (6_final.odb from flow/run.sh) timed at one
# corner, in an openroad session of its own: `openroad -exit -no_init flow/timing.tcl`.
# benches/sar_flow.sh runs it once for each corner and reads the lines "name = value".
#
# Environment:
#   TAPIR_RESULTS  the flow's results folder (6_final.odb, 6_final.spef)
#   TAPIR_SDC      flow/tapir_sar.sdc (with its 5 % derate)
#   TAPIR_LIB      the corner's Liberty file
#   TAPIR_POWER    1: also the power at this corner (the typical one)
#
# Clocks are propagated, parasitics are the flow's OpenRCX extraction (6_final.spef,
# one RC corner, the platform's rules). Printed, in ns:
#   setup_slack, hold_slack      the timer's worst slack over every check: register
#                                setup and hold, the ports, and the recovery and removal
#                                of the registers' asynchronous reset
#   recovery_slack, removal_slack  the asynchronous reset alone (design review R13)
#   strobe_setup, strobe_hold    the gating of cmp_clk = deciding & ~clk, which the timer
#                                does not infer on the kit's gate (see below)
#   drc, antenna, unrouted       route checks (counts)
#   cell_area_um2, die_area_um2, power_uw (TAPIR_POWER only)
# Any missing input, unread report or unexpected constraint warning is an error.
proc need_env {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "timing.tcl: $name is not set"
  }
  return $::env($name)
}
proc need_file {path} {
  if {![file readable $path]} { error "timing.tcl: $path is missing" }
  return $path
}
proc fig {name value} { puts [format "%s = %s" $name $value] }

set results [need_env TAPIR_RESULTS]
set sdc [need_file [need_env TAPIR_SDC]]
set lib [need_file [need_env TAPIR_LIB]]
set power [expr {[info exists ::env(TAPIR_POWER)] && $::env(TAPIR_POWER) eq "1"}]

read_db [need_file $results/6_final.odb]
read_liberty $lib
read_sdc $sdc
set_propagated_clock [all_clocks]
read_spef [need_file $results/6_final.spef]

# --- constraints: every endpoint constrained but the strobe's own port ---
# rst_n is cut (asynchronous, into the synchroniser only) and cmp_clk is a generated
# clock on its port; anything else that check_setup reports is an error.
sta::redirect_string_begin
check_setup -verbose
set setup_report [string trim [sta::redirect_string_end]]
set expected [string trim {
Warning: There is 1 input port missing set_input_delay.
  rst_n
Warning: There is 1 output port missing set_output_delay.
  cmp_clk
Warning: There is 1 unconstrained endpoint.
  cmp_clk
}]
if {$setup_report ne $expected} {
  puts $setup_report
  error "timing.tcl: check_setup reports other than rst_n and the cmp_clk port"
}

# --- slack over every check ---
set ws_max [worst_slack -max]
set ws_min [worst_slack -min]
foreach v [list $ws_max $ws_min] {
  if {![string is double -strict $v] || abs($v) > 1e3} {
    error "timing.tcl: no timed path (worst slack $v)"
  }
}
fig setup_slack [format %.3f $ws_max]
fig hold_slack [format %.3f $ws_min]

# recovery and removal of the internal reset (path group asynchronous); they must exist
foreach {name delay} {recovery_slack max removal_slack min} {
  set ends [find_timing_paths -path_group asynchronous -path_delay $delay]
  if {[llength $ends] == 0} {
    error "timing.tcl: no $name path: the asynchronous reset is not timed"
  }
  fig $name [sta::format_time [[lindex $ends 0] slack] 3]
}

# --- the strobe's gating ---
# cmp_clk = deciding & ~clk, mapped to one gate (sky130's nor2b: Y = !A & B_N) behind
# the port's buffers. OpenSTA infers no clock-gating check on it, so its two conditions
# are read from the timer's derated arrivals on the gate's pins, launched by the same
# rising edge of clk:
#   strobe_setup: deciding has settled before clk falls at the gate (the strobe rises);
#   strobe_hold:  deciding moves only after clk has risen at the gate (no runt strobe
#                 at the start of c5 or at the end of c14).
set drv [get_pins -of_objects [get_nets cmp_clk] -filter "direction == output"]
for {set depth 0} {$depth < 8} {incr depth} {
  if {[llength $drv] != 1} { error "timing.tcl: cmp_clk has [llength $drv] drivers" }
  set gate [get_cells -of_objects $drv]
  set cell [get_lib_cells -of_objects $gate]
  if {![get_property $cell is_buffer]} break
  set in [get_pins -of_objects $gate -filter "direction == input"]
  set drv [get_pins -of_objects [get_nets -of_objects $in] -filter "direction == output"]
}
set clk_pin ""
set en_pin ""
foreach p [get_pins -of_objects $gate -filter "direction == input"] {
  if {[llength [get_property $p clocks]] > 0} { lappend clk_pin $p } else { lappend en_pin $p }
}
if {[llength $clk_pin] != 1 || [llength $en_pin] != 1} {
  error "timing.tcl: the strobe's gate [get_full_name $gate] ([get_name $cell]) is not one clock and one enable"
}
proc arrival {pin key} {
  set v [get_property $pin $key]
  if {![string is double -strict $v]} { error "timing.tcl: no $key at [get_full_name $pin]" }
  return $v
}
set unc_setup 0.2
set unc_hold 0.05
set clk_fall_min [arrival $clk_pin arrival_min_fall]
set clk_rise_max [arrival $clk_pin arrival_max_rise]
set en_max [expr {max([arrival $en_pin arrival_max_rise], [arrival $en_pin arrival_max_fall])}]
set en_min [expr {min([arrival $en_pin arrival_min_rise], [arrival $en_pin arrival_min_fall])}]
fig strobe_setup [format %.3f [expr {$clk_fall_min - $en_max - $unc_setup}]]
fig strobe_hold [format %.3f [expr {$en_min - $clk_rise_max - $unc_hold}]]

# --- route checks ---
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
fig unrouted $unrouted
sta::redirect_string_begin
set antenna [check_antennas]
set antenna_report [sta::redirect_string_end]
if {![string is integer -strict $antenna] || ![regexp {Found \d+ net violations} $antenna_report]} {
  error "timing.tcl: check_antennas gave no count"
}
fig antenna $antenna

# --- area and power ---
set u [[ord::get_db_tech] getDbUnitsPerMicron]
set die [$block getDieArea]
fig die_area_um2 [format %.1f [expr {[$die dx] * [$die dy] / double($u) / $u}]]
sta::redirect_string_begin
report_design_area
set area_report [sta::redirect_string_end]
if {![regexp {Design area ([0-9.]+) um\^2} $area_report -> cell_area]} {
  error "timing.tcl: report_design_area gave no area"
}
fig cell_area_um2 $cell_area
if {$power} {
  # activity: every input but the clock 0.1 transitions a clock period, propagated
  # through the logic by the timer (its default); clk at 3.2 MHz
  set_power_activity -input -activity 0.1
  sta::redirect_string_begin
  report_power
  set power_report [sta::redirect_string_end]
  if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $power_report -> total_w]} {
    error "timing.tcl: report_power gave no total"
  }
  fig power_uw [format %.2f [expr {$total_w * 1e6}]]
}
