# Final timing at one corner

# Check the environment
foreach name {LIBERTY RESULTS SDC CORNER} {
  if { ![info exists ::env($name)] } {
    puts "missing environment variable $name"
    exit 1
  }
}

# Load the routed design
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Derate by 5% either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# Report the constraints and the worst paths
puts "corner $::env(CORNER)"
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
