rostra-lna core mirror ratio

* Feed the supply through a bond wire and set the reference
VCC vsup 0 {vdd}
LSUP vsup vfeed 1n
RSUP vfeed vcc 0.3
IREF 0 iref 2.4m

* Hold PD and FC low through 50 ohm
VLOW low 0 0
RPD low pd 50
RFC low fc 50

* Feed each base through its stage's stabilising rppd, as in the chain
XRST1 f1 b1 0 rppd w=2u l=1u
XRST2 f2 b2 0 rppd w=2u l=2.95u
XRST3 f3 b3 0 rppd w=2u l=0.3u
XRST4 f4 b4 0 rppd w=2u l=0.3u

* Sense each collector current in 1 ohm
RSENSE1 vcc c1 1
RSENSE2 vcc c2 1
RSENSE3 vcc c3 1
RSENSE4 vcc c4 1

XDUT c1 b1 0 c2 b2 0 c3 b3 0 c4 b4 0 f1 f2 f3 f4 vcc 0 iref pd fc lna_core

.options method=gear
.control
set num_threads=1
save vcc c1 c2 c3 c4

* Settle, then average the last 20 ns
tran 20p 200n 0 50p
let vs1 = v(vcc) - v(c1)
let vs2 = v(vcc) - v(c2)
let vs3 = v(vcc) - v(c3)
let vs4 = v(vcc) - v(c4)
meas tran ic1 avg vs1 from=180n to=200n
meas tran ic2 avg vs2 from=180n to=200n
meas tran ic3 avg vs3 from=180n to=200n
meas tran ic4 avg vs4 from=180n to=200n
meas tran early1 avg vs1 from=140n to=160n
meas tran early2 avg vs2 from=140n to=160n
meas tran early3 avg vs3 from=140n to=160n
meas tran early4 avg vs4 from=140n to=160n

* Compare each stage with twice the 2.4 mA reference
let ic1_ma = ic1 * 1e3
let ic2_ma = ic2 * 1e3
let ic3_ma = ic3 * 1e3
let ic4_ma = ic4 * 1e3
let current = vector(4)
let current[0] = ic1
let current[1] = ic2
let current[2] = ic3
let current[3] = ic4
let early = vector(4)
let early[0] = early1
let early[1] = early2
let early[2] = early3
let early[3] = early4
let mirror_error_pct = 100 * vecmax(abs(current / 4.8m - 1))

* Check that the currents have settled
let drift_pct = 100 * vecmax(abs(current / early - 1))
print ic1_ma ic2_ma ic3_ma ic4_ma
print drift_pct
print mirror_error_pct
.endc
.end
