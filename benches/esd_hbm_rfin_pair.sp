rostra-lna two channels, HBM discharge from RFIN1 into RFIN2

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp
.include $ROOT/circuits/rostra_lna_rx2.sp
.include sg13g2_stdcell.spice

* The chains are unpowered and RFIN2 is the tester's ground, so this bench
* has no supply feed. VCC and VSS both float, joined by the transceiver's
* supply clamp alone. A real die would add its package, its other pads and
* the substrate around the chains.
.param vhbm=2000

* JS-001 network: 100 pF, 1.5 kohm and 7.5 uH (L/R = 5 ns)
CHBM hbm 0 100p ic={vhbm}
LHBM hbm hbml 7.5u
RHBM hbml rfin1 1.5k

* both chains with the ladder coils, whose DC resistance is the metal's
XDUT rfin1 rfout1 0 rfout2 vcc vss iref1 iref2 pd1 pd2 fc1 fc2 gs1 gs2 sat1 sat2 rostra_lna_rx2 ladder=1

* core supply clamp of the transceiver, from the kit's IO library
VCLAMP vcc vclamp 0
XCLAMP vss vclamp vss vclamp sg13g2_IOPadVdd

* control pins held low by the transceiver's drivers on the chains' rails
XPD1 pd1 vcc vcc vss sg13g2_inv_1
XPD2 pd2 vcc vcc vss sg13g2_inv_1
XFC1 fc1 vcc vcc vss sg13g2_inv_1
XFC2 fc2 vcc vcc vss sg13g2_inv_1
XGS1 gs1 vcc vcc vss sg13g2_inv_1
XGS2 gs2 vcc vcc vss sg13g2_inv_1

* The references and outputs float. Every node gets 1 Tohm to ground,
* because VCC, VSS and the nodes behind the off devices have no DC path in
* an unpowered chain.
.options method=gear rshunt=1e12
.control
set num_threads=1
set filetype=binary

* Run each polarity to 200 ns. The current peaks near 18 ns and has fallen
* to a quarter of its peak by then, and every stress follows the current.
foreach charge 2000 -2000
  alterparam vhbm=$charge
  set polarity = pos
  if $charge < 0
    set polarity = neg
  end
  reset
  tran 50p 200n 0 0.5n uic
  write hbm_{$polarity}.raw
  meas tran charge_{$polarity}_end_v find v(hbm) at=200n
  let protection1 = abs(i(l.xdut.xch1.xin.xlesd.ll1))
  let protection2 = abs(i(l.xdut.xch2.xin.xlesd.ll1))
  let clamp = abs(i(vclamp))
  meas tran protection1_{$polarity}_a max protection1
  meas tran protection2_{$polarity}_a max protection2
  meas tran clamp_{$polarity}_a max clamp
end
.endc
.end
