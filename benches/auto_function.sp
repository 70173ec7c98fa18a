rostra-lna automatic gain step: an overloaded frame, then a frame in low gain

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp
.include $ROOT/circuits/lna_ctrl_cosim.sp

* Icarus opens the compiled logic relative to the run folder, and ngspice
* folds this line to lower case, so the path climbs from the run folder.
.model lna_ctrl_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["../../../../../../build/rtl/lna_ctrl.vvp"]

* echo 6 dB above the high-gain trip of the corner, in dBm available
* The trip comes from the detect bench of the sign-off run at each corner
* that runs this deck: fast_cold (1.26 V), tt (1.2 V) and slow_hot (1.14 V).
.param echo_dbm = {vdd > 1.23 ? -28.9 : (vdd > 1.17 ? -22.4 : -12.9)}
.param small_dbm = -45
.func emf(dbm) {20*sqrt(1e-3*pwr(10, dbm/10))}

* supply through a bond wire
.param lsup=1n
VCC vsup 0 {vdd}
LSUP vsup vfeed {lsup}
RSUP vfeed vcc 0.3
IREF 0 iref 2.4m

* clock, reset and enable through 50 ohm with 50 ps edges
* Frame 1 wakes at 35 ns and ends at the edge at 155 ns. en stays low for
* five clocks, and frame 2 wakes at 215 ns.
VCLK clks 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
RCLK clks clk 50
VRST rsts 0 pwl(0 0 3n 0 3.05n {vdd})
RRST rsts rst_n 50
VEN ens 0 pwl(0 0 25.5n 0 25.55n {vdd} 145.5n {vdd} 145.55n 0 205.5n 0 205.55n {vdd})
REN ens en 50

* gain step left to the sequencer
VGSREQ gsreqs 0 0
RGSREQ gsreqs gs_req 50
VAUTO autos 0 {vdd}
RAUTO autos auto_gs 50

* channel 1 serves the chain, channel 2 held off, both through 50 ohm
VCH1 ch1s 0 {vdd}
RCH1 ch1s ch1_en 50
VCH2 ch2s 0 0
RCH2 ch2s ch2_en 50

XCTRL clk rst_n en ch1_en ch2_en gs_req auto_gs sat 0 pd fc gs pd2 fc2 gs2 ready ovl1 ovl2 vcc 0
+ lna_ctrl_cosim

* echo in each frame, then a small tone for the low-gain reference
* A radar echo lasts only while the transmitter chirps, so the tone is gated
* with the frames, and kept short because each nanosecond of it in
* compression costs seconds of CPU: frame 1 from 148 to 154 ns, after ready
* at 135 ns and before the frame end at 155 ns, frame 2 from 291 to 298 ns,
* then -45 dBm from 298 to 304 ns.
VENV env 0 pwl(0 0 148n 0 148.1n {emf(echo_dbm)} 154n {emf(echo_dbm)} 154.1n 0
+ 291n 0 291.1n {emf(echo_dbm)} 298n {emf(echo_dbm)} 298.1n {emf(small_dbm)})
BSRC vsrc 0 v = v(env) * sin(2*pi*79e9*time)
RSRC vsrc rfin 50
XDUT rfin rfout vcc 0 iref pd fc gs sat rostra_lna
RLOAD rfout 0 50

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsrc rfout gs sat ovl1 vcc
tran 0.2p 304n 0 5p
wrdata auto.txt vsrc rfout gs sat ovl1 vcc
.endc
.end
