rostra-lna power-down current

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp
.include sg13g2_stdcell.spice

* supply pin shared by the chain, the clock gate and the switch drivers,
* fed through a bond wire
.param lsup=1n
VCC vsup 0 {vdd}
LSUP vsup vfeed {lsup}
RSUP vfeed vcc 0.3

* bench reference off
IREF 0 iref 0

* 100 MHz clock through 50 ohm with 50 ps edges, into the idle clock gate
VCLK clks 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
RCLK clks clk 50
XGATE gclk clk 0 vcc 0 sg13g2_lgcp_1
CGCLK gclk 0 10f

* sequencer outputs held at power-down through the kit buffers
VPDI pdi 0 {vdd}
VFCI fci 0 0
XBPD pd pdi vcc 0 sg13g2_buf_1
XBFC fc fci vcc 0 sg13g2_buf_1

XDUT rfin rfout vcc 0 iref pd fc rostra_lna
RSRC rfin 0 50
RLOAD rfout 0 50

.options method=gear
.control
set num_threads=1
tran 10p 61n 0 20p

* average over four whole clock periods after start-up
meas tran iavg avg i(VCC) from=21n to=61n
let idd_ua = -iavg * 1e6
print idd_ua
.endc
.end
