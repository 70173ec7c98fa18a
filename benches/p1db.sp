rostra-lna input 1 dB compression at 79 GHz

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp

* source EMF for each available input level, in volts
.param emf=1m

* supply through a bond wire
.param lsup=1n
VCC vsup 0 {vdd}
LSUP vsup vfeed {lsup}
RSUP vfeed vcc 0.3
IREF 0 iref 2.4m
VPD pd 0 0
VFC fc 0 0
VGS gs 0 0

VSRC vsrc 0 dc 0 sin(0 {emf} 79e9 0)
RSRC vsrc rfin 50
XDUT rfin rfout vcc 0 iref pd fc gs sat rostra_lna
RLOAD rfout 0 50

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the level, 8 ns a point so that bias and self-heating settle
alterparam emf=0.00355656
reset
tran 0.2p 8n 5n 0.8p
let vsrc = v(vsrc)
let vout = v(rfout)
wrdata p1db_0.txt vsrc vout

alterparam emf=0.00632456
reset
tran 0.2p 8n 5n 0.8p
let vsrc = v(vsrc)
let vout = v(rfout)
wrdata p1db_1.txt vsrc vout

alterparam emf=0.0100237
reset
tran 0.2p 8n 5n 0.8p
let vsrc = v(vsrc)
let vout = v(rfout)
wrdata p1db_2.txt vsrc vout

alterparam emf=0.0141589
reset
tran 0.2p 8n 5n 0.8p
let vsrc = v(vsrc)
let vout = v(rfout)
wrdata p1db_3.txt vsrc vout

alterparam emf=0.02
reset
tran 0.2p 8n 5n 0.8p
let vsrc = v(vsrc)
let vout = v(rfout)
wrdata p1db_4.txt vsrc vout

alterparam emf=0.0282508
reset
tran 0.2p 8n 5n 0.8p
let vsrc = v(vsrc)
let vout = v(rfout)
wrdata p1db_5.txt vsrc vout

alterparam emf=0.0399052
reset
tran 0.2p 8n 5n 0.8p
let vsrc = v(vsrc)
let vout = v(rfout)
wrdata p1db_6.txt vsrc vout

alterparam emf=0.0563677
reset
tran 0.2p 8n 5n 0.8p
let vsrc = v(vsrc)
let vout = v(rfout)
wrdata p1db_7.txt vsrc vout
.endc
.end
