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

# Require the SDC's 5% derate and no other
# The SDC alone sets the derate. OpenSTA keeps the last value given, so the
# constraints it holds are written out and read back.
set handle [file tempfile written_sdc .sdc]
close $handle
write_sdc $written_sdc
set channel [open $written_sdc]
set derates {}
foreach line [split [read $channel] "\n"] {
  if {[string match "set_timing_derate*" $line]} {
    lappend derates $line
  }
}
close $channel
file delete $written_sdc
if {$derates ne {{set_timing_derate -early 0.9500} {set_timing_derate -late 1.0500}}} {
  fail "derates in force are '$derates', not early 0.95 and late 1.05"
}
puts "derates in force: [join $derates {, }]"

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

# Measure the derate on one max and one min path
# Each path's arrival is taken again with the derate removed. The ratio is
# 1.05 (late) or 0.95 (early) only if the derate acts exactly once, and
# nothing is timed after this step.
proc first_endpoint {min_max} {
  set path_end [lindex [find_timing_paths -path_delay $min_max -group_path_count 1] 0]
  if {$path_end eq ""} {
    fail "no $min_max path"
  }
  return [get_property [lindex [get_property $path_end points] end] pin]
}

proc arrival_at {pin min_max} {
  set path_end [lindex [find_timing_paths -path_delay $min_max -to $pin -group_path_count 1] 0]
  if {$path_end eq ""} {
    fail "no $min_max path to [get_full_name $pin]"
  }
  set arrival [get_property [lindex [get_property $path_end points] end] arrival]
  if {!([string is double -strict $arrival] && $arrival > 0)} {
    fail "arrival '$arrival' at [get_full_name $pin]"
  }
  return $arrival
}

set late_pin [first_endpoint max]
set early_pin [first_endpoint min]
set late_derated [arrival_at $late_pin max]
set early_derated [arrival_at $early_pin min]
unset_timing_derate
set late_ratio [expr {$late_derated / [arrival_at $late_pin max]}]
set early_ratio [expr {$early_derated / [arrival_at $early_pin min]}]
puts [format "derate measured: late %.4f at %s, early %.4f at %s" \
  $late_ratio [get_full_name $late_pin] $early_ratio [get_full_name $early_pin]]
if {abs($late_ratio - 1.05) > 1e-3 || abs($early_ratio - 0.95) > 1e-3} {
  fail "measured derates are not 0.95 and 1.05"
}
