* rostra-lna interstage resonator

* TOP --RS-- LA, coil LF (outside, lumped) from LA to LB, CF || RP from LB to VSS.
* RS is 224 ohm of rppd, chosen from a sweep of the whole chain. In-band gain
* and rejection at 55 GHz both rise with RS up to about 200 ohm and change
* little beyond, because the high-pass interstages carry the rejection.
.subckt lna_filter TOP LA LB VSS
XRS TOP LA VSS rppd w=1u l=0.6u
XCF LB VSS cap_cmim w=8.1u l=8.1u
XRP LB VSS VSS rppd w=1u l=3.6u
.ends lna_filter
