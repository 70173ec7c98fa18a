rostra-lna overload detector: trip and P1dB on one staircase at 79 GHz

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp

* source EMF of an available level in dBm, from 50 ohm
.func emf(dbm) {20*sqrt(1e-3*pwr(10, dbm/10))}

* staircase: first level and step in dB, each level held after a 0.1 ns ramp
.param first=-40
.param step=1
.param hold=2n
.param ramp=0.1n
.param t0=0.2n
.param gs=0
.param resp=-100

* supply through a bond wire
.param lsup=1n
VCC vsup 0 {vdd}
LSUP vsup vfeed {lsup}
RSUP vfeed vcc 0.3
IREF 0 iref 2.4m
VPD pd 0 0
VFC fc 0 0
VGS gs 0 {gs*vdd}

* envelope of the staircase, and of one level from no input for the response
VENV env 0 pwl(0 0 {t0} 0
+ {t0+ramp} {emf(first)} {t0+1*hold} {emf(first)} {t0+1*hold+ramp} {emf(first+1*step)}
+ {t0+2*hold} {emf(first+1*step)} {t0+2*hold+ramp} {emf(first+2*step)}
+ {t0+3*hold} {emf(first+2*step)} {t0+3*hold+ramp} {emf(first+3*step)}
+ {t0+4*hold} {emf(first+3*step)} {t0+4*hold+ramp} {emf(first+4*step)}
+ {t0+5*hold} {emf(first+4*step)} {t0+5*hold+ramp} {emf(first+5*step)}
+ {t0+6*hold} {emf(first+5*step)} {t0+6*hold+ramp} {emf(first+6*step)}
+ {t0+7*hold} {emf(first+6*step)} {t0+7*hold+ramp} {emf(first+7*step)}
+ {t0+8*hold} {emf(first+7*step)} {t0+8*hold+ramp} {emf(first+8*step)}
+ {t0+9*hold} {emf(first+8*step)} {t0+9*hold+ramp} {emf(first+9*step)}
+ {t0+10*hold} {emf(first+9*step)} {t0+10*hold+ramp} {emf(first+10*step)}
+ {t0+11*hold} {emf(first+10*step)} {t0+11*hold+ramp} {emf(first+11*step)}
+ {t0+12*hold} {emf(first+11*step)} {t0+12*hold+ramp} {emf(first+12*step)}
+ {t0+13*hold} {emf(first+12*step)} {t0+13*hold+ramp} {emf(first+13*step)}
+ {t0+14*hold} {emf(first+13*step)} {t0+14*hold+ramp} {emf(first+14*step)}
+ {t0+15*hold} {emf(first+14*step)} {t0+15*hold+ramp} {emf(first+15*step)}
+ {t0+16*hold} {emf(first+15*step)} {t0+16*hold+ramp} {emf(first+16*step)}
+ {t0+17*hold} {emf(first+16*step)} {t0+17*hold+ramp} {emf(first+17*step)}
+ {t0+18*hold} {emf(first+17*step)} {t0+18*hold+ramp} {emf(first+18*step)})
VRESP respenv 0 pwl(0 0 1n 0 {1n+ramp} {emf(resp)})

* 79 GHz source through 50 ohm, with an AC unit for the gain that places the staircase
BSRC vtone 0 v = (v(env) + v(respenv)) * sin(2*pi*79e9*time)
VAC vsrc vtone dc 0 ac 1
RSRC vsrc rfin 50
XDUT rfin rfout vcc 0 iref pd fc gs sat rostra_lna
RLOAD rfout 0 50

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsrc rfout sat vcc

* Place the high-gain staircase from the chain's own gain at 79 GHz
* The output P1dB is 0 to +2.5 dBm over the corners, so the input P1dB is
* near 2 dBm less the small-signal gain. 19 levels run from 11 dB below that
* to 7 dB above, and the post checks that they reach from 9 dB below the
* measured P1dB to 3 dB above it.
ac lin 1 79e9 79e9
let gain_high = db(v(rfout) / 0.5)
let first_high = floor(-9 - gain_high)
print gain_high
print first_high
* Keep the numbers as variables, because vectors stay in their own plot
set first_high = $&first_high
alterparam first = $first_high
reset
tran 0.2p 38.2n 0 1p
wrdata detect_high.txt vsrc rfout sat vcc

* Find the 1 dB step on which SAT rose
meas tran sat_rise when v(sat)=0.6 rise=1
let rise_high = floor((sat_rise - 0.2e-9) / 2e-9)
let fine_high = $first_high + rise_high - 1.5
let response_level = $first_high + rise_high + 2
set response_level = $&response_level

* Step across it in quarters of a dB, 1 ns each, from 0.5 dB below
alterparam first = $&fine_high
alterparam step = 0.25
alterparam hold = 1e-9
reset
tran 0.2p 8.2n 0 1p
wrdata detect_high_fine.txt vsrc sat vcc

* Step from no input to 2 dB above the level on which SAT rose
* That level is 2 to 3 dB above the trip, so the response is at least that
* of a level 3 dB above it.
alterparam first = -200
alterparam resp = $response_level
reset
tran 0.2p 12n 0 1p
wrdata detect_response.txt vsrc sat vcc

* Place the low-gain staircase about the threshold at RFOUT, 9 dB each way
alterparam resp = -100
alterparam step = 1
alterparam hold = 2e-9
alterparam gs = 1
reset
ac lin 1 79e9 79e9
let gain_low = db(v(rfout) / 0.5)
let first_low = floor(-25.5 - gain_low - 9)
print gain_low
print first_low
set first_low = $&first_low
alterparam first = $first_low
reset
tran 0.2p 38.2n 0 1p
wrdata detect_low.txt vsrc rfout sat vcc

meas tran sat_rise_low when v(sat)=0.6 rise=1
let rise_low = floor((sat_rise_low - 0.2e-9) / 2e-9)
let fine_low = $first_low + rise_low - 1.5
alterparam first = $&fine_low
alterparam step = 0.25
alterparam hold = 1e-9
reset
tran 0.2p 8.2n 0 1p
wrdata detect_low_fine.txt vsrc sat vcc
.endc
.end
