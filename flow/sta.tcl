# ROUTED DESIGN
read_liberty $::env(LIBERTY)
read_verilog $::env(RESULTS)/6_final.v
link_design sequencer
read_spef $::env(RESULTS)/6_final.spef

# CONSTRAINTS
# The port budgets measure the built tree, and the SPEF is read again so that the loads set
# after the first reading are timed.
set ::clock_tree_built 1
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

# CHECKS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# POWER
report_power -digits 6
