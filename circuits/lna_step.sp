* rostra-lna gain-step switches

* Three NMOS shunts to VSS, closed while GS is high. D2 and D3 reach the
* bias-carrying nodes N2 and N3 through DC-block caps at the top level, and
* D4 sits on N4, which carries no DC. Junction areas and perimeters are those
* of the PCells' source and drain strips.
.subckt lna_step D2 D3 D4 GS VSS

* N2 switch, small: with its off capacitance it also tunes N2
XM2 D2 G2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52u ps=14.12u

* N3 switch carries most of the step
* N4's switch is kept small because a shunt there also loads the resonator
* branch at 55 GHz and takes the low-gain rejection with it.
XM3 D3 G3 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08e-12 as=7.28e-12 pd=35.04u ps=43.64u
XM4 D4 G4 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28e-12 as=3.18e-12 pd=13.52u ps=20.12u

* gate resistors, 5.2 kohm each
* Each gate floats at RF behind its own resistor, so the off switches see
* Cgd and Cgs in series and the three nodes share no RF path on GS.
XRG2 GS G2 VSS rppd w=0.5u l=10u
XRG3 GS G3 VSS rppd w=0.5u l=10u
XRG4 GS G4 VSS rppd w=0.5u l=10u

* bleed resistors, 5.2 kohm each
* Hold D2 and D3 at VSS while the switches are open, so closing them moves
* no charge through the DC-block caps into the bias feeds.
XRB2 D2 VSS VSS rppd w=0.5u l=10u
XRB3 D3 VSS VSS rppd w=0.5u l=10u

.ends lna_step
