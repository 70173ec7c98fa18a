ctrl_cosim: wake sequencer under d_cosim driving kit buffers

.lib cornerMOSlv.lib mos_tt
.include $ROOT/circuits/lna_ctrl_cosim.sp

.model lna_ctrl_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/lna_ctrl.vvp"]

.param vdd=1.2
.temp 27

* Supply the cells
vsup vsup 0 {vdd}
lsup vsup vfeed 1n
rsup vfeed vcc 0.3
vss vss 0 0

* Drive the clock from 50 ohm, rising at 10 ns and every 10 ns after
vclk clk_source 0 pulse(0 {vdd} 10n 50p 50p 4.95n 10n)
rclk clk_source clk 50

* Release reset at 22 ns and hold en high from 45 ns to 175 ns
vrst rst_n 0 pwl(0 0 22n 0 22.05n {vdd})
ven en 0 pwl(0 0 45n 0 45.05n {vdd} 175n {vdd} 175.05n 0)

* Request the gain step from 35 ns and withdraw it inside the frame at 95 ns
vgsreq gs_req 0 pwl(0 0 35n 0 35.05n {vdd} 95n {vdd} 95.05n 0)

* Select channel 1 from 35 ns, and raise ch2_en inside the frame at 95 ns
vch1 ch1_en 0 pwl(0 0 35n 0 35.05n {vdd})
vch2 ch2_en 0 pwl(0 0 95n 0 95.05n {vdd})

xctrl clk rst_n en ch1_en ch2_en gs_req 0 0 0 pd1 fc1 gs1 pd2 fc2 gs2 ready ovl1 ovl2 vcc vss lna_ctrl_cosim

* Load the outputs like switch gates
cpd1 pd1 0 20f
cfc1 fc1 0 20f
cgs1 gs1 0 20f
cpd2 pd2 0 20f
cfc2 fc2 0 20f
cgs2 gs2 0 20f

.tran 5p 200n

* Expect pd1 low at the operating point, where d_cosim holds every output
* at 0, and high from the first clock edge under reset at 10 ns. Expect pd1
* and fc1 to switch just after 50 ns, fc1 to fall after 60 ns, ready to rise
* after 150 ns and pd1 to rise again after 180 ns.
* gs1 must rise with pd1's fall and fall with pd1's rise, and must hold
* through the withdrawn request at 95 ns. Its edges are measured in windows
* around those two clock edges, so an edge anywhere else fails the
* measurement.
.meas tran pd_start find v(pd1) at=0
.meas tran fc_start find v(fc1) at=0
.meas tran pd_fall when v(pd1)='vdd/2' fall=1
.meas tran fc_rise when v(fc1)='vdd/2' rise=1
.meas tran fc_fall when v(fc1)='vdd/2' fall=1
.meas tran ready_rise when v(ready)='vdd/2' rise=1
.meas tran pd_reset when v(pd1)='vdd/2' rise=1
.meas tran pd_rise when v(pd1)='vdd/2' rise=2
.meas tran gs_start find v(gs1) at=0
.meas tran gs_rise when v(gs1)='vdd/2' rise=1 from=50n to=51n
.meas tran gs_fall when v(gs1)='vdd/2' fall=1 from=179n to=181n
.meas tran gs_frame_min min v(gs1) from=51n to=180n
.meas tran pd_idle_min min v(pd1) from=15n to=45n

* Expect channel 2 to sleep through the frame, since ch2_en was low at the
* wake edge
.meas tran pd2_min min v(pd2) from=15n to=200n
.meas tran fc2_max max v(fc2) from=0 to=200n
.meas tran gs2_max max v(gs2) from=0 to=200n
.meas tran idle_avg avg i(vsup) from=25n to=45n
.meas tran idle_na param='-idle_avg*1e9'

.end
