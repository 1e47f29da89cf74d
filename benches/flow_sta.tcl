# one corner's Liberty, the routed netlist and its extracted parasitics

proc fail { message } {
  puts "sta error: $message"
  exit 1
}

if { [catch {
  set_cmd_units -time ps -capacitance fF -power mW -distance um

  foreach library $::env(FLOW_LIBS) {
    read_liberty $library
  }
  read_verilog $::env(FLOW_NETLIST)
  link_design kunqgen_logic
  read_sdc $::env(FLOW_SDC)
  set_propagated_clock [all_clocks]
  read_spef $::env(FLOW_SPEF)
} message] } {
  fail $message
}

# 5 % derate on every delay
set_timing_derate -late 1.05
set_timing_derate -early 0.95

if { $::env(FLOW_MODE) == "timing" } {
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 1
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 1
  sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
  puts $annotation

  # dangling outputs (a half adder's unused SN, the tree's dummy loads) have no parasitics and need none
  set unannotated 0
  foreach line [split $annotation "\n"] {
    set pin [get_pins -quiet [string trim $line]]
    if { [llength $pin] != 1 } {
      continue
    }
    if { [catch { set net [get_nets -of_objects $pin]; get_full_name $net }] } {
      continue
    }
    if { [llength [get_pins -of_objects $net]] > 1 || [llength [get_ports -quiet -of_objects $net]] > 0 } {
      incr unannotated
    }
  }
  puts "unannotated_nets = $unannotated"
  puts "setup_ps = [format %.1f [worst_slack -max]]"
  puts "hold_ps = [format %.1f [worst_slack -min]]"
} elseif { $::env(FLOW_MODE) == "power" } {
  # locked, div runs at the reference frequency
  create_clock -name div -period 4000 [get_ports div]
  set_propagated_clock [get_clocks div]
  report_power -digits 6
  set area 0.0
  set cells 0
  foreach instance [get_cells *] {
    set area [expr {$area + [get_property [get_property $instance liberty_cell] area]}]
    incr cells
  }
  puts "area_um2 = [format %.2f $area]"
  puts "cells = $cells"
} else {
  fail "unknown mode $::env(FLOW_MODE)"
}
