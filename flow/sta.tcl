foreach lib $::env(BAGSEL_LIBS) {
    read_liberty $lib
}
read_db $::env(BAGSEL_ODB)
read_spef $::env(BAGSEL_SPEF)

set ::clock_tree_built 1
source $::env(BAGSEL_SDC)

# the constraints set loads after the first read, so the parasitics are read again
read_spef $::env(BAGSEL_SPEF)

puts "units:"
report_units
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
write_sdc -no_timestamp $::env(BAGSEL_SDC_OUT)
report_cell_usage

puts "paths:"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 1
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 1
report_checks -path_delay max -to [all_outputs] -format end -group_path_count 100 -digits 1
check_setup -verbose
