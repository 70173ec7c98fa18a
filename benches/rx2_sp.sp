rostra-lna two channels, four-port S-parameters, 1 to 150 GHz

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp
.include $ROOT/circuits/rostra_lna_rx2.sp

* The channels meet here through the shared supply feed, the extracted
* core's wiring capacitance and, in the ground sweep, a common ground
* inductance. The magnetic coupling between the two channels' coils and the
* substrate between the channels are left out: the coils are lumped models
* and the extraction carries capacitance only.

* coil loss model: 0 fixed series R, 1 square-root ladder
.param ladder=0
* gain step of both channels: 0 high gain, 1 low gain
.param gs=0
* common ground inductance between the die's VSS and the bench's ground
.param lg=0
* supply feed inductance
.param lsup=1n

* one supply pin for both channels through one feed
* ngspice takes lsup = 0 as a plain short.
VCC vsup 0 {vdd}
LSUP vsup vfeed {lsup}
RSUP vfeed vcc 0.3

* each channel's own reference, control pins held awake
IREF1 0 iref1 2.4m
IREF2 0 iref2 2.4m
VPD pd 0 0
VFC fc 0 0
VGS gsn 0 {gs*vdd}

* four 50 ohm ports, DC-blocked as in the single channel's bench
V1 p1s 0 dc 0 ac 1 portnum 1 z0 50
V2 p2s 0 dc 0 ac 0 portnum 2 z0 50
V3 p3s 0 dc 0 ac 0 portnum 3 z0 50
V4 p4s 0 dc 0 ac 0 portnum 4 z0 50
CB1 p1s rfin1 1n
CB2 p2s rfout1 1n
CB3 p3s rfin2 1n
CB4 p4s rfout2 1n
* CIN leaves each input node with no DC path of its own
RH1 rfin1 0 1G
RH2 rfin2 0 1G

XDUT rfin1 rfout1 rfin2 rfout2 vcc vssc iref1 iref2 pd pd fc fc gsn gsn sat1 sat2 rostra_lna_rx2 ladder={ladder}
* ngspice takes lg = 0 as a plain short
LG vssc 0 {lg}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each coil in each mode on each feed, on an ideal ground
foreach gs 0 1
  alterparam gs=$gs
  set mode = high
  if $gs = 1
    set mode = low
  end
  foreach ladder 0 1
    alterparam ladder=$ladder
    set coil = fixed
    if $ladder = 1
      set coil = ladder
    end
    foreach feed 0 100p 1n
      alterparam lsup=$feed
      reset
      sp lin 150 1e9 150e9
      wrdata rx2_{$coil}_lsup{$feed}_{$mode}.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
    end
  end
end
alterparam gs=0
alterparam lsup=1n

* high gain on the bond wire over a common ground inductance: isolation
* with the fixed coil, the even mode with each coil
alterparam ladder=0
foreach inductance 0.05p 0.1p 0.25p 0.5p 1p 2p
  alterparam lg=$inductance
  reset
  sp lin 150 1e9 150e9
  wrdata rx2_fixed_lg{$inductance}_high.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
end
alterparam ladder=1
foreach inductance 0.25p 0.5p 1p 2p
  alterparam lg=$inductance
  reset
  sp lin 150 1e9 150e9
  wrdata rx2_ladder_lg{$inductance}_high.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
end
.endc
.end
