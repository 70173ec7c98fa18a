Resistive T pads for the cascade model, driven from each port in turn
.param forward=1

* first pad, 20 100 30 ohm
VFfirst e1first 0 dc 0 ac {forward}
RFfirst e1first p1first 50
R1first p1first mfirst 20
R2first mfirst 0 100
R3first mfirst p2first 30
RRfirst e2first p2first 50
VRfirst e2first 0 dc 0 ac {1 - forward}

* second pad, 10 50 40 ohm
VFsecond e1second 0 dc 0 ac {forward}
RFsecond e1second p1second 50
R1second p1second msecond 10
R2second msecond 0 50
R3second msecond p2second 40
RRsecond e2second p2second 50
VRsecond e2second 0 dc 0 ac {1 - forward}

* swapped pad, 30 100 20 ohm
VFswapped e1swapped 0 dc 0 ac {forward}
RFswapped e1swapped p1swapped 50
R1swapped p1swapped mswapped 30
R2swapped mswapped 0 100
R3swapped mswapped p2swapped 20
RRswapped e2swapped p2swapped 50
VRswapped e2swapped 0 dc 0 ac {1 - forward}

* one-way section: 100 ohm in, 0.01 S into 200 ohm out, nothing back
VFamplifier e1amplifier 0 dc 0 ac {forward}
RFamplifier e1amplifier p1amplifier 50
RIamplifier p1amplifier 0 100
GAamplifier p2amplifier 0 p1amplifier 0 0.01
ROamplifier p2amplifier 0 200
RRamplifier e2amplifier p2amplifier 50
VRamplifier e2amplifier 0 dc 0 ac {1 - forward}

.control
set wr_singlescale
set wr_vecnames

* port 1 driven
ac lin 121 50e9 110e9
let first_v1_re = real(v(p1first))
let first_v1_im = imag(v(p1first))
let first_v2_re = real(v(p2first))
let first_v2_im = imag(v(p2first))
let second_v1_re = real(v(p1second))
let second_v1_im = imag(v(p1second))
let second_v2_re = real(v(p2second))
let second_v2_im = imag(v(p2second))
let swapped_v1_re = real(v(p1swapped))
let swapped_v1_im = imag(v(p1swapped))
let swapped_v2_re = real(v(p2swapped))
let swapped_v2_im = imag(v(p2swapped))
let amplifier_v1_re = real(v(p1amplifier))
let amplifier_v1_im = imag(v(p1amplifier))
let amplifier_v2_re = real(v(p2amplifier))
let amplifier_v2_im = imag(v(p2amplifier))
wrdata ac_forward.txt first_v1_re first_v1_im first_v2_re first_v2_im second_v1_re second_v1_im second_v2_re second_v2_im swapped_v1_re swapped_v1_im swapped_v2_re swapped_v2_im amplifier_v1_re amplifier_v1_im amplifier_v2_re amplifier_v2_im

* port 2 driven
alterparam forward=0
reset
ac lin 121 50e9 110e9
let first_v1_re = real(v(p1first))
let first_v1_im = imag(v(p1first))
let first_v2_re = real(v(p2first))
let first_v2_im = imag(v(p2first))
let second_v1_re = real(v(p1second))
let second_v1_im = imag(v(p1second))
let second_v2_re = real(v(p2second))
let second_v2_im = imag(v(p2second))
let swapped_v1_re = real(v(p1swapped))
let swapped_v1_im = imag(v(p1swapped))
let swapped_v2_re = real(v(p2swapped))
let swapped_v2_im = imag(v(p2swapped))
let amplifier_v1_re = real(v(p1amplifier))
let amplifier_v1_im = imag(v(p1amplifier))
let amplifier_v2_re = real(v(p2amplifier))
let amplifier_v2_im = imag(v(p2amplifier))
wrdata ac_reverse.txt first_v1_re first_v1_im first_v2_re first_v2_im second_v1_re second_v1_im second_v2_re second_v2_im swapped_v1_re swapped_v1_im swapped_v2_re swapped_v2_im amplifier_v1_re amplifier_v1_im amplifier_v2_re amplifier_v2_im
.endc
.end
