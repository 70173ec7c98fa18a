rostra-lna two channels, noise figure of each at 79 GHz

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp
.include $ROOT/circuits/rostra_lna_rx2.sp

.param ladder=0

* one supply pin for both channels through one bond wire
VCC vsup 0 {vdd}
LSUP vsup vfeed 1n
RSUP vfeed vcc 0.3
IREF1 0 iref1 2.4m
IREF2 0 iref2 2.4m
VLOW low 0 0

* noiseless 50 ohm sources and loads on both channels
VS1 src1 0 dc 0 ac 1
RS1 src1 rfin1 50 noisy=0
RL1 rfout1 0 50 noisy=0
VS2 src2 0 dc 0 ac 0
RS2 src2 rfin2 50 noisy=0
RL2 rfout2 0 50 noisy=0

XDUT rfin1 rfout1 rfin2 rfout2 vcc 0 iref1 iref2 low low low low low low sat1 sat2 rostra_lna_rx2 ladder={ladder}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* write each channel's input-referred noise with each coil
foreach ladder 0 1
  alterparam ladder=$ladder
  set coil = fixed
  if $ladder = 1
    set coil = ladder
  end
  reset
  noise v(rfout1) VS1 lin 1 79e9 79e9
  let inoise = inoise_spectrum
  wrdata noise_ch1_{$coil}.txt inoise
  reset
  noise v(rfout2) VS2 lin 1 79e9 79e9
  let inoise = inoise_spectrum
  wrdata noise_ch2_{$coil}.txt inoise
end
.endc
.end
