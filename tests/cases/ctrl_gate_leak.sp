ctrl_gate_leak: clock hold, clock gate and output buffers in power-down at 1.26 V and 125 C

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd=1.26
.temp 125
.options method=gear reltol=1e-4

* Supply the clock gate and the buffers separately, each through a bond wire
vgate vgate_source 0 {vdd}
lgate vgate_source vgate_feed 1n
rgate vgate_feed vdd_gate 0.3
vbuf vbuf_source 0 {vdd}
lbuf vbuf_source vbuf_feed 1n
rbuf vbuf_feed vdd_buf 0.3
vss vss 0 0

* Drive the 100 MHz clock from 50 ohm
vclk clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_source clk 50

* Hold the clock gate closed, its clock input held high in front of it
xhold held clk vdd_gate vdd_gate vss sg13g2_or2_1
xgate gclk held vss vdd_gate vss sg13g2_lgcp_1
cgclk gclk 0 10f

* Hold pd high and fc low
xpd pd vdd_buf vdd_buf vss sg13g2_buf_1
xfc fc vss vdd_buf vss sg13g2_buf_1
cpd pd 0 20f
cfc fc 0 20f

.tran 1p 155n 0 5p

* Average over ten whole cycles, after five cycles to settle
.meas tran gate_avg avg i(vgate) from=55n to=155n
.meas tran buffers_avg avg i(vbuf) from=55n to=155n
.meas tran gclk_max max v(gclk) from=55n to=155n
.meas tran gate_ua param='-gate_avg*1e6'
.meas tran buffers_ua param='-buffers_avg*1e6'
.meas tran total_ua param='gate_ua+buffers_ua'

.end
