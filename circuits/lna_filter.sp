* rostra-lna interstage resonator

* TOP --RS-- LA, coil LF (outside, lumped) from LA to LB, CF || RP from LB to VSS.
* CF with LF and its plate inductance puts the branch's least |Z2| near
* 52 GHz, about 14 ohm with RS at 4.5 ohm, against some 80 ohm at N4 without
* the branch at 55 GHz. In the band the branch is inductive, near 59 ohm at
* 79 GHz. A larger RS lets more of the 55 GHz gain through.
.subckt lna_filter TOP LA LB VSS
XRS TOP LA VSS rsil w=4u l=1.3u
XCF LB VSS cap_cmim w=5.45u l=5.45u
XRP LB VSS VSS rppd w=1u l=6.3u
.ends lna_filter
