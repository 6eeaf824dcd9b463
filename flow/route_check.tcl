# Routing check of the finished controller

foreach name {SPURT_ODB SPURT_DRC_REPORT SPURT_ANTENNA_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "route check: $name is not set"
    exit 1
  }
}

read_db $::env(SPURT_ODB)

# Check the final layout with fill in place, not only what the router left
drt::check_drc -output_file $::env(SPURT_DRC_REPORT)
check_antennas -report_file $::env(SPURT_ANTENNA_REPORT)
