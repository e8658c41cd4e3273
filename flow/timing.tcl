# Sequencer timing at one corner

# load the routed block with one Liberty
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# annotate the extracted wires after the loads are set
read_spef $::env(TIMING_SPEF)

# report the worst paths, then the figures
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
