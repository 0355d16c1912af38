# Routed sequencer at one corner

proc fail {message} {
  puts "error: $message"
  exit 1
}

foreach name {FLOW_LIBERTY FLOW_NETLIST FLOW_SDC FLOW_SPEF} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    fail "$name is not a readable file"
  }
}

# Load one corner
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design seq
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Require every constraint to apply
if {[check_setup -verbose] != 1} {
  fail "check_setup found missing constraints"
}

# Require parasitics on every net with a load
# Outputs that drive nothing (tie cells, unused sums, the tree's dummy loads) have no net in the SPEF.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
set missing 0
foreach line [split $annotation "\n"] {
  if {[regexp {^Found [0-9]+ (partially )?unannotated drivers\.$} $line] || $line eq ""} {
    continue
  }
  if {![regexp {^ (\S+)$} $line -> name]} {
    fail "unexpected annotation line '$line'"
  }
  set pin [sta::find_pin $name]
  if {$pin eq "NULL"} {
    fail "unannotated driver $name not found"
  }
  set net [$pin net]
  if {$net eq "NULL"} {
    continue
  }
  set loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
  incr loads [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]
  if {$loads > 0} {
    puts "no parasitics on $name, which drives $loads loads"
    incr missing
  }
}
if {$missing > 0} {
  fail "$missing loaded nets have no parasitics"
}

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print worst slack and power
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e6} {
    fail "no constrained paths"
  }
}
puts [format "worst setup slack %.4f ns" $setup]
puts [format "worst hold slack %.4f ns" $hold]

# Inputs switch 0.1 times a clock period, and the registers and gates are propagated from them.
set_power_activity -input -activity 0.1 -duty 0.5
report_power -digits 4
set power [sta::design_power [sta::cmd_scene]]
if {[llength $power] != 24} {
  fail "unexpected design_power result '$power'"
}
puts [format "total power %.6e W" [lindex $power 3]]
