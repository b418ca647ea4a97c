# Derlo clock qualifier sign-off report
set results $::env(QUAL_RESULTS)
set reports $::env(QUAL_REPORTS)
set platform $::env(PLATFORM_DIR)

proc figure {name value} {
  puts "figure $name $value"
}

# load the routed design at both corners
read_db $results/5_route.odb
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $results/5_route.sdc
set_propagated_clock [all_clocks]

# extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $reports/qual_route.spef
read_spef -corner slow $reports/qual_route.spef
read_spef -corner fast $reports/qual_route.spef

# Time the clock gate by hand. OpenSTA infers no gating check on a gate that drives a port, so
# the latch output must settle before the rise at the gate and change only after the fall there.
set block [ord::get_db_block]
set latches {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq "sg13g2_dllrq_1"} {
    lappend latches $inst
  }
}
if {[llength $latches] != 1} {
  puts "qual_report: expected one gate latch, found [llength $latches]"
  exit 1
}
set gate_net [[[lindex $latches 0] findITerm Q] getNet]
set gate_pins {}
foreach iterm [$gate_net getITerms] {
  if {[$iterm isInputSignal]} {
    lappend gate_pins $iterm
  }
}
if {[llength $gate_pins] != 1} {
  puts "qual_report: expected one load on the gate latch, found [llength $gate_pins]"
  exit 1
}
set gate_inst [[lindex $gate_pins 0] getInst]
set enable_pin [get_pins [$gate_inst getName]/[[[lindex $gate_pins 0] getMTerm] getName]]
set clock_pin {}
foreach iterm [$gate_inst getITerms] {
  if {[$iterm isInputSignal] && $iterm ne [lindex $gate_pins 0]} {
    lappend clock_pin [get_pins [$gate_inst getName]/[[$iterm getMTerm] getName]]
  }
}
if {[llength $clock_pin] != 1 || ![sta::is_clock [lindex $clock_pin 0]]} {
  puts "qual_report: the clock gate [$gate_inst getName] has no single clock input"
  exit 1
}
puts "qual_report: clock gate [$gate_inst getName] ([[$gate_inst getMaster] getName])"
set_data_check -rise_from $clock_pin -to $enable_pin -setup 0
set_data_check -fall_from $clock_pin -to $enable_pin -hold 0
set_multicycle_path -setup 1 -to $enable_pin
set_multicycle_path -hold -1 -to $enable_pin

# report slack with a 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay min_max -group_path_count 10 -format end
  report_checks -corner $corner -path_delay min_max -to $enable_pin
  report_checks -corner $corner -path_delay min_max
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  if {![string is double -strict $setup] || abs($setup) > 1e6 ||
      ![string is double -strict $hold] || abs($hold) > 1e6} {
    puts "qual_report: no constrained path at $corner"
    exit 1
  }
  figure setup_slack_${corner}_ns [format %.3f $setup]
  figure hold_slack_${corner}_ns [format %.3f $hold]
}

# count antenna violations
set antennas [check_antennas -report_file $reports/qual_antennas.log]
if {![string is integer -strict $antennas]} {
  puts "qual_report: check_antennas gave no count"
  exit 1
}
figure flow_antenna_violations $antennas

# count signal nets without wires
set unrouted 0
set routed 0
foreach net [$block getNets] {
  if {[$net getSigType] ni {SIGNAL CLOCK}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    incr unrouted
    puts "qual_report: unrouted net [$net getName]"
  } else {
    incr routed
  }
}
if {$routed == 0} {
  puts "qual_report: no routed net found"
  exit 1
}
puts "qual_report: $routed routed signal nets"
figure flow_unrouted_nets $unrouted
