rostra-lna two channels, power-down current

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp
.include $ROOT/circuits/rostra_lna_rx2.sp
.include sg13g2_stdcell.spice

* supply pin shared by both channels and the routed sequencer, fed through
* a bond wire
VCC vsup 0 {vdd}
LSUP vsup vfeed 1n
RSUP vfeed vcc 0.3

* both bench references off
IREF1 0 iref1 0
IREF2 0 iref2 0

* 100 MHz clock through 50 ohm with 50 ps edges
VCLK clks 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
RCLK clks clk 50

* reset held at the operating point and released at 4 ns, en low, both
* channels and the gain step requested, so that only en holds them off
VRST rsts 0 pulse(0 {vdd} 4n 50p 50p 1 2)
RRST rsts rst_n 50
VEN ens 0 0
REN ens en 50
VHIGH highs 0 {vdd}
RCH1 highs ch1_en 50
RCH2 highs ch2_en 50
RGSREQ highs gs_req 50

* routed sequencer from the flow's own write_cdl, with the wire capacitance
* of the flow's extraction and every kit cell from its extracted layout
.include $ROOT/build/flow/lna_ctrl_wired.cdl
XCTRL 0 ch1_en ch2_en clk en fc1 fc2 gs1 gs2 gs_req ovl1 ovl2 pd1 pd2 ready rst_n sat1 sat2 vcc 0 lna_ctrl
CREADY ready 0 10f    $ wire and gate load of the logic that reads ready

XDUT rfin1 rfout1 rfin2 rfout2 vcc 0 iref1 iref2 pd1 pd2 fc1 fc2 gs1 gs2 sat1 sat2 rostra_lna_rx2
RSRC1 rfin1 0 50
RLOAD1 rfout1 0 50
RSRC2 rfin2 0 50
RLOAD2 rfout2 0 50

.options method=gear
.control
set num_threads=1
tran 10p 81n 0 20p

* average over four whole clock periods once the gate has closed
meas tran iavg avg i(VCC) from=41n to=81n
meas tran pd_min_v min v(pd1) from=41n to=81n
meas tran pd2_min_v min v(pd2) from=41n to=81n
let idd_ua = -iavg * 1e6
let pd_min = min(pd_min_v, pd2_min_v)
print idd_ua
print pd_min
.endc
.end
