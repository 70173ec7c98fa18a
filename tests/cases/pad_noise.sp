Resistive T pad 20 100 30 ohm, noise between 50 ohm terminations
* Run at 290 K with noiseless terminations, so inoise holds the pad's own noise only
.temp 16.85
V1 source 0 dc 0 ac 1
RS source in 50 noisy=0
R1 in mid 20
R2 mid 0 100
R3 mid out 30
RL out 0 50 noisy=0

.control
noise v(out) V1 lin 3 78e9 80e9
setplot noise1
let inoise = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise
.endc
.end
