# Timing of the routed controller at one corner

foreach name {SPURT_ODB SPURT_LIB SPURT_SDC SPURT_SPEF SPURT_CORNER} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "timing: $name is not set"
    exit 1
  }
}
set corner $::env(SPURT_CORNER)

# Load the layout with one corner's Liberty
read_db $::env(SPURT_ODB)
read_liberty $::env(SPURT_LIB)

# Apply constraints, derates and the flow's extracted parasitics
read_sdc $::env(SPURT_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(SPURT_SPEF)
report_parasitic_annotation

# Refuse an incomplete constraint set
if {![check_setup -verbose -no_input_delay -no_clock -unconstrained_endpoints -loops -generated_clocks]} {
  puts "timing: the constraints leave paths unchecked at the $corner corner"
  exit 1
}

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# Count slew, capacitance and fanout violations, clock nets included
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]
puts "electrical_violations_$corner = $electrical"

# Report the worst slacks
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach {check value} [list setup $setup hold $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    puts "timing: no $check path found at the $corner corner"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.4f" $check $corner $value]
}
