set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/[dict get $libraries $corner]
read_db $results/6_final.odb
set ::clock_tree_built 1
source $::env(PROJECT_ROOT)/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "corner $corner"
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
