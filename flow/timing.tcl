# one corner: CRAIL_LIBERTY, CRAIL_ODB, CRAIL_SPEF, CRAIL_SDC and CRAIL_REPORT from the environment
read_liberty $::env(CRAIL_LIBERTY)
read_db $::env(CRAIL_ODB)
read_spef $::env(CRAIL_SPEF)

set ::clock_tree_built 1
source $::env(CRAIL_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# the SDC asks for clock arrivals, after which the timer keeps each net's
# reduced model, so the SPEF is read again to bring in the SDC's loads
read_spef $::env(CRAIL_SPEF)

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} > $::env(CRAIL_REPORT)
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} >> $::env(CRAIL_REPORT)
report_check_types -max_fanout -max_slew -max_capacitance -violators >> $::env(CRAIL_REPORT)
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
