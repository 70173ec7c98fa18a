* rostra-lna overload detector

* QD and QR are an emitter-coupled pair whose collectors meet in a PMOS
* mirror. RF on QD's base raises its mean current by I0(A/VT), and QD's base
* sits k VBE below QR's, so CD falls through CR where VT ln I0(A/VT) = k VBE.
* k comes from taps on dividers from VCCD to the common emitter E, which
* span QR's own VBE, so the threshold follows VBE over process and
* temperature. GS selects the tap, TH in high gain and TL in low gain.
.subckt lna_detect RF GS PD SAT VCC VSS

* supply switch, open while PD is high
* Every branch but MP9 hangs from VCCD, so a powered-down detector leaks only
* through this switch, MF and the two inverters. The switch is thick oxide
* because a thin-oxide PMOS leaks about twenty times more at 125 C, ff, for
* the same on-current, whatever its length.
XMH VCCD PD VCC VCC sg13_hv_pmos
+ w=200u             $ 30 mV drop at 245 uA, slow_hot
+ l=0.45u            $ minimum
+ ng=32 ad=38.0e-12 as=40.4e-12 pd=219.5u ps=233.2u

* detector
XCC RF DB cap_cmim
+ w=7u l=7u          $ 74 fF, 94 % of RFOUT's swing reaches the base
XRBD BIAS DB VSS rppd w=0.5u
+ l=9.46u            $ 5 kohm, 0.2 mS beside the base's 2.2 mS at 79 GHz
XQD CD DB E VSS npn13G2 Nx=1

* replica, the same device and bias without RF
* MSR stands in for the tap switch, so both bases drop alike under their
* base current. Without it, the base current through MSL at slow_hot moved
* the low threshold by 2 dB. CR gives QR's base the time constant that CC
* gives QD's. Without it, the supply's ringing as the chain woke at
* fast_cold lifted QD's base 3 mV above QR's for 2 ns, and SAT rose.
XMSR BRS VSS VCCD VCC sg13_lv_pmos
+ w=2u               $ as MSL
+ l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
XRBR BRS BR VSS rppd w=0.5u
+ l=9.46u            $ as RBD
XCR VSS BR cap_cmim
+ w=7u l=7u          $ as CC, its bottom plate on the base as there
XQR CR BR E VSS npn13G2 Nx=1

* common emitter
XCE E VSS cap_cmim
+ w=11.5u l=11.5u    $ 200 fF, 10 ohm at 79 GHz against 0.27 kohm at QR's emitter
XMT E VBN VSS VSS sg13_lv_nmos
+ w=24u              $ twelve times MBN, 240 uA, of which the dividers take 46 uA
+ l=1u ng=4 ad=4.56e-12 as=6.36e-12 pd=25.52u ps=38.12u

* collector mirror
* In high gain at rest QR carries the whole tail, and its VBC is the mirror's
* VSG, 0.53 V at slow_hot and 0.60 V at slow_cold, where the HBT does not yet
* saturate. RX holds CD within a few mV of CR near the threshold, so QD and
* QR heat alike and CD settles in about 0.1 ns.
XMPR CR CR VCCD VCCD sg13_lv_pmos
+ w=24u              $ VSG 0.56 V at 194 uA, tt
+ l=0.25u            $ short, so CD stays light
+ ng=4 ad=4.56e-12 as=6.36e-12 pd=25.52u ps=38.12u
XMPD CD CR VCCD VCCD sg13_lv_pmos
+ w=24u l=0.25u      $ as MPR
+ ng=4 ad=4.56e-12 as=6.36e-12 pd=25.52u ps=38.12u
XRX CD CR VSS rppd w=0.5u
+ l=9.46u            $ 5 kohm, about 2 mV per dB at the low threshold

* threshold dividers from VCCD to E
* TH gets a divider of its own with a fifth of the resistance, so that QD's
* base falls to the high-gain tap within about 0.6 ns of GS falling.
XRL VCCD TL VSS rppd w=4u
+ l=2.24u            $ 163 ohm, k = 0.0016: -25.5 dBm at RFOUT in low gain
XRA TL E VSS rppd w=0.5u
+ l=194u             $ 99.8 kohm, 7.6 uA at tt
* The high tap sits 1.5 dB under slow_hot's output P1dB, the lowest of the
* corners, so that the chain trips before it compresses there.
XRH VCCD TH VSS rppd w=0.5u
+ l=7.03u            $ 3.75 kohm, k = 0.187: -2 dBm at RFOUT in high gain
XRB TH E VSS rppd w=0.5u
+ l=31.34u           $ 16.3 kohm, 20 kohm in all, 38 uA at tt

