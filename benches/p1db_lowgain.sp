rostra-lna input 1 dB compression at 79 GHz in low gain

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp

* source EMF for each available input level, in volts
.param emf=1m

* supply through a bond wire
.param lsup=1n
VCC vsup 0 {vdd}
LSUP vsup vfeed {lsup}
RSUP vfeed vcc 0.3
IREF 0 iref 2.4m
VPD pd 0 0
VFC fc 0 0
VGS gs 0 {vdd}

VSRC vsrc 0 dc 0 sin(0 {emf} 79e9 0)
RSRC vsrc rfin 50
XDUT rfin rfout vcc 0 iref pd fc gs sat rostra_lna
RLOAD rfout 0 50

* Integrate by trapezoid with at most 0.25 ps a step. Gear's damping and
* longer steps take more off the small-signal gain than off the compressed
* levels, which read the P1dB high, and halving this step moves the P1dB by
* under 0.05 dB at tt. Each level runs 20 ps past the 8 ns that the
* measurement reads, because the last high-gain level at fast_cold stopped
* with 'timestep too small' at a stop time of exactly 8 ns.
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the level from -35 to 0 dBm, 8 ns a point so that bias and self-heating settle
set index = 0
foreach emf 0.0112468 0.158866 0.316979 0.447744 0.632456
  alterparam emf=$emf
  reset
  tran 0.2p 8.02n 5n 0.25p
  let vsrc = v(vsrc)
  let vout = v(rfout)
  wrdata p1db_{$index}.txt vsrc vout
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
