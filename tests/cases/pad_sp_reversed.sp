Resistive T pad reversed 30 100 20 ohm, S parameters
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in mid 30
R2 mid 0 100
R3 mid out 20

.control
sp lin 150 1e9 150e9
let Rbase = 50
wrs2p pad_reversed.s2p
.endc
.end
