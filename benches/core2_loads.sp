rostra-lna chain loads at the two-channel core's pins, 79 GHz

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp

* The chain is rostra_lna_rx2 with every pin of its core broken by a 0 V
* source. A 1 A current into the chain's side of one pin, with the core
* still in place on every pin, gives the load that the chain presents
* there as v / (1 A + the current that the core returns).
* These loads stand at each pin of lna_core2 in its coupling bench. A real
* die adds the coils' field and the pads, which the lumped chain leaves out.

* one supply pin through one bond wire
.param lsup=1n
VCC vsup 0 {vdd}
LSUP vsup vfeed {lsup}
RSUP vfeed vcc 0.3

* each channel's own reference, both awake in high gain
IREF1 0 iref1 2.4m
IREF2 0 iref2 2.4m
VLOW low 0 0

* 50 ohm at every RF port
RIN1 rfin1 0 50
ROUT1 rfout1 0 50
RIN2 rfin2 0 50
ROUT2 rfout2 0 50

XCORE
+ c1_1k b1_1k e1_1k c2_1k b2_1k e2_1k c3_1k b3_1k e3_1k c4_1k b4_1k e4_1k f1_1k f2_1k f3_1k f4_1k
+ c1_2k b1_2k e1_2k c2_2k b2_2k e2_2k c3_2k b3_2k e3_2k c4_2k b4_2k e4_2k f1_2k f2_2k f3_2k f4_2k
+ vcc 0 iref1 low low iref2 low low lna_core2

XCH1 rfin1 rfout1
+ c1_1 b1_1 e1_1 c2_1 b2_1 e2_1 c3_1 b3_1 e3_1 c4_1 b4_1 e4_1 f1_1 f2_1 f3_1 f4_1
+ vcc 0 low low sat1 lna_chain

XCH2 rfin2 rfout2
+ c1_2 b1_2 e1_2 c2_2 b2_2 e2_2 c3_2 b3_2 e3_2 c4_2 b4_2 e4_2 f1_2 f2_2 f3_2 f4_2
+ vcc 0 low low sat2 lna_chain

