# lna_ctrl constraints

current_design lna_ctrl

# Clock at 100 MHz
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.02 [all_outputs]

# Budget the ports
# en, ch1_en, ch2_en, gs_req and auto_gs come from logic on clk, and rst_n is
# released on clk as well.
set_input_delay -clock clk -max 2.0 [get_ports {en ch1_en ch2_en gs_req auto_gs rst_n}]
set_input_delay -clock clk -min 0.2 [get_ports {en ch1_en ch2_en gs_req auto_gs rst_n}]
set_output_delay -clock clk -max 2.0 [get_ports {pd1 fc1 gs1 pd2 fc2 gs2 ready ovl1 ovl2}]
set_output_delay -clock clk -min 0.0 [get_ports {pd1 fc1 gs1 pd2 fc2 gs2 ready ovl1 ovl2}]

# Cut the overload comparators
# sat1 and sat2 have no timing relation to clk. They only reach the
# asynchronous set of the flag flip-flops, whose outputs are read through
# two synchroniser stages after the flags are disarmed, so no path from them
# is timed. The zero input delay only keeps the check for unconstrained
# inputs quiet. The arming terms from pd and ready to the same set pins stay
# timed as recovery and removal checks.
set_input_delay -clock clk 0.0 [get_ports {sat1 sat2}]
set_false_path -from [get_ports {sat1 sat2}]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
