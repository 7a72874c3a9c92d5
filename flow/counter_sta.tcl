# Worst setup and hold slack of the routed ridge_counter at one corner of the kit, on the flow's
# final database and its extracted parasitics, with the constraints' 5% derate. One corner is
# loaded in each openroad run: with several, OpenSTA can mix their latencies on one path.
#   openroad -no_init -exit counter_sta.tcl
# Environment: CORNER (a name for the figures), LIB (that corner's Liberty), ODB (6_final.odb),
# SPEF (6_final.spef), SDC (the counter's constraints, which hold the derate).
# Prints 'setup_slack_CORNER = ns' and 'hold_slack_CORNER = ns' (recovery and removal of rst_n
# included), the same without the derate (as a check that it bites), and the worst paths.
set corner $::env(CORNER)
read_liberty $::env(LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
# rst_n's release is timed too: recovery with the setup checks, removal with the hold checks
set sta_recovery_removal_checks_enabled 1

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
report_checks -path_delay max -group_path_count 2 -format full_clock -digits 3
report_checks -path_delay min -group_path_count 2 -format full_clock -digits 3

# the same without the derate, for the log only
unset_timing_derate
puts [format "underated_setup_slack_%s = %.4f" $corner [sta::worst_slack -max]]
puts [format "underated_hold_slack_%s = %.4f" $corner [sta::worst_slack -min]]

puts [format "setup_slack_%s = %.4f" $corner $setup]
puts [format "hold_slack_%s = %.4f" $corner $hold]
