rostra-lna function: wake from the sequencer, then amplify a 79 GHz tone

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp
.include $ROOT/circuits/lna_ctrl_cosim.sp

* Icarus opens the compiled logic relative to the run folder, and ngspice
* folds this line to lower case, so the path climbs from the run folder.
.model lna_ctrl_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["../../../../../../build/rtl/lna_ctrl.vvp"]

* supply through a bond wire
.param lsup=1n
VCC vsup 0 {vdd}
LSUP vsup vfeed {lsup}
RSUP vfeed vcc 0.3
IREF 0 iref 2.4m

* clock, reset and enable through 50 ohm with 50 ps edges
VCLK clks 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
RCLK clks clk 50
VRST rsts 0 pwl(0 0 3n 0 3.05n {vdd})
RRST rsts rst_n 50
VEN ens 0 pwl(0 0 25.5n 0 25.55n {vdd})
REN ens en 50

* gain-step request held low through 50 ohm
VGSREQ gsreqs 0 0
RGSREQ gsreqs gs_req 50

* channel 1 serves the chain, channel 2 held off, both through 50 ohm
VCH1 ch1s 0 {vdd}
RCH1 ch1s ch1_en 50
VCH2 ch2s 0 0
RCH2 ch2s ch2_en 50

* channel 2's outputs are left open
XCTRL clk rst_n en ch1_en ch2_en gs_req 0 sat 0 pd fc gs pd2 fc2 gs2 ready ovl1 ovl2 vcc 0 lna_ctrl_cosim

* -40 dBm available from 50 ohm (6.325 mV EMF), gated on at 110 ns
VSRC vsrc 0 dc 0 sin(0 6.325m 79e9 110n)
RSRC vsrc rfin 50
XDUT rfin rfout vcc 0 iref pd fc gs sat rostra_lna
RLOAD rfout 0 50

* KLU takes a fifth to a quarter off the run, and the figures agree within
* 0.01 dB at tt.
.options method=gear klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Cap the step at 5 ps and let the error control resolve the tone, which it
* does in steps of about 0.2 ps. A 0.8 ps cap stalled at the pd edge at some
* corners, and a 2 ps cap gives the same gain to 0.001 dB.
tran 0.2p 120n 112n 5p
let vsrc = v(vsrc)
let vout = v(rfout)
wrdata func.txt vsrc vout
.endc
.end
