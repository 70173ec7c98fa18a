rostra-lna power-down current with the gain step requested

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp
.include sg13g2_stdcell.spice

* supply pin shared by the chain and the routed sequencer, fed through a
* bond wire
.param lsup=1n
VCC vsup 0 {vdd}
LSUP vsup vfeed {lsup}
RSUP vfeed vcc 0.3

* bench reference off
IREF 0 iref 0

* 100 MHz clock through 50 ohm with 50 ps edges
VCLK clks 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
RCLK clks clk 50

* reset held at the operating point and released at 4 ns, en low
VRST rsts 0 pulse(0 {vdd} 4n 50p 50p 1 2)
RRST rsts rst_n 50
VEN ens 0 0
REN ens en 50

* gain-step request held high through 50 ohm, which must not reach GS
VGSREQ gsreqs 0 {vdd}
RGSREQ gsreqs gs_req 50

* channel 1 serves the chain, channel 2 held off, both through 50 ohm
VCH1 ch1s 0 {vdd}
RCH1 ch1s ch1_en 50
VCH2 ch2s 0 0
RCH2 ch2s ch2_en 50

* routed sequencer from the flow's own write_cdl, with the wire capacitance
* of the flow's extraction and every kit cell from its extracted layout
.include $ROOT/build/flow/lna_ctrl_wired.cdl
* The pins come in the routed design's alphabetical order. auto_gs and sat2
* are tied low, sat1 comes from the detector, and channel 2's outputs and
* ovl1 and ovl2 are left open.
XCTRL 0 ch1_en ch2_en clk en fc fc2 gs gs2 gs_req ovl1 ovl2 pd pd2 ready rst_n sat 0 vcc 0 lna_ctrl
CREADY ready 0 10f    $ wire and gate load of the logic that reads ready

XDUT rfin rfout vcc 0 iref pd fc gs sat rostra_lna
RSRC rfin 0 50
RLOAD rfout 0 50

.options method=gear
.control
set num_threads=1
tran 10p 81n 0 20p

* average over four whole clock periods once the gate has closed
* The second clock edge after the release, at 21 ns, sets the reset
* synchroniser's output, so the gate lets no edge through from 31 ns.
meas tran iavg avg i(VCC) from=41n to=81n
meas tran pd_min_v min v(pd) from=41n to=81n
meas tran fc_max_v max v(fc) from=41n to=81n
meas tran gs_max_v max v(gs) from=41n to=81n
let idd_ua = -iavg * 1e6
print idd_ua
print pd_min_v
print fc_max_v
print gs_max_v
.endc
.end
