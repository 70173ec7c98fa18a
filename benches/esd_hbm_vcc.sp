rostra-lna HBM discharge into RFIN, VCC grounded

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp
.include sg13g2_stdcell.spice

* The chain is unpowered and VCC is the tester's ground, so this bench has
* no supply feed. VSS floats, joined to VCC by the transceiver's supply
* clamp alone. A real die would add its package, its other pads and the
* substrate around the chain.
.param vhbm=2000

* JS-001 network: 100 pF, 1.5 kohm and 7.5 uH (L/R = 5 ns)
CHBM hbm 0 100p ic={vhbm}
LHBM hbm hbml 7.5u
RHBM hbml rfin 1.5k

* chain with the ladder coils, whose DC resistance is the metal's
XDUT rfin rfout 0 vss iref pd fc gs sat rostra_lna ladder=1

* core supply clamp of the transceiver, from the kit's IO library
VCLAMP 0 vclamp 0
XCLAMP vss vclamp vss vclamp sg13g2_IOPadVdd

* PD, FC and GS held low by the transceiver's drivers on the chain's rails
XPD pd 0 0 vss sg13g2_inv_1
XFC fc 0 0 vss sg13g2_inv_1
XGS gs 0 0 vss sg13g2_inv_1

* IREF and RFOUT float. Every node gets 1 Tohm to ground, because VSS and
* the nodes behind the off devices have no DC path in an unpowered chain.
* gmin is raised to 10 nS, because the clamp's gate antenna diode (the kit's
* dantenna) steps its reverse current by 40 pA at -78 mV, and with its 0.7 us
* transit time that step stalls the transient as VSS falls below VCC.
.options method=gear rshunt=1e12 gmin=1e-8
.control
set num_threads=1
set filetype=binary

* Run each polarity to 200 ns. The current peaks near 18 ns and has fallen
* to a quarter of its peak by then, and every stress follows the current.
* A run takes 1400 to 2300 time points, so one that needs 3000 has stalled
* and is stopped short of 200 ns, which fails it.
foreach charge 2000 -2000
  alterparam vhbm=$charge
  set polarity = pos
  if $charge < 0
    set polarity = neg
  end
  reset
  stop after 3000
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
