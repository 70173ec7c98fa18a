* rostra-lna top level


* input section: DC block into the first stage's shunt coil
.subckt lna_input RFIN IN VSS params: ladder=0
XCIN RFIN A cap_cmim w=11.08u l=11.08u
XLSER A IN coil l=5e-12 ladder={ladder}
* pad and feed line, estimate
CWPAD RFIN VSS 8f
.ends lna_input

* one stage section between two interstage nodes
* IN: base-side node, shunt coil LB to the bias feed F (RF ground at CBk)
* stabilising pair rppd || cap_cmim in series with the base
* OUT: far side of the series coupling cap, the next stage's IN
.subckt lna_stage IN OUT B E C F VCC VSS params: ladder=0 lb=80p rstl=1u cstw=8u le=10p lc=80p csw=6u
XLB IN F coil l={lb} ladder={ladder}
XRST IN B VSS rppd w=2u l={rstl*1u}
XCST IN B cap_cmim w={cstw*1u} l={cstw*1u}
XLE E VSS coil l={le} ladder={ladder}
XLC C VCC coil l={lc} ladder={ladder}
XCS C OUT cap_cmim w={csw*1u} l={csw*1u}
* base, emitter and collector wiring of four units, estimate
CWB B VSS 4f
CWE E VSS 3f
CWC C VSS 5f
.ends lna_stage

* resonator branch to VSS between the third stage's coupling cap and a second
* series cap, so that RP carries no bias current
.subckt lna_resonator IN OUT VSS params: ladder=0
XF IN LA LB VSS lna_filter
XLF LA LB coil l=83.7p ladder={ladder}
XCR IN OUT cap_cmim w=8.638u l=8.638u
CWR IN VSS 3f
.ends lna_resonator

* output section: shunt coil behind the last coupling cap, its cold end
* grounded by cap_cmim with an rppd across, which damps S22 below the band
.subckt lna_output IN RFOUT VSS params: ladder=0
XLO IN CO coil l=1.894e-10 ladder={ladder}
XCO CO VSS cap_cmim w=26u l=26u
XRO CO VSS VSS rppd w=4u l=0.5u
XLOS IN RFOUT coil l=1.718e-11 ladder={ladder}
CWPAD RFOUT VSS 8f
.ends lna_output

* stage sections with their values, which the benches can cut apart
.subckt lna_stage1 IN OUT B E C F VCC VSS params: ladder=0
XS IN OUT B E C F VCC VSS lna_stage ladder={ladder} lb=1.012e-10 rstl=0.6867 cstw=12.31 le=1.969e-11 lc=1.914e-10 csw=7.237
.ends lna_stage1

.subckt lna_stage2 IN OUT B E C F VCC VSS params: ladder=0
XS IN OUT B E C F VCC VSS lna_stage ladder={ladder} lb=1.91e-10 rstl=1.137 cstw=5.538 le=5.803e-12 lc=1.861e-10 csw=10.98
.ends lna_stage2

.subckt lna_stage3 IN OUT B E C F VCC VSS params: ladder=0
XS IN OUT B E C F VCC VSS lna_stage ladder={ladder} lb=1.581e-10 rstl=0.3 cstw=30 le=5e-12 lc=3.418e-11 csw=9.109
.ends lna_stage3

.subckt lna_stage4 IN OUT B E C F VCC VSS params: ladder=0
XS IN OUT B E C F VCC VSS lna_stage ladder={ladder} lb=2.064e-11 rstl=0.3 cstw=23.02 le=7.611e-12 lc=1.006e-10 csw=6.551
.ends lna_stage4

.subckt rostra_lna RFIN RFOUT VCC VSS IREF PD FC params: ladder=0
XCORE C1 B1 E1 C2 B2 E2 C3 B3 E3 C4 B4 E4 F1 F2 F3 F4 VCC VSS IREF PD FC lna_core
XIN RFIN N1 VSS lna_input ladder={ladder}
XS1 N1 N2 B1 E1 C1 F1 VCC VSS lna_stage1 ladder={ladder}
XS2 N2 N3 B2 E2 C2 F2 VCC VSS lna_stage2 ladder={ladder}
XS3 N3 N4 B3 E3 C3 F3 VCC VSS lna_stage3 ladder={ladder}
XR N4 N4B VSS lna_resonator ladder={ladder}
XS4 N4B N5 B4 E4 C4 F4 VCC VSS lna_stage4 ladder={ladder}
XOUT N5 RFOUT VSS lna_output ladder={ladder}
* bias feed and supply wiring, estimate
CWF1 F1 VSS 5f
CWF2 F2 VSS 5f
CWF3 F3 VSS 5f
CWF4 F4 VSS 5f
.ends rostra_lna
