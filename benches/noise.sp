rostra-lna noise figure at 79 GHz

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp

.param ladder=0
* gain step: 0 high gain, 1 low gain
.param gs=0

* supply through a bond wire
.param lsup=1n
VCC vsup 0 {vdd}
LSUP vsup vfeed {lsup}
RSUP vfeed vcc 0.3
IREF 0 iref 2.4m
VPD pd 0 0
VFC fc 0 0
VGS gs 0 {gs*vdd}

* noiseless 50 ohm source and load: F is taken against 4 k 290 K Rs alone
VS src 0 dc 0 ac 1
RS src rfin 50 noisy=0
RL rfout 0 50 noisy=0

XDUT rfin rfout vcc 0 iref pd fc gs sat rostra_lna ladder={ladder}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* write each coil variant's input-referred noise in each mode
foreach gs 0 1
  alterparam gs=$gs
  set mode = ""
  if $gs = 1
    set mode = lowgain_
  end
  foreach ladder 0 1
    alterparam ladder=$ladder
    set coil = fixed
    if $ladder = 1
      set coil = ladder
    end
    reset
    noise v(rfout) VS lin 1 79e9 79e9
    let inoise = inoise_spectrum
    wrdata noise_{$mode}{$coil}.txt inoise
  end
end
.endc
.end
