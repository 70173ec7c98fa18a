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

.subckt lna_ctrl_cosim clk rst_n en ch1_en ch2_en gs_req auto_gs sat1 sat2
+ pd1 fc1 gs1 pd2 fc2 gs2 ready ovl1 ovl2 vcc vss

* Derive the mid-rail threshold
ehalf half vss vcc vss 0.5

* Bridge the inputs
* sat1 and sat2 are asynchronous to clk and may pulse for 2 ns, so they
* pass the same 1 ps bridge at their own crossing times and reach Icarus
* as events of their own.
ain [%vd(clk half) %vd(rst_n half) %vd(en half) %vd(ch1_en half) %vd(ch2_en half)
+ %vd(gs_req half) %vd(auto_gs half) %vd(sat1 half) %vd(sat2 half)]
+ [clk_d rst_n_d en_d ch1_en_d ch2_en_d gs_req_d auto_gs_d sat1_d sat2_d] lna_ctrl_in
.model lna_ctrl_in adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

* Run the sequencer
* d_cosim holds every output at 0 through the operating point, so the
* operating point reads as both channels awake (pd, fc and gs low). Reset
* raises pd1 and pd2 at the first clock edge of the transient.
alogic [clk_d rst_n_d en_d ch1_en_d ch2_en_d gs_req_d auto_gs_d sat1_d sat2_d]
+ [pd1_d fc1_d gs1_d pd2_d fc2_d gs2_d ready_d ovl1_d ovl2_d] lna_ctrl_logic

* Bridge the outputs
* The bridges swing 0 to 1 V and are scaled to the rails, so the buffer
* inputs follow vcc at every corner and add no leakage. An unknown pd1 or
* pd2 is driven high and an unknown fc, gs, ready or ovl low.
apd [pd1_d pd2_d] [pd1_unit pd2_unit] lna_ctrl_high
aout [fc1_d gs1_d fc2_d gs2_d ready_d ovl1_d ovl2_d]
+ [fc1_unit gs1_unit fc2_unit gs2_unit ready_unit ovl1_unit ovl2_unit] lna_ctrl_low
.model lna_ctrl_high dac_bridge out_low=0 out_high=1 out_undef=1
+ t_rise=50p t_fall=50p
.model lna_ctrl_low dac_bridge out_low=0 out_high=1 out_undef=0
+ t_rise=50p t_fall=50p
bpd1 pd1_in vss v = v(pd1_unit) * v(vcc, vss)
bfc1 fc1_in vss v = v(fc1_unit) * v(vcc, vss)
bgs1 gs1_in vss v = v(gs1_unit) * v(vcc, vss)
bpd2 pd2_in vss v = v(pd2_unit) * v(vcc, vss)
bfc2 fc2_in vss v = v(fc2_unit) * v(vcc, vss)
bgs2 gs2_in vss v = v(gs2_unit) * v(vcc, vss)
bready ready vss v = v(ready_unit) * v(vcc, vss)
bovl1 ovl1 vss v = v(ovl1_unit) * v(vcc, vss)
bovl2 ovl2 vss v = v(ovl2_unit) * v(vcc, vss)

* Buffer the switch drivers
xpd1 pd1 pd1_in vcc vss sg13g2_buf_1
xfc1 fc1 fc1_in vcc vss sg13g2_buf_1
xgs1 gs1 gs1_in vcc vss sg13g2_buf_1
xpd2 pd2 pd2_in vcc vss sg13g2_buf_1
xfc2 fc2 fc2_in vcc vss sg13g2_buf_1
xgs2 gs2 gs2_in vcc vss sg13g2_buf_1

.ends lna_ctrl_cosim
