rostra-lna overload detector alone, trip level in each gain mode

.include $ROOT/circuits/lna_detect.sp

* gain step: 0 high gain, 1 low gain
.param gs=0
* power-down: 0 awake, 1 powered down and the source off
.param pdn=0

* supply through a bond wire, detector awake
.param lsup=1n
VCC vsup 0 {vdd}
LSUP vsup vfeed {lsup}
RSUP vfeed vcc 0.3
VPD pd 0 {pdn*vdd}
VGS gs 0 {gs*vdd}

* peak EMF of the 79 GHz source, a staircase of 0.25 dB steps held 2 ns each
* The source and the load are the chain's 50 ohm, so the available power is
* the power into the load at RFOUT. Each staircase spans the threshold of its
* mode at every corner with at least 1 dB to spare, and starts with a 0.1 ns
* ramp. High gain runs from -3.5 to +1.5 dBm, low gain from -28.5 to -22.5 dBm.
VENVH envh 0 pwl(
+ 0.00n 0 0.20n 0 0.30n 0.4227 2.30n 0.4227 2.32n 0.43504 4.32n 0.43504 4.34n 0.44774 6.34n 0.44774
+ 6.36n 0.46082 8.36n 0.46082 8.38n 0.47427 10.38n 0.47427 10.40n 0.48812 12.40n 0.48812
+ 12.42n 0.50238 14.42n 0.50238 14.44n 0.51705 16.44n 0.51705 16.46n 0.53215 18.46n 0.53215
+ 18.48n 0.54768 20.48n 0.54768 20.50n 0.56368 22.50n 0.56368 22.52n 0.58014 24.52n 0.58014
+ 24.54n 0.59708 26.54n 0.59708 26.56n 0.61451 28.56n 0.61451 28.58n 0.63246 30.58n 0.63246
+ 30.60n 0.65092 32.60n 0.65092 32.62n 0.66993 34.62n 0.66993 34.64n 0.68949 36.64n 0.68949
+ 36.66n 0.70963 38.66n 0.70963 38.68n 0.73035 40.68n 0.73035 40.70n 0.75167 42.70n 0.75167)
VENVL envl 0 pwl(
+ 0.00n 0 0.20n 0 0.30n 0.02377 2.30n 0.02377 2.32n 0.024464 4.32n 0.024464 4.34n 0.025179
+ 6.34n 0.025179 6.36n 0.025914 8.36n 0.025914 8.38n 0.02667 10.38n 0.02667 10.40n 0.027449
+ 12.40n 0.027449 12.42n 0.028251 14.42n 0.028251 14.44n 0.029076 16.44n 0.029076 16.46n 0.029925
+ 18.46n 0.029925 18.48n 0.030799 20.48n 0.030799 20.50n 0.031698 22.50n 0.031698 22.52n 0.032623
+ 24.52n 0.032623 24.54n 0.033576 26.54n 0.033576 26.56n 0.034557 28.56n 0.034557 28.58n 0.035566
+ 30.58n 0.035566 30.60n 0.036604 32.60n 0.036604 32.62n 0.037673 34.62n 0.037673 34.64n 0.038773
+ 36.64n 0.038773 36.66n 0.039905 38.66n 0.039905 38.68n 0.041071 40.68n 0.041071 40.70n 0.04227
+ 42.70n 0.04227 42.72n 0.043504 44.72n 0.043504 44.74n 0.044774 46.74n 0.044774 46.76n 0.046082
+ 48.76n 0.046082 48.78n 0.047427 50.78n 0.047427)
BENV emf 0 v=(1-gs)*v(envh)+gs*v(envl)
BSRC src 0 v=(1-pdn)*v(emf)*sin(2*3.14159265358979*79e9*time)
RSRC src rf 50
RLOAD rf 0 50

XDUT rf gs pd sat vcc 0 lna_detect
CSAT sat 0 10f

* Trapezoidal integration and KLU are safe here, since the deck has no .noise.
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save emf sat vcc vcc#branch

* one staircase in each mode, the awake current taken before the first level
foreach gs 0 1
  alterparam gs=$gs
  set mode = high
  set stop = 42.8n
  if $gs = 1
    set mode = low
    set stop = 50.9n
  end
  reset
  tran 10p $stop 0 1p
  if $gs = 0
    meas tran awake avg i(vcc) from=0.05n to=0.2n
    let idd_ua = -awake * 1e6
    print idd_ua
  end
* A run that stops short of its staircase (timestep too small) writes no
* file, so the trip never comes from the part that ran
  let stop_s = $stop
  let t_last = time[length(time) - 1]
  if t_last < stop_s - 1p
    echo "detect_cell: the $mode run stopped before its $stop, so it writes no staircase"
  else
    linearize emf sat vcc
    wrdata detect_{$mode}.txt emf sat vcc
  end
end

* powered down from the operating point on
alterparam gs=0
alterparam pdn=1
reset
tran 10p 5n 0 1p
meas tran asleep avg i(vcc) from=4n to=5n
let idd_pd_na = -asleep * 1e9
print idd_pd_na
.endc
.end
