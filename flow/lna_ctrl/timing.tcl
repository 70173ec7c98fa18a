# Routed timing of lna_ctrl

# Load both corners with the flow's extracted parasitics
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef -corner slow $::env(FLOW_RESULTS)/6_final.spef
read_spef -corner fast $::env(FLOW_RESULTS)/6_final.spef

# Open the loop through the clock hold
# The gate's enable comes from registers on the gated clock and reaches the
# clock again through clock_hold's B input, and OpenSTA would break that loop
# inside the enable logic, where it leaves the registers' paths to the clock
# gate untimed. The enable net moves to a probe buffer here, with B held low,
# so every path stays timed, and the probe takes the OR gate's gating check.
set enable_net [get_nets -of_objects [get_pins clock_hold/B]]
unset_dont_touch $enable_net
disconnect_pin $enable_net clock_hold/B
make_instance enable_probe sg13g2_buf_1
connect_pin $enable_net enable_probe/A

# Time the built tree with 5 % derates
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_case_analysis 0 [get_pins clock_hold/B]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Hold the enable still while clk is low
# It must settle before the falling edge of clk at the OR gate, less the
# setup uncertainty, and move no earlier than the hold uncertainty after the
# rising edge. Both limits count from the edge at the clk port, which the OR
# gate's input sees 0.01 ns later. OpenSTA warns that the probe's input is
# not a valid endpoint, and times it as an internal path endpoint.
set clock_period [get_property [get_clocks clk] period]
set_max_delay [expr {$clock_period / 2 - 0.2}] -to [get_pins enable_probe/A]
set_min_delay 0.05 -to [get_pins enable_probe/A]

# Report the loops left, the worst paths, then the figures
report_disabled_edges
check_setup -verbose
report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
