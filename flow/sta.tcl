# Routed timing at one corner

# Load one corner's Liberty, the routed layout and its extracted parasitics
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Read the constraints on the built tree
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Report the paths
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_clock_skew -digits 3

# Report the deser's inputs against their wclk trees
set deser [get_ports {d[*] half[*]}]
report_checks -from $deser -path_delay max -fields {slew cap fanout} -digits 3
report_checks -from $deser -path_delay min -fields {slew cap fanout} -digits 3

# Find the worst slack on the paths from some ports
proc worst_from {ports side} {
  set worst ""
  foreach path [find_timing_paths -from $ports -path_delay $side -group_path_count 1] {
    set slack [sta::time_sta_ui [$path slack]]
    if {$worst eq "" || $slack < $worst} { set worst $slack }
  }
  if {$worst eq ""} { error "no $side path from the deser's inputs" }
  return $worst
}

# Find how far the codes settle behind arm
# arm and the codes leave on the edge that raises arm, and a code must settle before the gate can
# open, a whole timer after arm reaches it. Over each launching edge, take the latest code's
# arrival less the earliest rise of arm from the registers that raise it (each gate's on_rise[0]
# and arm_fall; the tail registers only hold arm high), both counted from the clock edge through
# the tree. Paths from the choices between the codes' copies and from the codes held in the
# registers, which the constraints give more time, are left out: they change no code at the edge
# that raises arm. So is the CTLE code, since each burst after a change of it is discarded, and
# its return to the trained code comes long before the deskew stage's first burst.
proc control_skew {} {
  if {![info exists ::copy_choices] || ![info exists ::register_codes]} {
    error "the constraints name no copy choices or register codes"
  }
  set choices [dict create]
  foreach cell [concat $::copy_choices $::register_codes] {
    dict set choices [get_full_name $cell] 1
  }
  set raisers(rise) [get_cells -quiet {*u_gate.on_rise?0?$*}]
  set raisers(fall) [get_cells -quiet {*u_gate.arm_fall$*}]
  foreach edge {rise fall} {
    if {[llength $raisers($edge)] != 2} {
      error "found [llength $raisers($edge)] registers raising arm on the $edge edge, not 2"
    }
  }
  set arm [get_ports {arm[*]}]
  set codes [get_ports {dly_code[*] skip[*]}]
  set worst ""
  foreach edge {rise fall} {
    set late ""
    foreach path [find_timing_paths -${edge}_from [get_clocks clk] -to $codes -path_delay max \
                    -group_path_count 20000 -endpoint_path_count 20] {
      set start [get_full_name [[[$path path] start_path] pin]]
      if {[dict exists $choices [string range $start 0 [string last / $start]-1]]} continue
      set arrival [sta::time_sta_ui [[$path path] arrival]]
      if {$late eq "" || $arrival > $late} { set late $arrival }
    }
    set early ""
    foreach path [find_timing_paths -from $raisers($edge) -rise_to $arm -path_delay min \
                    -group_path_count 100 -endpoint_path_count 2] {
      set arrival [sta::time_sta_ui [[$path path] arrival]]
      if {$early eq "" || $arrival < $early} { set early $arrival }
    }
    if {$late eq "" || $early eq ""} { error "no path from the $edge edge to arm or the codes" }
    set skew [expr {$late - $early}]
    if {$worst eq "" || $skew > $worst} { set worst $skew }
  }
  return $worst
}

# Check the antenna rule on the routed nets
check_antennas

# Count the cells and flops, leaving out fill and tap cells
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  set left_out 0
  foreach pattern $::env(FLOW_LEFT_OUT) {
    if {[string match $pattern $master]} { set left_out 1 }
  }
  if {!$left_out} { incr cells }
}
set flops [llength [all_registers -edge_triggered -cells]]

# Print the worst slacks, the antenna count and the cell counts
puts "corner $::env(FLOW_CORNER)"
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
puts "input_setup_slack_ns [format %.4f [worst_from $deser max]]"
puts "input_hold_slack_ns [format %.4f [worst_from $deser min]]"
puts "control_skew_ns [format %.4f [control_skew]]"
puts "antenna_nets [ant::antenna_violation_count]"
puts "cells $cells"
puts "flops $flops"
