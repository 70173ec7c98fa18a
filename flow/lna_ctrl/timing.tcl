# Routed timing of lna_ctrl

# Load both corners with the flow's extracted parasitics
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef -corner slow $::env(FLOW_RESULTS)/6_final.spef
read_spef -corner fast $::env(FLOW_RESULTS)/6_final.spef

# Time the built tree with 5 % derates
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths, then the figures
check_setup -verbose
report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
