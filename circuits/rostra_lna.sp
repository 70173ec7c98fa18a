* rostra-lna top level

* Decks include coil.sp and this file. lna_core, lna_filter, lna_step and
* lna_detect come from their own files, which the sign-off flow supplies as
* cells.

* cap_cmim with its plate and feed parasitics
* The kit's cap_cmim has none. The series inductance of cap_rfcmim with 2 um
* feeds at 79 GHz is about 8.8 pH + 0.45 pH per um of side, and its feed
* resistance about 0.5 ohm, estimated from the kit's own formulas. Both stand
* here as explicit parasitics.
.subckt lna_mim PLUS MINUS params: side=7
LPLATE PLUS FEED {(8.772 + 0.44646*side)*1p}
RFEED FEED TOP 0.5
XC TOP MINUS cap_cmim w={side*1u} l={side*1u}
.ends lna_mim

* input section
* DC block into the first stage's shunt coil, which with CIN forms the
* high-pass input match. The shunt coil LESD is the pad's ESD path to VSS
* and a third element of that match at 79 GHz.
.subckt lna_input RFIN IN VSS params: ladder=0
XLESD RFIN VSS coil l=800p ladder={ladder}   $ loss at 79 GHz costs 0.04 dB of S21, and LB1 and stage 1 stay as they were
XCIN RFIN IN lna_mim side=10                 $ 150 fF, down from 270 fF to restore the noise match across LESD
* pad and feed line, estimate
CWPAD RFIN VSS 8f
.ends lna_input

* one stage between two interstage nodes
* IN is the base-side node. LB runs from IN to the bias feed F, whose bypass
* cap is the coil's RF ground. The stabilising pair (rppd across cap_cmim)
* sits in series with the base. OUT is the far side of the coupling cap and
* is the next stage's IN. The collector coil returns to the stage's own
* decoupled node D, fed from VCC through RD.
.subckt lna_stage IN OUT B E C F VCC VSS params: ladder=0 lb=80p rstl=1 cstw=8 le=10p lc=80p csw=6
XLB IN F coil l={lb} ladder={ladder}
XRST IN B VSS rppd w=2u l={rstl*1u}
XCST IN B lna_mim side={cstw}
XLE E VSS coil l={le} ladder={ladder}
XLC C D coil l={lc} ladder={ladder}
XCS C OUT lna_mim side={csw}

* supply decoupling
* RD damps the resonance of the supply feed with the decoupling caps and
* breaks the path that the stages would otherwise share at RF. It drops
* about 48 mV at 4.8 mA (66 mV at slow_hot), which leaves VCE above 1.0 V
* at 1.14 V.
XRD VCC D VSS rsil w=10u l=13u
* Eight small plates keep the plate inductance low, so the decoupling is
* series-resonant near 85 GHz like the bias bypass.
XCDa D VSS lna_mim side=12.7
XCDb D VSS lna_mim side=12.7
XCDc D VSS lna_mim side=12.7
XCDd D VSS lna_mim side=12.7
XCDe D VSS lna_mim side=12.7
XCDf D VSS lna_mim side=12.7
XCDg D VSS lna_mim side=12.7
XCDh D VSS lna_mim side=12.7

.ends lna_stage

* stage values
* rstl is the rppd length in um at w = 2 um (R = 35 + 128 l ohm), cstw and
* csw the cap_cmim side in um (1.5 fF/um2).
.subckt lna_stage1 IN OUT B E C F VCC VSS params: ladder=0
XS IN OUT B E C FL VCC VSS lna_stage ladder={ladder}
+ lb=115p      $ input shunt coil, high-pass match with CIN
+ rstl=1       $ 163 ohm stabilising rppd
+ cstw=10.9    $ 180 fF across it, open above the band
+ le=30.9p     $ large emitter coil for the noise match
+ lc=250p      $ collector coil, tunes Q1's output into stage 2
+ csw=6.3      $ 60 fF coupling cap
* Damp the shunt coil's return with about 1.25 ohm. Below 20 GHz both ports
* of the stage reflect almost fully with the ladder coil, and this keeps
* the stage's own |Delta| near 0.95.
XRL FL F VSS rsil w=10u l=0.5u
.ends lna_stage1

.subckt lna_stage2 IN OUT B E C F VCC VSS params: ladder=0
XS IN OUT B E C F VCC VSS lna_stage ladder={ladder}
+ lb=126p      $ input shunt coil
+ rstl=2.95    $ 413 ohm stabilising rppd
+ cstw=5       $ 38 fF across it
+ le=50p       $ degeneration for the input P1dB, less than 80p to keep the gain at slow_hot
+ lc=174p      $ collector coil
+ csw=17.1     $ 440 fF coupling cap
.ends lna_stage2

* Stage 3's collector coil and coupling cap are chosen so that N4 is a high
* impedance at 55 GHz. A series resonance of LC3 with CS3 there would notch
* the chain without the resonator and leave the branch idle.
.subckt lna_stage3 IN OUT B E C F VCC VSS params: ladder=0
XS IN OUT B E C F VCC VSS lna_stage ladder={ladder}
+ lb=88p       $ input shunt coil
+ rstl=0.3     $ 73 ohm, pair almost shorted for gain
+ cstw=30      $ 1.35 pF across it
+ le=18p       $ emitter coil, holds the stage's own k above 1 at fast_cold
+ lc=63p       $ collector coil, N4 high at 55 GHz
+ csw=22.7     $ 780 fF, CS3 with LC3 resonant near 20 GHz
.ends lna_stage3

