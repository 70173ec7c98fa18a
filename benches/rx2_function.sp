rostra-lna two channels, a frame that wakes channel 2 alone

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

* clock, reset and enable through 50 ohm with 50 ps edges
VCLK clks 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
RCLK clks clk 50
VRST rsts 0 pwl(0 0 3n 0 3.05n {vdd})
RRST rsts rst_n 50
VEN ens 0 pwl(0 0 25.5n 0 25.55n {vdd})
REN ens en 50

* channel 2 requested, channel 1 not, high gain, through 50 ohm
VLOW lows 0 0
VHIGH highs 0 {vdd}
RCH1 lows ch1_en 50
RCH2 highs ch2_en 50
RGSREQ lows gs_req 50

XCTRL clk rst_n en ch1_en ch2_en gs_req 0 sat1 sat2 pd1 fc1 gs1 pd2 fc2 gs2 ready ovl1 ovl2 vcc 0 lna_ctrl_cosim

* -40 dBm available from 50 ohm (6.325 mV EMF) into each channel, gated on
* at 110 ns
VSRC vsrc 0 dc 0 sin(0 6.325m 79e9 110n)
RSRC1 vsrc rfin1 50
RSRC2 vsrc rfin2 50
XDUT rfin1 rfout1 rfin2 rfout2 vcc 0 iref1 iref2 pd1 pd2 fc1 fc2 gs1 gs2 sat1 sat2 rostra_lna_rx2
RLOAD1 rfout1 0 50
RLOAD2 rfout2 0 50

* KLU takes a fifth to a quarter off the run, and the figures agree within
* 0.01 dB at tt.
.options method=gear klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Cap the step at 5 ps, as in the single channel's function bench
tran 0.2p 120n 112n 5p
let vsrc = v(vsrc)
let vout = v(rfout1)
wrdata func1.txt vsrc vout
let vout = v(rfout2)
wrdata func2.txt vsrc vout
.endc
.end
