* LNA wake sequencer in co-simulation

* The including deck must define the d_cosim model lna_ctrl_logic at top
* level, with the path of the compiled logic build/rtl/lna_ctrl.vvp as seen
* from the folder that ngspice runs in (Icarus opens it from there). ngspice
* folds the .model line to lower case, so an absolute path would need a
* root with no capital letters.
* The compiled logic runs once per ngspice process, so a deck holds one
* instance and one analysis.

* Read the kit cells
* The file is found through the sourcepath set by the kit's .spiceinit. A
* deck that reads it again only draws redefinition warnings.
.include sg13g2_stdcell.spice

.subckt lna_ctrl_cosim clk rst_n en gs_req pd fc gs ready vcc vss

* Derive the mid-rail threshold
ehalf half vss vcc vss 0.5

* Bridge the inputs
ain [%vd(clk half) %vd(rst_n half) %vd(en half) %vd(gs_req half)]
+ [clk_d rst_n_d en_d gs_req_d] lna_ctrl_in
.model lna_ctrl_in adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

* Run the sequencer
* d_cosim holds every output at 0 through the operating point, so the
* operating point reads as awake (pd, fc and gs low). Reset raises pd at
* the first clock edge of the transient.
alogic [clk_d rst_n_d en_d gs_req_d] [pd_d fc_d gs_d ready_d] lna_ctrl_logic

* Bridge the outputs
* The bridges swing 0 to 1 V and are scaled to the rails, so the buffer
* inputs follow vcc at every corner and add no leakage. An unknown pd is
* driven high and an unknown fc, gs or ready low.
apd [pd_d] [pd_unit] lna_ctrl_high
aout [fc_d gs_d ready_d] [fc_unit gs_unit ready_unit] lna_ctrl_low
.model lna_ctrl_high dac_bridge out_low=0 out_high=1 out_undef=1
+ t_rise=50p t_fall=50p
.model lna_ctrl_low dac_bridge out_low=0 out_high=1 out_undef=0
+ t_rise=50p t_fall=50p
bpd pd_in vss v = v(pd_unit) * v(vcc, vss)
bfc fc_in vss v = v(fc_unit) * v(vcc, vss)
bgs gs_in vss v = v(gs_unit) * v(vcc, vss)
bready ready vss v = v(ready_unit) * v(vcc, vss)

* Buffer the switch drivers
xpd pd pd_in vcc vss sg13g2_buf_1
xfc fc fc_in vcc vss sg13g2_buf_1
xgs gs gs_in vcc vss sg13g2_buf_1

.ends lna_ctrl_cosim
