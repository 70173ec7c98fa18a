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

xctrl clk rst_n en gs_req pd fc gs ready vcc vss lna_ctrl_cosim

* Load the outputs like switch gates
cpd pd 0 20f
cfc fc 0 20f
cgs gs 0 20f

.tran 5p 200n

* Expect pd low at the operating point, where d_cosim holds every output
* at 0, and high from the first clock edge under reset at 10 ns. Expect pd
* and fc to switch just after 50 ns, fc to fall after 60 ns, ready to rise
* after 150 ns and pd to rise again after 180 ns.
* gs must rise with pd's fall and fall with pd's rise, and must hold through
* the withdrawn request at 95 ns. Its edges are measured in windows around
* those two clock edges, so an edge anywhere else fails the measurement.
.meas tran pd_start find v(pd) at=0
.meas tran fc_start find v(fc) at=0
.meas tran pd_fall when v(pd)='vdd/2' fall=1
.meas tran fc_rise when v(fc)='vdd/2' rise=1
.meas tran fc_fall when v(fc)='vdd/2' fall=1
.meas tran ready_rise when v(ready)='vdd/2' rise=1
.meas tran pd_reset when v(pd)='vdd/2' rise=1
.meas tran pd_rise when v(pd)='vdd/2' rise=2
.meas tran gs_start find v(gs) at=0
.meas tran gs_rise when v(gs)='vdd/2' rise=1 from=50n to=51n
.meas tran gs_fall when v(gs)='vdd/2' fall=1 from=179n to=181n
.meas tran gs_frame_min min v(gs) from=51n to=180n
.meas tran pd_idle_min min v(pd) from=15n to=45n
.meas tran idle_avg avg i(vsup) from=25n to=45n
.meas tran idle_na param='-idle_avg*1e9'

.end
