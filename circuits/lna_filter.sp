* rostra-lna interstage resonator

* TOP --RS-- LA, coil LF (outside, lumped) from LA to LB, CF || RP from LB to VSS.
* CF with an 83.7 pH coil resonates at 55 GHz. RS is a few ohms of rsil
* because the notch depth is lost almost whole at 100 ohm.
.subckt lna_filter TOP LA LB VSS
XRS TOP LA VSS rsil w=4u l=0.5u
XCF LB VSS cap_cmim w=8.1u l=8.1u
XRP LB VSS VSS rppd w=1u l=3.6u
.ends lna_filter
