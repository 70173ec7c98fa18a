rostra-lna two channels, gain and phase match at 79 GHz

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp
.include $ROOT/circuits/rostra_lna_rx2.sp

* one supply pin for both channels through one bond wire
VCC vsup 0 {vdd}
LSUP vsup vfeed 1n
RSUP vfeed vcc 0.3

* each channel's own reference, both awake in high gain
IREF1 0 iref1 2.4m
IREF2 0 iref2 2.4m
VLOW low 0 0

* four 50 ohm ports, DC-blocked
V1 p1s 0 dc 0 ac 1 portnum 1 z0 50
V2 p2s 0 dc 0 ac 0 portnum 2 z0 50
V3 p3s 0 dc 0 ac 0 portnum 3 z0 50
V4 p4s 0 dc 0 ac 0 portnum 4 z0 50
CB1 p1s rfin1 1n
CB2 p2s rfout1 1n
CB3 p3s rfin2 1n
CB4 p4s rfout2 1n
* CIN leaves each input node with no DC path of its own
RH1 rfin1 0 1G
RH2 rfin2 0 1G

XDUT rfin1 rfout1 rfin2 rfout2 vcc 0 iref1 iref2 low low low low low low sat1 sat2 rostra_lna_rx2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 3 78e9 80e9
wrdata match.txt s_2_1 s_4_3
.endc
.end
