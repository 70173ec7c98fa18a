* rostra-lna interstage resonator

* TOP --RS-- LA, coil LF (outside, lumped) from LA to LB, CF || RP from LB to VSS.
* RS is 58 ohm of rsil, chosen from a sweep of the whole chain: with the
* branch resonant near 50 GHz, rejection at 55 GHz and in-band gain both
* rise from RS = 3 ohm up to about 60 ohm, and change little beyond.
.subckt lna_filter TOP LA LB VSS
XRS TOP LA VSS rsil w=4u l=32u
XCF LB VSS cap_cmim w=8.1u l=8.1u
XRP LB VSS VSS rppd w=1u l=3.6u
.ends lna_filter
