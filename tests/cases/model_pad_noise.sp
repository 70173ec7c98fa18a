Resistive T pad 20 100 30 ohm, noise from six source impedances
* Run at 290 K with a noiseless source and load, so F = 1 / Ga
.temp 16.85
VN s 0 dc 0 ac 1
RN s r 50 noisy=0
LN r l 1e-12
CN l in 1e-9
R1 in mid 20
R2 mid 0 100
R3 mid out 30
RL out 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames

* source 0: 50 ohm, 1e-12 H, 1e-09 F in series
alter RN = 50.0
alter LN = 1e-12
alter CN = 1e-09
noise v(out) VN lin 121 50e9 110e9
setplot previous
let inoise = inoise_spectrum
wrdata noise_first_z0.txt inoise
destroy all

* source 1: 15 ohm, 1e-12 H, 1e-09 F in series
alter RN = 15.0
alter LN = 1e-12
alter CN = 1e-09
noise v(out) VN lin 121 50e9 110e9
setplot previous
let inoise = inoise_spectrum
wrdata noise_first_z1.txt inoise
destroy all

* source 2: 150 ohm, 1e-12 H, 1e-09 F in series
alter RN = 150.0
alter LN = 1e-12
alter CN = 1e-09
noise v(out) VN lin 121 50e9 110e9
setplot previous
let inoise = inoise_spectrum
wrdata noise_first_z2.txt inoise
destroy all

* source 3: 50 ohm, 1e-10 H, 1e-09 F in series
alter RN = 50.0
alter LN = 1e-10
alter CN = 1e-09
noise v(out) VN lin 121 50e9 110e9
setplot previous
let inoise = inoise_spectrum
wrdata noise_first_z3.txt inoise
destroy all

* source 4: 30 ohm, 1e-12 H, 4e-14 F in series
alter RN = 30.0
alter LN = 1e-12
alter CN = 4e-14
noise v(out) VN lin 121 50e9 110e9
setplot previous
let inoise = inoise_spectrum
wrdata noise_first_z4.txt inoise
destroy all

* source 5: 100 ohm, 6e-11 H, 1e-09 F in series
alter RN = 100.0
alter LN = 6e-11
alter CN = 1e-09
noise v(out) VN lin 121 50e9 110e9
setplot previous
let inoise = inoise_spectrum
wrdata noise_first_z5.txt inoise
destroy all
.endc
.end