* threshold select
XMSL BIAS GSB TL VCC sg13_lv_pmos
+ w=2u               $ carries only QD's base current
+ l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
XMSH BIAS GS TH VCC sg13_lv_pmos
+ w=2u               $ as MSL
+ l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
XMGN GSB GS VSS VSS sg13_lv_nmos
+ w=0.3u             $ narrow, to leak little with GS low
+ l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
XMGP GSB GS VCC VCC sg13_lv_pmos
+ w=0.5u             $ narrow, to leak little with GS high
+ l=0.5u             $ leaks a tenth of a 0.13 um device
+ ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u

* bias
XRBN VCCD VBN VSS rppd w=0.5u
+ l=65.9u            $ 34 kohm, 20 uA into MBN
XMBN VBN VBN VSS VSS sg13_lv_nmos
+ w=2u l=1u          $ long, so MT copies it closely
+ ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u

* second and third stages
* MP6 and MP7 compare CD with CR without a tail, and MN8 returns MP7's
* current to O6. MP9 and MN9 copy MP7 and MN8, so O9 turns where O6 sits when
* CD equals CR, and the output inverter's own threshold hardly moves the trip.
XMP6 O6 CD VCCD VCCD sg13_lv_pmos
+ w=4.5u             $ 20 uA at CR's VSG, fast enough for 2 ns steps
+ l=0.25u ng=1 ad=1.53e-12 as=1.53e-12 pd=9.68u ps=9.68u
XMP7 N7 CR VCCD VCCD sg13_lv_pmos
+ w=4.5u l=0.25u     $ as MP6
+ ng=1 ad=1.53e-12 as=1.53e-12 pd=9.68u ps=9.68u
XMN7 N7 N7 VSS VSS sg13_lv_nmos
+ w=1.5u l=0.5u      $ carries MP7's current
+ ng=1 ad=0.51e-12 as=0.51e-12 pd=3.68u ps=3.68u
XMN8 O6 N7 VSS VSS sg13_lv_nmos
+ w=1.5u l=0.5u      $ as MN7
+ ng=1 ad=0.51e-12 as=0.51e-12 pd=3.68u ps=3.68u
XMP9 O9 CR VCC VCC sg13_lv_pmos
+ w=3.2u             $ sits on VCC, about 30 mV above VCCD, so narrower than MP7
+ l=0.25u ng=1 ad=1.088e-12 as=1.088e-12 pd=7.08u ps=7.08u
XMN9 O9 O6 SC VSS sg13_lv_nmos
+ w=1.5u l=0.5u      $ as MN8
+ ng=1 ad=0.51e-12 as=0.51e-12 pd=3.68u ps=3.68u
* MF opens with VCCD, so MN9 no longer leaks from VCC while powered down.
XMF SC VCCD VSS VSS sg13_hv_nmos
+ w=80u              $ 1.5 mV drop at 14 uA, slow_hot, so MN9 still copies MN8
+ l=0.45u            $ thick oxide, below 1 nA off under MN9
+ ng=8 ad=15.2e-12 as=17.7e-12 pd=83.04u ps=96.84u

* output
* While PD is high, MPO holds O6 low and MP9, its gate at the collapsed CR,
* holds O9 at VCC, so SAT is low. MPO lets go of O6 about 10 ns after the
* wake edge, once the pair and the chain's supply have settled.
XRPD PD PDD VSS rppd w=0.5u
+ l=67.8u            $ 35 kohm
XCPD VSS PDD cap_cmim
+ w=14u l=14u        $ 290 fF, 10 ns with RPD, bottom plate on PDD
XMPO O6 PDD VSS VSS sg13_lv_nmos
+ w=2u               $ outruns MP6 while PDD falls
+ l=0.13u ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
XMQ1 SAT O9 VCC VCC sg13_lv_pmos
+ w=2u
+ l=0.5u             $ long, 3 nA off at 125 C, ff, against 26 nA at 0.13 um
+ ng=1 ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
XMQ2 SAT O9 VSS VSS sg13_lv_nmos
+ w=0.3u             $ weak as MQ1, so the threshold stays near 0.6 V
+ l=0.13u ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u

.ends lna_detect
