rostra-lna strong drive in low gain: device stress and overload recovery

* The source is 50 ohm at every frequency and the chain's units heat each
* alone. A real die adds the pad's bond wire and package at RFIN, an antenna
* whose impedance moves away from 50 ohm out of band, and the heat that
* neighbouring units share, none of which this bench models.

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp
.include sg13g2_stdcell.spice

* supply through a bond wire, chain held awake
.param lsup=1n
VCC vsup 0 {vdd}
LSUP vsup vfeed {lsup}
RSUP vfeed vcc 0.3
IREF 0 iref 2.4m

* PD and FC held low through 50 ohm
* On the die the sequencer's kit buffers hold them. Their output resistance
* is left out, because neither pin moves while the chain is awake, and two
* more buffers would cost this long run a tenth more time.
VPD pds 0 0
RPD pds pd 50
VFC fcs 0 0
RFC fcs fc 50

* GS high from a kit buffer, its input through 50 ohm
VGSIN gsins 0 {vdd}
RGSIN gsins gs_in 50
XGSBUF gs gs_in vcc 0 sg13g2_buf_1

* -45 dBm available at 79 GHz throughout (3.557 mV EMF)
VTONE vtone 0 dc 0 sin(0 3.557m 79e9 0)

* 20 ns bursts at 77 GHz of 0, +5 and +10 dBm, from 3, 75 and 147 ns
* Each burst starts at a zero crossing and is cancelled by a second source
* exactly 1540 periods later, so that it stops cleanly. The 52 ns after each
* burst hold the 50 ns that the recovery may take.
VB0 vb0 vtone dc 0 sin(0 0.6325 77e9 3n)
VB0X vb0x vb0 dc 0 sin(0 -0.6325 77e9 23n)
VB5 vb5 vb0x dc 0 sin(0 1.1247 77e9 75n)
VB5X vb5x vb5 dc 0 sin(0 -1.1247 77e9 95n)
VB10 vb10 vb5x dc 0 sin(0 2 77e9 147n)
VB10X vb10x vb10 dc 0 sin(0 -2 77e9 167n)
RSRC vb10x rfin 50

XDUT rfin rfout vcc 0 iref pd fc gs sat rostra_lna
RLOAD rfout 0 50

* Use trapezoidal integration and KLU for this run alone. They take about
* 30 % off its time and agree with gear within 1 % on every peak, where a
* looser reltol or trtol would take 4 to 8 % off the peaks.
.options method=trap klu
.control
set num_threads=1

* every node of a rated device, then the output and the collector currents
save fc gs gs_in iref pd vcc xdut.b1 xdut.b2 xdut.b3 xdut.b4 xdut.c1 xdut.c2 xdut.c3 xdut.c4 xdut.e1
save xdut.e2 xdut.e3 xdut.e4 xdut.f1 xdut.f2 xdut.f3 xdut.f4 xdut.xch.n1 xdut.xch.n2 xdut.xch.n3
save xdut.xch.n4 xdut.xch.n4b xdut.xch.n5 xdut.xch.xgs.d2 xdut.xch.xgs.d3 xdut.xch.xgs.xcg2.top
save xdut.xch.xgs.xcg3.top xdut.xch.xgs.xsw.g2a xdut.xch.xgs.xsw.g2b xdut.xch.xgs.xsw.g3
save xdut.xch.xgs.xsw.g4 xdut.xch.xgs.xsw.m2 xdut.xch.xin.xcin.top xdut.xch.xout.xco.top
save xdut.xch.xr.xb.lb xdut.xch.xr.xc.xcr.top xdut.xch.xs1.xs.xcda.top xdut.xch.xs1.xs.xcdb.top
save xdut.xch.xs1.xs.xcdc.top xdut.xch.xs1.xs.xcdd.top xdut.xch.xs1.xs.xcde.top
save xdut.xch.xs1.xs.xcdf.top xdut.xch.xs1.xs.xcdg.top xdut.xch.xs1.xs.xcdh.top
save xdut.xch.xs1.xs.xcs.top xdut.xch.xs1.xs.xcst.top xdut.xch.xs2.xs.xcda.top
save xdut.xch.xs2.xs.xcdb.top xdut.xch.xs2.xs.xcdc.top xdut.xch.xs2.xs.xcdd.top
save xdut.xch.xs2.xs.xcde.top xdut.xch.xs2.xs.xcdf.top xdut.xch.xs2.xs.xcdg.top
save xdut.xch.xs2.xs.xcdh.top xdut.xch.xs2.xs.xcs.top xdut.xch.xs2.xs.xcst.top
save xdut.xch.xs3.xs.xcda.top xdut.xch.xs3.xs.xcdb.top xdut.xch.xs3.xs.xcdc.top
save xdut.xch.xs3.xs.xcdd.top xdut.xch.xs3.xs.xcde.top xdut.xch.xs3.xs.xcdf.top
save xdut.xch.xs3.xs.xcdg.top xdut.xch.xs3.xs.xcdh.top xdut.xch.xs3.xs.xcs.top
save xdut.xch.xs3.xs.xcst.top xdut.xch.xs4.xs.xcda.top xdut.xch.xs4.xs.xcdb.top
save xdut.xch.xs4.xs.xcdc.top xdut.xch.xs4.xs.xcdd.top xdut.xch.xs4.xs.xcde.top
save xdut.xch.xs4.xs.xcdf.top xdut.xch.xs4.xs.xcdg.top xdut.xch.xs4.xs.xcdh.top
save xdut.xch.xs4.xs.xcs.top xdut.xch.xs4.xs.xcst.top xdut.xcore.bm xdut.xcore.fcb xgsbuf.net1
save rfout @r.xdut.xch.xs1.xs.xlc.rs[i] @r.xdut.xch.xs2.xs.xlc.rs[i] @r.xdut.xch.xs3.xs.xlc.rs[i]
save @r.xdut.xch.xs4.xs.xlc.rs[i]
* the detector's nodes, by the names of its extracted cell
save xdut.xch.xdet.bias xdut.xch.xdet.br xdut.xch.xdet.brs xdut.xch.xdet.cd xdut.xch.xdet.cr xdut.xch.xdet.db
save xdut.xch.xdet.e xdut.xch.xdet.gsb xdut.xch.xdet.n7 xdut.xch.xdet.o6 xdut.xch.xdet.o9 xdut.xch.xdet.pdd
save xdut.xch.xdet.sc xdut.xch.xdet.th xdut.xch.xdet.tl xdut.xch.xdet.vbn xdut.xch.xdet.vccd sat

tran 0.2p 219n 0 1p
rusage
set filetype=binary
write stress.raw

* output and collector currents through each collector coil's loss
let vout = v(rfout)
let ic1 = -@r.xdut.xch.xs1.xs.xlc.rs[i]
let ic2 = -@r.xdut.xch.xs2.xs.xlc.rs[i]
let ic3 = -@r.xdut.xch.xs3.xs.xlc.rs[i]
let ic4 = -@r.xdut.xch.xs4.xs.xlc.rs[i]
write overload.raw vout ic1 ic2 ic3 ic4
.endc
.end