* break each pin, and inject into the chain's side of the selected one
.param sel_c1_1=0
.param sel_b1_1=0
.param sel_e1_1=0
.param sel_f1_1=0
.param sel_c2_1=0
.param sel_b2_1=0
.param sel_e2_1=0
.param sel_f2_1=0
.param sel_c3_1=0
.param sel_b3_1=0
.param sel_e3_1=0
.param sel_f3_1=0
.param sel_c4_1=0
.param sel_b4_1=0
.param sel_e4_1=0
.param sel_f4_1=0
.param sel_c1_2=0
.param sel_b1_2=0
.param sel_e1_2=0
.param sel_f1_2=0
.param sel_c2_2=0
.param sel_b2_2=0
.param sel_e2_2=0
.param sel_f2_2=0
.param sel_c3_2=0
.param sel_b3_2=0
.param sel_e3_2=0
.param sel_f3_2=0
.param sel_c4_2=0
.param sel_b4_2=0
.param sel_e4_2=0
.param sel_f4_2=0
VP_c1_1 c1_1k c1_1 dc 0
VP_b1_1 b1_1k b1_1 dc 0
VP_e1_1 e1_1k e1_1 dc 0
VP_f1_1 f1_1k f1_1 dc 0
VP_c2_1 c2_1k c2_1 dc 0
VP_b2_1 b2_1k b2_1 dc 0
VP_e2_1 e2_1k e2_1 dc 0
VP_f2_1 f2_1k f2_1 dc 0
VP_c3_1 c3_1k c3_1 dc 0
VP_b3_1 b3_1k b3_1 dc 0
VP_e3_1 e3_1k e3_1 dc 0
VP_f3_1 f3_1k f3_1 dc 0
VP_c4_1 c4_1k c4_1 dc 0
VP_b4_1 b4_1k b4_1 dc 0
VP_e4_1 e4_1k e4_1 dc 0
VP_f4_1 f4_1k f4_1 dc 0
VP_c1_2 c1_2k c1_2 dc 0
VP_b1_2 b1_2k b1_2 dc 0
VP_e1_2 e1_2k e1_2 dc 0
VP_f1_2 f1_2k f1_2 dc 0
VP_c2_2 c2_2k c2_2 dc 0
VP_b2_2 b2_2k b2_2 dc 0
VP_e2_2 e2_2k e2_2 dc 0
VP_f2_2 f2_2k f2_2 dc 0
VP_c3_2 c3_2k c3_2 dc 0
VP_b3_2 b3_2k b3_2 dc 0
VP_e3_2 e3_2k e3_2 dc 0
VP_f3_2 f3_2k f3_2 dc 0
VP_c4_2 c4_2k c4_2 dc 0
VP_b4_2 b4_2k b4_2 dc 0
VP_e4_2 e4_2k e4_2 dc 0
VP_f4_2 f4_2k f4_2 dc 0
IJ_c1_1 0 c1_1 dc 0 ac {sel_c1_1}
IJ_b1_1 0 b1_1 dc 0 ac {sel_b1_1}
IJ_e1_1 0 e1_1 dc 0 ac {sel_e1_1}
IJ_f1_1 0 f1_1 dc 0 ac {sel_f1_1}
IJ_c2_1 0 c2_1 dc 0 ac {sel_c2_1}
IJ_b2_1 0 b2_1 dc 0 ac {sel_b2_1}
IJ_e2_1 0 e2_1 dc 0 ac {sel_e2_1}
IJ_f2_1 0 f2_1 dc 0 ac {sel_f2_1}
IJ_c3_1 0 c3_1 dc 0 ac {sel_c3_1}
IJ_b3_1 0 b3_1 dc 0 ac {sel_b3_1}
IJ_e3_1 0 e3_1 dc 0 ac {sel_e3_1}
IJ_f3_1 0 f3_1 dc 0 ac {sel_f3_1}
IJ_c4_1 0 c4_1 dc 0 ac {sel_c4_1}
IJ_b4_1 0 b4_1 dc 0 ac {sel_b4_1}
IJ_e4_1 0 e4_1 dc 0 ac {sel_e4_1}
IJ_f4_1 0 f4_1 dc 0 ac {sel_f4_1}
IJ_c1_2 0 c1_2 dc 0 ac {sel_c1_2}
IJ_b1_2 0 b1_2 dc 0 ac {sel_b1_2}
IJ_e1_2 0 e1_2 dc 0 ac {sel_e1_2}
IJ_f1_2 0 f1_2 dc 0 ac {sel_f1_2}
IJ_c2_2 0 c2_2 dc 0 ac {sel_c2_2}
IJ_b2_2 0 b2_2 dc 0 ac {sel_b2_2}
IJ_e2_2 0 e2_2 dc 0 ac {sel_e2_2}
IJ_f2_2 0 f2_2 dc 0 ac {sel_f2_2}
IJ_c3_2 0 c3_2 dc 0 ac {sel_c3_2}
IJ_b3_2 0 b3_2 dc 0 ac {sel_b3_2}
IJ_e3_2 0 e3_2 dc 0 ac {sel_e3_2}
IJ_f3_2 0 f3_2 dc 0 ac {sel_f3_2}
IJ_c4_2 0 c4_2 dc 0 ac {sel_c4_2}
IJ_b4_2 0 b4_2 dc 0 ac {sel_b4_2}
IJ_e4_2 0 e4_2 dc 0 ac {sel_e4_2}
IJ_f4_2 0 f4_2 dc 0 ac {sel_f4_2}

.control
set num_threads=1

* one pin at a time: resistance and reactance of its load
foreach pin c1_1 b1_1 e1_1 f1_1 c2_1 b2_1 e2_1 f2_1 c3_1 b3_1 e3_1 f3_1 c4_1 b4_1 e4_1 f4_1 c1_2 b1_2 e1_2 f1_2 c2_2 b2_2 e2_2 f2_2 c3_2 b3_2 e3_2 f3_2 c4_2 b4_2 e4_2 f4_2
  alterparam sel_$pin=1
  reset
  ac lin 1 79e9 79e9
  let load = v($pin) / (1 + i(vp_$pin))
  let r_$pin = real(load)
  let x_$pin = imag(load)
  print r_$pin x_$pin
  alterparam sel_$pin=0
end
.endc
.end
