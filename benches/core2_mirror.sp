rostra-lna two-channel core current match

* Feed both cores from one supply through a bond wire
VCC vsup 0 {vdd}
LSUP vsup vfeed 1n
RSUP vfeed vcc 0.3

* Give each channel its own reference
IREF1 0 iref1 2.4m
IREF2 0 iref2 2.4m

* Hold each channel's PD and FC low through 50 ohm
VLOW low 0 0
RPD1 low pd1 50
RFC1 low fc1 50
RPD2 low pd2 50
RFC2 low fc2 50

* Feed each base through its stage's stabilising rppd, as in the chain
XRST1_1 f1_1 b1_1 0 rppd w=2u l=1u
XRST2_1 f2_1 b2_1 0 rppd w=2u l=2.95u
XRST3_1 f3_1 b3_1 0 rppd w=2u l=0.3u
XRST4_1 f4_1 b4_1 0 rppd w=2u l=0.3u
XRST1_2 f1_2 b1_2 0 rppd w=2u l=1u
XRST2_2 f2_2 b2_2 0 rppd w=2u l=2.95u
XRST3_2 f3_2 b3_2 0 rppd w=2u l=0.3u
XRST4_2 f4_2 b4_2 0 rppd w=2u l=0.3u

* Sense each collector current in 1 ohm
RSENSE1_1 vcc c1_1 1
RSENSE2_1 vcc c2_1 1
RSENSE3_1 vcc c3_1 1
RSENSE4_1 vcc c4_1 1
RSENSE1_2 vcc c1_2 1
RSENSE2_2 vcc c2_2 1
RSENSE3_2 vcc c3_2 1
RSENSE4_2 vcc c4_2 1

XDUT
+ c1_1 b1_1 0 c2_1 b2_1 0 c3_1 b3_1 0 c4_1 b4_1 0 f1_1 f2_1 f3_1 f4_1
+ c1_2 b1_2 0 c2_2 b2_2 0 c3_2 b3_2 0 c4_2 b4_2 0 f1_2 f2_2 f3_2 f4_2
+ vcc 0 iref1 pd1 fc1 iref2 pd2 fc2 lna_core2

.options method=gear
.control
set num_threads=1
save vcc c1_1 c2_1 c3_1 c4_1 c1_2 c2_2 c3_2 c4_2

* Settle, then average the last 20 ns
tran 20p 200n 0 50p
let vs1_1 = v(vcc) - v(c1_1)
let vs2_1 = v(vcc) - v(c2_1)
let vs3_1 = v(vcc) - v(c3_1)
let vs4_1 = v(vcc) - v(c4_1)
let vs1_2 = v(vcc) - v(c1_2)
let vs2_2 = v(vcc) - v(c2_2)
let vs3_2 = v(vcc) - v(c3_2)
let vs4_2 = v(vcc) - v(c4_2)
meas tran ic1_1 avg vs1_1 from=180n to=200n
meas tran ic2_1 avg vs2_1 from=180n to=200n
meas tran ic3_1 avg vs3_1 from=180n to=200n
meas tran ic4_1 avg vs4_1 from=180n to=200n
meas tran ic1_2 avg vs1_2 from=180n to=200n
meas tran ic2_2 avg vs2_2 from=180n to=200n
meas tran ic3_2 avg vs3_2 from=180n to=200n
meas tran ic4_2 avg vs4_2 from=180n to=200n
meas tran early1_1 avg vs1_1 from=140n to=160n
meas tran early2_1 avg vs2_1 from=140n to=160n
meas tran early3_1 avg vs3_1 from=140n to=160n
meas tran early4_1 avg vs4_1 from=140n to=160n
meas tran early1_2 avg vs1_2 from=140n to=160n
meas tran early2_2 avg vs2_2 from=140n to=160n
meas tran early3_2 avg vs3_2 from=140n to=160n
meas tran early4_2 avg vs4_2 from=140n to=160n

* Print each channel's stage currents
let ic1_1_ma = ic1_1 * 1e3
let ic2_1_ma = ic2_1 * 1e3
let ic3_1_ma = ic3_1 * 1e3
let ic4_1_ma = ic4_1 * 1e3
let ic1_2_ma = ic1_2 * 1e3
let ic2_2_ma = ic2_2 * 1e3
let ic3_2_ma = ic3_2 * 1e3
let ic4_2_ma = ic4_2 * 1e3
print ic1_1_ma ic2_1_ma ic3_1_ma ic4_1_ma
print ic1_2_ma ic2_2_ma ic3_2_ma ic4_2_ma

* Compare channel 2 with channel 1, stage by stage
let first = vector(4)
let first[0] = ic1_1
let first[1] = ic2_1
let first[2] = ic3_1
let first[3] = ic4_1
let second = vector(4)
let second[0] = ic1_2
let second[1] = ic2_2
let second[2] = ic3_2
let second[3] = ic4_2
let current_match_pct = 100 * vecmax(abs(second / first - 1))

* Check that every current has settled
let early = vector(8)
let early[0] = early1_1
let early[1] = early2_1
let early[2] = early3_1
let early[3] = early4_1
let early[4] = early1_2
let early[5] = early2_2
let early[6] = early3_2
let early[7] = early4_2
let late = vector(8)
let late[0] = ic1_1
let late[1] = ic2_1
let late[2] = ic3_1
let late[3] = ic4_1
let late[4] = ic1_2
let late[5] = ic2_2
let late[6] = ic3_2
let late[7] = ic4_2
let drift_pct = 100 * vecmax(abs(late / early - 1))
print drift_pct
print current_match_pct
.endc
.end
