* rostra-lna gain-step switches

* Three NMOS shunts to VSS, closed while GS is high, the one at D2 a stack
* of two. D2 and D3 reach the
* bias-carrying nodes N2 and N3 through DC-block caps at the top level, and
* D4 sits on N4, which carries no DC. Junction areas and perimeters are those
* of the PCells' source and drain strips.
.subckt lna_step D2 D3 D4 GS VSS

* N2 switch, small: with its off capacitance it also tunes N2
* It is a stack of two, because D2 swings about 3 V peak to peak under
* +10 dBm at RFIN, and one device would take all of it across drain-source
* when open and across its gate when closed. Two devices in series have more
* on-resistance than the single 8 um switch, and with 8 and 32 um the step
* fell from 16.1 to 15.4 dB at slow_hot, where a tenth of the mismatch
* samples fell below 15 dB. With 10 and 48 um the step is 16.3 dB at
* slow_hot. A wider stack buys more step for less low-gain noise figure and
* rejection: 12 and 32 um give 16.5 dB of step, but the low-gain noise
* figure reaches 14.1 dB at slow_hot and the low-gain rejection 9.0 dB at
* slow_cold, against 13.8 and 9.2 dB here (sp and noise benches, extracted).
XM2A D2 G2A M2 VSS sg13_lv_nmos w=10u l=0.13u ng=5 ad=2.2e-12 as=2.2e-12 pd=14.2u ps=14.2u
XM2B M2 G2B VSS VSS sg13_lv_nmos w=48u l=0.13u ng=12 ad=9.12e-12 as=10.32e-12 pd=52.56u ps=61.16u

* N3 switch carries most of the step
* N4's switch is kept small because a shunt there also loads the resonator
* branch at 55 GHz and takes the low-gain rejection with it.
XM3 D3 G3 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08e-12 as=7.28e-12 pd=35.04u ps=43.64u
XM4 D4 G4 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=13.52u ps=20.12u

* gate resistors, 5.2 kohm each
* Each gate floats at RF behind its own resistor, so the off switches see
* Cgd and Cgs in series and the three nodes share no RF path on GS.
XRG2A GS G2A VSS rppd w=0.5u l=10u
XRG2B GS G2B VSS rppd w=0.5u l=10u
XRG3 GS G3 VSS rppd w=0.5u l=10u
XRG4 GS G4 VSS rppd w=0.5u l=10u

* bleed resistors, 5.2 kohm each
* Hold D2, D3 and the stack's middle node M2 at VSS while the switches are
* open, so closing them moves no charge through the DC-block caps into the
* bias feeds.
XRB2 D2 VSS VSS rppd w=0.5u l=10u
XRB3 D3 VSS VSS rppd w=0.5u l=10u
XRM2 M2 VSS VSS rppd w=0.5u l=10u

.ends lna_step
