* rostra-lna interstage resonator

* TOP --RS-- LA, coil LF (outside, lumped) from LA to LB, CF || RP from LB to VSS.
* CF with LF and its plate inductance puts the branch's least |Z2| near
* 52 GHz, and RS keeps it at a few ohm there. Larger RS lets the 55 GHz gain
* through, because N4 itself is only a few tens of ohm.
.subckt lna_filter TOP LA LB VSS
XRS TOP LA VSS rsil w=4u l=1.3u
XCF LB VSS cap_cmim w=5.45u l=5.45u
XRP LB VSS VSS rppd w=1u l=6.3u
.ends lna_filter
