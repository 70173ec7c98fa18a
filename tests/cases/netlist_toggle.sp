* netlist_toggle.v as SPICE

.subckt toggle clk rst_n q_1_ q_0_ VDD VSS
X_1_ net1 state_0_ VDD VSS sg13g2_inv_1
Xstate_0___DFF_PN0_ state_0_ clk net1 rst_n VDD VSS sg13g2_dfrbpq_1
Xout0 q_0_ net1 VDD VSS sg13g2_inv_1
Xtie q_1_ VDD VSS sg13g2_tiehi
Xload load_Y_open clk VDD VSS sg13g2_inv_1
.ends toggle
