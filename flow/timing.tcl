# Routed timing at one corner

# Load the routed design with this corner's libraries
foreach library $::env(NAICAP_LIBERTY) {
  read_liberty $library
}
read_db $::env(NAICAP_ODB)

# Constrain as after the tree, with the extracted wires
set ::clock_tree_built 1
read_sdc $::env(NAICAP_SDC)
read_spef $::env(NAICAP_SPEF)
set_timing_derate -late 1.05
set_timing_derate -early 0.95
set sta_recovery_removal_checks_enabled 1

# Write the reports
set reports $::env(NAICAP_REPORTS)
check_setup -verbose > $reports/check_setup.rpt
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 > $reports/hold.rpt
report_checks -to [get_ports SDO] -path_delay max -fields {slew cap fanout} -digits 3 > $reports/sdo_setup.rpt
report_checks -to [get_ports SDO] -path_delay min -fields {slew cap fanout} -digits 3 > $reports/sdo_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical.rpt
puts "timing reports written to $reports"
