rostra-lna S-parameters, 1 to 150 GHz

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp

* coil loss model: 0 fixed series R, 1 square-root ladder
.param ladder=0
* two-port under test: 0 the chain, k stage k alone, 5 the chain without
* its resonator branch
.param cut=0
* supply feed inductance, each chain on its own feed
.param lsup=0
* gain step: 0 high gain, 1 low gain
.param gs=0
* ground inductance between the chain's VSS and the bench's ground
.param lg=0
.param ron=1m roff=1G

* supply feeds, bias references and control pins held awake
* ngspice takes a zero inductor as a plain short in AC and DC, so lsup = 0 is
* the ideal supply behind the same 0.3 ohm.
VCC vsup 0 {vdd}
LSUP vsup vsupl {lsup}
RSUP vsupl vcc 0.3
LSUPX vsup vsupxl {lsup}
RSUPX vsupxl vccx 0.3
LSUPR vsup vsuprl {lsup}
RSUPR vsuprl vccr 0.3
VPD pd 0 0
VFC fc 0 0
VGS gsn 0 {gs*vdd}

* 50 ohm ports, switched onto the two-port under test
* A port source is also 50 ohm to ground at DC, and a stage's input node
* carries its bias through the shunt coil, so both ports are DC-blocked to
* keep every cut stage biased as in the chain.
V1 p1s 0 dc 0 ac 1 portnum 1 z0 50
V2 p2s 0 dc 0 ac 0 portnum 2 z0 50
CB1 p1s p1 1n
CB2 p2s p2 1n

* whole amplifier
IREF 0 iref 2.4m
XDUT rfin rfout vcc vssc iref pd fc gsn sat rostra_lna ladder={ladder}
* ngspice takes lg = 0 as a plain short
LG vssc 0 {lg}
RP1C p1 rfin {cut==0 ? ron : roff}
RP2C p2 rfout {cut==0 ? ron : roff}

* a second chain built from the same sections, opened at the stage under test
IREFX 0 irefx 2.4m
XCORE c1 b1 e1 c2 b2 e2 c3 b3 e3 c4 b4 e4 f1 f2 f3 f4 vccx 0 irefx pd fc lna_core
XIN xin n1a 0 lna_input ladder={ladder}
XS1 n1b n2a b1 e1 c1 f1 vccx 0 lna_stage1 ladder={ladder}
XS2 n2b n3a b2 e2 c2 f2 vccx 0 lna_stage2 ladder={ladder}
XS3 n3b n4a b3 e3 c3 f3 vccx 0 lna_stage3 ladder={ladder}
XR n4r n4b 0 lna_resonator ladder={ladder}
XS4 n4c n5a b4 e4 c4 f4 vccx 0 lna_stage4 ladder={ladder}
XOUT n5b xout 0 lna_output ladder={ladder}
RXIN xin 0 50
RXOUT xout 0 50
CWF1 f1 0 5f
CWF2 f2 0 5f
CWF3 f3 0 5f
CWF4 f4 0 5f
XGS n2b n3b n4a gsn 0 lna_gain_step
RL1 n1a n1b {cut==1 ? roff : ron}
RL2 n2a n2b {cut==1 || cut==2 ? roff : ron}
RL3 n3a n3b {cut==2 || cut==3 ? roff : ron}
RL3R n4a n4r {cut==3 ? roff : ron}
RL4 n4b n4c {cut==4 ? roff : ron}
RL5 n5a n5b {cut==4 ? roff : ron}
RP11 p1 n1b {cut==1 ? ron : roff}
RP21 p2 n2a {cut==1 ? ron : roff}
RP12 p1 n2b {cut==2 ? ron : roff}
RP22 p2 n3a {cut==2 ? ron : roff}
RP13 p1 n3b {cut==3 ? ron : roff}
RP23 p2 n4a {cut==3 ? ron : roff}
RP14 p1 n4c {cut==4 ? ron : roff}
RP24 p2 n5a {cut==4 ? ron : roff}

* reference chain from the same sections, without the resonator branch
IREFR 0 irefr 2.4m
XRCORE rc1 rb1 re1 rc2 rb2 re2 rc3 rb3 re3 rc4 rb4 re4 rf1 rf2 rf3 rf4 vccr 0 irefr pd fc lna_core
XRIN rin rn1 0 lna_input ladder={ladder}
XRS1 rn1 rn2 rb1 re1 rc1 rf1 vccr 0 lna_stage1 ladder={ladder}
XRS2 rn2 rn3 rb2 re2 rc2 rf2 vccr 0 lna_stage2 ladder={ladder}
XRS3 rn3 rn4 rb3 re3 rc3 rf3 vccr 0 lna_stage3 ladder={ladder}
XRC rn4 rn4b 0 lna_coupler
* N4 finds its DC path through the branch alone, so hold it here
RRN4 rn4 0 {roff}
XRS4 rn4b rn5 rb4 re4 rc4 rf4 vccr 0 lna_stage4 ladder={ladder}
XROUT rn5 rout 0 lna_output ladder={ladder}
CWRF1 rf1 0 5f
CWRF2 rf2 0 5f
CWRF3 rf3 0 5f
CWRF4 rf4 0 5f
XRGS rn2 rn3 rn4 gsn 0 lna_gain_step
RP1R p1 rin {cut==5 ? ron : roff}
RP2R p2 rout {cut==5 ? ron : roff}

.control
set num_threads=1

* every two-port with each coil variant on each supply feed, in each mode
foreach gs 0 1
  alterparam gs=$gs
  set mode = ""
  if $gs = 1
    set mode = _low
  end
  foreach ladder 0 1
    alterparam ladder=$ladder
    set coil = fixed
    if $ladder = 1
      set coil = ladder
    end
    foreach feed 0 100p 1n
      alterparam lsup=$feed
      foreach cut 0 1 2 3 4 5
        alterparam cut=$cut
        set part = stage$cut
        if $cut = 0
          set part = chain
        end
        if $cut = 5
          set part = reference
        end
        reset
        sp lin 150 1e9 150e9
        let Rbase = 50
        wrs2p {$part}_{$coil}_lsup{$feed}{$mode}.s2p
      end
    end
  end
end

* the chain on the bond wire over a common ground inductance, in each mode
alterparam cut=0
alterparam lsup=1n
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
    foreach inductance 0.5p 1p 2p 5p
      alterparam lg=$inductance
      reset
      sp lin 150 1e9 150e9
      let Rbase = 50
      wrs2p ground_{$coil}_lg{$inductance}_{$mode}.s2p
    end
  end
end
alterparam lg=0
alterparam gs=0

* voltage gain of each section at 79 GHz, from the interstage nodes
alterparam ladder=0
alterparam lsup=0
alterparam cut=0
reset
ac lin 1 79e9 79e9
let input_gain_db = db(v(xdut.xch.n1)/v(rfin))
let stage1_gain_db = db(v(xdut.xch.n2)/v(xdut.xch.n1))
let stage2_gain_db = db(v(xdut.xch.n3)/v(xdut.xch.n2))
let stage3_gain_db = db(v(xdut.xch.n4)/v(xdut.xch.n3))
let resonator_gain_db = db(v(xdut.xch.n4b)/v(xdut.xch.n4))
let stage4_gain_db = db(v(xdut.xch.n5)/v(xdut.xch.n4b))
let output_gain_db = db(v(rfout)/v(xdut.xch.n5))
print input_gain_db stage1_gain_db stage2_gain_db stage3_gain_db resonator_gain_db stage4_gain_db output_gain_db
.endc
.end
