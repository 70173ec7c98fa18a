rostra-lna HBM discharge into RFIN, VSS grounded

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp
.include sg13g2_stdcell.spice

* The chain is unpowered and VSS is the tester's ground, so this bench has
* no supply feed. VCC floats on the transceiver's supply clamp, and a real
* die would add its package, its other pads and the rest of the VCC net.
.param vhbm=2000

* JS-001 network: 100 pF, 1.5 kohm and 7.5 uH (L/R = 5 ns)
CHBM hbm 0 100p ic={vhbm}
LHBM hbm hbml 7.5u
RHBM hbml rfin 1.5k

* chain with the ladder coils, whose DC resistance is the metal's
XDUT rfin rfout vcc 0 iref pd fc gs sat rostra_lna ladder=1

* core supply clamp of the transceiver, from the kit's IO library
VCLAMP vcc vclamp 0
XCLAMP 0 vclamp 0 vclamp sg13g2_IOPadVdd

* PD, FC and GS held low by the transceiver's drivers on the chain's rails
XPD pd vcc vcc 0 sg13g2_inv_1
XFC fc vcc vcc 0 sg13g2_inv_1
XGS gs vcc vcc 0 sg13g2_inv_1

* IREF and RFOUT float. Every node gets 1 Tohm to ground, because VCC and
* the nodes behind the off devices have no DC path in an unpowered chain.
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
  let protection = abs(i(l.xdut.xch.xin.xlesd.ll1))
  let clamp = abs(i(vclamp))
  meas tran protection_{$polarity}_a max protection
  meas tran clamp_{$polarity}_a max clamp
end
.endc
.end
