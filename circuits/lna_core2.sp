* rostra-lna two-channel active core

* The single channel's core twice, one for each receive channel, drawn as one
* cell so that both see the same orientation and surroundings. Ports carry
* the stage's number first and the channel's after the underscore: C3_2 is
* stage 3's collector in channel 2. Each channel keeps its own master mirror,
* reference, power-down and fast-charge switches, so that a frame can wake
* one channel while the other's bias stays off.
.include lna_core.sp

.subckt lna_core2
+ C1_1 B1_1 E1_1 C2_1 B2_1 E2_1 C3_1 B3_1 E3_1 C4_1 B4_1 E4_1 F1_1 F2_1 F3_1 F4_1
+ C1_2 B1_2 E1_2 C2_2 B2_2 E2_2 C3_2 B3_2 E3_2 C4_2 B4_2 E4_2 F1_2 F2_2 F3_2 F4_2
+ VCC VSS IREF_1 PD_1 FC_1 IREF_2 PD_2 FC_2
XCORE1 C1_1 B1_1 E1_1 C2_1 B2_1 E2_1 C3_1 B3_1 E3_1 C4_1 B4_1 E4_1 F1_1 F2_1 F3_1 F4_1
+ VCC VSS IREF_1 PD_1 FC_1 lna_core
XCORE2 C1_2 B1_2 E1_2 C2_2 B2_2 E2_2 C3_2 B3_2 E3_2 C4_2 B4_2 E4_2 F1_2 F2_2 F3_2 F4_2
+ VCC VSS IREF_2 PD_2 FC_2 lna_core
.ends lna_core2
