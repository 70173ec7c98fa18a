rostra-lna light S-parameter and noise bench for the mismatch spread

* The chain on its bond-wire feed with the fixed-loss coil, in both gain
* modes, and its noise in high gain. Against the sign-off sp and noise
* benches it leaves out the 0 and 100 pH feeds, the ladder coil, each
* stage's own two-port, the chain without its resonator branch, the common
* ground inductance and the low-gain figures but the step. A real die adds
* the magnetic coupling between the coils, the substrate and the pads'
* ground returns, which no bench of the chain carries.

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp

* gain step: 0 high gain, 1 low gain
.param gs=0
* 0 the ports on the chain for .sp, 1 the noise source and load for .noise
.param noise=0
.param ron=1m roff=1G

* supply through a bond wire, control pins held awake
.param lsup=1n
VCC vsup 0 {vdd}
LSUP vsup vfeed {lsup}
RSUP vfeed vcc 0.3
IREF 0 iref 2.4m
VPD pd 0 0
VFC fc 0 0
VGS gsn 0 {gs*vdd}

* 50 ohm ports, DC-blocked as in the sign-off sp bench
V1 p1s 0 dc 0 ac 1 portnum 1 z0 50
V2 p2s 0 dc 0 ac 0 portnum 2 z0 50
CB1 p1s p1 1n
CB2 p2s p2 1n

* noiseless 50 ohm source and load: F is taken against 4 k 290 K Rs alone
VS src 0 dc 0 ac 1
RS src nin 50 noisy=0
RL nout 0 50 noisy=0

* Switch the chain between the two. A port's own z0 would add its noise at
* the corner's temperature, so the noise run never sees the ports.
RP1 p1 rfin {noise==0 ? ron : roff} noisy=0
RP2 p2 rfout {noise==0 ? ron : roff} noisy=0
RN1 nin rfin {noise==1 ? ron : roff} noisy=0
RN2 nout rfout {noise==1 ? ron : roff} noisy=0

XDUT rfin rfout vcc 0 iref pd fc gsn sat rostra_lna ladder=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* both modes from 1 to 150 GHz
foreach gs 0 1
  alterparam gs=$gs
  set mode = high
  if $gs = 1
    set mode = low
  end
  reset
  sp lin 150 1e9 150e9
  let Rbase = 50
  wrs2p yield_{$mode}.s2p
end

* input-referred noise at 79 GHz in high gain
alterparam gs=0
alterparam noise=1
reset
noise v(rfout) VS lin 1 79e9 79e9
let inoise = inoise_spectrum
wrdata noise.txt inoise
.endc
.end
