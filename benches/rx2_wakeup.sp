rostra-lna two channels, wake-up from the sequencer

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp
.include $ROOT/circuits/rostra_lna_rx2.sp
.include $ROOT/circuits/lna_ctrl_cosim.sp

* Icarus opens the compiled logic relative to the run folder, and ngspice
* folds this line to lower case, so the path climbs from the run folder
* instead of naming the project root.
.model lna_ctrl_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["../../../../../../build/rtl/lna_ctrl.vvp"]

* one supply pin for both channels and the logic, through one bond wire
VCC vsup 0 {vdd}
LSUP vsup vfeed 1n
RSUP vfeed vcc 0.3
IREF1 0 iref1 2.4m
IREF2 0 iref2 2.4m

* 100 MHz clock, reset and frame enable through 50 ohm with 50 ps edges
* The operating point is both channels awake, and reset powers them down at
* the first clock edge, so en waits 60 ns more for every bypass cap and unit
* to discharge and cool.
VCLK clks 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
RCLK clks clk 50
VRST rsts 0 pwl(0 0 12n 0 12.05n {vdd})
RRST rsts rst_n 50
VEN ens 0 pwl(0 0 65.5n 0 65.55n {vdd})
REN ens en 50

* both channels requested in high gain, through 50 ohm
VHIGH highs 0 {vdd}
RCH1 highs ch1_en 50
RCH2 highs ch2_en 50
VGSREQ gsreqs 0 0
RGSREQ gsreqs gs_req 50

XCTRL clk rst_n en ch1_en ch2_en gs_req 0 sat1 sat2 pd1 fc1 gs1 pd2 fc2 gs2 ready ovl1 ovl2 vcc 0 lna_ctrl_cosim
XDUT rfin1 rfout1 rfin2 rfout2 vcc 0 iref1 iref2 pd1 pd2 fc1 fc2 gs1 gs2 sat1 sat2 rostra_lna_rx2
RSRC1 rfin1 0 50
RLOAD1 rfout1 0 50
RSRC2 rfin2 0 50
RLOAD2 rfout2 0 50

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en iref1 iref2 vsup vcc#branch
+ @r.xdut.xch1.xs1.xs.xlc.rs[i] @r.xdut.xch1.xs2.xs.xlc.rs[i] @r.xdut.xch1.xs3.xs.xlc.rs[i] @r.xdut.xch1.xs4.xs.xlc.rs[i]
+ @r.xdut.xch2.xs1.xs.xlc.rs[i] @r.xdut.xch2.xs2.xs.xlc.rs[i] @r.xdut.xch2.xs3.xs.xlc.rs[i] @r.xdut.xch2.xs4.xs.xlc.rs[i]
tran 50p 290n 0 50p

* collector currents through each collector coil's loss
* The first sample is the awake operating point, which gives the final values.
let ic1_1 = -@r.xdut.xch1.xs1.xs.xlc.rs[i]
let ic2_1 = -@r.xdut.xch1.xs2.xs.xlc.rs[i]
let ic3_1 = -@r.xdut.xch1.xs3.xs.xlc.rs[i]
let ic4_1 = -@r.xdut.xch1.xs4.xs.xlc.rs[i]
let ic1_2 = -@r.xdut.xch2.xs1.xs.xlc.rs[i]
let ic2_2 = -@r.xdut.xch2.xs2.xs.xlc.rs[i]
let ic3_2 = -@r.xdut.xch2.xs3.xs.xlc.rs[i]
let ic4_2 = -@r.xdut.xch2.xs4.xs.xlc.rs[i]
let vm1 = v(iref1)
let vm2 = v(iref2)
let en = v(en)
wrdata wake.txt en ic1_1 ic2_1 ic3_1 ic4_1 ic1_2 ic2_2 ic3_2 ic4_2 vm1 vm2

* power once awake: supply and both references, over the last 10 ns
let pwr = -i(VCC) * v(vsup) + 2.4m * v(iref1) + 2.4m * v(iref2)
meas tran pavg avg pwr from=280n to=290n
let power_mw = pavg * 1e3
print power_mw
.endc
.end
