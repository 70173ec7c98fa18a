* rostra-lna two-channel top level

* Decks include coil.sp, rostra_lna.sp (for lna_chain and its sections) and
* this file. lna_core2, lna_filter, lna_step and lna_detect come from their
* own files, which the sign-off flow supplies as cells.

* Each channel keeps its own reference, master mirror and PD, FC and GS
* pins. PD pulls a master node to VSS, so one node shared by both channels
* would let either channel's PD take the other's bias, and a frame could not
* wake one channel alone.
.subckt rostra_lna_rx2 RFIN1 RFOUT1 RFIN2 RFOUT2 VCC VSS IREF1 IREF2 PD1 PD2 FC1 FC2 GS1 GS2
+ SAT1 SAT2 params: ladder=0

* both active cores, drawn as one cell
XCORE
+ C1_1 B1_1 E1_1 C2_1 B2_1 E2_1 C3_1 B3_1 E3_1 C4_1 B4_1 E4_1 F1_1 F2_1 F3_1 F4_1
+ C1_2 B1_2 E1_2 C2_2 B2_2 E2_2 C3_2 B3_2 E3_2 C4_2 B4_2 E4_2 F1_2 F2_2 F3_2 F4_2
+ VCC VSS IREF1 PD1 FC1 IREF2 PD2 FC2 lna_core2

* channel 1
XCH1 RFIN1 RFOUT1
+ C1_1 B1_1 E1_1 C2_1 B2_1 E2_1 C3_1 B3_1 E3_1 C4_1 B4_1 E4_1 F1_1 F2_1 F3_1 F4_1
+ VCC VSS GS1 PD1 SAT1 lna_chain ladder={ladder}

* channel 2
XCH2 RFIN2 RFOUT2
+ C1_2 B1_2 E1_2 C2_2 B2_2 E2_2 C3_2 B3_2 E3_2 C4_2 B4_2 E4_2 F1_2 F2_2 F3_2 F4_2
+ VCC VSS GS2 PD2 SAT2 lna_chain ladder={ladder}

.ends rostra_lna_rx2