.subckt lna_stage4 IN OUT B E C F VCC VSS params: ladder=0
XS IN OUT B E C FL VCC VSS lna_stage ladder={ladder}
+ lb=47p       $ input shunt coil behind CR
+ rstl=0.3     $ 73 ohm, pair almost shorted for gain
+ cstw=30      $ 1.35 pF across it
+ le=18.7p     $ emitter coil for stability at fast_cold
+ lc=97p       $ collector coil
+ csw=3.8      $ 22 fF coupling cap into the output match
* shunt coil return damped as in stage 1
XRL FL F VSS rsil w=10u l=0.5u
.ends lna_stage4

* resonator branch
* RS, then the coil LF, then CF with RP across it, from TOP to VSS
.subckt lna_branch TOP VSS params: ladder=0
XF TOP LA LB VSS lna_filter
XLF LA LBP coil l=194p ladder={ladder}
* CF's own plate and feed inductance, estimate
LCFP LBP LB 11.2p
.ends lna_branch

* series cap into the fourth stage
.subckt lna_coupler IN OUT VSS
XCR IN OUT lna_mim side=5.1
* node N4 wiring, estimate
CWR IN VSS 3f
.ends lna_coupler

* resonator section
* The branch hangs between the third stage's coupling cap and a second
* series cap CR, so that RP carries no bias current.
.subckt lna_resonator IN OUT VSS params: ladder=0
XB IN VSS lna_branch ladder={ladder}
XC IN OUT VSS lna_coupler
.ends lna_resonator

* gain step
* The switches shunt N2, N3 and N4 to VSS while GS is high. N2 and N3 sit at
* one VBE through their shunt coils, so their switches hang behind DC-block
* caps. Each cap with its plate inductance is series-resonant near 50 GHz,
* so a closed switch also holds the 55 GHz gain down.
.subckt lna_gain_step N2 N3 N4 GS VSS
XSW D2 D3 N4 GS VSS lna_step
XCG2 N2 D2 lna_mim side=20    $ 600 fF
XCG3 N3 D3 lna_mim side=20    $ 600 fF
* switch feeds, estimate
CWD2 D2 VSS 2f
CWD3 D3 VSS 2f
CWD4 N4 VSS 2f
.ends lna_gain_step

* output section
* LO's cold end is grounded by cap_cmim with an rppd across, which damps S22
* below the band and keeps |Delta| clear of 1 at a few GHz.
.subckt lna_output IN RFOUT VSS params: ladder=0
XLO IN CO coil l=250p ladder={ladder}
XCO CO VSS lna_mim side=26
XRO CO VSS VSS rppd w=4u l=0.5u
XLOS IN RFOUT coil l=5p ladder={ladder}
* pad, estimate
CWPAD RFOUT VSS 8f
.ends lna_output

* one receive chain: every section but the active core
* The core's nodes are ports, so that the single channel takes the drawn
* lna_core and the two-channel IP the drawn lna_core2, around the same chain.
.subckt lna_chain RFIN RFOUT C1 B1 E1 C2 B2 E2 C3 B3 E3 C4 B4 E4 F1 F2 F3 F4 VCC VSS GS PD SAT
+ params: ladder=0
XIN RFIN N1 VSS lna_input ladder={ladder}
XS1 N1 N2 B1 E1 C1 F1 VCC VSS lna_stage1 ladder={ladder}
XS2 N2 N3 B2 E2 C2 F2 VCC VSS lna_stage2 ladder={ladder}
XS3 N3 N4 B3 E3 C3 F3 VCC VSS lna_stage3 ladder={ladder}
XR N4 N4B VSS lna_resonator ladder={ladder}
XS4 N4B N5 B4 E4 C4 F4 VCC VSS lna_stage4 ladder={ladder}
XOUT N5 RFOUT VSS lna_output ladder={ladder}
XGS N2 N3 N4 GS VSS lna_gain_step
XDET RFOUT GS PD SAT VCC VSS lna_detect
* bias feed wiring from the core to each shunt coil, estimate
CWF1 F1 VSS 5f
CWF2 F2 VSS 5f
CWF3 F3 VSS 5f
CWF4 F4 VSS 5f
* detector feeds, estimate: RF tap 20 um beside the output pad, GS and PD
* 150 um from the core and the gain-step switches, SAT 200 um to the edge
CWDRF RFOUT VSS 2f
CWDGS GS VSS 3f
CWDPD PD VSS 3f
CWDSAT SAT VSS 4f
.ends lna_chain

.subckt rostra_lna RFIN RFOUT VCC VSS IREF PD FC GS SAT params: ladder=0
XCORE C1 B1 E1 C2 B2 E2 C3 B3 E3 C4 B4 E4 F1 F2 F3 F4 VCC VSS IREF PD FC lna_core
XCH RFIN RFOUT C1 B1 E1 C2 B2 E2 C3 B3 E3 C4 B4 E4 F1 F2 F3 F4 VCC VSS GS PD SAT lna_chain ladder={ladder}
.ends rostra_lna
