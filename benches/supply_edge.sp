rostra-lna collector-emitter voltage at the power-down and wake-up edges

* VSS is ideal and VCC has nothing on it but the chain and the buffers. A
* real die adds the ground's own bond wire and the transceiver's decoupling
* on VCC, which this bench leaves out.

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp
.include sg13g2_stdcell.spice

* supply through a bond wire
.param lsup=1n
VCC vsup 0 {vdd}
LSUP vsup vfeed {lsup}
RSUP vfeed vcc 0.3
IREF 0 iref 2.4m

* PD and FC from kit buffers, their inputs through 50 ohm with 50 ps edges
* The operating point is the chain awake. PD rises at 2 ns and falls at
* 32 ns, and FC is high for the first 10 ns after the wake edge, as the
* sequencer drives them with one fast-charge cycle.
VPDIN pdins 0 pwl(0 0 2n 0 2.05n {vdd} 32n {vdd} 32.05n 0)
RPDIN pdins pd_in 50
XPDBUF pd pd_in vcc 0 sg13g2_buf_1
VFCIN fcins 0 pwl(0 0 32n 0 32.05n {vdd} 42n {vdd} 42.05n 0)
RFCIN fcins fc_in 50
XFCBUF fc fc_in vcc 0 sg13g2_buf_1

* GS held low through 50 ohm
VGS gss 0 0
RGS gss gs 50

XDUT rfin rfout vcc 0 iref pd fc gs sat rostra_lna
RSRC rfin 0 50
RLOAD rfout 0 50

.options method=gear
.control
set num_threads=1

* every node of a rated device
save fc fc_in iref pd pd_in vcc xdut.b1 xdut.b2 xdut.b3 xdut.b4 xdut.c1 xdut.c2 xdut.c3 xdut.c4
save xdut.e1 xdut.e2 xdut.e3 xdut.e4 xdut.f1 xdut.f2 xdut.f3 xdut.f4 xdut.xch.n1 xdut.xch.n2
save xdut.xch.n3 xdut.xch.n4 xdut.xch.n4b xdut.xch.n5 xdut.xch.xgs.d2 xdut.xch.xgs.d3
save xdut.xch.xgs.xcg2.top xdut.xch.xgs.xcg3.top xdut.xch.xgs.xsw.g2a xdut.xch.xgs.xsw.g2b
save xdut.xch.xgs.xsw.g3 xdut.xch.xgs.xsw.g4 xdut.xch.xgs.xsw.m2 xdut.xch.xin.xcin.top
save xdut.xch.xout.xco.top xdut.xch.xr.xb.lb xdut.xch.xr.xc.xcr.top xdut.xch.xs1.xs.xcda.top
save xdut.xch.xs1.xs.xcdb.top xdut.xch.xs1.xs.xcdc.top xdut.xch.xs1.xs.xcdd.top
save xdut.xch.xs1.xs.xcde.top xdut.xch.xs1.xs.xcdf.top xdut.xch.xs1.xs.xcdg.top
save xdut.xch.xs1.xs.xcdh.top xdut.xch.xs1.xs.xcs.top xdut.xch.xs1.xs.xcst.top
save xdut.xch.xs2.xs.xcda.top xdut.xch.xs2.xs.xcdb.top xdut.xch.xs2.xs.xcdc.top
save xdut.xch.xs2.xs.xcdd.top xdut.xch.xs2.xs.xcde.top xdut.xch.xs2.xs.xcdf.top
save xdut.xch.xs2.xs.xcdg.top xdut.xch.xs2.xs.xcdh.top xdut.xch.xs2.xs.xcs.top
save xdut.xch.xs2.xs.xcst.top xdut.xch.xs3.xs.xcda.top xdut.xch.xs3.xs.xcdb.top
save xdut.xch.xs3.xs.xcdc.top xdut.xch.xs3.xs.xcdd.top xdut.xch.xs3.xs.xcde.top
save xdut.xch.xs3.xs.xcdf.top xdut.xch.xs3.xs.xcdg.top xdut.xch.xs3.xs.xcdh.top
save xdut.xch.xs3.xs.xcs.top xdut.xch.xs3.xs.xcst.top xdut.xch.xs4.xs.xcda.top
save xdut.xch.xs4.xs.xcdb.top xdut.xch.xs4.xs.xcdc.top xdut.xch.xs4.xs.xcdd.top
save xdut.xch.xs4.xs.xcde.top xdut.xch.xs4.xs.xcdf.top xdut.xch.xs4.xs.xcdg.top
save xdut.xch.xs4.xs.xcdh.top xdut.xch.xs4.xs.xcs.top xdut.xch.xs4.xs.xcst.top xdut.xcore.bm
save xdut.xcore.fcb xfcbuf.net1 xpdbuf.net1
* the detector's nodes, by the names of its extracted cell
save xdut.xch.xdet.bias xdut.xch.xdet.br xdut.xch.xdet.brs xdut.xch.xdet.cd xdut.xch.xdet.cr xdut.xch.xdet.db
save xdut.xch.xdet.e xdut.xch.xdet.gsb xdut.xch.xdet.n7 xdut.xch.xdet.o6 xdut.xch.xdet.o9 xdut.xch.xdet.pdd
save xdut.xch.xdet.sc xdut.xch.xdet.th xdut.xch.xdet.tl xdut.xch.xdet.vbn xdut.xch.xdet.vccd sat gs rfout

tran 1p 60n 0 2p
set filetype=binary
write edge.raw

* Check the mirror is on again before the run ends
* A crossing that never comes fails the measure and voids the run.
let awake = 0.98 * v(iref)[0]
meas tran mirror_on when v(iref)=$&awake rise=1 td=32n
let mirror_on_ns = (mirror_on - 32n) * 1e9
print mirror_on_ns
.endc
.end
