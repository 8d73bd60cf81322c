# LOAD
foreach lib_file $::env(LIB_FILES) {
  read_liberty $lib_file
}
read_db $::env(ODB_FILE)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF_FILE)
check_setup -verbose

# WORST PATHS
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# FIGURES
set corner $::env(CORNER)
puts "setup_slack_${corner}_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.4f [worst_slack -min]]"
puts "antenna_violations_${corner} = [check_antennas]"
