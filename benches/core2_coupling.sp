rostra-lna two-channel core, coupling between the channels at 79 GHz

* Each pin of the drawn core is loaded by the impedance that its own chain
* presents there at 79 GHz, so only the cell's wiring joins the channels.
* The loads are R in series with L (every one is inductive) and come from
* the chain run `signoff sim signoff/rostra_lna_rx2.toml core2_loads
* --corner tt`: rostra_lna_rx2 with its cells extracted, fixed-loss coils,
* the 1 nH feed, both channels awake in high gain, channel 2 equal to
* channel 1 within 1e-9. The same loads stand at every corner.
*
* A real die adds what the bench leaves out: the magnetic coupling between
* the two channels' coils, the substrate between the cores (the extraction
* carries capacitance only), the chain's own paths from one pin of a
* channel to another, and a ground of its own. VSS is the ideal ground here.

* chain loads at 79 GHz: R in ohm, L from the reactance
.param rc1=42.56 lc1=109.2p
.param rc2=45.12 lc2=22.8p
.param rc3=25.66 lc3=47.9p
.param rc4=41.51 lc4=126.2p
.param rb1=33.99 lb1=33.7p
.param rb2=68.92 lb2=48.5p
.param rb3=36.85 lb3=112.0p
.param rb4=22.27 lb4=39.2p
.param re1=1.024 le1=30.9p
.param re2=1.656 le2=50.0p
.param re3=0.597 le3=18.0p
.param re4=0.620 le4=18.7p
.param rf1=35.23 lf1=99.0p
.param rf2=38.22 lf2=36.1p
.param rf3=23.03 lf3=50.4p
.param rf4=14.48 lf4=33.9p

* load of a pin that carries DC, behind a 1 nF block
.subckt pin_load PIN params: r=50 l=0
CBLK PIN a 1n
LL a b {l}
RL b 0 {r}
.ends pin_load

* supply pin through one bond wire
.param lsup=1n
VCC vsup 0 {vdd}
LSUP vsup vfeed {lsup}
RSUP vfeed vcc 0.3

* each channel's own reference, PD and FC held low through 50 ohm
IREF1 0 iref1 2.4m
IREF2 0 iref2 2.4m
VLOW low 0 0
RPD1 low pd1 50
RFC1 low fc1 50
RPD2 low pd2 50
RFC2 low fc2 50

XDUT
+ c1_1 b1_1 e1_1 c2_1 b2_1 e2_1 c3_1 b3_1 e3_1 c4_1 b4_1 e4_1 f1_1 f2_1 f3_1 f4_1
+ c1_2 b1_2 e1_2 c2_2 b2_2 e2_2 c3_2 b3_2 e3_2 c4_2 b4_2 e4_2 f1_2 f2_2 f3_2 f4_2
+ vcc 0 iref1 pd1 fc1 iref2 pd2 fc2 lna_core2

* Feed DC as the chain does, through 1 uH chokes that are open at 79 GHz:
* each collector from VCC through its stage's RD, each base from its feed
* node through the stage's stabilising rppd.
XRD1_1 vcc d1_1 0 rsil w=10u l=13u
XRD2_1 vcc d2_1 0 rsil w=10u l=13u
XRD3_1 vcc d3_1 0 rsil w=10u l=13u
XRD4_1 vcc d4_1 0 rsil w=10u l=13u
XRD1_2 vcc d1_2 0 rsil w=10u l=13u
XRD2_2 vcc d2_2 0 rsil w=10u l=13u
XRD3_2 vcc d3_2 0 rsil w=10u l=13u
XRD4_2 vcc d4_2 0 rsil w=10u l=13u
LDC1_1 d1_1 c1_1 1u
LDC2_1 d2_1 c2_1 1u
LDC3_1 d3_1 c3_1 1u
LDC4_1 d4_1 c4_1 1u
LDC1_2 d1_2 c1_2 1u
LDC2_2 d2_2 c2_2 1u
LDC3_2 d3_2 c3_2 1u
LDC4_2 d4_2 c4_2 1u

XRST1_1 f1_1 g1_1 0 rppd w=2u l=1u
XRST2_1 f2_1 g2_1 0 rppd w=2u l=2.95u
XRST3_1 f3_1 g3_1 0 rppd w=2u l=0.3u
XRST4_1 f4_1 g4_1 0 rppd w=2u l=0.3u
XRST1_2 f1_2 g1_2 0 rppd w=2u l=1u
XRST2_2 f2_2 g2_2 0 rppd w=2u l=2.95u
XRST3_2 f3_2 g3_2 0 rppd w=2u l=0.3u
XRST4_2 f4_2 g4_2 0 rppd w=2u l=0.3u
LDB1_1 g1_1 b1_1 1u
LDB2_1 g2_1 b2_1 1u
LDB3_1 g3_1 b3_1 1u
LDB4_1 g4_1 b4_1 1u
LDB1_2 g1_2 b1_2 1u
LDB2_2 g2_2 b2_2 1u
LDB3_2 g3_2 b3_2 1u
LDB4_2 g4_2 b4_2 1u

