rostra-lna wake-up from the sequencer in low gain, currents and a 79 GHz tone

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp
.include $ROOT/circuits/lna_ctrl_cosim.sp

* Icarus opens the compiled logic relative to the run folder, and ngspice
* folds this line to lower case, so the path climbs from the run folder
* instead of naming the project root.
.model lna_ctrl_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["../../../../../../build/rtl/lna_ctrl.vvp"]

* supply through a bond wire, and bench reference
.param lsup=1n
VCC vsup 0 {vdd}
LSUP vsup vfeed {lsup}
RSUP vfeed vcc 0.3
IREF 0 iref 2.4m

* 100 MHz clock, reset and frame enable through 50 ohm with 50 ps edges
* The operating point is the chain awake, and reset powers it down at the
* first clock edge, so en waits 60 ns more for every bypass cap and unit to
* discharge and cool.
VCLK clks 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
RCLK clks clk 50
VRST rsts 0 pwl(0 0 12n 0 12.05n {vdd})
RRST rsts rst_n 50
VEN ens 0 pwl(0 0 65.5n 0 65.55n {vdd})
REN ens en 50

* gain-step request held high through 50 ohm, so the wake edge sets GS
VGSREQ gsreqs 0 {vdd}
RGSREQ gsreqs gs_req 50

* channel 1 serves the chain, channel 2 held off, both through 50 ohm
VCH1 ch1s 0 {vdd}
RCH1 ch1s ch1_en 50
VCH2 ch2s 0 0
RCH2 ch2s ch2_en 50

* channel 2's outputs are left open
XCTRL clk rst_n en ch1_en ch2_en gs_req 0 sat 0 pd fc gs pd2 fc2 gs2 ready ovl1 ovl2 vcc 0 lna_ctrl_cosim
* -40 dBm available at 79 GHz from 64 to 176 ns
* The second source starts a whole number of periods after the first and
* cancels it, so the tone stops cleanly and the solver can take long steps
* again for the rest of the run.
VTONE vtone vstop dc 0 sin(0 6.325m 79e9 64n)
VSTOP vstop 0 dc 0 sin(0 -6.325m 79e9 176n)
RSRC vtone rfin 50
XDUT rfin rfout vcc 0 iref pd fc gs sat rostra_lna
RLOAD rfout 0 50

* KLU takes a fifth off the run, with the same figures at tt.
.options method=gear klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en iref vsup vcc#branch rfout @r.xdut.xch.xs1.xs.xlc.rs[i] @r.xdut.xch.xs2.xs.xlc.rs[i] @r.xdut.xch.xs3.xs.xlc.rs[i] @r.xdut.xch.xs4.xs.xlc.rs[i]
* Cap the step at 5 ps and let the error control resolve the tone.
tran 0.2p 290n 0 5p

* collector currents through each collector coil's loss
* The first sample is the awake operating point, which gives the final values.
let ic1 = -@r.xdut.xch.xs1.xs.xlc.rs[i]
let ic2 = -@r.xdut.xch.xs2.xs.xlc.rs[i]
let ic3 = -@r.xdut.xch.xs3.xs.xlc.rs[i]
let ic4 = -@r.xdut.xch.xs4.xs.xlc.rs[i]
let vm = v(iref)
let en = v(en)
wrdata wake.txt en ic1 ic2 ic3 ic4 vm
let vout = v(rfout)
wrdata tone.txt en vout

.endc
.end
