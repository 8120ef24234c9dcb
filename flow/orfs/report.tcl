
foreach name {RESULTS_DIR REPORTS_DIR SEQ_SDC SLOW_LIB_FILES FAST_LIB_FILES} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts stderr "report.tcl: $name is not set"
    exit 1
  }
}

read_db $::env(RESULTS_DIR)/6_final.odb

# The routed netlist that the benches simulate (flow/seq_spice.py): every instance, fill cells
# included, with its supply pins. The flow's own 6_final.v leaves the fill cells out.
write_verilog -include_pwr_gnd $::env(RESULTS_DIR)/6_final_pg.v

# both corners in one session, each with its own Liberty
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $lib
}
foreach lib $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $lib
}

read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 \
  > $::env(REPORTS_DIR)/seq_setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 \
  > $::env(REPORTS_DIR)/seq_hold.rpt
report_check_types -violators -max_slew -max_capacitance -max_fanout \
  > $::env(REPORTS_DIR)/seq_electrical.rpt
write_sdc $::env(REPORTS_DIR)/seq_final.sdc

# an unconstrained design reports a huge slack, which must not read as met
set endpoints [sta::endpoint_count]
if { $endpoints == 0 } {
  puts stderr "report.tcl: no timing endpoints"
  exit 1
}
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
  puts stderr "report.tcl: no constrained path (setup $setup, hold $hold)"
  exit 1
}

# routing faults
drt::check_drc -output_file $::env(REPORTS_DIR)/seq_drc.rpt
set drc 0
set report [open $::env(REPORTS_DIR)/seq_drc.rpt r]
while { [gets $report line] >= 0 } {
  if { [string match "violation type:*" [string trim $line]] } {
    incr drc
  }
}
close $report

set antenna [check_antennas -report_file $::env(REPORTS_DIR)/seq_antenna.rpt]

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] == "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
# a net with wires can still miss a pin
if { $unrouted == 0 && ![design_is_routed -verbose] } {
  set unrouted 1
}

puts "drc_count = $drc"
puts "antenna_count = $antenna"
puts "unrouted_count = $unrouted"
puts [format "setup_slack_ns = %.4f" [expr { $setup }]]
puts [format "hold_slack_ns = %.4f" [expr { $hold }]]
puts "violations = [expr { $drc + $antenna + $unrouted }]"

# cell kinds of the routed block, for the comparison with the simulated netlist
set counts [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
set cells [open $::env(REPORTS_DIR)/seq_cells.txt w]
foreach master [lsort [dict keys $counts]] {
  puts $cells "$master [dict get $counts $master]"
}
close $cells