* emitter coils, which carry the stage current to VSS
RE1_1 e1_1 m1_1 {re1}
RE2_1 e2_1 m2_1 {re2}
RE3_1 e3_1 m3_1 {re3}
RE4_1 e4_1 m4_1 {re4}
RE1_2 e1_2 m1_2 {re1}
RE2_2 e2_2 m2_2 {re2}
RE3_2 e3_2 m3_2 {re3}
RE4_2 e4_2 m4_2 {re4}
LE1_1 m1_1 0 {le1}
LE2_1 m2_1 0 {le2}
LE3_1 m3_1 0 {le3}
LE4_1 m4_1 0 {le4}
LE1_2 m1_2 0 {le1}
LE2_2 m2_2 0 {le2}
LE3_2 m3_2 0 {le3}
LE4_2 m4_2 0 {le4}

* collectors of stages 1 to 3 and the feed nodes
XLC1_1 c1_1 pin_load r={rc1} l={lc1}
XLC2_1 c2_1 pin_load r={rc2} l={lc2}
XLC3_1 c3_1 pin_load r={rc3} l={lc3}
XLC1_2 c1_2 pin_load r={rc1} l={lc1}
XLC2_2 c2_2 pin_load r={rc2} l={lc2}
XLC3_2 c3_2 pin_load r={rc3} l={lc3}
XLF1_1 f1_1 pin_load r={rf1} l={lf1}
XLF2_1 f2_1 pin_load r={rf2} l={lf2}
XLF3_1 f3_1 pin_load r={rf3} l={lf3}
XLF4_1 f4_1 pin_load r={rf4} l={lf4}
XLF1_2 f1_2 pin_load r={rf1} l={lf1}
XLF2_2 f2_2 pin_load r={rf2} l={lf2}
XLF3_2 f3_2 pin_load r={rf3} l={lf3}
XLF4_2 f4_2 pin_load r={rf4} l={lf4}

* Load each stage-4 collector and each base in R behind its L and a 1 nF
* block, and drive one collector at a time through its own load from a 1 V
* source. With the source's EMF and the chain's resistances,
* 2 sqrt(Rsource / Rload) vload / vsource is the transmission whose square
* is the power into the load over the power available from the source.
.param drive=1
VS1 s1 0 dc 0 ac {drive==1 ? 1 : 0}
VS2 s2 0 dc 0 ac {drive==2 ? 1 : 0}
CP1 c4_1 q1 1n
CP2 c4_2 q2 1n
LP1 q1 o1 {lc4}
LP2 q2 o2 {lc4}
RSRC1 o1 s1 {rc4}
RSRC2 o2 s2 {rc4}

* base loads, each read across its resistor
CB1_1 b1_1 k1_1 1n
CB2_1 b2_1 k2_1 1n
CB3_1 b3_1 k3_1 1n
CB4_1 b4_1 k4_1 1n
CB1_2 b1_2 k1_2 1n
CB2_2 b2_2 k2_2 1n
CB3_2 b3_2 k3_2 1n
CB4_2 b4_2 k4_2 1n
LB1_1 k1_1 l1_1 {lb1}
LB2_1 k2_1 l2_1 {lb2}
LB3_1 k3_1 l3_1 {lb3}
LB4_1 k4_1 l4_1 {lb4}
LB1_2 k1_2 l1_2 {lb1}
LB2_2 k2_2 l2_2 {lb2}
LB3_2 k3_2 l3_2 {lb3}
LB4_2 k4_2 l4_2 {lb4}
RLB1_1 l1_1 0 {rb1}
RLB2_1 l2_1 0 {rb2}
RLB3_1 l3_1 0 {rb3}
RLB4_1 l4_1 0 {rb4}
RLB1_2 l1_2 0 {rb1}
RLB2_2 l2_2 0 {rb2}
RLB3_2 l3_2 0 {rb3}
RLB4_2 l4_2 0 {rb4}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* channel 1's collector to channel 2's bases
alterparam drive=1
reset
ac lin 1 79e9 79e9
let t_b1_2 = 2 * sqrt(@rsrc1[resistance] / @rlb1_2[resistance]) * v(l1_2) / v(s1)
let t_b2_2 = 2 * sqrt(@rsrc1[resistance] / @rlb2_2[resistance]) * v(l2_2) / v(s1)
let t_b3_2 = 2 * sqrt(@rsrc1[resistance] / @rlb3_2[resistance]) * v(l3_2) / v(s1)
let t_b4_2 = 2 * sqrt(@rsrc1[resistance] / @rlb4_2[resistance]) * v(l4_2) / v(s1)
wrdata coupling_c4_1.txt t_b1_2 t_b2_2 t_b3_2 t_b4_2

* channel 2's collector to channel 1's bases
alterparam drive=2
reset
ac lin 1 79e9 79e9
let t_b1_1 = 2 * sqrt(@rsrc2[resistance] / @rlb1_1[resistance]) * v(l1_1) / v(s2)
let t_b2_1 = 2 * sqrt(@rsrc2[resistance] / @rlb2_1[resistance]) * v(l2_1) / v(s2)
let t_b3_1 = 2 * sqrt(@rsrc2[resistance] / @rlb3_1[resistance]) * v(l3_1) / v(s2)
let t_b4_1 = 2 * sqrt(@rsrc2[resistance] / @rlb4_1[resistance]) * v(l4_1) / v(s2)
wrdata coupling_c4_2.txt t_b1_1 t_b2_1 t_b3_1 t_b4_1
.endc
.end
