rostra-lna gain-step switching on the awake chain

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp
.include sg13g2_stdcell.spice

* supply through a bond wire, chain held awake
.param lsup=1n
VCC vsup 0 {vdd}
LSUP vsup vfeed {lsup}
RSUP vfeed vcc 0.3
IREF 0 iref 2.4m
VPD pd 0 0
VFC fc 0 0

* GS from a kit buffer, its input through 50 ohm with 50 ps edges
* GS rises at 3 ns and falls at 11 ns. With the N2 stack the tone takes about
* 2 ns to settle after the rising edge, so each state is held for 8 ns.
VGSIN gsins 0 pwl(0 0 3n 0 3.05n {vdd} 11n {vdd} 11.05n 0)
RGSIN gsins gs_in 50
XGSBUF gs gs_in vcc 0 sg13g2_buf_1

* -40 dBm available at 79 GHz from the start
VSRC vsrc 0 dc 0 sin(0 6.325m 79e9 0)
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
save gs rfout
tran 0.2p 19n 0 5p
let vout = v(rfout)
let gs = v(gs)
wrdata switch.txt gs vout
.endc
.end
