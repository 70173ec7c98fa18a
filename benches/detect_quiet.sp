rostra-lna overload detector held quiet through one frame

.include $ROOT/circuits/coil.sp
.include $ROOT/circuits/rostra_lna.sp
.include sg13g2_stdcell.spice

.param tone=1
.param lowgain=0

* supply through a bond wire
.param lsup=1n
VCC vsup 0 {vdd}
LSUP vsup vfeed {lsup}
RSUP vfeed vcc 0.3
IREF 0 iref 2.4m

* PD, FC and GS from kit buffers, their inputs through 50 ohm with 50 ps edges
* The chain wakes at 2 ns with fast-charge for one clock period, as the
* sequencer does. The frame runs 120 ns from the wake edge, the sequencer's
* ready after 10 clocks and two clocks armed.
VPDIN pdins 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
RPDIN pdins pd_in 50
XPDBUF pd pd_in vcc 0 sg13g2_buf_1
VFCIN fcins 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0)
RFCIN fcins fc_in 50
XFCBUF fc fc_in vcc 0 sg13g2_buf_1
VGSIN gsins 0 {lowgain*vdd}
RGSIN gsins gs_in 50
XGSBUF gs gs_in vcc 0 sg13g2_buf_1

* -40 dBm available at 79 GHz from the start, or no input
VSRC vsrc 0 dc 0 sin(0 {tone*6.325m} 79e9 0)
RSRC vsrc rfin 50
XDUT rfin rfout vcc 0 iref pd fc gs sat rostra_lna
RLOAD rfout 0 50
CSAT sat 0 10f

.options method=trap klu
* The row asks only whether SAT rises, with about 6 dB between the tone at
* RFOUT and the threshold, so a tenfold looser tolerance serves here.
.options reltol=1e-3
.control
set num_threads=1
save sat vcc
let sat_worst = 0
* A run that stops short of its 122 ns (timestep too small) leaves the row
* without a value, so its figure never comes from the part that ran
set quiet_stopped = 0

* Run the tone in high gain, then no input in each mode
foreach variant 1 2 3
  if $variant = 1
    alterparam tone = 1
    alterparam lowgain = 0
  end
  if $variant = 2
    alterparam tone = 0
    alterparam lowgain = 0
  end
  if $variant = 3
    alterparam tone = 0
    alterparam lowgain = 1
  end
  reset
  tran 0.2p 122n 0 2p
  meas tran sat_max max v(sat)
  meas tran vcc_min min v(vcc)
  let sat_ratio = sat_max / vcc_min
  print sat_ratio
  if sat_ratio > sat_worst
    let sat_worst = sat_ratio
  end
  let t_last = time[length(time) - 1]
  if t_last < 121.99n
    set quiet_stopped = 1
  end
end

* Count SAT as risen once it reaches half the supply
let detect_quiet = sat_worst gt 0.5
print sat_worst
if $quiet_stopped = 0
  print detect_quiet
else
  echo "detect_quiet: a run stopped before its 122 ns, so the row has no value"
end
.endc
.end
